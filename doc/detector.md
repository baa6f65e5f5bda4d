# Phase detector

The detector (circuits/detector.sp) decides once per reference period whether div rose before or after the instant at which it would arrive if M DCO periods equalled one reference period. It holds a twin of the ring's start path, a StrongARM sense flop, a retiming flop and the kick gate.

| Port | Direction | Purpose |
|---|---|---|
| ref | in | 50 MHz reference |
| div | in | divider output |
| track | in | enables the kick in tracking |
| early | out | retimed decision for the logic, 1 when div was early (the DCO is fast) |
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

The twin's run carries the same 10 um of wire as the real run. The clk buffer copy's input stands in for the divider's hold pull-up on run (0.3u of gate each), and the divider's run inverter is copied at 0.35u where it has 0.45u. That trim lets sa_clk lead div by a third to a half of the sense flop's aperture, and the rest of the aperture is left to the learned bias (Results). A chain from the gate's output through an inverter into the clk buffer would come late by the gate's fall and by the inverter (note "Detector: twin shorter than the start path").

The clock copy also drives the delay chain through a minimum inverter, and the divider clock loads are made smaller by that tap. The chain is three long-channel inverters (pmos l = 1.3u, nmos l = 2.6u) and two squaring stages, and delays the clock about 3.4 ns at tt to clock the retiming flop. Its first long stage, dly1, rises about 1 ns after the clock copy and pulls the output stage's x high, so y falls and sa_clk falls again. dly1 is also the twin gate's tc. The squared output twin_in returns to the twin gate's ring input, where its falling edge stops the twin as a falling ring edge stops the real gate after the terminal count. tc is high when twin_in falls and low again well before the next ref edge, which clears the gate's stop flop. When the twin stops, the clock copy falls, y precharges high, and qb holds high until the next start, as qb0 does in the divider while clk is low.

The twin's qb floats while the clock copy is low, so at power-up the first decision may come without a clock edge. Benches set it high in the operating point.

## Sense flop and retiming

sa_flop is a StrongARM latch with precharged outputs and a NAND set-reset latch, so q holds the decision for the whole reference period. d is div and db is div's complement from a small inverter in the detector. A mid-rail reference from an rppd divider was tried first and rejected, because with db at half the supply the flop decided 60 to 130 ps after its clock over the corners (note "Detector: late decisions with a mid-rail reference"). The complement gives a shorter and steadier aperture, and it costs no static current and no decoupling capacitor.

retime_flop is a static master-slave flop of clocked inverters. Its output early changes about 3 ns after the decision and holds until the next, well before the logic samples it on the falling reference edge.

The kick gate is one mux2_tri with a = vdd, b = qb and sel = track, which gives kick = track AND q. The kick follows the latch directly, in the same reference period as the decision.

## Results

Every figure below comes from the schematic with wire estimates. No layout was extracted, and no mismatch sample was run.

### Twin against the start path

The twin bench (benches/twin.sp, with benches/twin.py as its measurement) runs the real dco, div_tspc at M = 8, the detector, bias_beta and the output buffer into 200 fF on its own supply pair, with the wire loads of the analog top. The ring starts stopped and the divider in its wrap state from the operating point. go rises before the reference edge at 12 ns, acq is high, so the ring runs exactly M periods and stops on the terminal count. The measurement checks the start (run low, clk high, div high, tc low, and vbn and vbp within 1 mV of their operating point at the start edge) and fails otherwise. It takes the ring's period from the first M - 1 rising clk edges, because the counting edge meets the divider in its last state and its buffer delay belongs to the path. It checks that div's first rising edge follows the M-th clk edge and that div fell during the count. twin_error_ps is div's rising edge less sa_clk's rising edge after the reference edge at 32 ns, less M times the period less the reference period. Positive means div comes after the detector's clock.

The coarse code is set in the deck by the corner's supply, from a first run at each corner: 10 at tt, 3 at slow and 18 at fast, with fine-1 at 4 and fine-2 at 24. Run with `signoff sim signoff/vertick.toml twin --corner CORNER`.

