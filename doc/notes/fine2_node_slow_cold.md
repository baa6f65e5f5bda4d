# Fine-2 range three times larger at slow-cold

With the node driver's output stage starved at the coarse cell's ratio, the fine-2 node rose from 10% to 90% in 706 ps at slow-cold (ss, 1.14 V, -40 C) against 163 ps at slow. The output stage lost most of its pull-up near the top of the swing, which was first put down to the little overdrive that vbp leaves the pmos head at -40 C. The group gates then read the node's slow tail, and 48 loads moved the path by 78 ps at slow-cold against 25 ps at slow (fine1 bench, schematic). The fine-2 step would have been 3.2 ps a period at slow-cold.

The output stage's pmos head was then made 300u, 60 times its switch, and its nmos foot 100u, each a single finger. The node's rising edge at slow-cold fell to about 300 ps, and the fine-2 range there to 46 ps against 24 ps at slow (fine1 bench, schematic). The remaining spread was put down to the group gates' sensitivity to the node's edge.

The 300u head did not help as its width suggests. The kit's model gives a single finger that wide less current than a 4u head, and that was the real cause of the weak pull-up (note "Wide single-finger heads in the node driver"). The heads are now split into fingers of 10u or less, and the output stage's pmos head is back at the coarse cell's ratio, 130u in 13 fingers.
