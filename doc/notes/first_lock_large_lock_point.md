# First lock from enable at a large lock point

With M written before enable, the first lock from enable did not come at M = 4 when the detector's total lock point was large. The sequencer stopped in HALT with unreachable high.

## What failed

The logic bench's enable cases at each M from 4 to 8, total lock points of -60, 0 and +60 ps and the fixed half period moved by -0.5 to +0.5 of a coarse step in tenths, 495 runs of 300 cycles, were first run on the logic before the fix (sources 711ccc95a3ca, runs before_tt, before_slow and before_fast, model with the RTL). 42 of them stopped in HALT, 27 at tt, 9 at slow and 6 at fast.

| Lock point | tt | slow | fast |
|---|---|---|---|
| +60 ps | M = 4 at all 11 positions, M = 5 at 5, M = 6 at 4, M = 7 at 2, M = 8 at 1 | M = 4 at 5, M = 5 at 3, M = 6 at 1 | M = 4 at 5, M = 5 at 1 |
| 0 ps | none | none | none |
| -60 ps | M = 4 at 4 | none | none |

## Cause

At enable the bias is minus register 16, which is 0, so the first search ends lp / (2 M t_fine2) fine-2 codes long, 15.7 codes at tt for 60 ps at M = 4. The gear starts at its ceiling from the search's code and slews the word by that much, and the slew overshoots by about as much again before the first reversal.

At +60 ps the word falls to fine-2's 0 while the gear is still at its ceiling. There the kick's mean alone fills the carry's low zone, so the carry does not act, and a decision that would take the word below 0 restarts the sequence. At M = 8 and tt with the target at -0.3 of a coarse step, for instance, the search ended at fine-2 14 with the ring needing about 6, and the overshoot took the word to 0. At -60 ps and M = 4 the word slewed upward for the 48 decisions that the ceiling allows before the first learned bias, and that rule restarted the sequence.

Either way the restart's search repeated the first one with the same bias, since nothing had been learned. The second loss of lock then stopped the sequencer in HALT.

## Fix

A restart from a fine-2 end or from the ceiling, before the first bias is learned since enable and with no carry since the search, now takes the bias from the tracked word at that decision. It is the learning's formula, M times the tracked word less the search's own result, with the word of that one decision in place of the mean over the lock window. It does not count as a learning, so the next spell keeps the ceiling's longer wait and waits for the floor test. The next search shifts its trials and corrects its result by that estimate, and the first lock comes from it.

The smoke bench keeps a case for it. At a detector offset of +60 ps, M = 8 and register 16 at 0, the first spell gives up after 86 to 90 falling edges at seeds 1 to 10, the bias takes the word's estimate of -57 to -73, and lock comes 69 to 85 cycles later after one TDC step, with the bias learned.

## Runs after the fix

The logic bench with these cases, and with cases at +64 ps as well, is in the note "Logic bench around the model". Every case at -60, 0 and +60 ps reached its first lock.

The same enable case at other lock points, with seeds from 5001 on and 400 cycles, was run by hand over the 11 positions on the kept logic (runs sweep_tt4, sweep_slow4, sweep_fast4, sw_tt4b, s64_tt, s64_slow, s64_fast and sw_CORNER_M, model with the RTL), and those runs were not kept as cases. The table gives the positions of 11 that stopped in HALT.

| Lock point | M | tt | slow | fast |
|---|---|---|---|---|
| -120 ps | 4 | 1 | 0 | 0 |
| -105 ps | 4 to 8 | 0 | 0 | 0 |
| -90 and -75 ps | 4 | 0 | 0 | 0 |
| +64 ps | 4 | 1 | 1 | 0 |
| +66 ps | 4 | 1 | 0 | 0 |
| +66 ps | 5 to 8 | 0 | 0 | 0 |
| +75 ps | 4 | 1 | 3 | 0 |
| +90 ps | 4 | 3 | 0 | 1 |
| +105 and +120 ps | 4 | 8 and 9 | not run | not run |

So the first lock from enable came at every M and position for total lock points from -105 to +60 ps at the three corners. Above +60 ps some positions at M = 4 stop in HALT. There the second search's corrected fine-2 falls within the ceiling's kick mean of 0, so the gear enters with its word at 0, and the overshoot of a first spell at M = 4 also spoils the word's estimate.

## Attempts not kept

Three changes aimed at lock points above +60 ps, each run on the enable case by hand, were not kept.

1. A carry at fine-2's low end at any gear level, taking W below 2 as in the low zone. With a margin of 3 codes at each end and a ceiling wait of 63 decisions, and without the fix above, every case at tt passed but enable_m7_+60ps_+0.1_fast stopped in HALT. The carry came during the gear's overshoot with fine-1 at 0, so it moved the coarse code. Its estimated rest of 10 codes, from registers 17 and 8, stood against about 1.6 codes at fast, the ring still needed a word below fine-2, and the carry still settling held back a second one. With the fix above and W below 2 alone, +75 ps passed at M = 4 at tt and slow, but enable_m4_+60ps_+0.3_slow and temperature_slower_fast_carry failed.
2. A borrow from fine-1 wherever the corrected fine-2 lies below 4, the ceiling's kick mean, so the gear does not enter at 0. At M = 4 and tt 1 position of 11 failed at +60 ps, 1 at +66 ps and 2 at +75 ps.
3. The estimate taken from W alone, without the kick's mean, with and without the borrow of attempt 2. At M = 4 2 positions failed at +64 ps at tt, and 1 or 2 at slow.

The halts that remained at M = 4 from +45 to +60 ps, and their fix, are in the note "First lock from enable near fine-2's low end".
