# Phase detector

The detector (circuits/detector.sp) decides once per reference period whether div rose before or after the instant at which it would arrive if M DCO periods equalled one reference period. It holds a twin of the ring's start path, a StrongARM sense flop, two window samplers that read div about 70 ps either side of the lock point, three retiming flops and the kick gate.

| Port | Direction | Purpose |
|---|---|---|
| ref | in | 50 MHz reference |
| div | in | divider output |
| track | in | enables the kick in tracking |
| early | out | retimed decision for the logic, 1 when div was early (the DCO is fast) |
| window_early | out | retimed, 1 when div had risen already at the early sampler, so div leads the lock point by more than the early window |
| window_late | out | retimed, 1 when div was still low at the late sampler, so div lags the lock point by more than the late window |
| kick | out | q and track, drives the two kick loads on the fine-2 node |
| vbn, vbp | in | ring bias, for the twin's copy of the clk buffer |
| vdd, vss | supply | |

## Clock path

After an aligned start, div rises on the M-th rising edge of clk. That edge is the line end's rising edge after M ring periods, through the clk buffer, and the divider's output stage turns it into div's rising edge. The ring gate's output falls a gate delay after the line end rises. At the start the gate's output falls a gate delay after its run latch rises, so run's rising edge stands for the line end's rising edge shifted by exactly M periods. The twin therefore copies the path from run onwards, edge for edge.

| Real path after M periods | Edge | Twin | Edge |
|---|---|---|---|
| line end into the gate and the clk buffer | rising | run of the twin's own dco_gate, started by ref with go and acq high | rising |
| clk_buffer, loaded by the divider's clock inputs, the output buffer's input and 50 um of wire | rising | the same leaf clk_buffer on vbn and vbp, with gate loads for the divider's other clock inputs, a copy of the output buffer's input stage and 10 fF | rising |
| divider_output of the divider's bit 0, y0 precharged high | qb0 falls, div rises | the same leaf divider_output, x low at the start so y stays high | qb falls, sa_clk rises |

