# No unreachable flag at fast with a long fixed delay

The unreachable case lengthens the ring's fixed half period until code 0 with both fine codes at zero runs at 390 MHz, so M = 8 cannot reach 400 MHz. At fast the TDC, whose cells are unchanged, still counts 23 laps, so the preset lies inside the line. The search ended at coarse 1 with both fine codes at 0, and tracking pushed fine-2 past its end at once. Loss of lock restarted the sequence from the TDC step every 35 cycles, and unreachable never rose in 300 cycles (logic bench run on the logic sources 0654637cd286, model at the fast parameter set).

The same case raised unreachable at tt and slow, and the case that slows the whole ring and TDC raised it at all three corners. The saturation rule for a search that ends at the window's or the fine codes' ends is not built yet, and the case stays in the bench as a failure until it is.

The search now also counts a late decision at the window's bottom with fine-1 at zero and fine-2 at its trial of 8 or 4 loads as past the end, and two of them halt the sequencer with unreachable high. In the logic bench run of the note "Logic bench with the phase window and the corrected search" the flag rose at every corner. The case still fails at tt and fast, because the search moves the coarse code while the first trial's ring still runs.
