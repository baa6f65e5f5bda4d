# Detector bench of real parts over its CPU share

The bench of real parts took 1687, 502 and 495 s of CPU for 30 samples at tt and 10 at slow and fast (runs det30_tt, det10_slow and det10_fast), about 23 units against the architecture's share of 3. A sample at tt ran 4.33 reference cycles on average, each M = 4 ring periods of about 10 ns at the 10 ps step.

A nominal run at tt spends about 1.8 s reading and expanding the netlist, 1.7 s on the operating point and 1.1 to 1.8 s of CPU a ns of transient, as the machine's load varies. Every time point sits at the 10 ps step limit with no rejected step, and each takes about 3.8 Newton iterations, nearly all of it in the devices' load. The transient is therefore the start, M periods to the first counting edge, and M periods more for each later cycle.

Each change below was tried on its own at tt nominal, and at slow or fast where tt could not show its effect, with a search at a 0.3 ps tolerance or at fixed skews. All runs are schematic scratch runs under build/scratch, named as in the table.

| Change | Runs | Result | Kept |
|---|---|---|---|
| KLU in place of the default solver | tt_base_fine, tt_klu_fine | the same skews, leads and flip (14.71 ps), 4% less CPU | yes |
| no plain Newton start of the operating point | p_op, p_op_noop | 286 iterations against 386, gmin stepping still needed | yes |
| search of fewer cycles, first skew at the corner's mean offset | cmp_old_tt, cmp_new_tt | 3 cycles and 38.0 s against 4 cycles and 54.7 s, run side by side | yes |
| edge placed from the wave's rise at line4 and the mean miss, in place of the fall a period before and the last miss | fin_det30_tt_v1, line_tt, line_fast | tt sample 5 placed its later cycles 0.24 to 0.30 ps from their aims, against -1.03 to +0.47 ps before, and fast sample 3 within -0.35 to +0.77 ps | yes |
| the first fine-1 stage's 52 devices as the gate's load replaced by one inverter of its summed input widths | pred_tt and pred_fine_tt, pred_slow and pred_fine_slow, pred_fast and pred_fine_fast, side by side at fixed skews | div 0.18 to 0.32 ps, 0.33 to 0.40 ps and 0.18 to 0.26 ps later against the flop clock at tt, slow and fast, and 10 to 12% less CPU | yes |
| 15 ps step | tt_s15, fast_f15 | flip 0.32 ps later at tt, but at fast edges placed up to 3.7 ps from their aims and an early cycle 0.85 ps above a late one | no |
| 12.5 ps and 20 ps steps | tt_s125, tt_s20 | no bracket in 8 cycles at 12.5 ps, and an early cycle 1.5 ps above a late one at 20 ps | no |
| step set by the truncation error alone | p_coarse | ring period 2.03 ns against 2.47 ns, and more iterations | no |
| reltol of 2e-3, abstol of 1e-10, vntol of 1e-5, Gear | p_reltol, p_abstol, p_vntol, p_gear | iterations within 3% of the default's | no |
| 12 coarse cells, a period of 1.77 ns and cycles of 7.1 ns | tt_c12 | flip 9.53 ps against 14.71 ps | no |
| reference high for 2 ns in place of 5 ns | tt_c18h2 | flip 14.73 ps, no CPU saved by itself | no |
| M = 4 at slow with the reference high for 2 ns | slow_m4 | no flop clock on the first cycle, as in note "Detector bench's twin without a clock at slow with four periods" | no |
| every node's value as a hint for the operating point | p_op_full | 4 iterations against 386, but a value for each of 357 nodes at each corner, for about 3% of a sample | no |
| hints on the bias nodes alone, or on the detector's or the rest's nodes alone | p_op_ns, p_op_a, p_op_b | gmin stepping still needed | no |

The ring's period sets the flip. With 12 cells div came about 4 ps later against the flop clock at the same skew. The line end's shorter low time and the bias disturbed more often both differ there, and which of them moved div was not separated. The cycle at M = 4 therefore stays about 10 ns at tt and fast and 12 ns at slow, and a decision costs about 10 ns of the whole circuit.

The search needs at least two cycles after the first to close a bracket of 2 ps in most samples, because the first cycle lies a mismatch sigma of about 14 ps from the flip, and its lead predicts the flip only to within about 1.9 ps at tt, the sense flop's own spread. The sense flop's band of about 1 to 2.6 ps, in which it repeats its last decision, adds cycles where a search walks through it.

| Run | Bench | Cycles a sample at tt | CPU of 30 samples at tt |
|---|---|---|---|
| det30_tt | earlier bench | 4.33 | 1687 s |
| fin_det30_tt_v1 | first new search, KLU | 4.17 | 1664 s |
| fin2_det30_tt | edges placed from line4 | 4.07 | 1825 s |
| fin3_det30_tt | the gate's lighter load, final | 3.67 | 1580 s |

The final sets took 4.40 cycles a sample at slow and 3.80 at fast (runs fin3_det10_slow and fin3_det10_fast), against 4.10 and 3.56 in runs det10_slow and det10_fast, on other draws of 10 samples, so the search saves cycles at tt alone, if at all.

Each run shared the machine with six or more other simulations, and the CPU of one run swings by more than its changes. The final nominal deck at tt took 37 s in run fin3_nom_tt and 58 s in run fin4_nom_tt, with the same figure and cycles. Side by side, tt samples 1 to 6 took 433 s over 23 cycles on the earlier bench and 355 s over 23 cycles on the final one (scratch runs side_old_1 to side_old_6 and side_new_1 to side_new_6), 18% less, from the cheaper cycle alone. The side-by-side pairs above give the changes, and the sets give the figures, in Phase detector, section Offset with mismatch. A CPU share of 3 units, about 6.4 s a sample over 50 samples, is less than one reference cycle of 11 s or more, and a bracketing search needs three or four, so no search can meet it while the flop's own spread and band are each about as wide as the 2 ps it must resolve.
