# Settling run from 200 ps with the fitted kick bank

The settling run overshot a 1 ns phase error (note "Settling run overshoots a 1 ns phase error"), and the design review's finding 42 puts that case among the loss-of-lock cases. The run now follows the architecture's second revision. It enters tracking four fine-2 codes long with its start 200 ps late, and the behavioural ring carries the DCO's kick bank. Each unit adds the kick bench's ratio of one fine-2 load (0.256, 0.261 and 0.254 at tt, slow and fast) times the fitted fine-2 step to the half period while kick and its weight bit are high. The logic compensates the kick's mean at the law's 4 units a code, as in the transistor run.

You get these figures from a settling run alone, started from CI's last calibrated fit and codes at each corner and anchored as the bench anchors them (runs build/runs/final_tt, kick_slow and kick_fast). Each is schematic bias, TDC and detector with the fitted behavioural ring and divider and the RTL.

| Figure | tt | slow | fast |
|---|---|---|---|
| Entry codes (coarse, fine-1, fine-2) | 10, 3, 28 | 3, 6, 29 | 17, 7, 16 |
| Kick unit, fs of half period | 145.5 | 175.8 | 81.1 |
| Phase error at the first sample, ps | 250 | 212 | 228 |
| Samples of 100 ps or more, from the first | 10 | 8 | 11 |
| settle_error_ps, last ten cycles (limit 100) | 41.1 | 64.8 | 34.6 |
| cosim_reversals | 42 | 25 | 0 |
| CPU time of the run | 304 s | 316 s | 328 s |

The phase holds for a few cycles while the gear undoes the four codes, then falls within 100 ps and stays near the detector's lock point, about 35, 52 and 25 ps at tt, slow and fast, and it never crosses zero. The same start from CI's fit with the earlier ring and settings gave 1158.976 ps at tt, CI's figure to the last digit (build/runs/baseline_tt, 308 s of CPU).

These runs take the fit and codes of CI's last run and do not run the fit or the calibration. The whole loop bench at tt with the fit taken from CI's fit.json ran the calibration again, came to CI's codes and rest of -0.491 fine-2 steps, and gave the same 41.087 ps (build/runs/bench_tt, 296 s of CPU for the settling run, 1551 s for the bench), with the transistor run's 73.509 ps unchanged. The entry with the codes four below, which the bench takes where fine-2 has no room above, was not run.

tests/test_dco_behavioural.py runs the behavioural ring alone in ngspice and checks its period at fixed codes with kick low, kick high with no weight, weight without kick, and weights 1, 2, 4, 8, 16, 31, 21 and 10, each to 0.02 ps. Four faults planted in copies of the ring (stage 3 at half its weight, two weight bits swapped, bit 4 on without kick, and the fixed delay not cut for the new stages) each failed 1 to 12 of its 13 tests.
