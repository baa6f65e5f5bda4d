# pmos kick capacitor gave no consistent step

The kick unit was first tried in two forms, an nmos capacitor alone and a pmos capacitor alone, each 0.15u by 0.13u with its back plate driven by a minimum local inverter. Each was placed 8 and 16 times on a fine-2 node with 24 of its 48 loads on, and the path from the last fine-1 output to the entry cell was timed with the units on and off (hand runs of a copy of the fine2 bench at tt, schematic, build/work/kick/size, about 50 s of CPU each).

The nmos form lengthened the half-period path by 0.588 ps for 8 units and 1.181 ps for 16, which is 0.147 ps of period a unit and linear. The pmos form moved it by -0.202 ps for 8 units and +0.316 ps for 16, so it neither added delay in proportion nor kept its sign. Its cause was not found. The unit is therefore the nmos capacitor alone, which loads both edges of the node because its channel forms while the node is high.