The twin's run carries the same 10 um of wire as the real run. The clk buffer copy's input (0.3u of gate each) stands in for the divider's hold pull-up on run, and the divider's run inverter is left out as a trim. run rises more slowly than the line end, and with that inverter copied (and the clk buffer's input at 0.6u) the twin lagged div by 19.9 ps at tt. The clk buffer copy takes twin_run through an rppd of 1.8 um (about 0.9 kOhm), a trim that delays sa_clk by 4.2, 5.4 and 3.1 ps at tt, slow and fast and keeps the twin's lead within the twin row at slow (note "Twin trim cannot hold the twin row and the lock point at slow"). The clock-load copy carries the divider's tc register as well as its count bits, since the ring now stops after the counting edge and the counting edge meets the running divider (note "Ring stopped after the counting edge"). A chain from the gate's output through an inverter into the clk buffer would come late by the gate's fall and by the inverter (note "Detector: twin shorter than the start path").

The clock copy also drives the delay chain through a minimum inverter, and the divider clock loads are made smaller by that tap. The chain is three long-channel inverters (pmos l = 1.3u, nmos l = 2.6u) and two squaring stages, and delays the clock about 3.4 ns at tt to clock the retiming flops. Its first long stage, dly1, rises about 1 ns after the clock copy and pulls the output stage's x high, so y falls and sa_clk falls again. dly1 is also the twin gate's tc.

## Twin stop

twin_in, the twin gate's ring input, is a NAND of the chain's third stage dly3 and the inverted reference. While ref is high twin_in is held high, which arms the stop flop's master. On the falling ref edge twin_in falls, and since tc (dly1) is high by then, the stop flop stops the twin as a falling ring edge stops the real gate after the terminal count. tc falls again about 1 ns after the clock copy falls, well before the next rising edge, which clears the stop flop. When the twin stops, the clock copy falls, y precharges high, and qb holds high until the next start, as qb0 does in the divider while clk is low.

The gate makes the twin restart from any state within one reference cycle. Before it, twin_in came from the chain alone, and a twin whose run latch was set while twin_in was low and the master cleared stayed running with a static chain, so the sense flop lost its clock for good (note "Detector twin stuck running"). The retiming clock keeps its own squaring stage on the ungated dly3, because the logic samples early on the falling reference edge. If ref falls before dly1 has risen, which takes a high time below about 1.5 ns at slow, the stop falls back to the chain's own falling edge of dly3.

The twin's qb floats while the clock copy is low, so at power-up the first decision may come without a clock edge. Benches set it high in the operating point, together with the chain's rest state (note "Detector benches started with the twin's chain near mid-rail").

## Sense flop and retiming

sa_flop is a StrongARM latch with precharged outputs and a NAND set-reset latch, so q holds the decision for the whole reference period. d is div and db is div's complement from a small inverter in the detector. A mid-rail reference from an rppd divider was tried first and rejected, because with db at half the supply the flop decided 60 to 130 ps after its clock over the corners (note "Detector: late decisions with a mid-rail reference"). The complement gives a shorter and steadier aperture, and it costs no static current and no decoupling capacitor.

The input pair is 2u at minimum length, the same 0.26 um2 of gate as the earlier 1u at 0.26u, so the pair's share of the offset stays small while its current doubles. The tail is as wide as each input device and the cross-coupled latch is 1u, twice its first width.

retime_flop is a static master-slave flop of clocked inverters. Three of them, on the same retiming clock, retime q into early and the window samplers' outputs into window_early and window_late. Each output changes about 3 ns after the decision and holds until the next, well before the logic samples it on the falling reference edge.

The kick gate is one mux2_tri with a = vdd, b = qb and sel = track, which gives kick = track AND q. The kick follows the latch directly, in the same reference period as the decision.

## Phase window

Two more sa_flop samplers read div, and the logic's lock rules read their retimed outputs (Control logic, section Lock and loss of lock). The early sampler is clocked by sa_clk and reads div through an rppd of 20 um (10.4 kOhm) into its own input pair and complement inverter, so it reads div as it stood the rppd's delay before the sense flop's instant. The late sampler reads div directly, and its clock comes from the twin's qb through an rppd of 24 um (12.5 kOhm) into an inverter the size of the output stage's, so it samples after the sense flop's instant. window_early is the early sampler's q retimed, and window_late the late sampler's qb retimed.

Each window is the rppd's delay into the next gate. A window made of gate delays alone would scale with the corners by about a factor of two, since the twin's clock delay at slow is about twice that at fast, and could not hold the 50 to 90 ps band at all three corners (note "Window delays made of gate delays"). The rppd's sheet resistance moves by about 10% over the corners.

The samplers load div and the twin's output stage alike, so the twin still copies the divider's output stage edge for edge. div drives the early rppd and the late sampler's pair and complement, and sa_clk drives the early sampler's clock, so each node carries a dummy of the other's load (a sampler's tail and precharge gates on div, and an rppd tap with a pair gate and inverter plus a pair gate and inverter on sa_clk). The late tap on the twin's qb is copied on the divider's qb0 in div_tspc.

## Sizes for matching

The ring's start path and the twin are separate copies of the same leaves, so their mismatch sets the detector's offset sigma. A mismatch run at tt with the sizes before this change gave a sigma of 18.8 ps over 18 samples (run det30_tt, stopped there, with an earlier form of the bench whose line end was low for 450 ps). After a first, smaller resizing, runs with the kit's mismatch on one leaf at a time (five seeds each, detector bench at tt, a diagnostic outside signoff) gave about 8.8 ps from dco_gate, 6.9 ps from clk_buffer, 8.2 ps from divider_output and 5.7 ps from sa_flop, and under 1 ps from the rest of the detector and the bench. The leaves now have the sizes below. Each size carries its reason beside the device.

| Leaf | Devices | Before | Now | Reason |
|---|---|---|---|---|
| dco_gate | ref inverter XMPR, XMNR | 0.15u, 0.15u | 1.2u, 0.6u | the refb edge opens the run slave |
| dco_gate | slave pass gate XMNS, XMPS | 0.15u | 1.2u | ref to run, matched between the ring and the twin |
| dco_gate | run stage XMPSA, XMPSB, XMNSA, XMNSB | 0.3u, 0.15u | 1.2u, 0.6u | drives run, a faster edge into the clk buffer |
| dco_gate | master feedback XMPMF, XMPMFE, XMNMF, XMNMFE | 0.15u | 0.6u | sinks the wider slave's charge at the ref edge |
| clk_buffer | input stage XMP1, XMN1 | 0.15u | 0.3u | they limit the starved stage's current, so their mismatch sets most of the buffer's |
| divider_output | every device | 0.4u, 0.6u, 1.2u and 0.6u | four times each | keeps the y stack's ratio to the qb stack (note "Divider output stage raced its own precharge node"), and the second doubling sharpens div and sa_clk (note "Detector offset above its budget after three matching attempts") |
| sa_flop | input pair, tail, latch | 1u at 0.26u, 1u, 0.5u | 2u at 0.13u, 2u, 1u | shorter aperture at the same pair area |

