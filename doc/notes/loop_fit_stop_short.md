# Fit runs ended before div rose

With the first reference edge moved from 12 to 10 ns, the fine-1 fit runs were first cut to 30 ns. The loop bench at tt then stopped with "fit_fine1 ended before div rose" (run build/work/loop/tt_new, schematic, before its rerun). div first rises M = 8 ring periods after the start, about 10 + 0.34 + 8 x 2.55 = 30.7 ns at tt with fine-1 four codes above its middle, and later at slow, so a 30 ns run cannot give the clk-to-div delay.

The fit runs end at 35 ns again, which leaves about 4 ns after div's first edge at slow. The bench's check that div rose stays, so a run cut too short fails by name.
