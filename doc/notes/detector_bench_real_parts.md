# Detector bench of real parts

The earlier detector bench fed the twin an ideal, delayed copy of ref, stood an ideal line and a behavioural source in for the M ring periods and drove the divider's first stage from an ideal delay. The bench now runs one reference through the bench driver into the ring gate and the detector, a free-running ring of coarse cells on bias_beta and the real div_tspc, and reads a decision in each reference cycle of one transient (Phase detector, section Offset with mismatch).

| Figure | earlier bench, CI | new bench |
|---|---|---|
| worst offset_ps, tt, slow, fast | 25.9, 32.8, 22.7 (30 samples each) | 44.4 (30), 29.7 (10), 27.8 (9 of 10) |
| mean offset_signed_ps | 6.1, -0.9, 7.9 | 11.3, -4.2, 12.1 |
| sigma | 11.6, 17.9, 8.1 | 14.2, 14.9, 8.0 |
| nominal at tt | 6.8 (run old_nom_tt, 42 s) | 14.1 (run nom5_tt, 47 s) |
| CPU | 570, 508, 631 s for 30 samples each | 1687 s for 30, 502 and 495 s for 10 |

All figures are schematic. The new bench takes the counting edge from a running ring with its real period history, a divider whose clock inputs and states are its own, and a reference edge that both the ring gate and the twin load, where the earlier one gave the twin a sharper reference than the ring gate. The new mean at tt is 5.2 ps higher and its worst sample 18.5 ps higher. How the nominal difference of 7.4 ps splits between these parts was not measured. The CPU rose to about 56 s a sample at tt, because every cycle is M ring periods of about 10 ns at the 10 ps step, and a sample takes 3.6 to 4.3 cycles, so the bench misses the 3 units of the architecture's CPU table by a factor of about 8.
