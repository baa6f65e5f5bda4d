# Detector bench over its CPU budget

The architecture's CPU table allows 15 CPU minutes for the detector's 30 samples at three corners, about 10 s a sample. The first form of the bench took seven short transients a sample, one to 3.7 ns and six bisection steps to 1.05 ns after the flop clock, each with its own operating point. A run took about 6 s, a sample about 44 s, and the three corners 65 CPU minutes (runs final_det_tt, final_det_slow and final_det_fast).

A run costs about 0.8 s of operating point and about 3.7 s of transient at tt, over about 720 time points, nearly all of them forced by edges and not by the 10 ps step limit. A step limit of 25 ps saved only 10% of the points and moved the lead by up to 1.4 ps, so it was not kept. The latch's differential voltage at a fixed time after its clock was tried as a continuous measure of the decision. At tt it changed sign 100 ps and 150 ps after the clock at skews 2 to 5 ps away from where the settled decision flips, because div is still rising while the latch regenerates, so it cannot steer an interpolating search (nominal tt, 11 runs, build/scratch/lin).

The bench now cuts the number of runs and their length.

| Change | Effect |
|---|---|
| The first run starts at the corner's mean flip of the earlier runs | it lands within about 20 ps of the flip |
| The second run goes where the first run's lead meets the corner's mean aperture | the aperture varies by 1.2 to 2.7 ps between samples, the start path by 10 to 20 ps |
| Later runs step 3, 6, 12 ps towards the flip and bisect a bracket of up to twice the step | the search ends once the bracket is 3 ps or less |
| Each run stops 0.3 ns after the flop clock, unless the latch is still between the rails | an unsettled run resumes to 1.05 ns in the same transient |

The nominal run at tt took 2 runs and 14.5 s of CPU for the whole `signoff sim` call and gave 24.0 ps with an interval of 0.8 ps, against 24.7 ps with an interval of 3.4 ps from the first form (runs new_nom_tt and final_det_nominal_tt). On the final circuit the 30-sample runs took 3.3 to 3.5 runs and 17 to 21 s of CPU a sample, 28.5 CPU minutes for the three corners (runs fin2_det_tt, fin2_det_slow and fin2_det_fast). The bench stays above its 15 minutes. A run costs about 5 s, most of it the transient up to the flop clock that every run repeats, so the budget would take two runs a sample, which a bracketing search cannot promise while the flop's flip after its clock varies by 1 to 2 ps and the first estimate by more. The figures are in Phase detector, section Offset with mismatch.
