# Detector bench over its CPU budget

The architecture's CPU table allows 15 CPU minutes for the detector's 30 samples at three corners, about 10 s a sample. A sample of the detector bench takes 7 short transients of about 3 ns (the first one full, the six bisection steps stopped 0.4 ns after the flop clock), and each costs about 1 s for its operating point and 2 to 4 s of transient with 10 ps maximum steps. A sample therefore takes about 30 s of CPU and the 90 samples about 45 minutes.

A first cut with a bench reference period of 8 ns and 10 bisection runs took 32 s a run and 323 s a sample. Starting the twin from an exact delayed copy of the ring gate's reference removed the second reference edge and cut a run to about 2 ns, and taking the first run as the first bisection step cut the runs to seven. The operating point needs gmin stepping in every run and a nodeset of the bias did not shorten it. A maximum step of 10 ps in place of 5 ps moved the offset of one run by 2 ps (24.7 to 22.6 ps at tt) and was kept. Lengthening the line end's low time to half a 400 MHz period, as the ring has it, moved the nominal offset by up to 6 ps and added about 1 ns a run.

The bench stays above its budget. Fewer runs would need a continuous measure of the flop's decision in place of its bisection, which is not built.