A second round tried three more changes at slow, the worst corner, and kept one, the divider output stage at four times its first width, which lowered the mean offset there by 3.9 ps and its sigma by 0.6 ps. Wider master feedback in the start latch, and a wider run stage, moved neither (note "Detector offset above its budget after three matching attempts").

The clk buffer's input stage is a compromise. At 0.15u the offset's sigma was about 25 ps at tt (six samples), and at 0.6u the ring's period at coarse code 10 grew from 2562 to 2634 ps at tt, because the input loads the line end. Heads and feet of the clk buffer four and sixteen times larger at the same ratio moved no sample by more than 0.2 ps (two samples at tt) and were left as they were. The ring gate's NAND and its ring input inverter belong to the DCO and were left as they were. One start latch shared by the ring and the twin was not built, because in tracking the ring runs without stopping while the twin must restart on every reference edge.

## Results

Every figure below comes from the schematic with wire estimates. No layout was extracted, and the crossings (slow and cold, fast and hot) were not run. Each CPU time is the user and system time of the whole `signoff sim` run.

### Twin started stuck

The twin stuck bench (benches/twin_stuck.sp) holds the detector alone with its bias, a 50 MHz reference that starts low and rises at 2 ns and 22 ns, and div held low. Its operating point sets the twin in the state that stalled the loop: twin_run, the clock copy, dly1 and dly3 high, twin_in low and the stop flop's master cleared. The deck fails unless the twin is still in that state at 1.5 ns. twin_stop_ns is the time from the first reference edge to twin_run falling, twin_recover_ns the time until dly1 falls and clears the stop flop, and twin_restart_ok is 1 when sa_clk first rises within 1.5 ns after the second reference edge. Run it with `signoff sim signoff/vertick.toml twin_stuck --corner CORNER`.

| Figure | tt | slow | fast |
|---|---|---|---|
| twin_stop_ns | 10.47 | 10.68 | 10.33 |
| twin_recover_ns (row twin_recover, at most 20) | 12.17 | 13.39 | 11.53 |
| sa_clk_after_second_edge_ps | 468.1 | 643.6 | 345.1 |
| twin_restart_ok (row twin_restart) | 1 | 1 | 1 |
| CPU time of the run | 9.3 s | 10.2 s | 8.9 s |

These are runs a2g_stuck_tt, a2g_stuck_slow and a2g_stuck_fast, with the tc register's clock-load copy and the rppd trim, schematic. Runs mend_stuck_tt, mend_stuck_slow and mend_stuck_fast gave a recovery of 12.10, 13.28 and 11.48 ns before. Before the divider output stage was widened a second time the recovery took 11.89, 12.93 and 11.34 ns and sa_clk came 455.0, 630.5 and 334.5 ps after the second edge.

With the detector before the gate, the same bench found no falling edge of twin_run at fast within 24 ns (note "Detector twin stuck running").

### Phase window

The window bench (benches/window.sp) drives div through an inverter the size of the divider's output from one source edge, at a skew from the flop clock that the bench moves, and reads each sampler's latch 1 ns after the flop clock. It bisects the skew at which the sense flop flips between a lead of 40 ps and a lag of 120 ps (lock_point_ps), then the early sampler's flip in the 160 ps before it and the late sampler's in the 160 ps after it, eight runs each, so each edge is known to 0.6 ps. window_early_ps and window_late_ps are each sampler's flip less the sense flop's, as magnitudes. window_flags_ok is 1 when the retimed early, window_early and window_late read 0, 0 and 1 with div 3 ns late and 1, 1 and 0 with div 400 ps early. Run it with `signoff sim signoff/vertick.toml window --corner CORNER`.

