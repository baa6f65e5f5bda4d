# Wide single-finger heads in the node driver

The node driver's heads and feet were first drawn as single devices up to 300u wide. The kit's models do not scale such devices. At slow-cold a single 300u pmos head on vbp carried 70 uA with 0.6 V across it, less than the 77 uA of a 4u head, and a single 100u head only 63 uA, while ten fingers of 10u carried 1.87 mA. The nmos went the other way, with 3.2 mA for a single 40u foot against 2.5 mA for four fingers of 10u (hand DC runs on bias_beta, schematic).

The driver's pull-up therefore starved at slow-cold. The fine-2 node took 525 ps to rise from 10% to 90% against 150 ps at slow, the group gates read its slow tail, and 48 loads moved the path by 41 ps at slow-cold against 24 ps at slow (fine2 bench, schematic). The sizing runs made before the split also misjudged how much the heads starve the driver, so the driver was sized again.

Every head and foot wider than 10u in the fine leaves is now split into fingers of 10u or less with ng. At slow-cold the node then rose in 122 ps (a hand run of the fine2 bench, schematic), and in 127 ps once the split devices carried their whole junction areas, with 48 loads moving the path by 24.9 ps against 27.5 ps at slow (fine2 bench, schematic).
