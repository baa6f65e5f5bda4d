# Calibration deck ran slower than the transistor run at the same codes

The transistor run at fast drifted early by about 17 ps a cycle from codes that the calibration had placed within 0.1 fine-2 step of zero drift, and the runs at typical and fast both began with every decision early.

## Cause

The calibration ran the whole top with static sources on the code ports, and the transistor run runs the same top with the logic in d_cosim. The ring's period depends on the time steps that ngspice takes (note "Ring period depends on the largest time step"), and the XSPICE instances of the logic add accepted and rejected steps. Both decks were run at typical for 82 ns at coarse 9, fine-1 5 and fine-2 23, the second one with the logic entered at those codes and forced to hold them with track low, so neither deck kicks.

| Deck | Phase errors at 30, 50 and 70 ns | Drift | Time points accepted, rejected | Newton iterations |
|---|---|---|---|---|
| calibration deck, static code sources (loop bench run tt_r, run again with rusage) | 61.5, 69.5, 79.7 ps | +9.10 ps a cycle | 4204, 53 | 18196 |
| transistor run's deck, logic holding the codes | -12.1, -35.2, -57.6 ps | -22.77 ps a cycle | 4939, 788 | 22969 |

ngspice prints "Reducing trtol to 1 for xspice 'A' devices" for every deck with an XSPICE instance, so the transistor run's steps follow a truncation-error tolerance of 1 where the calibration's followed the default of 7. A calibration deck at typical run for 40 ns with trtol=1 and the same 20 ps largest step gave a period of 2497.0 ps against 2501.6 ps at the default, the same 4 ps. The transistor deck with a print step of 20 ps in place of 10 ps gave the same points and the same drift to 0.01 ps. The difference is 32 ps a cycle, about 4 ps a ring period or 0.16% of it, which is more than four fine-2 steps at typical.

## Fix

The calibration now runs the transistor run's own deck, which also keeps any other effect of the XSPICE instances the same in both runs, with the logic entered at the pair's codes and holding them with track low (the tracking entry's HOLD parameter). Its codes then hold in the judged run. The calibration runs take the XSPICE cost of the transistor run, 26% more Newton iterations than the deck without it in these two runs.
