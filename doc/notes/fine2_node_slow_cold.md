# Fine-2 range three times larger at slow-cold

With the node driver's output stage starved at the coarse cell's ratio, the fine-2 node rose from 10% to 90% in 706 ps at slow-cold (ss, 1.14 V, -40 C) against 163 ps at slow. At -40 C vbp leaves the pmos head little overdrive, so the output stage lost most of its pull-up near the top of the swing. The group gates then read the node's slow tail, and 48 loads moved the path by 78 ps at slow-cold against 25 ps at slow (fine1 bench, schematic). The fine-2 step would have been 3.2 ps a period at slow-cold.

The output stage's pmos head is now 300u, 60 times its switch, and its nmos foot 100u. The node's rising edge at slow-cold fell to about 300 ps, and the fine-2 range there to 46 ps against 24 ps at slow (fine1 bench, schematic). The remaining spread comes from the group gates' sensitivity to the node's edge, and is still open.
