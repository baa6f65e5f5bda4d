# Fine-2 bench fails its operating point at slow-cold

A disabled fine-2 load leaves its output and the two nodes beside its enables floating, held only by leakage. At slow-cold (ss, 1.14 V, -40 C) that leakage is tiny. The fine2 bench's operating point failed at a count of 8 after gmin and source stepping, and the default sparse solver took seven times as long to factor the matrix as at slow.

The fine benches now use KLU, which gave the same delays at slow and slow-cold to 0.01 ps. The fine2 bench also ties every node to ground through 1 Tohm (rshunt), which lets the operating point converge and moved the steps at slow by 0.002 ps. The floating nodes remain in the design, so a disabled load's charge still depends on where leakage leaves them.
