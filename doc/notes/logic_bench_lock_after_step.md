# Lock held beyond 100 ps after a phase or frequency step

The logic bench's step cases lock at M = 8 and then delay the ring by 150 ps, advance it by 150 ps, or slow every ring delay by 0.15%, which drifts div 30 ps a reference cycle. On the logic sources 9867ddf025e1 (RTL in Icarus closed around the model at each corner's parameter set), lock stayed high through every excursion. The phase error, less the lock point, stayed beyond 100 ps with lock high for the cycles below, and lol rose only once.

| Case | tt | slow | fast |
|---|---|---|---|
| phase step +150 ps | 12 cycles | 18 cycles | 14 cycles |
| phase step -150 ps | 15 cycles | lock low before the step | 10 cycles |
| frequency step 30 ps | 39 cycles, then lol as fine-2 reached code 0 | 33 cycles | 29 cycles |

The cause is the lock detector's rules. It drops lock after 16 decisions at the gear's ceiling, on div_late low, or on a word pushed past a fine-2 end. In these runs div_late never fell and the gear never held its ceiling for 16 decisions, and only the frequency step at tt drove fine-2 to code 0, at the cycle before lol rose. The window_early and window_late inputs reach the logic but no rule reads them. The design review's finding 54 found the same with a model of the gear's rules.

The fix is the one of the vertick architecture, section "Revision after the second review": lock drops on two consecutive window samples outside, on a run of equal decisions two or more levels above the floor, or on the word moving more than a set count of codes since lock. It is not made here, and the cases stay in the bench as failures until the logic meets them.
