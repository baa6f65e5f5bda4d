# Tracking law design

The tracking law was designed in the model's Python stand-in of the gear (model/law.py) on the parameter sets of model/parameters/, before the RTL takes it. Every figure below comes from the model at M = 8, with the detector's 1 ps budget noise and the ring silent unless a line says otherwise. The rows were a limit cycle of 40 ps pp or less, an effective bandwidth of 4 MHz or less, and tracking from the search's residual (fine-2 code 2 off either way or on, first comparison 100 ps from the lock point either way or on it) inside 100 ps of the lock point within 7 cycles, staying there for the 60 cycles of the run. The law's knobs were the kick unit (r, in fine-2 loads), the kick weight at the ceiling (KC), the ceiling (C) and the floor (F).

## Plain structure

The integral absorbs the one-sided kick's mean. That does not work, because every change of gear changes the kick's mean and so steps the ring's frequency by half the change in kick weight. After the gear falls from the ceiling, the integral at the floor moves by 1/32 code a cycle and cannot follow a step of a few codes before the phase passes 100 ps. The search's code also carries no kick, so the entry itself holds a frequency error of half the ceiling's kick.

| Law (r, KC, C, F) | Limit cycle tt, fast | Tracking cycles tt, fast | Note |
|---|---|---|---|
| 0.15, 16, 5, 0 | 4.6 ns, 6.3 ns | never, never | the gear's raises pump a growing swing |
| 0.1, 31, 5, 0 | 4.0 ns, 5.5 ns | never, never | the same |
| 0.25, 31, 5, 0 | 10.4, 15.1 ps | 46, 38 | |
| 0.2, 31, 4, 0 | 11.1, 31.5 ps | 19, never | best at tt |
| 0.4, 16, 4, 0 | 10.5, 15.6 ps | 19, 56 | |
| 0.25, 24, 5, 0 | 10.4, 17.9 ps | 28, 24 | best at fast |

The grid was r of 0.1 to 0.5, KC of 8 to 31, C of 3 to 5 and F of 0 or 1, 168 laws at tt and fast (94 s and 96 s of CPU). No law tracked within 7 cycles at either corner, and the best took 19 at tt and 24 at fast. "never" means the run ended outside 100 ps.

## Mean kick taken off the word

The change kept is a compensation of the kick's mean. The kick unit is a fixed fraction of a fine-2 load, one quarter here, so the logic knows the kick's mean in codes. When the kick weight changes by dw, the word moves by dw / 8 code the other way (dw x 4 in 1/32 code), and the entry loads the search's code less the ceiling's mean. The kick then acts as plus and minus half its weight about a word that already holds the right frequency. In the RTL this is one term in the gear's adder.

| Law (units a code, KC, C, F) | Limit cycle tt, slow, fast | Bandwidth tt, slow, fast | Tracking cycles tt, slow, fast |
|---|---|---|---|
| 4, 31, 4, 0 (chosen) | 10.6, 11.4, 16.1 ps | 3.14, 3.51, 3.52 MHz | 2, 2, 2 |
| 4, 31, 5, 0 | 9.2, 11.6, 26.9 ps | not run | 12, 12, 1 |
| 8, 31, 4, 0 | 21.0, 31.4, 47.2 ps | not run | 19, 12, 16 |
| 2, 16, 4, 0 | 13.9 ps, not run, 16.6 ps | 5.25, 5.49 MHz, not run | 1, not run, 21 |
| 2, 16, 5, 0 | 10.6 ps, not run, 15.4 ps | 4.81, 5.51 MHz, not run | 12, not run, 1 |
| 2, 31, 5, 0 | 11.1 ps, not run, 15.5 ps | 5.21, 5.56 MHz, not run | 1, not run, 4 |

The chosen law's limit cycle and bandwidth are the output of `python3 -m model.run` at each corner (6.5 to 9.2 s of CPU a corner). Tracking in the rows with 4 and 8 units a code is the worst of 6 seeds (84 laws at three corners, 268 s of CPU), and in those with 2 units a code of one seed (135 s and 131 s of CPU for 108 laws at tt and fast). The bandwidths of the 2-unit laws come from an earlier version of the stand-in, which loaded the compensated word before the aligned start rather than on the falling edge after it. Its limit cycles differed from the final version's by up to 4 ps, so those bandwidths are indicative only.

Half-load units (2 a code) track as fast but pass 5 MHz, because the floor's kick is one unit. With eighth-load units (8 a code) the kick is too weak against the integral, and none of the 42 laws tried (KC of 8 to 31, C of 3 to 5, F of 0 or 1, three corners, 6 seeds) tracked within 7 cycles at every corner. Of the 42 with quarter-load units only the chosen law and the same law with a floor of 1 did. The ceiling of 5, which the plan named, overshoots at tt. With a ceiling of 4 the gear spans 16:1 on the integral (1/32 to 1/2 code) and 31:1 on the kick.

## Margins of the chosen law

The kick unit must be a quarter of a fine-2 load, because the compensation assumes that ratio. With the ring silent, 20 detector noise seeds and the 9 entry cases, tracking stayed within 7 cycles in 180 of 180 cases at tt and slow and 179 of 180 at fast. The miss (seed 9, code 2 low, 100 ps late) peaked at 106 ps and stayed inside after cycle 18. Kick units of a third and a fifth of a load, each with its own compensation rounded to 1/32 code, did worse at M = 8 over 20 seeds: with thirds 34 of 180 cases missed at slow and the bandwidth reached 4.24 MHz at fast, and with fifths 20 and 19 of 180 missed at slow and fast. A unit of 1/6.4 of a load, with 2.5/32 code of compensation a unit, missed 20 of 180 at slow and 39 of 180 at fast, and its limit cycle at fast was 34.5 ps. A kick unit off by 5 or 10% broke the row at one corner or another (for example 23 cycles at fast with a unit 5% large, 11 at slow with a unit 10% small), so the kick load must be drawn as a quarter copy of the fine-2 load and checked in the whole top. At M = 5 and fast 5 of 27 cases (3 seeds) took more than 7 cycles, the worst 15, and every other ratio from 4 to 7 tracked in 2 cycles or fewer at every corner.

The effective bandwidth depends on the tone's amplitude, as a bang-bang loop's does. The figures above use 5 ps. A 2.5 ps tone gave 4.40 and 4.47 MHz at tt, 4.87 and 5.05 MHz at slow and 3.74 and 3.79 MHz at fast (two seeds, 8000 cycles), and a 1.25 ps tone gave 5.3 to 6.4 MHz. With the ring's budget jitter a 5 ps tone gave 2.2 to 2.5 MHz. The transfer also peaks at about 1.6 to 2.0 near 2 MHz with a 5 ps tone.

Every run here is the Python stand-in, not the RTL. The ring's budget jitter was left out of the tracking and limit-cycle rows, and it makes the phase error 18 to 20 ps rms in lock (note "Ring jitter budget against the random jitter row").
