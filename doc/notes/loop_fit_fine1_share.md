# Fit takes the fine-1 step as a share of the coarse step

The loop bench's fit made two rounds of two ring runs: two coarse codes, then fine-1 below and above its middle at the chosen coarse code. The second round only served to choose fine-1 for the calibration, which then measures in the whole top where the codes must lie. The fits of the CI run of the repaired DCO gave these half-period steps (schematic).

| Corner | Coarse step | Fine-1 below the middle | Fine-1 above | Share below | Share above |
|---|---|---|---|---|---|
| tt | 59.5 ps | 10.65 ps | 12.69 ps | 0.179 | 0.213 |
| slow | 92.2 ps | 17.04 ps | 14.96 ps | 0.185 | 0.162 |
| fast | 43.9 ps | 8.96 ps | 7.86 ps | 0.204 | 0.179 |

The fit now takes both fine-1 steps as 0.19 of the coarse step. That places fine-1 within about half a fine-1 step of where the calibration needs it, about ten fine-2 codes, which fine-2's 48 loads reach. Where the code of zero drift still falls outside them, the calibration's second round moves fine-1. The fit takes its clk-to-div delay from the faster coarse run, whose div rises within its 35 ns.

The bench saves one round of two ring runs at each corner, about 150 s of wall time at fast, which pays for the calibration's move into the transistor run's deck (note "Calibration deck ran slower than the transistor run at the same codes").

The two-stage fine-1 chain has smaller steps. The fine1 bench gives a mean fine-1 step of 0.156, 0.144 and 0.160 of the coarse step at tt, slow and fast (doc/dco.md, "Fine stages", schematic), so the share is now 0.15.
