# Time step and tolerances of the whole top at each corner

At a 20 ps largest step the whole top at fast runs 3.2% long, its 8-period means spread by more than five fine-2 steps, and the kick reads 26% over the kick of a 10 ps step. At 10 ps the same deck resolves the fine-2 step and gives the kick that the kick bench predicts. This note gives the runs that show it and the setting chosen at each corner, 10 ps at fast and tt and 12.5 ps at slow.

## Runs

`make time-step` runs scripts/time_step_study.py. It builds each deck with the loop bench's own `calibration_deck` and `locked_deck`, so you run the deck that the calibration runs, with the logic in d_cosim holding the codes with track low. The study then changes the deck in these places only.

| Change | How |
|---|---|
| largest step | the `.tran` line's last field |
| tolerances | words added to `.option method=trap klu` |
| kick | the detector's kick output moved to a node of its own, and `vkick` drives `xana.kick`, low until 120 ns and high after it |
| kick bank | the tracking entry's HOLD_KICK_WEIGHT holds kick_weight at 31, the gear's ceiling |
| vectors | v(xana.kick) and kick_weight0 to kick_weight4 added to the waves, which the study checks |

The codes are the last CI's calibrated codes, coarse, fine-1 and fine-2 of 10, 3, 24 at tt, 3, 6, 25 at slow and 17, 7, 12 at fast, at M = 8. The ring starts on the reference edge at 10 ns. The kick switches on at 120 ns, halfway between two reference edges, and the run ends at 234 ns. The study skips the ring's first period and every period within 1 ns of the switch. Each half then holds 41 to 45 periods, five non-overlapping 8-period windows. The drift of div against the detector clock is the calibration's straight line (loop_measure.drift) over the five clock edges of the first half and the six of the second.

One more run at 10 ps raises fine-2 by 8 codes with the kick off and ends at 120 ns. The difference of its period from the 10 ps run's first half, over 8, is the fine-2 step of the period at that corner.

In an Icarus run of the held entry at M = 8 with the deck's K and G, entered at cycle 2, the fine-2 ports show two codes more than the FINE2 parameter, 32 ones for 30 (tests/test_time_step_study.py). The loop bench's calibration deck, which enters at cycle 0, shows the parameter itself: the codes.dat files of the calibration runs of tt17b, slow17 and fast17 hold 26, 18, 15, 31 and 14 loads for the same FINE2. Why the entry at cycle 2 adds two was not studied.

## Criteria

At each corner you take the cheapest setting by CPU time that meets both of these.

| Criterion | Limit |
|---|---|
| spread of the 8-period means, the larger of the two halves | under half the fine-2 step of the 10 ps runs |
| kick effect, mean period with the kick on less off | within 20% of the 10 ps run's |

The expected kick is 31 units of the kick bench's unit, 0.256, 0.261 and 0.254 of a fine-2 load at tt, slow and fast ("Kick loads", Results), times the fine-2 step.

## Results

Every figure comes from the schematic, every analog block as transistors, in the runs build/time_step/CORNER/SETTING of the study. Periods and spreads are in ps, drifts in ps a reference cycle (positive when div falls behind). Time points are the rows that ngspice wrote, one for each accepted step, which do not depend on the machine's load. CPU is user and system time of the ngspice process from wait4, one thread, while up to eight ngspice processes shared the 8 cores.

### fast

