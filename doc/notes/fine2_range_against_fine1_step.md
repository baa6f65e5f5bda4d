# Fine-2 range short of 1.6 fine-1 steps

The fine-2 range of 48 loads was 1.26 times the largest fine-1 step at slow-cold (ss, 1.14 V, -40 C), against the 1.6 that the architecture now asks for so the fine-2 range survives the drawn fine stages. The fine-1 steps grow from slow to slow-cold by about a fifth while the fine-2 range shrinks by a tenth, and the steps that turn off the wide tri-state were a third larger than those of the narrow one. At the same time the fine range, fine-1 and fine-2 together, must stay 1.5 coarse steps or more at slow, where it was 1.68.

Six attempts ran in the fine1 bench at slow and slow-cold, on the schematic, with hand copies of the leaves (build/work/dco/runs and build/work/dco/final, 108 to 205 s of CPU each). The first two ran without the kick stand-in and the rest with 9 or 8 fF of it.

| Attempt | Fine overlap at slow | Fine-2 over the largest fine-1 step at slow-cold | Result |
|---|---|---|---|
| fine-1 heads and feet 1.6 times wider | 1.31 | 1.62 | the fine-1 range fell by a quarter, below 1.5 coarse steps at slow |
| heads 1.25 times wider, narrow tri-state 0.17u, wide 0.49u, node driver's output stage 0.87 | 1.46 | 1.63 | still short at slow |
| main inverter 0.43u, narrow 0.21u, wide 0.48u | 1.53 | 1.55 | the wide tri-state's steps still led, step 4 the largest |
| narrow 0.25u, wide 0.44u, output stage 0.83 | 1.52 | 1.73 | both held |
| the same with heads 1.15 times, the node driver's input stages less starved and the group bus drivers 2u and 1u | 1.57 | 1.51 | the fine-2 range fell by a tenth at slow-cold |
| output stage 0.74 | 1.61 | 1.66 | both held |

Wider heads make the fine-1 stage less starved, so turning off a tri-state takes a smaller share of its current and every step shrinks, more at slow than at slow-cold. The steps are evened by moving width from the wide tri-state to the narrow one, and the fine-2 range grows as the node driver's output stage weakens, since the range is the loads' charge over that stage's current.

Between the fourth and fifth attempts four changes went in together, the fine-1 heads at 1.15 times, the node driver's input stages less starved, the group bus drivers cut to 2u and 1u, and the kick stand-in cut from 9 to 8 fF. The fine-2 range at slow-cold fell from 29.4 to 27.5 ps, and which change cost it was not isolated. The leaves now keep heads 1.15 times the earlier ratio, the 0.25u and 0.44u tri-states and the output stage at 0.74 of its earlier width. A weaker output stage lengthens the fine-2 period step as well, beyond the 1.2 ps budget at slow (section "Fine stages" of the DCO's page).
