# Detector bench's fast sample 9 read early above late

Fast sample 9 of the detector bench failed on "early at 12.01 ps but late at 11.88 ps" (run det10_fast, schematic). Its search read late at 16.44 and 11.88 ps, then early at 9.42, 9.57 and 12.01 ps, and it took any early cycle above a late one as a failure.

The sample was traced with the same deck and seed, run by hand with fixed skews in place of the search (scratch runs f9_hyst, f9_hyst2p and f9_band2p under build/scratch, schematic). Each cycle's decision settled by 0.28 ns or by 1 ns after the flop clock, and q always agreed with the latch, so no read was metastable or too early.

| Run | Step | Cycle before | Skew | Decision |
|---|---|---|---|---|
| f9_hyst2p | 2.5 ps | late | 11.92, 11.95 | late, late |
| f9_hyst2p | 2.5 ps | early | 11.94, 11.95 | early, early |
| f9_band2p | 2.5 ps | late | 11.66, 11.50 | late, late |
| f9_band2p | 2.5 ps | early | 12.20, 12.39 | early, early |
| f9_hyst | 10 ps | early | 12.56, 11.71 | early, early |

Skews are in ps. The sense flop keeps its last decision over a band of skew at least 0.89 ps wide at the 2.5 ps step, from 11.50 to 12.39 ps, so the cause is in the circuit. The search read late at 11.88 ps after a late cycle and early at 12.01 ps after an early one, both inside that band. The 10 ps step also placed these cycles up to 1.1 ps from their aims, where the 2.5 ps step placed them within 0.03 ps.

Other samples show the same at the bench's 10 ps step, where the step's own scatter of about 0.5 ps adds to the band. Tt sample 12 read late at -8.08 ps after a late cycle (run fin_det30_tt_v1), and its latch hung between the rails at -5.45 ps after an early one (run fin2_det30_tt), so its band there is about 2.6 ps wide. Slow sample 8 hung at 24.88 ps after an early cycle and read late at 23.22 ps and early at 21.64 ps after late ones (scratch run fix_slow8).

The search now ends on an early and a late cycle at most its 2 ps tolerance apart, or with the early cycle above the late one, and reports their middle. offset_interval_ps is then negative. Both cycles of such a pair lie inside the band, so their middle does too. An early cycle more than 4 ps above a late one still fails, as a misread. On this sample's draw, with the whole fine-1 stage on the gate, the final search read early at 12.69 ps and late at 13.54 ps and gave 13.11 ps in 4 cycles (scratch run f9_final). The final bench draws another sample for seed 9, and all 10 fast samples gave a figure (run fin3_det10_fast). What in sa_flop holds the last decision was not traced. One candidate is its NAND latch, whose load on setb and resetb depends on the state that it holds.