| Figure | tt | slow | fast |
|---|---|---|---|
| coarse code (fine-1 4, fine-2 24) | 10 | 3 | 18 |
| clk_period_ps, ring alone | 2551.95 | 2541.80 | 2490.97 |
| ring_error_ps (8 periods less 20 ns) | 415.54 | 334.55 | -72.30 |
| start_path_ps (div after the start edge, less 8 periods) | 554.82 | 785.17 | 392.67 |
| sa_clk_after_ref_ps | 542.13 | 770.09 | 385.15 |
| div_after_ref_ps | 970.36 | 1119.72 | 320.37 |
| counting_edge_shift_ps (last clk period less the ring's) | -14.56 | -21.51 | -10.79 |
| clk_period_spread_ps (first 7 periods) | 2.15 | 2.45 | 1.94 |
| vbn_drift_mv, vbp_drift_mv at the start edge | 0.00, 0.00 | 0.00, 0.01 | 0.00, 0.00 |
| twin_error_ps (row twin_error, at most 20) | 12.68 | 15.08 | 7.53 |
| CPU time of the run (user and sys) | 663 s | 755 s | 673 s |

The table comes from the leaves before the fine-2 load became a pair of MOS capacitors. With the repaired load the twin bench in the CI run of the note "CPU time of the loop bench" gave twin_error_ps of 11.34, 13.38 and 5.52 at tt, slow and fast. The twin leads div by 5 to 15 ps over the corners, so the row holds with 5 ps or more to spare at slow. All three columns come from the same circuit files, checked by checksum, and the tt run came last. An earlier run at tt, started while the fine-1 and fine-2 leaves were being replaced, gave 12.84 ps. The counting edge comes 11 to 22 ps before the ring's period would put it, since the divider's state at that edge changes the load on clk (the cause was not examined further). The twin's clock copy carries its gate loads as they sit at the counting edge, so that shift is part of what the twin must match.

The crossings (fast and hot, slow and cold) and mismatch were not run.

### Decision against the flop clock

The detector sign bench (benches/detector_sign.sp) drives ref at 50 MHz and div through the bench driver and an inverter sized like the divider's output, loaded like the divider's bit 1 input and 15 um of wire. Its first run finds the sense flop's clock edge. It then places the second div edge at known skews from that edge, with the first edge placed to give the opposite decision, and reads early after each. sign_ok is 1 when early is 1 for leads of 100 and 20 ps and 0 for lags of 100 and 200 ps, and each decision differs from the one before it. Six more runs bisect the skew at which the decision flips between the lead of 20 ps and the lag of 100 ps. That is the flop's aperture, the time after its clock edge at which div leaves it balanced. The kick is read on the 100 ps lead with track high and after track falls.

Run with `signoff sim signoff/vertick.toml detector_sign --corner CORNER`. The bisection ends on an interval of 1.9 ps, and aperture_ps is its middle.

| Figure | tt | slow | fast |
|---|---|---|---|
| early_at_m100ps, early_at_m20ps | 1, 1 | 1, 1 | 1, 1 |
| early_at_p100ps, early_at_p200ps | 0, 0 | 0, 0 | 0, 0 |
| sign_ok | 1 | 1 | 1 |
| aperture_ps | 29.69 | 42.81 | 22.19 |
| clock_copy_delay_ps (ref to the twin's clock copy) | 421.4 | 603.9 | 296.2 |
| twin_delay_ps (ref to the flop clock) | 540.5 | 768.3 | 384.6 |
| retime_delay_ns (flop clock to retiming clock) | 3.45 | 5.26 | 2.47 |
| kick_track1, kick_track0 | 1, 0 | 1, 0 | 1, 0 |
| kick_delay_ps (ref to kick) | 890 | 1290 | 633 |
| supply_ua (detector, mean over one period) | 11.2 | 10.3 | 12.4 |
| CPU time of the run (user and sys) | 247 s | 283 s | 264 s |

The detector draws about 13 uW at tt, within its 0.05 mW power budget (7.4 uA before the twin held its clk buffer and output stage copies). In the twin bench, whose ref also drives the ring's gate, sa_clk comes 0.6 to 1.8 ps later than twin_delay_ps here.

After an aligned start of exact periods, div reaches the flop twin_error_ps after its clock, and the flop is balanced aperture_ps after its clock. Their difference is the detector's systematic offset at an aligned start, positive when a start of exact periods reads as early. The search takes it as a bias, and the logic learns and subtracts it at each lock.

| Figure | tt | slow | fast |
|---|---|---|---|
| aperture_ps (detector sign bench) | 29.69 | 42.81 | 22.19 |
| twin_error_ps (twin bench) | 12.68 | 15.08 | 7.53 |
| offset at an aligned start, ps | 17.0 | 27.7 | 14.7 |
| twin_error_ps with the repaired fine-2 load (twin bench in CI) | 11.34 | 13.38 | 5.52 |
| offset at an aligned start with it, ps | 18.4 | 29.4 | 16.7 |

The twin row holds at every corner, but the offset at slow is 8 to 9 ps past the 20 ps of systematic offset that the detector's budget allows. A twin that led by the whole aperture would leave no offset and would read about 30 ps at tt and 43 ps at slow in the twin bench, past that row's 20 ps. The two limits cannot both hold with this sense flop, whose aperture alone is 22 to 43 ps. The trim sits where the twin row keeps 5 ps in hand at slow.

The twin's gate output carries no load of its own, since it lies off the clock path. The mismatch offset (the detector bench with 30 samples), the crossings and the noise of the flop were not run.