| Figure | tt | slow | fast |
|---|---|---|---|
| lock_point_ps, the sense flop's flip after its clock | 38.44 | 51.56 | 27.19 |
| window_early_ps (row window_early, 50 to 90) | 54.06 | 60.31 | 50.31 |
| window_late_ps (row window_late, 50 to 90) | 63.44 | 70.31 | 54.69 |
| late_clock_delay_ps, late sampler's clock after sa_clk | 58.0 | 63.8 | 51.9 |
| twin_delay_ps, ref to sa_clk | 466.0 | 641.0 | 343.3 |
| window_flags_ok (row window_flags) | 1 | 1 | 1 |
| CPU time of the run | 80 s | 90 s | 79 s |

These are runs a2g_window_tt, a2g_window_slow and a2g_window_fast, with the twin's clock-load copy of the tc register and the rppd trim, schematic. The twin's delay grew by 26, 35 and 19 ps over the runs fin2_window_tt, win24_slow and win24_fast, and the windows kept their figures but for the late window at slow, 1.9 ps narrower. The early window at fast sits 0.3 ps above the row's floor, within the bench's resolution of 0.6 ps, because the sharper div of the wider output stage brought the sense flop's flip 3.1 ps sooner there while the early rppd stayed. Before the output stage was widened a second time the windows were 60.9, 67.2 and 55.3 ps early and 55.9, 61.6 and 54.7 ps late (runs final_window_tt, final_window_slow and final_window_fast), and with the wider stage and the late rppd at 30 um the late window at slow came to 93.4 ps (note "Late window widened by the wider divider output stage").

### Offset with mismatch

The detector bench (benches/detector.sp) runs the ring as it runs in tracking and clocks the detector on successive reference edges, all in one transient a sample. One reference net, from the bench driver, feeds the ring gate and the detector. The ring gate is armed with acq low and closes a ring through a chain of coarse cells on bias_beta, 18, 10 and 24 cells at tt, slow and fast for a period of 2.47, 2.38 and 2.26 ns. The gate carries the first fine-1 stage's input devices as its load, one inverter of their summed width, which stands for the whole stage within 0.4 ps (note "Detector bench of real parts over its CPU share"). The line end drives the real clk_buffer, which is loaded by the real div_tspc and the output buffer's input stage, and div_tspc drives div into the detector. The divider counts M = 4, and M = 5 at slow, where the twin needs about 10 ns to clear between edges (note "Detector bench's twin without a clock at slow with four periods"). The first reference edge starts the ring, which then runs free, so every counting edge meets a running gate and a running divider.

The skew of cycle k is read from the waves.

| Term | Definition |
|---|---|
| start | the gate's first fall, after the first reference edge |
| counting edge of cycle k | the gate's fall kM periods after the start, with div rising within 1 ns after it |
| skew of cycle k | the time from the start to that fall, less the time from the first reference edge to the k-th edge after it |
| offset_signed_ps | the skew at which the decision flips, positive where div must come late |

A perfect aligned start of exact periods has zero skew. The chain's delay lies inside both gate falls, so it drops out. The offset keeps the meaning that it had on the earlier bench, but it is now taken in the tracking form, with the gate and the divider running on the counting edge.

