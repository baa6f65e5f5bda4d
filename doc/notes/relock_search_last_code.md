# Relock and the search's last code

A relock starts the gear from the search's own result plus the learned bias over the new M. The bias is M times the distance from the search's own fine-2 result to the mean tracked word, so any error of that result comes back in every relock scaled by the ratio of the two M. A search that ends within two codes and takes the middle of the last pair leaves up to a code of quantization, and the ring's budget jitter of 6.3 ps rms a reference cycle adds about as much to the last comparisons. From M = 8 to M = 4 the learned error doubles. With the aligned start, which places div at the phase of an exact start and so up to 60 ps from the detector's total lock point, a residual of two codes at M = 4 carried the phase past 100 ps before the gear, already at its floor after the first reversals, took it back.

The search now resolves fine-2 to one code with a fourteenth decision, which makes a search 28 cycles and a relock at best 33. Two carry changes came with it. A carry may act before the gear settles only when the tracking word itself is within 2 codes of an end, because the level word carries up to four codes of kick mean above the word at the gear's upper levels and never reached the old test at the low end. The carry zone stops at 4 codes, because at fast, where the fine-1 step is about 10 codes, a zone of (48 - S)/4 put a relock's corrected word inside a zone and carried it before the relock had settled.

Each line below is 120 relocks at each corner, the model's 20 ratio pairs at total lock points of -60, 0 and +60 ps with noise seeds 1 to 6, run through the RTL with the committed parameter sets (about 2 minutes of wall time with four simulations at once).

| Logic | Pairs over 40 cycles, tt | slow | fast | Worst |
|---|---|---|---|---|
| 13 decisions, zone (48 - S)/4 on the level word | 9 of 360 | 1 of 360 | 11 of 360 | 59 |
| 14 decisions | 7 | 2 | 2 | 79 |
| 14 decisions, the end judged on the word | 8 | 2 | 2 | 79 |
| 14 decisions, the end judged on the word, zone at most 4 codes (kept) | 5 | 2 | 2 | 79 |

The pair that takes 79 cycles at tt is the first relock after enable, from M = 8 to M = 4 at -60 ps. Its bias comes from one lock alone, whose search ended about 9 codes below the tracked word where the lock point accounts for 7.8, so the relock to M = 4 started about 2.5 codes slow with the phase 60 ps past the lock point. The gear sat at its ceiling for 16 decisions while it took that back, the ceiling rule restarted the sequence, and the second search ended under 100 ps only at the end of the hold. The relock row stays pending with these figures.