| Setting | Period off | Period on | Single spread | 8-period spread off, on | Kick | Drift off, on | Drift spread off, on | Time points | CPU |
|---|---|---|---|---|---|---|---|---|---|
| 10 ps | 2416.88 | 2423.86 | 4.11 | 0.10, 0.12 | +6.97 | -665.1, -609.1 | 1.21, 0.48 | 24686 | 1244 s |
| 10 ps, fine-2 +8, kick off | 2423.94 | | 4.22 | 0.21 | | -608.9 | 1.20 | 12643 | 623 s |
| 20 ps | 2493.15 | 2501.92 | 27.89 | 4.59, 4.87 | +8.77 | -57.8, +12.6 | 24.96, 52.14 | 15151 | 947 s |
| 20 ps reltol=1e-4 | 2406.38 | 2413.15 | 6.29 | 0.49, 0.44 | +6.77 | -749.3, -694.8 | 4.71, 3.07 | 36098 | 2270 s |
| 12.5 ps | 2431.27 | 2437.90 | 7.37 | 0.40, 1.08 | +6.63 | -550.4, -496.0 | 6.92, 5.16 | 20699 | 1126 s |
| 20 ps trtol=0.2 | 2417.64 | 2424.29 | 7.69 | 0.51, 0.47 | +6.66 | -660.0, -605.4 | 3.56, 4.84 | 27900 | 1713 s |

The fine-2 step of the period is 0.882 ps, so the spread limit is 0.441 ps, and the expected kick is +6.94 ps. The 10 ps run's kick of +6.97 ps lies within 0.5% of it.

At 20 ps the period runs 76 ps long, the 8-period means fall by 4.6 ps across the first half, and the kick reads +8.77 ps, 26% over the 10 ps run's. The drift then moves by 25 to 52 ps from one cycle to the next, more than the 12 to 21 ps that the last CI's fast calibration showed over its three cycles. 12.5 ps fails on its second half's spread, and both tolerance settings miss the spread limit by 0.05 and 0.07 ps at 2.4 and 1.8 times the 20 ps run's CPU time. The chosen setting at fast is 10 ps with the bench's options, 1244 s of CPU against 947 s at 20 ps for the same 234 ns.

reltol=1e-4 at 20 ps runs 10.5 ps shorter than 10 ps at the default tolerances, while trtol=0.2 lands within 0.8 ps of it. The checks below show that the 10 ps run's absolute period is not converged. The calibration and the transistor run share the setting, so the codes still hold from one to the other, but a figure that takes the absolute period from a run carries that error.

### tt

| Setting | Period off | Period on | Single spread | 8-period spread off, on | Kick | Drift off, on | Drift spread off, on | Time points | CPU |
|---|---|---|---|---|---|---|---|---|---|
| 10 ps | 2473.62 | 2481.95 | 3.94 | 0.15, 0.18 | +8.33 | -210.7, -144.1 | 0.64, 1.16 | 24077 | 1070 s |
| 10 ps, fine-2 +8, kick off | 2482.09 | | 3.84 | 0.11 | | -143.6 | 1.55 | 12346 | 533 s |
| 20 ps | 2500.81 | 2509.75 | 6.71 | 0.68, 0.92 | +8.95 | +6.0, +78.9 | 0.86, 6.88 | 14181 | 765 s |
| 20 ps reltol=1e-4 | 2475.31 | 2483.61 | 6.23 | 0.36, 0.21 | +8.29 | -197.7, -130.6 | 4.31, 1.97 | 28622 | 1758 s |
| 12.5 ps | 2479.19 | 2488.12 | 5.83 | 0.46, 0.66 | +8.94 | -166.4, -94.8 | 1.94, 8.58 | 19805 | 906 s |
| 20 ps trtol=0.2 | 2483.55 | 2491.42 | 10.67 | 2.23, 1.48 | +7.87 | -129.9, -69.9 | 5.51, 10.17 | 22092 | 1319 s |

The fine-2 step of the period is 1.059 ps, so the spread limit is 0.529 ps, and the expected kick is +8.40 ps, 0.8% from the 10 ps run's +8.33 ps. 20 ps runs 1.1% long and fails on a spread of 0.92 ps, though its kick lies within 7.4%. 12.5 ps fails on 0.66 ps. reltol=1e-4 at 20 ps meets both criteria, with a kick within 0.5% and a period 1.7 ps from the 10 ps run's, but it costs 1758 s against 1070 s. trtol=0.2 spread more than the bench's own 20 ps. The chosen setting at tt is 10 ps with the bench's options, 1070 s of CPU against 765 s at 20 ps.

