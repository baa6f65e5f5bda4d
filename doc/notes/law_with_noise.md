# Tracking law with the ring's and the detector's noise

The law of the note "Tracking law design" was designed with the ring silent. With the ring's budget jitter on (2.22 ps rms a 2.5 ns period, white frequency noise, 6.3 ps rms of walk a reference cycle at M = 8) its floor of one kick unit corrects far less than the walk, so the phase wanders in runs of up to 24 equal decisions and the gear leaves its floor for long spells. The law was therefore designed again in the model's Python stand-in (model/law.py) with both noises on in every run. The chosen law keeps the gear's structure and registers and raises the floor from 0 to 1, whose kick is 31 >> 3 = 3 units of a quarter fine-2 load.

Every figure here comes from the model on the committed parameter sets of tt, slow and fast, with the stand-in, not the RTL. Total lock points are -60, 0 and +60 ps, set by the detector's offset, and every phase error is taken less the lock point. Lock figures are taken over 2000 cycles after 300 cycles of settling, with two noise seeds. The sweeps ran through `python3 -m model.sweep` on two processes.

## Floor against the noise

The floor is defined by the phase that an early decision moves less that moved by a late one in one reference cycle at M = 8. That is 2 M k t_kick for a kick of k units, plus the integral's share, 2 x 2^F / 32 code acting from the falling edge over half the cycle. The table sweeps it through the floor F and a least kick weight (a trial register that the RTL does not have), at the noise budget and at half of it, at a lock point of 0. Each bandwidth here is one noise seed's, which scatters by about 15% (see "Bandwidth method" below), and "over 12.5" means that the transfer was still above -3 dB at the grid's last frequency. The rms is the mean of the two seeds, the run the longer and the shares the smaller.

| Law (F, least kick) | Floor kick, units | Early less late tt, slow, fast | Bandwidth at the budget | Rms at the budget | Longest run at the budget | Floor or one above at the budget | Bandwidth at half | Rms at half |
|---|---|---|---|---|---|---|---|---|
| 0, 1 (old law) | 1 | 2.2, 2.6, 3.6 ps | 1.71, 2.10, 2.49 MHz | 18.6, 18.7, 17.2 ps | 23, 24, 19 | 0.898, 0.939, 0.978 | 2.65, 2.86, 2.99 MHz | 8.5, 7.9, 8.1 ps |
| 0, 2 | 2 | 4.1, 5.0, 6.9 ps | 1.76, 2.07, 2.63 MHz | 15.9, 14.6, 12.5 ps | 23, 21, 18 | 0.933, 0.962, 0.993 | 2.80, 3.05, 4.38 MHz | 5.7, 5.4, 5.7 ps |
| 0, 3 | 3 | 6.0, 7.4, 10.1 ps | 2.17, 2.15, 4.14 MHz | 13.6, 11.6, 9.2 ps | 22, 20, 16 | 0.970, 0.989, 0.999 | 4.44, 5.85, 8.36 MHz | 4.5, 4.8, 5.2 ps |
| 0, 4 | 4 | 7.9, 9.7, 13.3 ps | 2.52, 3.04, 6.95 MHz | 10.3, 9.1, 8.6 ps | 20, 14, 10 | 0.990, 1.000, 1.000 | 6.86, 7.98, over 12.5 MHz | 4.4, 4.9, 5.4 ps |
| 0, 5 | 5 | 9.8, 12.1, 16.6 ps | 3.95, 6.40, 9.51 MHz | 9.0, 8.4, 8.8 ps | 17, 12, 9 | 0.999, 1.000, 1.000 | 9.30, 12.11, over 12.5 MHz | 4.7, 5.2, 6.1 ps |
| 0, 6 | 6 | 11.7, 14.4, 19.8 ps | 4.64, 7.61, over 12.5 MHz | 8.4, 8.5, 9.1 ps | 11, 10, 6 | 1.000, 1.000, 1.000 | 11.32, over 12.5, over 12.5 MHz | 4.8, 5.6, 7.0 ps |
| 1, 1 (chosen) | 3 | 6.2, 7.6, 10.5 ps | 2.85, 3.17, 3.98 MHz | 12.1, 11.7, 9.7 ps | 17, 15, 10 | 0.998, 1.000, 1.000 | 4.61, 6.35, 7.66 MHz | 4.9, 5.3, 5.5 ps |
| 1, 4 | 4 | 8.1, 10.0, 13.7 ps | 3.26, 3.84, 6.97 MHz | 10.4, 9.7, 8.8 ps | 16, 11, 9 | 1.000, 1.000, 1.000 | 6.63, 8.23, over 12.5 MHz | 4.7, 5.5, 5.9 ps |
| 1, 5 | 5 | 10.0, 12.4, 17.0 ps | 3.64, 4.92, 8.14 MHz | 9.4, 9.0, 8.9 ps | 15, 11, 8 | 1.000, 1.000, 1.000 | 8.73, 11.02, over 12.5 MHz | 4.9, 5.2, 6.1 ps |
| 1, 6 | 6 | 11.9, 14.7, 20.2 ps | 6.75, 7.02, 11.09 MHz | 8.5, 8.6, 9.3 ps | 11, 9, 8 | 1.000, 1.000, 1.000 | 11.07, over 12.5, over 12.5 MHz | 5.1, 5.7, 7.2 ps |
| 1, 1, kick ceiling 16 | 2 | 4.3, 5.3, 7.3 ps | 2.67, 2.83, 3.20 MHz | 18.8, 17.0, 14.7 ps | 21, 18, 15 | 0.943, 0.987, 1.000 | 3.09, 3.86, 4.50 MHz | 6.7, 5.9, 6.0 ps |
| 2, 1 | 7 | 14.3, 17.7, 24.3 ps | 7.25, 10.44, over 12.5 MHz | 9.0, 8.9, 10.2 ps | 10, 8, 7 | 1.000, 1.000, 1.000 | over 12.5, over 12.5, over 12.5 MHz | 5.6, 6.3, 7.9 ps |

