# Fine-2 step nearly vanishes at the fast corner

The loop bench's fit at fast (ff, 1.26 V, -40 C, schematic) measured the ring at coarse 17 with the codes below, each run 35 ns at the bench's 20 ps step (fit runs of the loop bench, 1062 s CPU for all six).

| Codes (coarse, fine-1, fine-2) | Period |
|---|---|
| 17, 4, 24 | 2521.6 ps |
| 17, 0, 24 | 2445.2 ps |
| 17, 8, 24 | 2580.1 ps |
| 17, 4, 48 | 2523.2 ps |

Twenty-four more fine-2 loads lengthened the period by 1.7 ps, a step of 0.07 ps, against 1.07 ps at typical and 1.05 ps at slow from the same fit. The whole fine-2 range is then 3.3 ps while a fine-1 code moves the period by 15 to 19 ps, so fine-2 cannot bridge two fine-1 codes at fast. The logic tracks on fine-2 alone, so at fast the ring can come no nearer to 400 MHz than the nearest fine-1 code, up to about 9 ps a period.

The first fit at fast then found no code within half a fine-2 step of 400 MHz and stopped before its calibration. The bench now takes the nearest codes that exist, and its calibration ends when the fit knows no nearer codes, so the transistor run still goes ahead and shows what the loop does with the rest.

The cause lies in fine2_load at fast and cold, whose step comes from the gate and Miller charge of its node devices with the enables on. It was not investigated here, and the fine-2 overlap row at fast is expected to show it.
