# Junction areas of the split heads given per finger

When the wide heads and feet of fine1_cell and fine2_driver were split into fingers with ng, their as, ad, ps and pd were written for one finger, or in the driver by a mix of rules. The kit's PSP model takes these as the whole device's and divides them by ng, so the split devices carried a half to four fifths of their junction area and a sixth to a half of their perimeter. For the driver's devices of three fingers or more the model's gate-edge correction then drove the sidewall perimeter below zero, where it clips it. The drains of these devices are the starved supply nodes of the ring stages.

Each split device now carries the whole device's values from the kit's own formula for shared diffusions, the one the model applies when as is left at 0. A single finger keeps the project's rule of as = w times 0.34u and ps = 2 (w + 0.34u), which is the same formula at ng = 1. The change was not run alone, so its effect on the delays is not known apart from the runs of doc/dco.md, which all have it.
