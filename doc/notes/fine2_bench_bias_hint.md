# Fine-2 bench lost its bias at slow-cold

The fine2 bench had tied every node to ground through 1 Tohm (rshunt) to reach its operating point at slow-cold, and that tie was dropped when the loads lost their floating nodes. The next run at slow-cold (ss, 1.14 V, -40 C) failed its operating point at counts 25 and 39 after gmin and source stepping, with every node of bias_beta at nan (`signoff sim ... fine2 --corner slow --at temp=-40`, schematic, 1048 s CPU). The bench counted both counts as failures and exited non-zero.

The beta multiplier also has a zero-current solution, so the solver needs a hint, as the ring bench already gives it. The fine2 and fine1 benches now set `.nodeset v(vbn)=0.7 v(vbp)=0.35`, which only guides the first iterations and leaves the solution as it is. The fine2 bench then ran at slow-cold with no failure and gave the same range, 24.87 ps for 48 loads (1098 s CPU).
