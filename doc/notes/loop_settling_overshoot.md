# Settling run overshoots a 1 ns phase error

The settling run enters tracking four fine-2 codes above the code that the fit puts at 400 MHz, with the behavioural ring's start 1 ns late, and is judged over its last ten cycles after 40 cycles of tracking. At typical it ended 1216 ps off (loop bench run at typical, fitted behavioural ring and divider, schematic bias, TDC and detector, RTL, 2231 s CPU).

| Reference cycles after the entry | 2 | 10 | 20 | 30 | 34 | 40 | 50 |
|---|---|---|---|---|---|---|---|
| Phase error (ps) | 1021 | 1161 | 947 | 320 | -60 | -586 | -1216 |
| Fine-2 code in the cycle before | 33 | 29 | 24 | 19 | 17 | 18 | 23 |

The gear enters at its ceiling, half a fine-2 code a cycle, and never moves faster. It takes eight cycles to undo the four codes of frequency error, while the phase grows, and then drives the phase through zero with the ring twelve codes fast. After the zero crossing each reversal halves the step, so the integral turns back more slowly than it went out, and the phase swings past -1 ns. An earlier run with the DCO's previous sizing ended 772 ps off the same way.

The cause is the tracking law, not the bench: a gear whose largest step is half a code cannot pull in a 1 ns error within 40 cycles without overshooting. The architecture's gear starts at a step large enough to slew the search's residual error and ends at 1/32 code. The settling row stays open until the logic's gear and kick are designed in the model against that case.

## Outcome

The design review put a 1 ns error among the logic bench's loss-of-lock cases. The settling run now enters 200 ps late with the behavioural ring carrying the fitted kick bank (note "Settling run from 200 ps with the fitted kick bank").
