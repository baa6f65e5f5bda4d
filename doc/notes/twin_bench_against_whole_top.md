# Twin bench and the whole top still differ at tt and slow

The search's stopping ring and tracking's free ring must put the counting edge at the same place, within 10 ps at every corner, so that one twin serves both (Vertick architecture, "Revision after the third review", "One lock point"). With the ring stopping after the counting edge the two forms now differ by less than 1 ps on the counting edge itself. The twin bench's figure and one calibration run of the whole top still differ by more than 10 ps at tt and slow, and the difference lies in the ring's first period after the start, not in the stop.

The whole top's run is one run of the loop bench's calibration deck at the twin bench's codes, built by scripts/calibration_twin.py with the loop bench's time step (10, 12.5 and 10 ps at tt, slow and fast), the ring free with acq low and started on the reference edge at 10 ns after the supplies ramp and the latches are held. The twin bench runs at a 5 ps step with acq high.

## Failure

| Corner | Figure | Twin bench, ring run once before the start | Whole top | Difference |
|---|---|---|---|---|
| tt | twin_error_signed_ps | 2.90 | 25.06 | 22.16 |
| slow | twin_error_signed_ps | 17.98 | 43.12 | 25.14 |
| fast | twin_error_signed_ps | -3.50 | -2.69 | 0.81 |
| tt | start_path_ps | 479.48 | 503.33 | 23.85 |
| slow | start_path_ps | 673.06 | 700.97 | 27.91 |
| fast | start_path_ps | 347.43 | 349.44 | 2.01 |
| tt | sa_clk_after_ref_ps | 476.58 | 478.27 | 1.69 |
| slow | sa_clk_after_ref_ps | 655.09 | 657.85 | 2.76 |
| fast | sa_clk_after_ref_ps | 350.93 | 352.13 | 1.20 |
| tt, slow, fast | counting_edge_shift_ps | -3.85, -4.58, -3.46 | -4.24, -4.87, -3.29 | |

Runs a2g_twin_tt, a2g_twin_slow and a2h_twin_fast against a2g_cal_tt, a2g_cal_slow and a2g_cal_fast, schematic, with the trimmed twin. The difference is the whole top less the twin bench, in ps.

## Cause

The twin's clock (sa_clk after the reference edge) agrees within 3 ps and the counting edge within 0.5 ps, so the stop no longer parts the two forms. What differs is the ring's start path, div after the start edge less M periods, and within it the first period after run rises. That period depends on the state that the ring starts from.

| Start of the ring | start_path_ps tt | slow | fast | Runs |
|---|---|---|---|---|
| twin bench, from the operating point | 496.79 | 688.80 | 360.80 | a2b_twin_tt, a2b_twin_slow, a2b_twin_fast (untrimmed twin) |
| twin bench, after one run of the ring | 479.48 | 673.06 | 347.43 | a2p_twin_tt, a2p_twin_slow, scratch copy twin_prior_fast |
| whole top, after the supply ramp with the latches held | 503.33 | 700.97 | 349.44 | a2g_cal_tt, a2g_cal_slow, a2g_cal_fast |

At fast the whole top's start agrees with the twin bench's start after a run within 2 ps, and attempt one's difference of -20.8 ps there was the twin bench's start from the operating point (note "Twin bench started from the operating point"). At tt and slow the whole top's first period is longer still, 24 to 28 ps over the start after a run, and 6.5 to 12 ps over the start from the operating point. A whole top at tt with a 5 ps step gave a start path of 503.61 ps and a twin error of 25.30 ps (run a2g_cal_tt_5ps, 376 s of CPU), against 503.33 and 25.06 ps at 10 ps, so the time step is not the cause. Scratch runs that saved the ring's inner nodes at tt (twin bench deck nx_tt, plain ngspice, 481 s, and a calibration run nx_top_tt, 204 s, both schematic) trace the state to the fine-1 tri-states that the code turns off. Their starved head and foot nodes float, and hold the charge that the supply ramp, the operating point or the last run left on them. The first edges after a start share that charge with the stage's output, and the later edges pump it to a steady level.

| Node just before the start, tt | Operating point (bench, 1.9 ns) | After one run (bench, 21.9 ns) | After the supply ramp (whole top, 9.9 ns) |
|---|---|---|---|
| first fine-1 stage, head of tri-state 0 (xf1_0.vp0) | 1.193 V | 1.246 V | 1.008 V |
| first fine-1 stage, head of tri-state 1 (xf1_0.vp1) | 1.192 V | 1.248 V | 1.100 V |
| second fine-1 stage, foot of tri-state 0 (xf1_1.vn0) | 0.001 V | -0.079 V | -0.102 V |
| ring gate, NAND stack node (xgate.nx) | 1.032 V | 0.861 V | 0.849 V |
| start_path_ps of the same start | 496.8 | 479.5 | 503.3 |

The start path grows as the first stage's floating heads sit lower, from 479.5 ps after a run to 503.3 ps after the supply ramp, so the whole top's ramp leaves the ring in a state that no later start sees. The ring gate's stack node also differs, by 0.17 V between the operating point and a start after a run, but it is the same after a run and after the ramp, where the start paths differ most.

## Outcome

The search's trials and the alignment each start a ring that ran and stopped a cycle or two before, which the twin bench now copies. The first start after power-up, or after a long stop at 125 C where the floating nodes leak, starts from another state, and its first period differs by up to about 24 ps at tt. The loop bench's calibration runs start from the supply ramp, so their twin figure carries a start that the loop never makes, and they cannot stand in for the twin bench until their ring has run once before the aligned start. The two forms still disagree by more than 10 ps at tt and slow by this measure, the second of three recorded attempts (signoff/pending tracking-lock-point). A third attempt would make the first period independent of the rest state, which lies in the fine-1 stage, a DCO leaf: a switch that turns a tri-state off at its input rather than at its starved head and foot leaves no node floating, at a cost in the fine-1 steps that the fine1 bench would have to measure again. Until then the calibration runs can serve as the twin's figure only once their ring has run once before the aligned start.