The sweep was 12 laws at three corners and two noise levels, 252 cases and 170 s of CPU. An early-less-late difference near the ring's walk (6.2 ps at tt for the chosen law) is the smallest that keeps the gear at its floor or one above and the rms within 15 ps at tt. Twice the walk (least kick 6) puts tt near 7 MHz, as the review model found. The kick unit is a quarter of each corner's fine-2 load, so the same registers give 1.7 times tt's difference at fast, where the chosen law's bandwidth already reaches 4 MHz. At half the noise every law's bandwidth rises by 1.6 to 2 times, and the chosen law's reaches 4.6 to 7.7 MHz with one seed, past the specification's 5 MHz at slow and fast.

Four laws near the choice ran again with each bandwidth from the mean of four seeds' complex transfers (144 cases, 166 s of CPU).

| Law (F, least kick) | Bandwidth at the budget, tt, slow, fast | Bandwidth at half the budget |
|---|---|---|
| 0, 2 | 1.76, 2.00, 2.73 MHz | 2.90, 3.45, 4.72 MHz |
| 0, 3 | 1.89, 1.94, 4.22 MHz | 4.65, 5.76, 8.68 MHz |
| 1, 1 (chosen) | 2.97, 3.47, 4.57 MHz | 4.87, 6.33, 8.53 MHz |
| 1, 4 | 3.32, 4.39, 7.54 MHz | 7.02, 8.61, 12.14 MHz |

A kick of 2 units would hold fast within 4 MHz, and tt needs 3 to keep its rms within 15 ps and the gear near its floor. A kick unit of equal picoseconds at every corner, rather than a quarter of each corner's fine-2 load, would allow both, but the logic would then have to take the kick's mean by a ratio that changes with the corner.

No law of the sweep gives both a bandwidth of 4 MHz or less and no run longer than 8 at every corner. Runs of 9 to 17 remain with the chosen law at the budget. A kick of 6 units cuts them to 8 to 11 but brings the bandwidth to 7 MHz and more. The runs come from the walk itself, which moves the phase 6.3 ps rms a cycle against a correction of 3.1 ps each way at the floor, so the phase can sit on one side for 10 or more cycles before the kick brings it back.

## Runs against bandwidth

The aim of no run longer than 8 cannot be met together with a bandwidth of 4 MHz against this walk. A linear proportional loop with gain K a cycle has a bandwidth of about K f_ref / 2 pi, and its phase error's correlation from one cycle to the next is 1 - K. A loop of 4 MHz (K = 0.5) under white frequency noise therefore repeats the sign of its error two times in three, and 20 runs of such a loop over 2000 cycles (numpy, seed 1) gave a longest run of 16 to 25. The longest run fell to 8 to 18 only at 8 MHz and 8 to 14 at 9.5 MHz. The stand-in agrees, with runs of 8 to 11 only for the laws whose bandwidth passes 6 MHz.

## Targets of the chosen law

