# Wide run nmos in the ring gate moved the twin out of its row

The ring gate's NAND was widened to 1.0u on the line end and 2.0u on run, which brought code 0 at slow to 407.4 MHz with the layout allowance. The first CI run on it failed the twin_error row: div led the detector's clock by 21.7, 33.1 and 19.3 ps at tt, slow and fast (twin bench in CI, schematic), where the twin bench had given 2.3, -0.3 and 1.3 ps with the earlier gate.

## Cause
The twin lets run's rising edge stand for the line end's, so it assumes that run takes as long to pull the gate's output down at the start as the line end does on every later period. With run on a 2.0u nmos at the foot of the stack and the line end on a 1.0u nmos above it, run's sharp edge started the ring about 20 to 30 ps sooner than a line end edge would have, and the ring's M periods ended that much before the twin's clock.

## Fix
The run nmos is now 1.0u, as wide as the line end's. Runs of a copy of the project with only that change gave the figures below (schematic).

| Run nmos | Corner | twin_error_ps (limit 20) | Code 0 with the allowance | CPU |
|---|---|---|---|---|
| 2.0u | tt, slow, fast | 21.7, 33.1, 19.3 | 407.4 MHz at slow | twin bench in CI |
| 1.0u | tt, slow, fast | 7.3, 11.4, 9.3 | 400.7 MHz at slow, half period 1248.6 ps | twin 261, 272 and 259 s, dco_ring 359 s |
| 0.6u | slow | 5.0 | not run | 272 s |

Code 0 at slow with the allowance keeps 1.4 ps of half period against 400 MHz. The ring gate's two nmos now share the stack evenly, and any further speed for the range must come from elsewhere in the fixed path.