The search (benches/detector_search.sp, the bench's control script) places each reference edge during the run by altering the reference source. The sense flop keeps its last decision over a band of skew, at least 0.9 ps wide and up to about 2.6 ps at the bench's step, so an early cycle may lie above a late one, and the bracket's middle lies inside the band (note "Detector bench's fast sample 9 read early above late").

| Step | What it does |
|---|---|
| start | runs to 6.5 ns and reads the first reference edge, the start and the ring's period |
| placing an edge | predicts the cycle's counting edge from the ring's period, again 1 ns before it from the last fall and the mean of the two periods before that, and once more 0.15 ns before the reference edge from the wave's rise at line4 and the time that the wave before took from line4 to the gate's fall, and places the reference edge for the chosen skew less the mean miss of the cycles so far |
| each cycle | reads the decision 0.28 ns after the flop clock, or 1 ns after it where the latch, q and qb have not settled and agreed, and reads the skew and div's lead after sa_clk |
| first cycle | at the corner's mean offset in the earlier mismatch runs, 11, -4 and 12 ps at tt, slow and fast |
| later cycles | the estimate is where the cycle's lead meets the corner's mean aperture (38, 54 and 27 ps) at 1 ps of lead a ps of skew. With one side seen, the next cycle goes 1.6 ps past that side's end where the estimate lies within 1.6 ps, 0.8 ps past the estimate where it lies further, and steps 1.6, 3.2, 6.4 ps on where it lies behind. Within a bracket it bisects where the halves fit 1.6 ps, and otherwise moves the end nearer the estimate in by 1.6 ps |
| end | an early and a late cycle at most 2 ps apart, or an early cycle above a late one, or a latch still between the rails 1 ns after its clock inside the bracket |
| failure | a ring that does not start, an edge that cannot be placed in time, a missing flop clock, reading or div edge, q against the latch, a decision 40 ps or more against div's lead, three hangs outside a bracket, an early cycle more than 4 ps above a late one, no wave at line4, or no flip within eight cycles |

offset_ps is the magnitude of offset_signed_ps, which the locked row static_phase_error takes as the worst of 30 samples at tt and the project row static_phase_error_corners as the worst of 10 at slow and at fast. The bench also prints offset_interval_ps (the late cycle's skew less the early one's, negative where the early one lies above, and 0 where a hang ended the search), offset_cycles, offset_hangs, flop_flip_ps (div's lead after sa_clk at the flip), ring_period_ps and start_delay_ps. Every run holds the 10 ps time step of the other detector benches, because 25 ps moved the nominal flip by 1.3 ps and saved only 10% of the CPU (note "Detector bench at a 25 ps time step"), and 15 ps placed edges at fast up to 3.7 ps from their aims (note "Detector bench of real parts over its CPU share"). Run the mismatch set with `signoff sim signoff/vertick.toml detector --corner CORNER --samples N`, and the nominal circuit with `--samples 0`. The tests in tests/test_detector_search.py run the same control script on a stand-in ring and comparator (tests/cases/detector_standin.sp) with known flips of +25 and -40 ps, and check a flop that keeps its last decision over a band, an early cycle above a late one within and beyond the 4 ps allowance in either order, a swapped decision, a missing clock, div or reading, a latch at mid-rail and q against the latch.

| Figure | tt | slow | fast |
|---|---|---|---|
| samples with a figure | 30 of 30 | 10 of 10 | 10 of 10 |
| offset_signed_ps, mean | 18.7 | 12.3 | 20.5 |
| offset_signed_ps, sigma | 10.7 | 14.5 | 7.0 |
| offset_signed_ps, lowest and highest | -4.7, 41.6 | -11.5, 33.8 | 10.2, 30.6 |
| worst offset_ps (limit 60) | 41.6, sample 15 | 33.8, sample 5 | 30.6, sample 5 |
| cycles a sample, mean and most | 4.30, 6 | 5.20, 6 | 4.00, 5 |
| CPU time of the samples | 1989 s | 691 s | 538 s |

These are runs det_tt, det_slow and det_fast, schematic, with tc registered one clk edge later and the twin's rppd trim, made with `signoff sim --samples` on two cores while six others ran the loop bench. Every sample gave a figure. The same bench on the circuit before the stop moved (runs fin3_det30_tt, fin3_det10_slow and fin3_det10_fast) gave a mean of 14.8, 6.9 and 16.8 ps, a sigma of 11.5, 17.8 and 9.3 ps and a worst of 44.5, 44.5 and 36.6 ps, and its nominal runs fin3_nom_tt, fin3_nom_slow and fin3_nom_fast gave 15.2, 4.4 and 16.1 ps. The gate's lighter load changed the bench's device list, so each seed draws another mismatch sample than it did in runs det30_tt, det10_slow and det10_fast, and the sets compare as sets, not sample by sample.

The bench took 2670 s of CPU for its 50 samples on a machine whose other six cores were busy, about 25 units of 107 s, where the earlier bench took 2684 s (runs det30_tt, det10_slow and det10_fast). The nominal run at tt took 37 s, and 58 s when run again later with the same result (run fin4_nom_tt), which shows how far the machine's load moves the CPU. Side by side on the same machine, tt samples 1 to 6 took 433 s over 23 cycles on the earlier bench and 355 s over 23 cycles on this one, 18% less (scratch runs side_old and side_new under build/scratch, schematic). Each cycle is still M ring periods of the whole circuit at the 10 ps step, about 10 ns and 11 to 15 s of CPU, and a sample needs three or four, so the bench stays far above the 3 units of the architecture's CPU table (note "Detector bench of real parts over its CPU share").

With tc registered one clk edge later and the twin's rppd trim, the nominal circuit gave offset_signed_ps of 20.70, 12.63 and 20.91 ps at tt, slow and fast (runs a2i_det_tt, a2i_det_slow and a2i_det_fast, flop_flip_ps 39.0, 56.1 and 28.1, 56, 54 and 62 s of CPU), 6.6, 8.9 and 5.0 ps above the nominal runs nom5_tt, nom5_slow and nom5_fast. The trim delays sa_clk by 4.2, 5.4 and 3.1 ps of that. The mismatch runs det_tt, det_slow and det_fast above are on this circuit.

### Twin against the start path

The twin bench (benches/twin.sp, with benches/twin.py as its measurement) runs the real dco, div_tspc, the detector, bias_beta and the output buffer into 200 fF on its own supply pair, with the wire loads of the analog top. The ring starts stopped and the divider in its wrap state from the operating point. The reference edge at 2 ns runs the ring once at M = 4, m changes to M = 8 at 18 ns while the ring is stopped, and the edge at 22 ns starts the judged run, since every start of the search and the alignment follows a run of the ring (note "Twin bench started from the operating point"). acq is high, so the divider's registered terminal count stops the ring on the falling edge after the counting edge, and the ring rests after one more clk edge. The measurement takes the judged start from its --start argument and checks it (run low, clk high, div high, tc low, and vbn and vbp within 1 mV of their operating point at the start edge), and fails otherwise. It takes the ring's period from the first M - 1 rising clk edges and checks that div's first rising edge follows the M-th clk edge and that div fell during the count. twin_error_ps is div's rising edge less sa_clk's rising edge after the reference edge at 42 ns, less M times the period less the reference period, as a magnitude, and twin_error_signed_ps keeps its sign, positive when div comes after the detector's clock. The coarse code is 10 at tt, 3 at slow and 18 at fast, with fine-1 at 4 and fine-2 at 24. Run with `signoff sim signoff/vertick.toml twin --corner CORNER`.

The counting edge now meets a running gate and divider in the search as in tracking. The twin bench's counting edge comes 3.4 to 4.6 ps before the mark of the earlier periods, against 12 to 37 ps with the stop before it, and a free ring in the whole top gives 3.3 to 4.9 ps. The whole top's free-running aligned start still differs from the twin bench by more than 10 ps at tt and slow, through the ring's first period after a start from the supply ramp (note "Twin bench and the whole top still differ at tt and slow").

| Figure | tt | slow | fast |
|---|---|---|---|
| twin_error_signed_ps (row twin_error, magnitude at most 20) | 2.90 | 17.98 | -3.50 |
| sa_clk_after_ref_ps | 476.58 | 655.09 | 350.93 |
| start_path_ps (div after the start edge, less 8 periods) | 479.48 | 673.06 | 347.43 |
| clk_period_ps, ring alone | 2491.4 | 2451.1 | 2454.0 |
| counting_edge_shift_ps | -3.85 | -4.58 | -3.46 |
| clk_period_spread_ps (first 7 periods) | 3.10 | 3.77 | 2.73 |
| vbn_drift_mv, vbp_drift_mv at the start edge | 0.01, 0.06 | 0.01, 0.06 | 0.01, 0.06 |
| CPU time of the run | 459 s | 433 s | 447 s |
| calibration_twin_signed_ps, one whole-top run at the same codes, ring free | 25.06 | 43.12 | -2.69 |
| CPU time of that run | 204 s | 167 s | 218 s |

These are runs a2i_twin_tt, a2i_twin_slow and a2h_twin_fast, and the whole-top runs a2g_cal_tt, a2g_cal_slow and a2g_cal_fast from scripts/calibration_twin.py, schematic. Runs a2g_twin_tt and a2g_twin_slow, made before the bench set the trim's input node in its operating point, which the fast run needed, gave the same figures within 0.01 ps. Before the ring stopped after the counting edge, the twin bench gave 2.30, -0.34 and 1.30 ps (runs fin2_twin_tt, fin2_twin_slow and fin2_twin_fast, an older ring gate), and CI -7.26, -11.40 and -9.31 ps, with the counting edge 12 to 37 ps early.

### Decision against the flop clock

The detector sign bench (benches/detector_sign.sp) drives ref at 50 MHz and div through the bench driver and an inverter sized like the divider's output (2.4u and 1.2u), loaded like the divider's bit 1 input and 15 um of wire. Its first run finds the sense flop's clock edge. It then places the second div edge at known skews from that edge, with the first edge placed to give the opposite decision, and reads early after each. sign_ok is 1 when early is 1 for leads of 100 and 20 ps and 0 for lags of 100 and 200 ps, and each decision differs from the one before it. Six more runs bisect the skew at which the decision flips between the lead of 20 ps and the lag of 100 ps, the flop's aperture, to an interval of 1.9 ps. The kick is read on the 100 ps lead with track high and after track falls. Run with `signoff sim signoff/vertick.toml detector_sign --corner CORNER`.

It ran on the final circuit at tt (run fin2_sign_tt) and at slow and fast (runs mend_sign_slow and mend_sign_fast).

| Figure | tt | slow | fast |
|---|---|---|---|
| early_at_m100ps, early_at_m20ps | 1, 1 | 1, 1 | 1, 1 |
| early_at_p100ps, early_at_p200ps | 0, 0 | 0, 0 | 0, 0 |
| sign_ok | 1 | 1 | 1 |
| aperture_ps | 37.19 | 48.44 | 25.94 |
| clock_copy_delay_ps (ref to the twin's clock copy) | 321.0 | 443.8 | 236.7 |
| twin_delay_ps (ref to the flop clock) | 442.4 | 609.3 | 326.2 |
| retime_delay_ns (flop clock to retiming clock) | 3.90 | 5.93 | 2.79 |
| kick_track1, kick_track0 | 1, 0 | 1, 0 | 1, 0 |
| kick_delay_ps (ref to kick) | 774.5 | 1102 | 563.3 |
| supply_ua (detector, mean over one period) | 21.4 | 19.9 | 23.5 |
| CPU time of the run | 144 s | 153 s | 141 s |

The detector now draws about 26 uW at tt, within its 0.05 mW power budget, against 13 uW before the window samplers and the wider flops and 23 uW before the divider output stage was widened a second time. The aperture was 29.7 ps before the window samplers, 44.7 ps with them (run final_sign_tt), and is 37.2 ps with the wider output stage, whose sharper div and sa_clk make up for part of the samplers' loads.

### Lock point

The lock point is the skew at which the sense flop's decisions balance, the aperture less the twin's lead. The figures below put the window bench's aperture (lock_point_ps, div from a bench inverter) and the twin bench's lead together. The detector bench's mean comes from the mismatch runs on this circuit.

| Figure | tt | slow | fast |
|---|---|---|---|
| aperture, window bench lock_point_ps | 38.44 | 51.56 | 27.19 |
| twin's lead, twin bench twin_error_signed_ps | 2.90 | 17.98 | -3.50 |
| lock point, window bench aperture less the lead | 35.5 | 33.6 | 30.7 |
| aperture, detector_sign bench aperture_ps (runs sign_tt, sign_slow, sign_fast) | 37.2 | 48.4 | 25.9 |
| detector bench, mean offset_signed_ps over 30, 10 and 10 samples (runs det_tt, det_slow, det_fast) | 18.7 | 12.3 | 20.5 |

The windows are runs a2g_window_tt, a2g_window_slow and a2g_window_fast. The detector's budget allows 20 ps of systematic lock point, and the architecture asks the twin to be trimmed to within 20 ps of zero. A lead within the twin row's 20 ps leaves a lock point of at least the aperture less 20 ps, over 20 ps wherever the aperture passes 40 ps, as it does at slow. The trim keeps the twin row, and the lock point stays outside 20 ps at every corner (note "Twin trim cannot hold the twin row and the lock point at slow", pending row detector-aperture).

Before the stop moved, the detector bench's lock point lay 7 to 19 ps below the twin bench's, because the twin bench's counting edge met a stopped gate, whose line end rose sharper and sooner (note "Detector bench's twin leading more than the twin bench's"). The detector bench runs the ring free, as tracking does, so its offsets are the form that both benches now share.