The table holds the chosen law (floor 1, ceiling 4, kick ceiling 31, 4 kick units a code) with the kick unit at a quarter load. Rms, longest run and the share of cycles at the floor or one above are the worst of two seeds and three lock points. The limit cycle is taken with the ring silent and the detector's noise on. Tracking is the count of the 135 entries (three lock points, five seeds and the nine entry cases) that took more than 7 cycles to stay within 100 ps, and the worst of them. The bandwidth is the highest of the three lock points with seed 1. This sweep was 2169 cases at ratios 4 to 8, 51 s of CPU.

| Corner, ratio | Rms ps | Longest run | Floor or one above | Limit cycle ps | Bandwidth MHz | Tracking misses |
|---|---|---|---|---|---|---|
| tt, M = 8 | 13.4 | 17 | 0.998 | 17.6 | 2.98 | 9 of 135, worst 20 |
| tt, M = 7 | 13.5 | 18 | 0.999 | 15.6 | not run | 6 of 135, worst 22 |
| tt, M = 6 | 14.6 | 20 | 0.989 | 12.7 | not run | 6 of 135, worst 26 |
| tt, M = 5 | 16.0 | 20 | 0.973 | 11.2 | not run | 0 of 135, worst 3 |
| tt, M = 4 | 17.7 | 25 | 0.935 | 8.9 | not run | 3 of 135, worst 13 |
| slow, M = 8 | 12.6 | 16 | 1.000 | 17.5 | 3.17 | 3 of 135, worst 11 |
| slow, M = 7 | 12.6 | 15 | 1.000 | 20.4 | not run | 3 of 135, worst 11 |
| slow, M = 6 | 13.6 | 19 | 0.998 | 13.1 | not run | 0 of 135, worst 3 |
| slow, M = 5 | 15.0 | 19 | 0.991 | 12.0 | not run | 3 of 135, worst 13 |
| slow, M = 4 | 17.0 | 21 | 0.972 | 14.5 | not run | 0 of 135, worst 3 |
| fast, M = 8 | 10.8 | 11 | 1.000 | 19.8 | 4.37 | 6 of 135, worst 22 |
| fast, M = 7 | 10.9 | 12 | 1.000 | 18.5 | not run | 3 of 135, worst 10 |
| fast, M = 6 | 11.7 | 15 | 1.000 | 16.9 | not run | 9 of 135, worst 21 |
| fast, M = 5 | 12.7 | 14 | 1.000 | 14.5 | not run | 6 of 135, worst 13 |
| fast, M = 4 | 14.9 | 17 | 0.996 | 12.6 | not run | 6 of 135, worst 18 |

Against the targets the chosen law meets the limit cycle (8.9 to 20.4 ps against 40 ps) everywhere. It misses the others in part.

| Target | Result |
|---|---|
| gear at its floor or one above in lock | met at M = 7 and 8 at slow and fast within 0.1% of the cycles, 0.2% at tt; at M = 4 the gear spends 0.4 to 6.5% of the cycles two or more levels up |
| no run of more than 8 equal decisions over 2000 cycles | missed everywhere, runs of 11 to 25, and out of reach below about 8 MHz (section above) |
| bandwidth 4 MHz or less with the noise on | met at tt and slow (2.98 and 3.47 MHz), missed at fast (4.63 MHz), over four seeds in `python3 -m model.run` |
| limit cycle at M = 8 of 40 ps or less | met, 17.6, 17.5 and 19.8 ps |
| tracking from the search's residual within 7 cycles | missed in 2 to 7% of the entries with the noise on, the worst taking 26 cycles |
| rms phase error in lock (random jitter row 15 ps) | 13.4, 12.6 and 10.8 ps at M = 8; 15.0 to 17.7 ps at M = 4 and 5 at tt and slow |

The tracking misses start on the 100 ps edge of the window with the fine-2 code 2 off. The noise's reversals lower the gear to its floor before the code error is taken up, and the integral at the floor (2/32 code a decision) then needs 10 to 30 cycles while the phase drifts past 100 ps, peaking at 104 to 166 ps. With the ring silent and the detector's noise on, the same law tracked within 2 cycles in all 135 entries at M = 8 at each corner (a run of `run.entry_cycles` with the noise of `run.LIMIT_NOISE`, 2.5 s of CPU). At the smaller ratios the kick moves the phase by M, while the walk a reference cycle is the same, so the floor corrects less and the runs grow.

