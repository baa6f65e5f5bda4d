# Search correction at total lock points of -60, 0 and +60 ps

The search now ends on its own biased code and its last decision adds the bias over M to the whole fine word, with the coarse and fine-1 trials run at fine-2 = FINE2_LOW less half the bias over M (the logic's description, section "Search"). This note checks that both the search's own fine-2 and the corrected one stay inside 0 to 48, that no borrow or carry was needed, and how far the gear then had to move.

Each corner ran the relock tour of every ordered pair of ratios (20 relocks after the first lock from enable) at total lock points of -60, 0 and +60 ps, RTL in Icarus closed around the model with the corner's committed parameter set and noise, on the committed logic (sources a20f30506464, gear floor 0). The harness read register 6 on every cycle. The search's own fine-2 is the corrected code less round(bias / M), and the tracked word is the mean of the fine-2 count plus the kick's mean over the last 20 cycles before the next write. The nine runs took 24.6 s of CPU. A second set on a local copy with the gear floor at 1 took 24.2 s and gave the same fine-2 ranges within 1 code, with the gear's move 3.9 codes at most.

| Corner | Lock point | Search's own fine-2 | Corrected fine-2 | Borrows and carries | Learned bias | Gear's move from the corrected code, 20 relocks | The same, first lock from enable |
|---|---|---|---|---|---|---|---|
| tt | -60 ps | 5 to 15 | 15 to 25 | 0 | 55 to 68 | 3.6 codes at most, 1.5 rms | +7.0 codes |
| tt | 0 | 11 to 23 | 10 to 24 | 0 | -7 to 5 | 2.6, 1.3 rms | -0.4 |
| tt | +60 ps | 19 to 35 | 12 to 23 | 0 | -68 to -51 | 3.1, 1.3 rms | -6.2 |
| slow | -60 ps | 5 to 23 | 18 to 32 | 0 | 47 to 57 | 3.8, 1.3 rms | +6.4 |
| slow | 0 | 15 to 31 | 14 to 31 | 0 | -10 to 4 | 2.7, 1.4 rms | +0.1 |
| slow | +60 ps | 19 to 37 | 10 to 35 | 0 | -56 to -42 | 2.9, 1.2 rms | -5.9 |
| fast | -60 ps | 13 to 19 | 15 to 26 | 0 | 31 to 43 | 1.7, 1.1 rms | +4.0 |
| fast | 0 | 13 to 25 | 12 to 25 | 0 | -6 to 3 | 1.9, 0.9 rms | -0.2 |
| fast | +60 ps | 13 to 25 | 9 to 20 | 0 | -40 to -29 | 2.7, 1.2 rms | -4.1 |

The search's own fine-2 sits above the corrected code at +60 ps and below it at -60 ps, and the gear then moved at most 4 codes either way, so the correction has the RTL's sign. The bias that a lock point of 60 ps should give is 60 / (2 t_fine2), 63, 51 and 37 at tt, slow and fast. The learned values center within 3.5 of it, spread 5 to 9 either way, which is 0.6 to 1.1 codes at M = 8 and 1.2 to 2.2 at M = 4. The first lock from enable starts from register 16's 0, so it starts 4 to 7 codes off at ±60 ps. Before this change the search at slow ended 1.5 to 8.6 codes above the tracked word at the natural lock point alone (Design review of the plan, section "Review of the repaired DCO, the model and the complete logic", finding 44).

Relocks less the lock point stayed within 40 cycles in 176 of 180 pairs with the floor at 0 and in 176 with the floor at 1. The misses took 41 to 74 cycles, and one pair at tt with the floor at 0 did not settle within its hold, because the phase wandered to 130 ps at the floor after lock. The others come after a start within 4 codes, where the gear's entry at its ceiling sets the time. Lock was never high for more than two cycles after the phase error, less the lock point, passed 100 ps in any of the 18 runs (a check made outside the project on the runs' traces).

The model command's own relock runs through the same logic (its seeds, floor 0, 24.5 s CPU over the three corners for the relock figure within the 46.6, 48.0 and 47.9 s of the three figures at tt, slow and fast) settled within 40 cycles less the lock point in 179 of 180 pairs, the worst 49 cycles (tt, +60 ps, 4 to 8). At zero lock point every pair took 31 cycles at every corner, where the logic before this change took up to 57 at slow. The model command judges the raw phase error, so it still prints 80 at every corner from the ±60 ps runs.
