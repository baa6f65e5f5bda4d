# Ring bench failed its operating point on bias_beta

The first ring bench on bias_beta dropped the `.ic` of run and clk that the fixed-current bench had carried. ngspice then failed the operating point at code 32 ("timestep too small" after gmin and source stepping), so that run produced no data and its period printed as 0.

The beta multiplier has a zero-current solution and the run latch is bistable, so the solver needs a hint. The bench now sets `.nodeset v(vbn)=0.7 v(vbp)=0.35` and `.ic v(run)=0 v(clk)={vdd}`, source stepping then converges, and the bench checks that vbn and vbp drift by less than a millivolt up to the third clk edge (0.24 and 0.53 mV at tt).
