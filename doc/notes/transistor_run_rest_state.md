# Ring rest state reaches clk late at power-up

The first fit run on the rebuilt DCO at typical failed its start check: at the first reference edge, 5 ns into the run, clk was low and the divider sat with div at 0.73 V and q1 to q3 near 0.5 V. The bias was 0.03 mV from its settled value.

At rest every coarse line node is high, but at power-up the line starts low and the high level has to pass through all 64 coarse cells to reach clk, one cell delay each. After the 1 ns supply ramp it had reached cell 24 at 2.4 ns and had not reached cell 59 at 3.9 ns. The divider is forced into its wrap state only while clk is high, so it stayed undefined until then.

The bench now holds the bias and the run latches until 8 ns. The first reference edge came at 12 ns at first, and every fit and calibration run at typical passed its start check, the bias within 0.07 mV of its settled value. To save CPU time the edge now comes at 10 ns, 2 ns after the release, and the start check still stands on every run. The 64 cells take about 4 ns at typical and about 6 ns at slow, by the coarse steps that the fit measures.
