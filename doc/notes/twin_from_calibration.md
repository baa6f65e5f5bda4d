# Twin figure from the calibration runs differs at tt

The loop bench's calibration runs start the ring on a reference edge with the codes held, so each one holds an aligned start. The bench reads the twin bench's figures from the run at the transistor run's codes (benches/twin.py's measure, with the start given, since go stays high in a free-running ring), and prints the signed error as calibration_twin_signed_ps. The aim was to take the twin_error row from these runs and drop the twin bench from CI.

## Failure

The two do not agree at tt. Runs of the calibration deck at static codes (schematic, whole top) gave these signed errors, where the twin bench in CI gave -7.26, -11.40 and -9.31 ps at tt, slow and fast at a 5 ps step.

| Corner | Step | Twin error, signed | Start path | Counting edge shift |
|---|---|---|---|---|
| tt | 20 ps | +32.7 ps | | |
| tt | 10 ps | +32.0 ps | 495.3 ps | -2.4 ps |
| fast | 20 ps | +6.6 ps | | |
| fast | 12.5 ps | -10.8 ps | | |
| fast | 10 ps | -6.5 ps | 334.5 ps | -2.5 ps |

The tt twin bench gives a start path of 453.2 ps and a counting edge 37.0 ps early, against 495.3 ps and 2.4 ps here. The runs are the time-step study's (note "Time step and tolerances of the whole top at each corner"). The loop bench's own runs at the 10 ps step, tt17b, slow17 and fast17, gave +36.2, +51.7 and -6.2 ps at their calibrated codes, and CI's runs at 10, 12.5 and 10 ps gave +36.2, +51.3 and -6.2 ps.

## Cause

The twin bench runs with acq high, so the terminal count stops the ring and the divider's last state loads the counting edge, which comes 27 to 37 ps early. The calibration runs free with acq low, as tracking does, and the counting edge keeps its place. At tt that moves div by about 40 ps against the detector clock. The twin matches the stopping ring of the search, which the twin_error row judges, and the free-running ring of tracking sits about 32 ps later at tt. That is the lock point of about 35 to 40 ps that the transistor runs show at tt.

## Outcome

The twin bench stays in CI and keeps the twin_error row. The loop bench prints the calibration's figures beside it, so the lock point in tracking is on record at every corner.

## Later

The ring now stops after the counting edge, so the counting edge meets a running gate in both forms and the shift above is gone (note "Ring stopped after the counting edge"). The whole top's run and the twin bench still differ at tt and slow, through the ring's first period after a start from the supply ramp (note "Twin bench and the whole top still differ at tt and slow").
