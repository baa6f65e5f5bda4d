# Twin bench started from the operating point

With the ring stopping after the counting edge, the twin bench and one calibration run of the whole top still differed at fast. Both ran coarse 18, fine-1 4 and fine-2 24 with the untrimmed twin, and the whole top's run came from scripts/calibration_twin.py, which builds one run of the loop bench's calibration deck.

## Failure

| Run | Step | twin_error_signed_ps | start_path_ps | clk_period_ps | sa_clk_after_ref_ps | CPU |
|---|---|---|---|---|---|---|
| twin bench, ring started from the operating point (a2b_twin_fast) | 5 ps | +13.02 | 360.80 | 2454.0 | 347.78 | 327 s |
| whole top, free ring (a2b_cal_fast) | 10 ps | +0.35 | 349.44 | 2468.6 | 349.09 | 214 s |
| whole top, free ring (a2b_cal_fast_5ps) | 5 ps | +0.03 | 349.06 | 2447.1 | 349.03 | 335 s |
| twin bench deck with one ring run before the start (scratch copy twin_prior_fast, plain ngspice) | 5 ps | -0.36 | 347.43 | 2454.0 | 347.80 | 442 s |

The two benches differed by 12.7 to 13.0 ps, over the 10 ps that one lock point allows. The twin's own delay agreed within 1.3 ps, so the difference lay in the ring's start path.

## Cause

The twin bench started the ring from its DC operating point, and the ring's first period after that start ran 13.4 ps longer than in a ring that had run before (2627.0 ps from run's rise to the first clk edge against 2608.5 ps less the 6.9 ps shorter period of the top). The later periods and the counting edge agreed. The time step was not the cause, since the whole top moved by 0.4 ps from 10 to 5 ps. Each search trial and the alignment start a ring that ran and stopped in an earlier cycle, and at fast the whole top's start after its supply ramp and held latches behaves as that ring does. The state sits on the floating head and foot nodes of the fine-1 tri-states that the code turns off (note "Twin bench and the whole top still differ at tt and slow").

## Fix

The twin bench now runs the ring once for M = 4 from the reference edge at 2 ns, changes m to M = 8 at 18 ns while the ring is stopped, and judges the start at 22 ns against the edge at 42 ns. benches/twin.py takes the judged start from its --start argument, since two reference edges now find go high.
