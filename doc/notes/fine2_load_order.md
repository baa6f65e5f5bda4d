# Fine-2 loads with the node devices at the rails

The fine-2 load kept its node devices at the rails and its enables at the output, the order that an earlier loop chose to make the step small under a weak driver. Under the new node driver of three stages, 48 such loads moved the path by only 7 ps at slow (a hand sizing run of the node on bias_beta, schematic), against the 20 ps or more that the fine-2 overlap needs. A disabled load of that order already shows nearly all of its gate charge, so most of the node's capacitance was fixed and only a small part switched.

The enables now sit at the rails and the node devices at the output. A disabled load then leaves its node devices' channels between small floating nodes, so enabling it adds most of its gate charge and the Miller charge of its output. With 0.18u node devices the 48 loads give about 24 ps at slow, a step near 0.5 ps (fine1 bench, schematic).
