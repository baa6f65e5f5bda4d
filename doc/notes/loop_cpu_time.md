# CPU time of the loop bench

The closed loop with every analog block as transistors costs 7 to 9 CPU seconds a nanosecond in ngspice once the ring runs at 400 MHz. A run from enable through the bias wait, TDC, preset, search and 50 tracking cycles is about 2 us, which would take four to five CPU hours at each corner. The bench therefore uses the specification's two-run form (README, "The loop bench").

## Where the time goes

Device evaluation is 90% of a whole-top run (ngspice's rusage over 3 ns of the calibration deck at typical: 14.3 s of matrix load in 15.9 s). Every run steps at the bench's 20 ps at most, which keeps the ring's period within about 1% (note "Ring period depends on the largest time step"), so a nanosecond costs about the same whether the ring runs or rests.

Four changes cut the bench's CPU time and its wall time at a corner.

| Change | Run it touches | Trial that measured it (schematic, typical) |
|---|---|---|
| The output buffer is left out of the settling run, where the behavioural ring drives clk as an ideal source, so the buffer cannot act on the loop | settling run | 150 ns of the settling deck took 145 s without the buffer and 257 s with it |
| The logic's outputs drive the analog top through 1 kOhm from the bridges in place of two transistor inverters each | transistor and settling runs | 50 ns of the transistor deck took 264 s with resistors and 302 s with inverters, with the same 2756 time points |
| The logic enters tracking at the release of reset, so the ring starts on the first reference edge, and the ten cycles after it are judged, so the transistor run ends at 222 ns in place of 264 ns | transistor run | by the run's length |
| The fit takes its base period between the two coarse runs and leaves the fine-2 step to the calibration, so it makes four runs in two rounds in place of six in three. The calibration runs two fine-2 codes at once and needs one round where one to three runs came before | fit and calibration | by the runs' count |

A larger step was tried and dropped, because 25 ps moved the period by 23 ps (note "Ring period depends on the largest time step").

The transistor run costs more a nanosecond than a calibration run of the same top. Any XSPICE instance in a deck adds time points while the ring runs. The calibration deck at typical for 40 ns took 2053 time points and 238 s as it is, and 2320 points and 250 to 288 s with one adc_bridge alone, one dac_bridge alone, or a small bridge chain added and connected to nothing that the ring sees. The transistor run needs d_cosim, so it keeps that cost.

## Runs at each corner

The table gives each run's CPU time (user and system) as the bench printed it, on one ngspice thread, on the 8-core machine.
The runs are build/work/loop/tt_r, slow_r and fast_new, one whole run of the bench at each corner with a pool of two runs, while up to four other ngspice processes shared the machine. Their calibration runs ended 82 ns after the start. The bench now ends them 74 ns after it, 4 ns after the last sample, which leaves the drift the same (the three runs' waves cut at 74 ns gave the same drifts to 0.01 ps) and saves about a tenth of a calibration run.

| Run | tt | slow | fast |
|---|---|---|---|
| bias, 800 ns | 1 s | 1 s | 1 s |
| fit, two coarse runs of 35 ns at once | 133 + 140 s | 145 + 147 s | 153 + 154 s |
| fit, two fine-1 runs of 35 ns at once | 143 + 143 s | 142 + 143 s | 156 + 154 s |
| calibration, one round of two runs of 82 ns at once | 468 + 465 s | 423 + 426 s | 513 + 515 s |
| transistor run, 222 ns | 1659 s | 1108 s | 1870 s |
| settling run, 1.00 us, beside the transistor run | 690 s | 631 s | 644 s |
| cpu_s printed by the bench | 3841 s | 3165 s | 4159 s |
| wall time, start to the transistor run's end | 41.2 min | 30.6 min | 46.0 min |

The wall time at a corner is the fit's two rounds, one calibration round and the transistor run, since the settling run ends first. The fast corner sets it, at about 154 + 156 + 515 + 1870 s of CPU and 46 minutes of wall time with up to ten ngspice processes on the machine, against 41 minutes at tt. The shorter calibration runs save about 50 s of that. signoff runs the three corners at once with two runs each and the twin bench at three corners beside them, nine ngspice processes on eight cores until the twin runs end, so CI's wall time lies near the 45 minutes that it must stay under. The CI run's own figure is in the section below.

On 2 cores the pool is one run a corner, and the loop and twin benches hold about 11,200 + 2,100 CPU seconds, about 111 minutes on two cores, within CI's 120 minutes by a small margin. This is an estimate from CPU time, not a measured run.

Not run here: a clean clone's CI on 2 cores.

## CI on a clean clone

`bash .ci/run` on a clean clone of the commit that brought these changes, with an empty HOME and no other work on the 8-core machine, passed in 41 minutes 32 seconds of wall time (197.6 minutes of user CPU), and signoff ended SIGNOFF OPEN. The loop bench printed these CPU times (user and system, one ngspice thread each). They are 10 to 25% below the table above, which ran beside other work.

| Run | tt | slow | fast |
|---|---|---|---|
| fit, two coarse runs at once | 108 + 109 s | 100 + 104 s | 116 + 115 s |
| fit, two fine-1 runs at once | 111 + 113 s | 102 + 106 s | 124 + 123 s |
| calibration, one round of two runs of 74 ns at once | 393 + 396 s | 358 + 363 s | 451 + 437 s |
| transistor run, 222 ns | 1518 s | 1199 s | 1719 s |
| settling run, 1.00 us | 712 s | 679 s | 624 s |
| cpu_s | 3460 s | 3012 s | 3710 s |

The fast corner's transistor run ended last, 41 minutes in. A CI run on 2 cores was not made. The CPU time above, 10,182 s for the loop bench and about 2,100 s for the twin bench at three corners, would take about 103 minutes on two cores if the work packed perfectly, an estimate only.

A second clean-clone CI run, on the commit that dropped the unused include and record state (no change to any deck's circuit and the same figures to the last digit), passed in 45 minutes 59 seconds (212.8 minutes of user CPU) with nothing else running. Its runs took 10 to 35% more CPU time than the first run's for the same work, for example 146 s against 108 s for a coarse fit run at tt and 1835 s against 1719 s for the transistor run at fast, which ended last at 45.7 minutes. CI's wall time therefore lies at the 45-minute limit, within the spread of the machine's speed, and the fast corner's transistor run sets it. A margin needs a shorter critical path: the twin bench's 22 ns lead at a 5 ps step, which shares the cores with the fit and calibration, and the transistor run's cost of about 8 CPU seconds a nanosecond at fast are the next places to cut.

## Calibration in the transistor run's deck

The calibration now runs the transistor run's own deck (note "Calibration deck ran slower than the transistor run at the same codes"), and the fit makes one round of two runs where it made two (note "Fit takes the fine-1 step as a share of the coarse step"). signoff also runs two new command benches beside the loop bench from the start, model at three corners and logic once. A clean clone's CI on the commit that brought these changes ran 50 minutes 3 seconds of wall time (218.7 minutes of user CPU) and ended SIGNOFF FAIL, because two rows that it now printed were not in signoff/pending. The loop bench printed these CPU times.

| Run | tt | slow | fast |
|---|---|---|---|
| fit, two coarse runs at once | 146 + 150 s | 138 + 140 s | 160 + 162 s |
| calibration, two runs of 74 ns at once in the transistor run's deck | 518 + 527 s | 442 + 445 s | 610 + 612 s |
| transistor run, 222 ns | 1683 s | 1348 s | 1889 s |
| settling run, 1.00 us | 719 s | 699 s | 741 s |
| cpu_s | 3745 s | 3214 s | 4176 s |

The model bench took 85.1, 86.5 and 85.5 s of CPU at tt, slow and fast, and the logic bench 85.1 s as it printed it. The twin bench's three runs took 10.6 to 11.4 minutes of wall time each. For the first twelve minutes fourteen processes shared the eight cores, so the fast corner's calibration took 12 minutes of wall time for 612 s of CPU, and its transistor run began 16 minutes in and ended at 47.7 minutes. The fit's and calibration's CPU times rose by a third over the same runs made alone (104 s for a coarse fit run and 472 s for a calibration run at tt in run tt8).

The model and logic benches now run at a lower scheduling priority, so the loop bench's runs take the cores first. A clean clone's CI on that commit, with the two rows back in signoff/pending, passed with SIGNOFF OPEN in 51 minutes 0 seconds (223.8 minutes of user CPU) and printed the same figures. The fast corner's transistor run again began 16.3 minutes in and took 1934 s of CPU, so the lower priority did not move the path. CI's wall time therefore lies above the 45 minutes that it must stay under. The next cuts are the twin bench, whose aligned start and drift the calibration runs already hold, and the fast corner's transistor run, which sets the path.

## CI with the finished logic

A clean clone's CI on the commit that brought the tracking law with the noise, the lock rules and the carry passed in 27 minutes 17 seconds of wall time with an empty HOME and nothing else running on the 8 cores, and took 7,943 s of CPU (7,897.5 s user and 45.3 s system by /usr/bin/time), 132.4 CPU minutes. signoff ended SIGNOFF OPEN with 6 of 25 spec items passed (power, lock_typical, logic_reset, loop_count, loop_start, twin_error) and every other item in signoff/pending. The benches printed these CPU times.

| Run | tt | slow | fast |
|---|---|---|---|
| loop bench, fit | 187 s | 179 s | 205 s |
| loop bench, calibration | 626 s | 538 s | 723 s |
| loop bench, transistor run | 929 s | 801 s | 1106 s |
| loop bench, settling run | 344 s | 331 s | 373 s |
| loop bench, cpu_s | 2088 s | 1850 s | 2408 s |
| model bench | 171 s | 169 s | 181 s |

The logic bench printed 73.4 s of CPU for its 312 cases. Against the CI run recorded above on the earlier logic, the transistor runs took 41 to 45% less CPU time and the fits and calibrations 18 to 30% more, and the fast corner's transistor run, which sets the wall time, ended about 27 minutes in. The cause of the transistor runs' drop was not studied. The transistor run's deck differs from that run's in the logic's entry, which now takes the bench's kick units at cycle 0. A CI run on 2 cores was not made.

## CI with the repaired analog blocks

A clean clone's CI on the commit that brought the gated twin with its window samplers, the matched start path, the detector bench at three corners, the kick bank in the DCO and the two-stage fine-1 chain ran 28 minutes 44 seconds of wall time with an empty HOME on the 8 cores, and took 9,787 s of CPU (9,738.3 s user and 49.2 s system by /usr/bin/time), 163.1 CPU minutes. signoff ended SIGNOFF FAIL on the lock row alone, 107.2 ps at slow, which then went back into signoff/pending. The loop bench printed these CPU times.

| Run | tt | slow | fast |
|---|---|---|---|
| loop bench, fit | 134 s | 126 s | 145 s |
| loop bench, calibration | 512 s | 427 s | 584 s |
| loop bench, transistor run | 849 s | 675 s | 970 s |
| loop bench, settling run | 322 s | 311 s | 332 s |
| loop bench, cpu_s | 1817 s | 1539 s | 2031 s |

The decks of signoff print no CPU time of their own. Runs of the same decks outside CI with /usr/bin/time gave about 9 s a corner for twin_stuck, 74 to 84 s a corner for window, 259 to 272 s a corner for twin, and 508 to 631 s a corner for the detector bench's 30 samples (detector bench's own note, on the detector before the ring gate's last change). Against the earlier CI run, CI rose by 30.7 CPU minutes, most of it the detector bench's 90 samples.

## Converged step and the transistor run entered with div late

The time-step study set 10 ps at tt and fast and 12.5 ps at slow (note "Time step and tolerances of the whole top at each corner"). The calibration now makes a first round of two runs and then runs the code of zero drift alone, so it holds three runs where it held two, and the transistor run enters with div late. The loop bench ran once at each corner outside CI, with a pool of two runs, every corner at 10 ps (runs tt17b, slow17 and fast17), while up to eight other ngspice processes shared the machine. The fast run's settling run failed at once on a deck of a half-merged working copy and is left out.

| Run | tt | slow | fast |
|---|---|---|---|
| fit, two coarse runs at once | 108 + 118 s | 99 + 101 s | 98 + 100 s |
| calibration, first round of two runs at once | 370 + 368 s | 311 + 315 s | 354 + 358 s |
| calibration, second round, one run | 360 s | 338 s | 350 s |
| transistor run, 222 ns | 1053 s | 940 s | 1128 s |
| settling run, 1.00 us at 100 ps | 290 s | 298 s | not run |
| cpu_s | 2667 s | 2402 s | 2388 s, and about 330 s more with its settling run |

Against the architecture's shares for three corners (Simulation time), these runs give 62.4 minutes for the fit and calibration against 35, 52.0 minutes for the transistor runs against 90, and about 15.3 minutes for the settling runs against 20. The loop as a whole, about 130 minutes, lies within the 145 minutes of its three shares. The calibration breaks its own share by the third run a corner, which the transistor run's start on a measured code needs, and by the finer step, which costs it 1.3 to 1.4 times the 20 ps runs. The transistor runs took 11 to 39% more than in the last CI at 20 ps, far less than the doubling that the review expected.

## CI at the converged steps

A clean clone's CI on the commit that brought the converged steps, the calibration on measured codes, the transistor run entered with div late and the settling run from 200 ps ran 37 minutes 45 seconds of wall time with an empty HOME on the 8 cores, and took 11,400 s of CPU (11,345.5 s user and 54.3 s system by /usr/bin/time), 190.0 CPU minutes. signoff ended SIGNOFF OPEN with every item outside signoff/pending met. The loop bench printed these CPU times.

| Run | tt, 10 ps | slow, 12.5 ps | fast, 10 ps |
|---|---|---|---|
| fit, two coarse runs at once | 107 + 109 s | 88 + 90 s | 111 + 112 s |
| calibration, first round of two runs at once | 342 + 341 s | 263 + 261 s | 366 + 371 s |
| calibration, second round, one run | 335 s | 271 s | 366 s |
| transistor run, 222 ns | 969 s | 739 s | 1090 s |
| settling run, 1.00 us at 100 ps | 281 s | 272 s | 278 s |
| cpu_s | 2485 s | 1985 s | 2693 s |

Against the architecture's shares for three corners (Simulation time), the fit and calibration took 58.9 minutes against 35, the transistor runs 46.6 minutes against 90, and the settling runs 13.9 minutes against 20. The loop bench took 119.4 minutes against the 145 minutes of those three shares together, and CI as a whole 190.0 against 200. The calibration's excess is its third run a corner, which lets the transistor run start only at measured codes, and the finer step, which costs each run about 1.3 times the 20 ps run. Nothing was cut from the loop bench for it. The rest of CI, about 70.6 minutes by difference, holds the detector bench's 90 samples, about 28.5 minutes against its 15 (signoff/pending, detector-bench-cpu), and the twin bench at a 5 ps step, about 13 minutes against the 5 that assumed its figure would come from the calibration runs. The calibration's twin figure differs at tt and slow (note "Twin figure from the calibration runs differs at tt"), so the twin bench stays.

Against the last CI at 20 ps, the loop bench rose by 29.6 CPU minutes and CI by 26.9. The fast corner's transistor run, which sets the wall time, took 1090 s of CPU, 12% more than at 20 ps. A CI run on 2 cores was not made; 190.0 CPU minutes would take about 95 minutes on two cores if the work packed perfectly, an estimate only.

## One calibration round and a shorter settling run

The calibration now makes one round of two runs of 38 ns, which measure the ring's period from its clk edges (note "Calibration from the ring's clk periods in one round"). The settling run takes 15 tracking cycles before its ten judged ones, 502 ns, with XSPICE's truncation tolerance at the default (note "Settling run's length and tolerance"). The bench submits the transistor run before the settling run. It ran once at each corner outside CI with a pool of two runs (runs build/loopruns/tt_b, slow_b and fast_b), tt and slow at once and fast after them, while up to eight ngspice processes shared the 8 cores.

The reference run alone on the machine at the start took 105.3 s (build/reference_a). The same deck took 137 s as the fit's coarse 4 run in tt_b, and 138.3 s as the reference run beside fast_b (build/reference_b), so these runs took about 1.3 times the CPU that they take on an idle machine. The units below divide by the reference run made beside the bench runs, 138.3 s.

| Run | tt | slow | fast |
|---|---|---|---|
| fit, two coarse runs at once | 137 + 143 s | 114 + 116 s | 150 + 148 s |
| calibration, one round of two runs of 38 ns at once | 235 + 237 s | 183 + 182 s | 234 + 238 s |
| transistor run, 222 ns | 1387 s | 1052 s | 1485 s |
| settling run, 502 ns | 140 s | 143 s | 132 s |
| cpu_s | 2279 s, 16.5 units | 1790 s, 12.9 units | 2387 s, 17.3 units |
| wall time of the bench | 29.5 min | 22.6 min | 31.3 min |

| Part, three corners | Units | The architecture's budget |
|---|---|---|
| transistor runs | 28.4 | 24 |
| settling runs | 3.0 | 4 |
| fit | 5.8 | 5 |
| calibration | 9.5 | 3 |
| loop bench | 46.7 | 36 |

The calibration's two runs of 38 ns take 2.6 to 3.4 units a corner where its rounds of 74 ns took 7.5 to 10.3 in the last CI, and the settling run about 1.0 unit where it took about 2.6. The settling run came to 1.3 units by the reference run alone. The calibration stays above its share of one unit a corner, since it makes two runs of the whole top, and each spends its first 10 ns, a quarter of its points, on the held start at the ring's step. The transistor runs, 7.6 to 10.7 units a corner, hold most of the bench. The loop bench as a whole took 46.7 units against about 67 in the last CI (signoff/pending, ci-cpu), and 61.3 by the reference run alone. The earlier table's transistor runs took 969, 739 and 1090 s in CI, so these took 1.36 to 1.43 times as long under the load, near the reference run's 1.3.
