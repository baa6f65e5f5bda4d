# Fine-1 steps differ below and above mid-range

The first loop bench run on the rebuilt DCO at typical fitted one fine-1 step, from the mid-range code 4 to code 8, of 32.4 ps on the period. It then chose coarse 10, fine-1 1 and fine-2 23 for 400 MHz. The first calibration in the whole top found the ring 34.8 ps a period slow at those codes, and moving fine-1 from 1 to 0 shortened the period by 21 ps, not 32 ps.

The DCO's fine-1 thermometer turns off the weight-1.6 tri-states with codes 1 to 4 and the weight-1 tri-states with codes 5 to 8, so the steps below mid-range are not those above it. A fit from the upper half therefore misplaces every code below the middle by several fine-2 steps a fine-1 code.

The fit now has four runs about the coarse code nearest 400 MHz: the base at fine-1 4 and fine-2 24, fine-1 at 0, fine-1 at 8, and fine-2 at 48. Codes below the middle take the step fitted below it, and codes above take the upper step.
