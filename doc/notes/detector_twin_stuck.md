# Detector twin stuck running in the settling run at fast

The loop bench's settling run at fast (ff, 1.26 V, -40 C, run build/work/loop/fast_new, schematic detector, TDC and bias with the fitted behavioural ring and divider) lost its detector clock after 22 edges. A second run of the same deck to 480 ns with the twin's nodes saved showed the twin start on the reference edge at 430.07 ns as on every edge before it. sa_clk rose at 430.46 ns and fell as dly1 rose, and twin_in fell about 3 ns later, but twin_run stayed high from then to the end. dly1 stayed high with it, so the gate's stop flop was never cleared and no later reference edge could start the twin again. By then the settling run's phase error had grown to several nanoseconds and div was low at that reference edge, where it had been high at the two edges before it.

The bench now judges the cycles after such a stop against the reference edge at the clock's median delay, prints settle_clock_stop_ns, and goes on, so the row shows the open loop's error (7532.7 ps at fast) in place of a failed bench.

The cause is not found. The transistor runs at tt, slow and fast kept their twin running, and no bench of the detector covers a stop that coincides with div's edges. This stays in the pending list under detector-twin-stop.