### slow

| Setting | Period off | Period on | Single spread | 8-period spread off, on | Kick | Drift off, on | Drift spread off, on | Time points | CPU |
|---|---|---|---|---|---|---|---|---|---|
| 10 ps | 2492.07 | 2502.79 | 4.99 | 0.12, 0.03 | +10.72 | -63.4, +22.3 | 0.80, 0.22 | 23772 | 963 s |
| 10 ps, fine-2 +8, kick off | 2502.73 | | 5.17 | 0.15 | | +21.6 | 1.85 | 12198 | 495 s |
| 20 ps | 2500.98 | 2511.35 | 7.26 | 1.34, 0.59 | +10.37 | +9.2, +90.8 | 6.17, 7.96 | 13005 | 651 s |
| 20 ps reltol=1e-4 | 2495.52 | 2506.59 | 6.77 | 0.20, 0.28 | +11.07 | -35.8, +53.7 | 2.64, 5.69 | 21264 | 1320 s |
| 12.5 ps | 2493.89 | 2504.66 | 5.37 | 0.09, 0.04 | +10.76 | -48.8, +37.4 | 1.15, 0.51 | 19260 | 881 s |
| 20 ps trtol=0.2 | 2497.91 | 2509.33 | 7.00 | 0.72, 0.71 | +11.42 | -16.7, +74.5 | 4.21, 2.74 | 17305 | 988 s |

The fine-2 step of the period is 1.333 ps, so the spread limit is 0.666 ps, and the expected kick is +10.79 ps, 0.7% from the 10 ps run's +10.72 ps. 20 ps fails on a spread of 1.34 ps in its first half, and trtol=0.2 on 0.72 ps. 12.5 ps meets both criteria with spreads of 0.09 and 0.04 ps and a kick within 0.4%, and takes 19% fewer time points than 10 ps. reltol=1e-4 at 20 ps meets them too at 1320 s. The chosen setting at slow is 12.5 ps with the bench's options, 881 s of CPU against 651 s at 20 ps.

### Checks of the finest setting at fast

These runs hold the kick off and end at 120 ns, like the raised run, so they give the first half's figures only.

| Setting | Run | Period | Single spread | 8-period spread | Drift | Drift spread | Time points | CPU |
|---|---|---|---|---|---|---|---|---|
| 10 ps reltol=1e-4 | build/time_step_check/fast/step10_reltol | 2405.76 | 6.39 | 0.47 | -754.2 | 4.26 | 18620 | 1091 s |
| 5 ps | build/time_step_check5/fast/step5 | 2396.54 | 3.55 | 0.06 | -827.9 | 0.47 | 24174 | 985 s |
| 5 ps reltol=1e-4 | build/time_step_check5/fast/step5_reltol | 2396.34 | 3.53 | 0.06 | -829.4 | 0.52 | 25745 | 1166 s |
| 5 ps, fine-2 +8 | build/time_step_check5r/fast/step5_raised | 2403.49 | 3.56 | 0.09 | -772.4 | 0.61 | 24174 | 1053 s |

At 5 ps the tolerance no longer matters, 2396.54 against 2396.34 ps, so the period there is converged to about 0.2 ps. Against it the bench's 20 ps runs 96.6 ps long (4.0%), 12.5 ps 34.7 ps, 10 ps 20.3 ps (0.85%), and 10 ps with reltol=1e-4 9.2 ps. The errors of 10, 12.5 and 20 ps go about as the square of the step, as trapezoidal integration's should. The 8-period means at 5 ps spread by 0.06 ps at either tolerance. At 10 ps they spread by 0.10 ps at the default reltol and by 0.47 ps at reltol=1e-4, with no trend in either.

