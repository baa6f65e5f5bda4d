# Phase error over 100 ps at a detector offset of +60 ps

The model's detector balances its decisions where div trails the twin's clock by the aperture less the twin's error plus any added offset. That is 18.4, 29.4 and 16.7 ps at tt, slow and fast with no added offset (detector_sign and twin benches, schematic), and 78 to 89 ps with the logic bench's +60 ps. The limit cycle and the noise swing the phase by 25 to 50 ps about that point.

| Corner | Mean phase error, last 40 cycles before the first write | Largest |
|---|---|---|
| tt | 85 ps | 121 ps |
| slow | 97 ps | 137 ps |
| fast | 79 ps | 114 ps |

The figures come from the offset_+60ps runs of the logic bench on the logic sources 0654637cd286 (model with each corner's parameter set and noise, RTL). The case adds the specification's whole offset allowance on top of the systematic part that the aperture and the twin already give, which leaves 11 to 22 ps of the 100 ps for the limit cycle. The case is kept as the bench defines it. Whether the added offset should include the systematic part, or the loop should trim its lock point, is open.
