# Window delays made of gate delays

The first cut of the phase window's delays was a minimum inverter driving an rppd and two MOS capacitors of 2 um by 1 um, then an inverter. The late sampler's clock came 525 ps after the flop clock at tt (window bench, first run), because the minimum inverter's own resistance and the MOS capacitors set the delay, not the rppd. A sweep of the rppd from 2 to 6 um with that driver moved the delay by only 11 ps, and the delay scaled with the corners like a gate delay: 215, 306 and 156 ps at tt, slow and fast for the shortest rppd.

A window of gate delays alone cannot hold 50 to 90 ps over the corners, since a gate delay at slow is about twice that at fast (the twin's clock delay was 883 and 439 ps at slow and fast in the same bench). The windows are now an rppd straight into the next gate. The early sampler reads div through an rppd into its own input pair and complement inverter, and the late sampler's clock is taken from the twin's qb through an rppd into an inverter the size of the output stage's, so the gate delay in each window is one the sense flop's path has too. The rppd's sheet resistance moves by 10% over the corners, and the windows came out between 54.7 and 67.2 ps at the three corners (Phase detector, section Results).
