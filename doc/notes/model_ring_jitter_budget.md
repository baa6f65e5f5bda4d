# Ring jitter budget against the random jitter row

The architecture's DCO phase-noise budget of -95 dBc/Hz at 1 MHz from 400 MHz gives white frequency noise of 2.22 ps rms in one 2.5 ns period, or 6.3 ps in one reference cycle at M = 8. With that jitter on the ring, the model's loop with the chosen law holds a phase error of 20.2, 19.9 and 18.4 ps rms in lock at tt, slow and fast (M = 8, 3000 cycles after 300 of settling, seed 3, 3 to 4 s of CPU a corner). The random jitter row allows 15 ps rms, although it integrates the output's jitter from 10 kHz to 25 MHz and is not the detector's phase error, so the comparison is indicative only.

The cause is the bang-bang detector's gain, which falls as the jitter that it sees grows. With the budget's jitter a 5 ps tone gives an effective bandwidth of 2.2 to 2.5 MHz, where a linear loop of 3 MHz would leave about 6 ps of this noise.

No fix is made here. The random jitter row needs the DCO's simulated noise in place of the budget, and either a quieter ring or a kick that grows with the jitter at the detector if the simulated noise comes near the budget.
