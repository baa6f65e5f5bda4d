# TDC preset below the line at slow

A part enabled at M = 8 at slow never locked. The rebuilt coarse cell had slowed the TDC ring at slow from 99.9 to 108.1 ps a cell, so the TDC counted 10 laps and position 8. With G at its reset of 4 quarter cells the logic read N = 178, S(N, 16) = 11, and the preset 11 - K = -1. The decode refused every preset below 0, the retry read the same count, and the sequencer stopped in HALT with `unreachable` high. Code 0 runs at 572 MHz at slow on the schematic, and the search would have found code 4. At slow-cold the same logic read N = 194 and preset at 0, two counts from the same refusal.

The logic bench did not see it, because the model's TDC delays at slow (99.9 and 81.8 ps) came from the earlier cell, and no transistor run makes the TDC step. With the model's TDC delays taken from the present circuit (tdc bench runs in build/preset), the logic bench's 25 cases that enable at each M from 4 to 8 at tt, slow, fast, slow-cold and fast-hot failed at slow, M = 8, and the full bench rose from 14 to 63 failures, every slow case that must lock from enable at M = 8 among them (run build/runs/logic_before, logic sources before the fix).

The cause was the decode's rule, not K. The ratio's code lies 1 below to 13 above the preset at every condition and ratio (doc/tdc.md, Preset), because the TDC's cells run 18 to 22% slower than the line's and the shift-and-average estimate is long at M = 6 and 7. The search window of -12 to +19 holds that spread with K at 12, but a preset just below 0 was refused before the window was tried.

The decode now clamps the preset to the line and refuses it only where its own window, from 12 below to 19 above, holds no code of the line. The search's saturation rule judges the ratio from code 0, as it already did for a low preset. G resets to 6 quarter cells, the 1.43 to 1.62 cells that the TDC bench measures at the five conditions. K stays at 12, which leaves at least 6 codes to either end of the window on the schematic, and about 7 by arithmetic with the layout allowance. After the fix all 25 enable cases lock, the full bench ends with 12 failures of 362, and bias_ramp_slow, whose first preset fell below the line twice, now locks (run build/runs/logic_after).
