# Logic bench with the phase window and the corrected search

The logic bench ran at tt, slow and fast on the logic that locks on the gear's level with the phase window, learns the bias from the mean word and corrects the search by it (RTL in Icarus closed around the model at each corner's committed parameter set, model files 68dcf89cf408). You repeat the committed run with `python3 scripts/logic_bench.py --pool 2`.

| Run | Logic sources | Gear floor | Failures | CPU time | Wall time |
|---|---|---|---|---|---|
| parent commit ccfd98a | 9867ddf025e1 | 0 | 57 of 200 | 115.3 s | 52 s |
| committed logic | a20f30506464 | 0 | 27 of 200 | 107.2 s | 38 s |
| committed logic with FLOOR_RESET 1 in a local copy of regs.sv | c6bae9699a99 | 1 | 20 of 200 | 118.1 s | 43 s |

The floor of 1 is the law's likely retuning (a floor kick of 3 units). It was run on a copy outside the repository and is not committed.

## Failures of the committed logic, by cause

| Cause | Cases |
|---|---|
| The bench judges the raw phase error, so the natural lock point of 17 to 29 ps or a total lock point of ±60 ps counts against the 100 ps. Each of these settles within 40 cycles, or holds under 100 ps, when the error is taken less the lock point. | bias_ramp_slow_8_to_5 (41 cycles), duty_40_fast_8_to_5 (41), duty_60_fast_5_to_8 (46), offset_+60ps_fast_8_to_5 (53), offset_+60ps_tt_5_to_8 (never), offset_+60ps_tt_8_to_5 (61), offset_-60ps_fast_5_to_8 (57), offset_-60ps_fast_8_to_5 (55), offset_-60ps_tt_first_lock (128.6 ps raw, 68.6 ps less the lock point) |
| The gear's floor of 1/32 code cannot hold the ring's walk, so the phase wanders at the floor and the window drops lock, or the floor test is not met by the first write. All pass with a floor of 1. | boundary_+0.50_fast_first_lock, duty_40_fast_first_lock, fine_ratio_30_tt_5_to_8, offset_+60ps_tt_first_lock (also 134.1 ps raw, 74.1 ps less the lock point), offset_+60ps_slow_5_to_8 (53 cycles raw, 78 less the lock point, where the phase wandered to 126 ps at the floor), relock_fast_first_lock, relock_tt_5_to_4 |
| A relock starts about 3 codes from the tracked word, the gear falls from its ceiling to floor + 1 on three reversals of noise, and the phase runs to 130 ps before it turns (55 cycles less the lock point, lock low at the end of the hold). | bias_ramp_slow_5_to_8 |
| With the fine-1 steps scaled to 16 fine-2 codes, the relock to M = 5 starts about 5 codes above the tracked word and the phase reaches 157 ps (45 cycles less the lock point, lock low at the end of the hold). The cause of the start's error is not found. | fine_ratio_16_slow_8_to_5 |
| The bias ramp leaves the TDC 20% slow at the TDC step, so it counts 10 laps, the preset falls off the line twice and the sequencer halts with unreachable until the first write. The parent commit fails the same way. | bias_ramp_slow_first_lock |
| The carry is not built. | temperature_slower and temperature_faster at tt, slow and fast (6) |
| The search moves the coarse code while the slow first trial's ring still runs. The ring-stopped wait is built elsewhere. The unreachable flag itself now rises at every corner, fast included. | unreachable_tt_ring_stopped, unreachable_fast_ring_stopped |

With the floor at 1 the second group passes, but for offset_+60ps_tt_first_lock's raw error (100.8 ps, 40.8 ps less the lock point), and bias_ramp_slow_5_to_8 passes. Instead fine_ratio_23_fast_5_to_8 (41 cycles) and offset_+60ps_slow_first_lock (109.9 ps raw, 49.9 ps less the lock point) join the first group, offset_-60ps_tt_first_lock reads 108.8 ps (48.8 ps), and offset_-60ps_fast_5_to_8 and offset_+60ps_tt_5_to_8 leave it. fine_ratio_16_slow_8_to_5 fails on its 46 cycles raw alone.

## Lock against the phase error

The bench does not yet check that lock is never high for more than two cycles after the phase error, less the lock point, first passes 100 ps. A check made outside the project on the traces of these runs found no such cycle in the 60 runs of either floor. On the parent commit's logic it found 24, in offset_-60ps_fast and four of the temperature cases, with lock high for 9 to 182 cycles beyond 100 ps.

Every loss of lock in tracking at the floor of 1 followed two window samples outside, except one in temperature_slower_slow that came from the drift rule. At the floor of 0 the same holds except two in temperature_faster_tt, from 16 equal decisions above the floor, and one in temperature_slower_tt, from the drift rule. Outside the temperature cases no loss of lock came from the run or drift rules.
