# Divider

The feedback divider (circuits/div_tspc.sp) counts rising edges of the DCO clock and raises div on the M-th edge after a start, for M = 4 to 8. It is a four-bit twisted ring (Johnson counter) of true single-phase clock flops. A static complex gate closes the ring on the taps that the ratio selects, and three small static gates decode the taps from m. The ring of length k divides by 2k when both feedback taps are the same bit and by 2k - 1 when they are adjacent bits, which covers M = 4 to 8 with four flops.

| M | m[2:0] | Feedback taps | Sequence of q0..q3 from the wrap state |
|---|---|---|---|
| 4 | 011 | q1, q1 | 1000 1100 0110 0011 |
| 5 | 100 | q1, q2 | 1000 1100 0110 0011 0001 |
| 6 | 101 | q2, q2 | 1000 1100 1110 0111 0011 0001 |
| 7 | 110 | q2, q3 | 1000 1100 1110 0111 0011 0001 0000 |
| 8 | 111 | q3, q3 | 1000 1100 1110 1111 0111 0011 0001 0000 |

Bit 0's second and third stages and its output inverter form their own leaf, divider_output (circuits/divider_output.sp, ports clk x y qb out vdd vss). The detector's twin instantiates the same leaf, so its copy of the clock-to-div path holds the very devices that drive div. Every device of the leaf is four times its first width, for matching with the twin, and the output inverter (4.8u and 2.4u) drives div to the detector's sense flop and two window samplers. qb0 also carries an rppd of 24 um into an inverter, a copy of the tap that the detector's late window sampler takes from the twin's qb, so the two output stages stay alike.

div is q0, so it rises when the ring wraps and stays high for 2, 2, 3, 3 and 4 counts at M = 4 to 8. The last count, the feedback bit AND NOT q0, is high only in the last state of the count. A fifth TSPC flop registers it one clk edge later as tc, so tc is high from the counting edge, the M-th rising edge, to the next. The ring gate's stop flop then clears run on the falling ring edge after the counting edge, so the counting edge meets a running gate and divider in the search as in tracking (note "Ring stopped after the counting edge"). Bits beyond the selected length are shifted along and ignored.

While run is low, the wrap state (q0 high, q1 to q3 low, tc low) is held. Bits 1 to 3 have their second-stage node pulled to ground by a 0.6u nmos on runb in either clock phase, so each reads zero whatever the clock does. Bit 0 has its first-stage node pulled low and its second-stage node pulled high, and its output stage can only change while clk is high. The tc register is pulled low only through the clock-gated foot of its second stage, so it clears the stop flop on the next rising clk edge and not as soon as run falls. The ring makes one more rising clk edge after run clears, and the held divider does not count it, so the next start counts M again. The hold also sets the state at power-up and keeps the dynamic nodes static while the ring rests with clk high. Every hold device hangs on runb or on the existing run inverter's input, so run, which starts the ring, carries no more load (note "Divider hold on run delayed the ring's start").

| Port | Direction | Purpose |
|---|---|---|
| clk | in | DCO clock |
| m0, m1, m2 | in | M - 1, from 3 to 7 |
| run | in | run latch of the ring gate, low holds the wrap state |
| div | out | divided clock to the detector, rises on the M-th rising clk edge after a start |
| tc | out | registered last count, high from edge M to edge M + 1 |
| vdd, vss | supply | |

## Results

The divider bench (benches/divider.sp) holds ten copies of the divider, two for each M. The first copy of each pair gets a free-running 400 MHz clock that starts from rest 1.25 ns after run rises. The second gets two bursts of M + 1 rising edges from rest, with run falling 60 ps after the falling edge that follows the M-th rising edge, as the ring gate clears it, so the last edge of each burst is the extra one that the held divider must not count. Every clock and run signal comes from a pulse or PWL source with 50 ps edges through the bench driver, and div and tc are each loaded with an inverter and a wire estimate. The bench checks the count, checks that tc is high from the M-th edge to the next only, checks that tc is high after the counting edge of a burst and low between the bursts, checks that div holds high between the bursts, counts div edges that come before the M-th clock edge of a burst, and fails where the second burst's div comes late.

