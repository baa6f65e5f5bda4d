# Coarse code changed under a running ring

The logic bench now notes every falling reference edge at which the coarse or fine-1 code changes while the model's ring is still running. In the run on the logic sources 0654637cd286 it found such edges only in the unreachable case, once at tt and 8 times at fast, each at the search's first decision (coarse 10 to 2 at tt, 17 to 9 at fast). The ring there is too slow for M = 8, so the first trial's M periods outlast the reference period, and the ring is still running when the search moves the code on the next falling edge. The tri-state line would then switch under a running edge. The code register must wait for the ring to stop, which the logic does not do yet, and the case fails as ring_stopped until it does.
