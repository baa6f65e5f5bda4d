# Fine-1 step measured after the search

The carry and the search's borrow need the fine-1 step in fine-2 codes, and the search does not measure it, so the first carry takes register 17 (note "First carry with an estimated fine-1 step"). One way to measure it was built and tried, and it is not in the logic.

After a search that follows a TDC step, where no relock budget applies, five more trials resolved fine-2 at the neighbouring fine-1 code, up from a result in the upper half of fine-2 and down otherwise. The step was the difference of the two results, kept only where the second result lay at least two codes inside the range. The sequence grew by 10 cycles after enable. In the smoke bench's loop it measured 26 to 28 codes against the loop model's 26.7, and it found no step where the neighbour's result fell outside the range, as it must where the step is over half the range.

| Variant | Result | Run |
|---|---|---|
| the measured step used by the carry, the search's borrow and the learned bias, the search's trial point set from it, and the nearer of the two results to the middle kept | logic bench failures 12 to 16 against 8 without the measurement, the new failures all relocks of 43 to 72 cycles at -60 and +60 ps | logic bench, three corners, one run each |
| the measured step used by the carry alone, 13 decisions | five of the six slow temperature ramps carried cleanly (every carry without lol or TDC step) where none did before, but relocks over 40 cycles rose to 5, 10 and 42 of 360 at tt, slow and fast | relock runs over six seeds, note "Relock and the search's last code" |
| the same with the carry zone at most 4 codes and 14 decisions | 5, 10 and 7 of 360, against 5, 2 and 2 without the measurement | the same runs |

At fast the larger zone that a measured step of about 10 codes gives carried relocks that had not settled. At slow the relocks at +60 ps failed throughout the ratio tour with the measurement on, 10 of 120 against 2, and the cause was not found. The relock row is a binding row of the specification, so the measurement was left out, and the first carry's step stays the register's estimate.
