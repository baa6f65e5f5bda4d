# Twin trim cannot hold the twin row and the lock point at slow

Once the ring stops after the counting edge, one lock point serves the search and tracking, and the twin is to be trimmed so that it sits within 20 ps of zero at every corner (Vertick architecture, "Revision after the third review", "One lock point"). The lock point is the sense flop's aperture less the twin's lead, where the lead is the twin bench's twin_error_signed_ps, positive when div comes after the detector's clock. The twin row holds the lead's magnitude to 20 ps.

## Failure

Both cannot hold at slow. The window bench's aperture is 38.44, 51.56 and 27.19 ps at tt, slow and fast. A lock point of 20 ps or less needs a lead of at least the aperture less 20 ps, which is above the twin row's 20 ps wherever the aperture passes 40 ps, as it does at slow. At tt the two leave a lead between 18.4 and 20 ps.

| Twin | Lead tt | Lead slow | Lead fast | Lock point tt | Lock point slow | Lock point fast | Runs |
|---|---|---|---|---|---|---|---|
| untrimmed, ring started from the operating point | 24.62 | 37.79 | 13.02 | 13.8 | 13.8 | 14.2 | a2b_twin_tt, a2b_twin_slow, a2b_twin_fast |
| untrimmed, ring run once before the start | 7.06 | 23.34 | -0.36 | 31.4 | 28.2 | 27.6 | a2p_twin_tt, a2p_twin_slow, scratch copy twin_prior_fast |
| rppd of 2.6 to 2.8 um on the clock copy, from the operating point | 18.72 (2.8 um) | 30.68 (2.6 um) | | 19.7 | 20.9 | | a2r28_twin_tt, a2r26_twin_slow |
| rppd of 1.8 um, ring run once before the start (kept) | 2.90 | 17.98 | -3.50 | 35.5 | 33.6 | 30.7 | a2g_twin_tt, a2g_twin_slow, a2h_twin_fast |

Leads and lock points are in ps, schematic, with the aperture of the kept circuit's window runs (a2g_window_tt, a2g_window_slow and a2g_window_fast). The start from the operating point was the twin bench's until this change (note "Twin bench started from the operating point"), and it is not the search's start.

## Cause

The aperture grows from fast to slow by 24 ps and the twin's lead by 24 ps as well, so a twin that cancels the aperture at tt and fast leaves a lead near 40 ps at slow. A gate load on twin_run scales with the corners (an nmos gate of 1.0 by 0.5 um moved sa_clk 43 ps at tt, run a2t1_twin_tt), and an rppd into the clk buffer copy's input scales less (15.5 ps at tt for 8 um, run a2r8_twin_tt, and 7.1 ps at slow against about 5.4 ps at tt for 2.6 um). No trim moves the lead up at tt and fast and down at slow.

## Outcome

The twin row stays met. The rppd of 1.8 um brings the slow lead under 20 ps, and the lock point then sits at 35.5, 33.6 and 30.7 ps, outside 20 ps at every corner. A twin about 12 ps faster at tt, from a lighter twin_run, would bring tt and fast within 20 ps of zero and leave about 40 ps of lead at slow, an estimate from a gate load's scaling over the corners that was not run. Either the aperture comes down to 40 ps or less at slow (signoff/pending detector-aperture), or the twin row is restated as the lock point, which the project's rows do not yet hold.
