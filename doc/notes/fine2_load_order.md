# Fine-2 loads with the node devices at the rails

The fine-2 load kept its node devices at the rails and its enables at the output, the order that an earlier loop chose to make the step small under a weak driver. Under the new node driver of three stages, 48 such loads moved the path by 7 ps at slow, a third of what the same loads in the other order gave under the same driver, against the 20 ps or more that the fine-2 overlap needs (hand sizing runs of the node on bias_beta, schematic, made before the driver's heads were split into fingers). A disabled load of that order already shows nearly all of its gate charge, so most of the node's capacitance was fixed and only a small part switched.

The load first took the opposite order, which switched most of its gate charge but left its inner nodes floating (note "Fine-2 loads with floating inner nodes"). It is now a pair of MOS capacitors with driven back plates, whose channel charge switches fully with no floating node. With capacitors of 0.15u by 0.25u the 48 loads moved the path by about 25 ps at slow (a hand sizing run of the fine2 bench, schematic). With the final 0.27u they move it by 27.5 ps, in steps of 0.56 to 0.58 ps (fine2 bench, slow, schematic).
