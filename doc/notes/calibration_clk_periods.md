# Calibration from the ring's clk periods in one round

The loop bench's calibration runs the transistor run's deck twice at once, at fine-2 codes eight apart, with the logic holding the codes and the kick off. Each run measures the ring's period from its falling clk edges over the eight periods after its first one, which is one whole count of the divider. The two periods give the fine-2 step in the whole top and the code of zero frequency error. The runs end at 38 ns, 8 ns after the second reference edge, where the drift of div over three cycles needed 74 ns.

## Length of a run

The ring starts on the first reference edge at 10 ns, from rest with clk high. Its first falling clk edge comes about 11.7 ns in, and its tenth, the last that eight periods after the first one need, about 34.2 ns in at tt and fast. div and the detector clock's first sample come about 30.6 ns in, which gives the first phase error for the transistor run's entry. A run that ends before the tenth falling edge fails by name ("8 falling clk edges after the ring's first period, 9 are needed").

## Single periods and the time step

Four runs at each corner, the calibration deck at the last CI's calibrated coarse and fine-1 codes and two fine-2 codes eight apart, at the corner's chosen step and at 20 ps, gave the figures below (run folders build/probe/CORNER/cal_STEP_FINE2, where STEP is in tenths of a picosecond, schematic). Each period is in ps. The spread of one run's periods is its largest less smallest single period over the fine-2 step of the period. The spread of the step takes each single period's step, the period of the upper run less the same period of the lower run over eight, and gives its largest less smallest over the mean step.

| Corner, step | fine-2 codes | Mean periods | Fine-2 step | Zero error at fine-2 | Spread of one run's periods, in steps | Spread of the step | CPU of each run |
|---|---|---|---|---|---|---|---|
| tt, 10 ps | 15, 23 | 2500.45, 2508.85 | 1.050 | 14.57 | 8.52, 8.64 | 0.040 | 184, 188 s |
| tt, 20 ps | 15, 23 | 2528.21, 2536.48 | 1.033 | -12.29 | 10.14, 10.53 | 0.672 | 129, 130 s |
| slow, 12.5 ps | 30, 38 | 2500.59, 2511.29 | 1.338 | 29.56 | 8.94, 8.78 | 0.021 | 148, 148 s |
| slow, 20 ps | 30, 38 | 2507.62, 2518.66 | 1.381 | 24.48 | 6.51, 10.35 | 0.566 | 113, 114 s |
| fast, 10 ps | 14, 22 | 2499.73, 2506.81 | 0.885 | 14.30 | 8.54, 8.47 | 0.050 | 200, 201 s |
| fast, 20 ps | 14, 22 | 2583.49, 2586.08 | 0.323 | -244.51 | 71.04, 85.06 | 13.148 | 148, 150 s |

At the chosen steps the fine-2 step lies within 1% of the time-step study's 1.059, 1.333 and 0.882 ps, and the code of zero error within 0.5 codes of the last CI's calibrated 15, 30 and 14.

A run's own single periods spread by 8.5 to 8.9 fine-2 steps at the chosen steps, because the divider's count makes the third period of the count 4.1 to 6.2 ps short and the seventh 3.4 to 5.7 ps long. That spread hides the time step's own scatter, since it reads 8.5 at 10 ps and 10.1 at 20 ps at tt. Both runs share the pattern, so the step that each single period gives cancels it, and the spread of the step reads 0.021 to 0.050 at the chosen steps against 0.566 to 13.1 at 20 ps. The row loop_calibration therefore takes the spread of the step, with the third of a step that the row held for the drift's move from cycle to cycle.

## Second round

The transistor run takes the pair's coarse and fine-1 codes with fine-2 at the code of zero error, rounded and kept four codes from each end, since the word enters 3.875 codes below it. A second round runs one more code only where zero error lies more than 3.875 fine-2 codes beyond that reach. The ceiling's kick, with its mean kept off the word, moves the period by that many codes either way in every cycle, so a smaller miss still holds the phase over the ten judged cycles. A larger one moves fine-1 or coarse, whose steps come only from the ring fit. At fast the fit missed the whole top by 18.6 fine-2 codes, so there the second run's own period and first error go to the transistor run.
