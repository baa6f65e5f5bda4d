# Kick bank lengthens the fixed half period

The 31 kick units load the fine-2 node even while they are disabled, with the overlap and depletion charge of their capacitors and with the 3.1 fF wire estimate of their row. Hand copies of the kick bench, with the bank replaced by the two fine2_load instances that served as fixed kick loads before, gave ring periods of 1303.96 ps at tt and 1875.15 ps at slow with those loads off. The bench with the bank off gave 1319.78 and 1897.50 ps (build/work/kick/old_kick and the kick bench, schematic, 239 s and 318 s of CPU for the copies). The bank therefore lengthens the period at code 0 by 15.8 ps at tt and 22.4 ps at slow, about 11 ps of half period at slow.

The fixed half period at slow was already over its budget of 0.89 ns on the schematic, so the bank moves code 0 further from 560 MHz. No fix is in place. The five binary bits need 31 units of the floor's size, and a shorter row only trims the wire's part.
