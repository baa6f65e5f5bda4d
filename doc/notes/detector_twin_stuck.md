# Detector twin stuck running

The loop bench's settling run at fast (ff, 1.26 V, -40 C, run build/work/loop/fast_new, schematic detector, TDC and bias with the fitted behavioural ring and divider) lost its detector clock after 22 edges. A second run of the same deck to 480 ns with the twin's nodes saved showed the twin start on the reference edge at 430.07 ns as on every edge before it. sa_clk rose at 430.46 ns and fell as dly1 rose, and twin_in fell about 3 ns later, but twin_run stayed high from then to the end. dly1 stayed high with it, so the gate's stop flop was never cleared and no later reference edge could start the twin again. By then the settling run's phase error had grown to several nanoseconds and div was low at that reference edge, where it had been high at the two edges before it.

## Cause

The twin's stop flop only fires on a falling edge of twin_in while tc is high, and its master is armed only while twin_in is high. twin_in came from the delay chain alone, so a twin whose run latch was set while twin_in was low and the master cleared (the chain still resetting from the stop before) stayed in a static state. run was high, the clock copy and the chain held twin_in low, and every reference edge only set run again. The sense flop then had no clock and the loop ran open.

The twin stuck bench (benches/twin_stuck.sp) starts the detector in exactly that state through its operating point. With the detector as it was, the twin never stopped at fast within 24 ns and none of the bench's measures found an edge (run build/runs/stuck_old, scratch copy of the old detector).

## Fix

The squaring stage that makes twin_in is now a NAND of dly3 and the inverted reference. twin_in is forced high while ref is high, which arms the master on every cycle, and falls on the falling reference edge once the chain has run, which stops the twin. A twin left running therefore stops within the reference cycle in which it was found, and the next rising edge clocks the sense flop as usual. The retiming clock keeps its own squaring stage on the ungated dly3, because the logic samples early on the falling reference edge.

In normal operation the twin now runs for the reference's high time and stops on its falling edge. Its clock copy stays high through that time, which costs no switching, and sa_clk still falls when dly1 rises. The twin stuck bench gives the figures below. twin_recover_ns runs from the first reference edge until the stop flop is cleared (dly1 falls), and twin_restart_ok is 1 when sa_clk rises within 1.5 ns of the second reference edge.

| Figure | tt | slow | fast |
|---|---|---|---|
| twin_stop_ns | 10.41 | 10.59 | 10.29 |
| twin_recover_ns (row twin_recover, at most 20) | 11.89 | 12.93 | 11.34 |
| sa_clk_after_second_edge_ps | 455.0 | 630.5 | 334.5 |
| twin_restart_ok | 1 | 1 | 1 |

These are the runs of the final circuit (final_twin_stuck_tt, final_twin_stuck_slow and final_twin_stuck_fast, 8.5 to 9.7 s of CPU each). The loop bench's settling run has not been run again with the gated twin.