The criteria above take the 10 ps run as the reference, as the study was set up. The 10 ps run is not converged in its period, but the fine-2 step at 5 ps is 0.869 ps against 0.882 ps at 10 ps, 1.5% apart, and the 10 ps run's kick lies within 0.5% of the kick bench's prediction, which that bench makes at a 5 ps step. The fine-2 step, and with it the spread limit, therefore holds against 5 ps. Only the fast corner was checked at 5 ps, and the 5 ps kick run was not made.

## Choice

| Corner | Largest step | Options | CPU of a 234 ns run | Against 20 ps |
|---|---|---|---|---|
| fast | 10 ps | method=trap klu | 1244 s | +31% |
| tt | 10 ps | method=trap klu | 1070 s | +40% |
| slow | 12.5 ps | method=trap klu | 881 s | +35% |

The study prints the choice as a dict that you can paste into the loop bench.

```python
TIME_STEPS = {
    "fast": {"step": 1e-11, "options": "method=trap klu"},
    "tt": {"step": 1e-11, "options": "method=trap klu"},
    "slow": {"step": 1.25e-11, "options": "method=trap klu"},
}
```

Tighter tolerances at 20 ps never came cheaper than a smaller step. reltol=1e-4 met both criteria at tt and slow, and missed the spread at fast by 0.05 ps, but it took 1.6 to 2.4 times the time points of 20 ps and more CPU than 10 ps at every corner. trtol=0.2 was cheaper than reltol=1e-4 but spread more than the bench's own 20 ps at tt.

The loop bench's calibration and transistor runs take the same setting, so its codes still hold from one to the other. At 20 ps and fast the calibration reads the fine-2 step from drifts that move by 25 to 52 ps from cycle to cycle, where one fine-2 code moves the drift by 7 ps. With the chosen settings each calibration and transistor run would cost about a third more CPU time. This is an estimate from the study's runs, not a run of the bench, and it adds to the CPU budget that CI must hold.

## Not done

The loop bench was not changed or run with the chosen settings. The checks against a tighter tolerance and a 5 ps step were made at fast only, without the kick. A figure that takes the ring's absolute period from a run at the chosen settings still carries its error, about 0.85% at fast at 10 ps.

## Looser tolerances at slow

One run at slow took slow's chosen 12.5 ps step with abstol=1e-11 vntol=1e-5 chgtol=1e-13 and xtrtol=7, the last restoring the default truncation tolerance that ngspice cuts to 1 for a deck with XSPICE instances (build/time_step_loose/slow/step12p5_loose, schematic, `python3 scripts/time_step_study.py --corners slow --settings step12p5_loose`).

| Setting | Period off | Period on | Single spread | 8-period spread off, on | Kick | Drift off, on | Drift spread off, on | Time points | CPU |
|---|---|---|---|---|---|---|---|---|---|
| 12.5 ps, the looser tolerances | 2494.00 | 2504.67 | 5.26 | 0.10, 0.05 | +10.67 | -48.0, +37.6 | 1.16, 0.81 | 18893 | 914 s |

It meets both criteria, with 8-period spreads of 0.10 and 0.05 ps against the limit of 0.666 ps and a kick 0.5% from the 10 ps run's +10.72 ps, and its period lies 0.1 ps from the bench's 12.5 ps run. It takes 18893 time points against that run's 19260, 1.9% fewer, and its CPU time of 914 s, taken while eight ngspice processes shared the 8 cores, shows no saving against the 881 s above. The setting was therefore not taken, and the bench keeps method=trap klu at every corner.

The largest step sets nearly every time point of the whole top. The transistor runs of build/loopruns/tt_b, slow_b and fast_b wrote 22855, 18293 and 23428 points over 222 ns, 3.0, 3.0 and 5.5% above the 22201 and 17761 points that the largest step alone gives at 10 and 12.5 ps, and the calibration runs write one point every 12.5 ps at slow all through, the held start included. No tolerance can therefore save more than those few percent of a transistor run's points, and only a larger step, which the criteria above refuse, or fewer nanoseconds cut its CPU.