A floor of 2 with a ceiling of 5 gives the same kicks with twice the integral step. It missed more entries (12 to 21 of 135 at M = 8) with rms of 19.7 and 20.3 ps at slow and tt, so it was dropped (873 cases, 32 s of CPU).

## Kick unit

The built kick bank's unit is 0.158, 0.154 and 0.173 of a fine-2 load at tt, slow and fast (kick bench, schematic), where the law assumes a quarter. The chosen law ran with that unit, once with the compensation of the kick's mean at 4 units a code and once with it at the measured ratio (6.3, 6.5 and 5.8 units a code, which the RTL cannot express, since it takes powers of two). Both runs used ratios 8 and 4 and five entry seeds (873 cases each, 28 s and 29 s of CPU).

| Kick unit, compensation | Rms ps at M = 8, tt, slow, fast | Tracking misses at M = 8 | Rms ps at M = 4, tt |
|---|---|---|---|
| quarter load, 4 a code (chosen) | 13.4, 12.6, 10.8 | 9, 3 and 6 of 135 | 17.7 |
| built unit, 4 a code | 20.6, 18.9, 14.9 | 24, 33 and 24 of 135 | 30.4 |
| built unit, measured ratio | 19.9, 18.5, 16.2 | 24, 24 and 24 of 135 | 26.2 |
| quarter load 5% small, 4 a code | 14.0, 12.9, 10.8 | 3, 9 and 9 of 135 | 18.9 |
| quarter load 5% large, 4 a code | 12.9, 11.6, 10.4 | 9, 3 and 9 of 135 | 18.5 |

Compensating by the measured ratio does not help, because the built unit leaves every kick at 0.62 to 0.69 of the designed one, so the floor corrects about 4 ps of the 6.3 ps walk and the ceiling slews less. Restoring it in the logic would take weights above 31 and a divider in the mean's term. The kick load must therefore be resized to a quarter of a fine-2 load within 5%. With the unit 5% off either way the figures stay within the scatter of the nominal law's (bandwidth 2.83 to 4.57 MHz, one seed; limit cycle 15.5 to 22.7 ps).

## Bandwidth method

One seed's bandwidth scattered by about 15% with the noise on. At fast with the chosen law a 5 ps tone gave 3.98, 4.78, 4.50 and 5.24 MHz over seeds 1 to 4, and a 2.5 ps tone 6.27, 4.82, 6.48 and 8.95 MHz. At tt the 5 ps tone gave 2.85, 3.21, 2.38 and 3.13 MHz, and at slow 3.17, 3.81, 3.45 and 3.78 MHz (24 runs from a short script around model.sweep.job, one seed a run, 41 s of CPU). The model bench therefore takes the mean of the complex transfers of four seeds at each frequency. The 2.5 ps tone sees a higher gain, as a bang-bang detector does for a smaller input, and needs more seeds for the same scatter, so the 5 ps tone stays.

## RTL with the floor of 1

`python3 -m model.run --corner C` ran the RTL through cocotb with the floor of 1 and the conditions that model/cocotb_loop.py still takes, detector offsets of -60, 0 and +60 ps with the ring silent (61.7, 59.8 and 79.0 s of CPU at tt, slow and fast). Relock printed 80 cycles, the hold, at every corner, and 31 cycles at zero offset at each corner, where the floor of 0 took 57 at slow. The limit cycle was 16.0, 22.8 and 20.5 ps. The bandwidth with the ring silent was 7.56 and 8.97 MHz at tt and slow, and at fast the transfer stayed above -3 dB at 12.5 MHz, so the bench printed no bandwidth and failed. With the ring silent the detector sees only its own 1 ps, its gain rises several times, and the floor's kick of 3 units acts as a far wider loop.

The same RTL bandwidth run with the ring's and the detector's budget noise on and at total lock points of -60, 0 and +60 ps, one seed a lock point and the complex transfers not averaged, gave 2.84 to 3.26 MHz at tt, 2.96 to 3.75 MHz at slow and 4.31 to 4.80 MHz at fast (40.5, 35.7 and 34.0 s of CPU). That agrees with the stand-in's 2.98, 3.47 and 4.63 MHz within a single seed's scatter. The run set the module's noise and offsets from a script without changing model/cocotb_loop.py.

## Runs

`python3 -m model.run --corner C --law-only --ratios 8,7,6,5,4` printed the chosen law's figures in 21.6, 24.9 and 35.6 s of CPU at tt, slow and fast. The sweeps above are reproduced by `python3 -m model.sweep floor` and `python3 -m model.sweep targets` with the laws given as JSON (doc/model.md).
