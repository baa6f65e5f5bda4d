# Fine-2 step nearly vanishes at the fast corner

The loop bench's fit at fast (ff, 1.26 V, -40 C, schematic) measured the ring at coarse 17 with the codes below, each run 35 ns at the bench's 20 ps step (fit runs of the loop bench, 1062 s CPU for all six).

| Codes (coarse, fine-1, fine-2) | Period |
|---|---|
| 17, 4, 24 | 2521.6 ps |
| 17, 0, 24 | 2445.2 ps |
| 17, 8, 24 | 2580.1 ps |
| 17, 4, 48 | 2523.2 ps |

Twenty-four more fine-2 loads lengthened the period by 1.7 ps, a step of 0.07 ps, against 1.07 ps at typical and 1.05 ps at slow from the same fit. The whole fine-2 range was then 3.3 ps while a fine-1 code moves the period by 15 to 19 ps, so fine-2 could not bridge two fine-1 codes at fast, three calibration runs ended 270 fine-2 steps of the fit off, and the bench stopped before its transistor run.

The cause was the load itself. It was a starved tri-state inverter whose disabled inner nodes floated, so the charge that it showed depended on where those nodes started. At -40 C leakage did not move them within a run, and a run that starts from a supply ramp left them where the fine2 bench, which starts from an operating point, did not (note "Fine-2 loads with floating inner nodes").

The load is now a pair of MOS capacitors with driven back plates and no floating node. The loop bench's fit at fast with it (run build/work/loop/fast_newload, schematic) gave a fine-2 step of 0.96 ps a period and fine-1 steps of 8.3 and 8.9 ps of the half period, so fine-2's range of 23 ps of the half period covers 2.6 fine-1 steps.

The same run's two calibration runs in the whole top, at fine-2 codes 28 and 35, drifted by -50.3 and +42.4 ps a cycle. That is a step of 1.66 ps a period in the whole top, 1.7 times the ring fit's, so a correction by the fit's step left the codes about three steps off. The calibration now runs two fine-2 codes at once and takes the step and the code of zero drift from their two drifts.