Every figure comes from the schematic, run with `signoff sim signoff/vertick.toml divider --corner CORNER`. No layout was extracted and no mismatch was run. clk_to_div_ps is taken from the mid-rail crossing of clk at the divider to that of div. The tt column comes from the deck as committed, with a 10 ps step. The slow and fast columns come from an earlier run of the same deck with a 2 ps step, which at tt gave the same figures within 0.1 ps, and were not rerun.

| Figure | tt | slow | fast |
|---|---|---|---|
| div_period_ns at M = 4, 5, 6, 7, 8 | 10, 12.5, 15, 17.5, 20 | 10, 12.5, 15, 17.5, 20 | 10, 12.5, 15, 17.5, 20 |
| clk_to_div_ps, free-running (worst M) | 96.0 | 133.7 | 70.6 |
| clk_to_div_ps, burst from rest (worst M) | 97.2 | 135.9 | 71.5 |
| early_div_count | 0 | 0 | 0 |
| div_held | 1 | 1 | 1 |
| div_failures | 0 | 0 | 0 |
| CPU time of the run | 234 s | 667 s | 583 s |

After bit 0's output stage became the leaf divider_output, the bench was rerun at tt. It gave clk_to_div_ps 95.97 free-running and 97.24 from rest (worst M), early_div_count 0, div_held 1 and div_failures 0, the figures of the table within 0.1 ps, in 351 s of CPU. Slow and fast were not rerun after the split.

With the resized output stage and the qb0 tap the bench was rerun at tt (run build/runs/div_tt, 123 s of CPU). It gave clk_to_div_ps 91.8 free-running and 92.9 from rest at M = 8 (91.8 and 92.9 worst over M), early_div_count 0, div_held 1 and div_failures 0. Slow and fast were not rerun. A first resizing with only the qb stack three times wider glitched div on every clock edge of the count (note "Divider output stage raced its own precharge node").

With every device of the output stage at four times its first width and the qb0 tap's rppd at 24 um, the bench was rerun at tt (run fin2_div_tt, 128 s of CPU). It gave clk_to_div_ps 79.8 free-running and 80.2 from rest at M = 8, 78.7 to 79.9 free-running over M = 4 to 8, early_div_count 0, div_held 1 and div_failures 0. Slow and fast were not rerun.

With tc registered one clk edge later and every count bit held in either clock phase, the bench was rerun at tt, slow and fast (runs a2f_div_tt, a2f_div_slow and a2f_div_fast, schematic, 10 ps step). The bursts now end with the extra clk edge after run falls.

| Figure | tt | slow | fast |
|---|---|---|---|
| div_period_ns at M = 4, 5, 6, 7, 8 | 10, 12.5, 15, 17.5, 20 | 10, 12.5, 15, 17.5, 20 | 10, 12.5, 15, 17.5, 20 |
| clk_to_div_ps, free-running (worst M) | 82.87 | 115.13 | 60.47 |
| clk_to_div_ps, second burst after the extra edge (worst M) | 82.87 | 115.13 | 60.47 |
| early_div_count | 0 | 0 | 0 |
| div_held (div high and tc low between the bursts) | 1 | 1 | 1 |
| div_failures (count, tc, second burst late) | 0 | 0 | 0 |
| CPU time of the run | 150 s | 173 s | 178 s |

clk_to_div_ps grew by about 3 ps at tt over run fin2_div_tt, because the tc register's clock inputs load the bench's clock driver. A first form of the hold, with pull-ups on run, also passed at every corner (runs a2_div_tt, a2_div_slow and a2_div_fast) but delayed the ring's start (note "Divider hold on run delayed the ring's start").

The divider's clock-to-div delay lies on the ring's start path, and the detector's twin copies it with its own divider_output (Phase detector, section Clock path).

The crossings (slow and cold, fast and hot at low supply) were not run.
