# Kick unit of one capacitor did not track the fine-2 load

The kick unit was an nmos capacitor of 0.15u by 0.13u with a driven back plate. In the kick bench's ring it gave 0.158, 0.154 and 0.173 of one fine-2 load at tt, slow and fast, where the tracking law needs a quarter within 5% at every corner (doc/kick.md, earlier results). It was 37% short of a quarter at tt, and its ratio moved by 12% between slow and fast, so no single length fitted all three corners.

The runs below point to the makeup of the two devices as the cause, though no run separates the charges. A fine-2 load is an nmos and a pmos capacitor of 0.27u, whose charge is mostly channel. A capacitor of 0.13u holds a large share of edge charge (overlap, and the part of the channel that the source and drain regions take), and that share moves with the corner differently from the channel's. A unit that also lacks the pmos half follows only half of the load's swing.

A pair like the fine-2 load's, both capacitors 0.15u by 0.13u, gave 0.302 of a load at tt. Neither device can be narrower or shorter, so a plain pair cannot reach a quarter. The unit is now a longer pair that is on while the unit is enabled, beside a minimum pair with swapped plates that is on while the unit is disabled. The step is the charge of the longer pair less that of the shorter one, so the edge charge of the two cancels and what is left is channel, like the fine-2 load's.

Runs below are a copy of the kick bench cut to four settings (kick low with every weight, weight 1, weight 16 and one more fine-2 load), with the candidate unit defined in the deck and run by `signoff sim` at the corner (build/size, schematic). The ratio is weight 1 over the fine-2 step, and the last column gives weight 16 over 16 times that step.

| Unit | Corner | Ratio, weight 1 | Ratio, weight 16 | CPU time |
|---|---|---|---|---|
| pair, nmos 0.13u, pmos 0.13u | tt | 0.302 | 0.306 | 418 s |
| longer pair 0.18u and 0.18u, minimum pair swapped | tt | 0.239 | 0.242 | 431 s |
| longer pair 0.185u (nmos) and 0.18u (pmos), minimum pair swapped | tt | 0.257 | 0.255 | 449 s |
| the same | fast | 0.255 | 0.254 | 409 s |
| longer pair 0.185u (nmos) and 0.175u (pmos), minimum pair swapped | slow | 0.248 | 0.248 | 345 s |

The 0.185u and 0.18u form is the drawn unit. The full kick bench gave it 0.256, 0.261 and 0.254 of a load at tt, slow and fast (doc/kick.md). The 0.175u pmos would centre slow better. From the slopes above it would bring tt and fast to about 0.243, 3% under a quarter, against the drawn unit's worst of 4.4% over at slow (an estimate, not run at tt or fast). The gain was too small to repeat the loop bench for, so the drawn unit keeps 0.18u.

The swapped pair costs fixed load, since it is on while the bank is off. With the bank off the kick bench's ring at code 0 ran 1357.23 ps at tt and 1948.44 ps at slow. With the two fine2_load instances that the bank replaced, off, it ran 1303.96 and 1875.15 ps, and with the earlier nmos unit 1319.78 and 1897.50 ps (note "Kick bank lengthens the fixed half period"). The fixed half period at code 0 therefore grows by about 27 ps at tt and 37 ps at slow over the DCO with its two fixed kick loads, where the fixed half period at slow was already over its budget. No fix is in place.
