# Search correction at total lock points of -60, 0 and +60 ps

The search now ends on its own biased code and its last decision adds the bias over M to the whole fine word, with the coarse and fine-1 trials run at fine-2 = FINE2_LOW less half the bias over M (the logic's description, section "Search"). This note checks that both the search's own fine-2 and the corrected one stay inside 0 to 48, that no borrow or carry was needed, and how far the gear then had to move.

Each corner ran the relock tour of every ordered pair of ratios (20 relocks after the first lock from enable) at total lock points of -60, 0 and +60 ps, RTL in Icarus closed around the model with the corner's committed parameter set and noise, on the committed logic (sources c53e090570c7, gear floor 0). The harness read register 6 on every cycle. The search's own fine-2 is the corrected code less round(bias / M), and the tracked word is the mean of the fine-2 count plus the kick's mean over the last 20 cycles before the next write. The nine runs took 26.8 s of CPU. A second set on a local copy with the gear floor at 1 took 24.8 s and gave the same fine-2 ranges within 2 codes, with the gear's move 5.1 codes at most.

| Corner | Lock point | Search's own fine-2 | Corrected fine-2 | Borrows and carries | Learned bias | Gear's move from the corrected code, 20 relocks | The same, first lock from enable |
|---|---|---|---|---|---|---|---|
| tt | -60 ps | 5 to 15 | 13 to 25 | 0 | 49 to 73 | 3.6 codes at most | +8.8 codes |
| tt | 0 | 11 to 23 | 10 to 24 | 0 | -12 to 10 | 3.1 | +1.5 |
| tt | +60 ps | 19 to 35 | 10 to 23 | 0 | -75 to -48 | 4.0 | -4.2 |
| slow | -60 ps | 5 to 23 | 17 to 32 | 0 | 41 to 69 | 4.9 | +8.4 |
| slow | 0 | 15 to 31 | 13 to 32 | 0 | -13 to 11 | 3.9 | +2.0 |
| slow | +60 ps | 19 to 37 | 9 to 33 | 0 | -59 to -39 | 2.8 | -3.8 |
| fast | -60 ps | 13 to 19 | 13 to 27 | 0 | 27 to 48 | 2.6 | +6.1 |
| fast | 0 | 13 to 25 | 11 to 25 | 0 | -9 to 4 | 2.6 | +1.9 |
| fast | +60 ps | 13 to 25 | 10 to 19 | 0 | -45 to -26 | 2.7 | -2.1 |

The search's own fine-2 sits above the corrected code at +60 ps and below it at -60 ps, and the gear then moved at most 5 codes either way, so the correction has the RTL's sign. The bias that a lock point of 60 ps should give is 60 / (2 t_fine2), 63, 51 and 37 at tt, slow and fast, and the learned values center within 4 of it, spread 10 to 14 either way. That spread is 1.2 to 1.8 codes at M = 8 and 2.4 to 3.5 at M = 4. The first lock from enable starts from register 16's 19 steps, so at -60 ps it starts 6 to 9 codes off. Before this change the search at slow ended 1.5 to 8.6 codes above the tracked word at the natural lock point alone (Design review of the plan, section "Review of the repaired DCO, the model and the complete logic", finding 44).

Relocks less the lock point stayed within 40 cycles in 172 of 180 pairs with the floor at 0 and in 175 with the floor at 1. The misses took 41 to 74 cycles, and one pair at tt with the floor at 0 did not settle within its hold. These come after a start within 5 codes, where the gear's entry at its ceiling and the floor's wander set the time. Lock was never high for more than two cycles after the phase error, less the lock point, passed 100 ps in any of the 18 runs (a check made outside the project on the runs' traces).
