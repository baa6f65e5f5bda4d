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

The twin's run carries the same 10 um of wire as the real run. The clk buffer copy's input (0.3u of gate each) stands in for the divider's hold pull-up on run, and the divider's run inverter is left out as a trim. run rises more slowly than the line end, and with that inverter copied (and the clk buffer's input at 0.6u) the twin lagged div by 19.9 ps at tt. Without it sa_clk leads div by 7 to 8.5 ps over the corners (Results). A chain from the gate's output through an inverter into the clk buffer would come late by the gate's fall and by the inverter (note "Detector: twin shorter than the start path").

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
| twin_stop_ns | 10.41 | 10.59 | 10.29 |
| twin_recover_ns (row twin_recover, at most 20) | 12.10 | 13.28 | 11.48 |
| sa_clk_after_second_edge_ps | 442.5 | 609.8 | 326.2 |
| twin_restart_ok (row twin_restart) | 1 | 1 | 1 |
| CPU time of the run | 9.0 s | 9.3 s | 9.2 s |

These are runs mend_stuck_tt, mend_stuck_slow and mend_stuck_fast, on the final circuit. Before the divider output stage was widened a second time the recovery took 11.89, 12.93 and 11.34 ns and sa_clk came 455.0, 630.5 and 334.5 ps after the second edge.

With the detector before the gate, the same bench found no falling edge of twin_run at fast within 24 ns (note "Detector twin stuck running").

### Phase window

The window bench (benches/window.sp) drives div through an inverter the size of the divider's output from one source edge, at a skew from the flop clock that the bench moves, and reads each sampler's latch 1 ns after the flop clock. It bisects the skew at which the sense flop flips between a lead of 40 ps and a lag of 120 ps (lock_point_ps), then the early sampler's flip in the 160 ps before it and the late sampler's in the 160 ps after it, eight runs each, so each edge is known to 0.6 ps. window_early_ps and window_late_ps are each sampler's flip less the sense flop's, as magnitudes. window_flags_ok is 1 when the retimed early, window_early and window_late read 0, 0 and 1 with div 3 ns late and 1, 1 and 0 with div 400 ps early. Run it with `signoff sim signoff/vertick.toml window --corner CORNER`.

| Figure | tt | slow | fast |
|---|---|---|---|
| lock_point_ps, the sense flop's flip after its clock | 38.44 | 50.94 | 27.19 |
| window_early_ps (row window_early, 50 to 90) | 54.06 | 60.31 | 50.31 |
| window_late_ps (row window_late, 50 to 90) | 63.44 | 72.19 | 54.69 |
| late_clock_delay_ps, late sampler's clock after sa_clk | 58.3 | 64.2 | 52.2 |
| twin_delay_ps, ref to sa_clk | 439.9 | 606.4 | 324.1 |
| window_flags_ok (row window_flags) | 1 | 1 | 1 |
| CPU time of the run | 74 s | 84 s | 77 s |

These are runs fin2_window_tt, win24_slow and win24_fast, on the final circuit. The early window at fast sits 0.3 ps above the row's floor, within the bench's resolution of 0.6 ps, because the sharper div of the wider output stage brought the sense flop's flip 3.1 ps sooner there while the early rppd stayed. Before the output stage was widened a second time the windows were 60.9, 67.2 and 55.3 ps early and 55.9, 61.6 and 54.7 ps late (runs final_window_tt, final_window_slow and final_window_fast), and with the wider stage and the late rppd at 30 um the late window at slow came to 93.4 ps (note "Late window widened by the wider divider output stage").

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
| offset_signed_ps, mean | 14.8 | 6.9 | 16.8 |
| offset_signed_ps, sigma | 11.5 | 17.8 | 9.3 |
| offset_signed_ps, lowest and highest | -9.3, 44.5 | -14.8, 44.5 | 4.4, 36.6 |
| worst offset_ps (limit 60) | 44.5, sample 8 | 44.5, sample 8 | 36.6, sample 8 |
| nominal offset_signed_ps | 15.2 | 4.4 | 16.1 |
| flop_flip_ps, mean and sigma | 38.5, 1.8 | 55.6, 2.4 | 28.2, 0.9 |
| cycles a sample, mean and most | 3.67, 6 | 4.40, 6 | 3.80, 5 |
| CPU time of the samples | 1580 s | 585 s | 505 s |

These are runs fin3_det30_tt, fin3_det10_slow and fin3_det10_fast and the nominal runs fin3_nom_tt, fin3_nom_slow and fin3_nom_fast, schematic, on the bench of this branch. Every sample gave a figure, and no search ended on an early cycle above a late one. The gate's lighter load changed the bench's device list, so each seed now draws another mismatch sample than it did in runs det30_tt, det10_slow and det10_fast, and the two sets compare as sets, not sample by sample. Run fin2_det30_tt, with the same search and the whole fine-1 stage, holds the earlier draws at tt and gave a mean of 11.3 ps, a sigma of 13.4 ps and a worst of 43.3 ps in sample 23 over 4.07 cycles a sample, against 11.3, 14.2 and 44.4 ps in sample 23 over 4.33 cycles in run det30_tt.

The bench took 2670 s of CPU for its 50 samples on a machine whose other six cores were busy, about 25 units of 107 s, where the earlier bench took 2684 s (runs det30_tt, det10_slow and det10_fast). The nominal run at tt took 37 s, and 58 s when run again later with the same result (run fin4_nom_tt), which shows how far the machine's load moves the CPU. Side by side on the same machine, tt samples 1 to 6 took 433 s over 23 cycles on the earlier bench and 355 s over 23 cycles on this one, 18% less (scratch runs side_old and side_new under build/scratch, schematic). Each cycle is still M ring periods of the whole circuit at the 10 ps step, about 10 ns and 11 to 15 s of CPU, and a sample needs three or four, so the bench stays far above the 3 units of the architecture's CPU table (note "Detector bench of real parts over its CPU share").

### Twin against the start path

The twin bench (benches/twin.sp, with benches/twin.py as its measurement) runs the real dco, div_tspc at M = 8, the detector, bias_beta and the output buffer into 200 fF on its own supply pair, with the wire loads of the analog top. The ring starts stopped and the divider in its wrap state from the operating point. go rises before the reference edge at 12 ns, acq is high, so the ring runs exactly M periods and stops on the terminal count. The measurement checks the start (run low, clk high, div high, tc low, and vbn and vbp within 1 mV of their operating point at the start edge) and fails otherwise. It takes the ring's period from the first M - 1 rising clk edges, because the counting edge meets the divider in its last state and its buffer delay belongs to the path. It checks that div's first rising edge follows the M-th clk edge and that div fell during the count. twin_error_ps is div's rising edge less sa_clk's rising edge after the reference edge at 32 ns, less M times the period less the reference period, as a magnitude, and twin_error_signed_ps keeps its sign, positive when div comes after the detector's clock. The coarse code is 10 at tt, 3 at slow and 18 at fast, with fine-1 at 4 and fine-2 at 24. Run with `signoff sim signoff/vertick.toml twin --corner CORNER`.

The twin matches the stopping ring of the search. In tracking the ring runs free with acq low, and its counting edge keeps its place. The loop bench reads the twin bench's figure from its calibration run at the transistor run's codes and prints it as calibration_twin_signed_ps, +36.2, +51.3 and -6.2 ps at tt, slow and fast in CI, against the twin bench's -7.26, -11.40 and -9.31 ps. div therefore sits that much later at the lock point in tracking at tt and slow (note "Twin figure from the calibration runs differs at tt", signoff/pending tracking-lock-point).

| Figure | tt | slow | fast |
|---|---|---|---|
| twin_error_signed_ps (row twin_error, magnitude at most 20) | 2.30 | -0.34 | 1.30 |
| sa_clk_after_ref_ps | 449.62 | 622.51 | 331.24 |
| start_path_ps (div after the start edge, less 8 periods) | 451.91 | 622.17 | 332.54 |
| clk_period_ps, ring alone | 2583.6 | 2595.8 | 2510.4 |
| counting_edge_shift_ps | -15.85 | -22.28 | -12.41 |
| clk_period_spread_ps (first 7 periods) | 2.79 | 3.47 | 2.49 |
| vbn_drift_mv, vbp_drift_mv at the start edge | 0.00, 0.00 | 0.00, 0.00 | 0.00, 0.00 |
| CPU time of the run | 234 s | 269 s | 250 s |

These are runs fin2_twin_tt, fin2_twin_slow and fin2_twin_fast, on the final circuit. With the late rppd at 30 um (runs fin_twin_tt, fin_twin_slow and fin_twin_fast) the lead was 2.32, -0.33 and 0.70 ps. With the divider output stage at half its present width (runs twin3_tt, twin3_slow and twin3_fast) the twin's lead was 6.99, 8.48 and 7.14 ps and the ring's period 2583.5, 2595.7 and 2510.3 ps, so the wider stage costs the ring's period 0.1 ps. The same deck with the clk buffer's input at 0.15u (runs twin2) gave 12.30, 18.37 and 6.15 ps, and a ring period shorter by 21.5, 32.7 and 15.8 ps at tt, slow and fast, which is what the wider input costs the ring through the line end's load.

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

The lock point is the skew at which the sense flop's decisions balance, the aperture less the twin's lead. The figures below put the window bench's aperture (lock_point_ps, div from a bench inverter) and the twin bench's lead together, and give the detector bench's nominal offset beside them, whose div comes from the real output stage.

| Figure | tt | slow | fast |
|---|---|---|---|
| aperture, window bench lock_point_ps | 38.4 | 50.9 | 27.2 |
| aperture, detector_sign bench aperture_ps | 37.2 | 48.4 | 25.9 |
| aperture, detector bench, mean flip after the clock over 30 samples | 40.2 | 57.2 | 29.1 |
| twin's lead, twin bench twin_error_signed_ps | 2.3 | -0.3 | 1.3 |
| lock point, window bench aperture less the lead | 36.1 | 51.2 | 25.9 |
| detector bench, mean offset_signed_ps over 30 samples | 23.7 | 32.0 | 18.6 |
| detector bench, nominal offset_signed_ps | 18.5 | 24.5 | 16.3 |
| scratch form with a stopped gate on the line end (not kept), nominal offset_signed_ps | 32.5 | 45.1 | 25.6 |

The two benches' lock points differ by 7 to 19 ps. On the final circuit the cause is the line end on the counting edge, not the divider's clock load. The ring gate has stopped by then, so the line end rises sharper and sooner and the clk buffer is faster, and at tt div comes 13.7 ps sooner after the mark of exact periods than in the detector bench (note "Detector bench's twin leading more than the twin bench's"). A scratch form of the bench that gave the line end a stopped gate's load, and marked the periods on a second copy of the last coarse cell, read 14.0, 20.6 and 9.3 ps higher at nominal (runs nom_det_two_lane and nom_det_head at each corner, 17 to 30 s of CPU each). It was not kept, because the two coarse cells' mismatch adds a term of 7.75 ps sigma that the ring does not have. The twin bench runs the real ring and divider, so its lead is the better guide to the systematic part.

The detector's budget allows 20 ps of systematic lock point. The twin row caps the twin's lead at 20 ps, so the aperture would have to be 40 ps or less at every corner, and it is not, so the pending row detector-aperture stays open.
