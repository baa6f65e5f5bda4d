# Tracking entry at cycle 0 took the reset registers

The tracking entry sets m and loads the gear at its entry cycle, from the register block as it stands. The d_cosim top wrote M, K, G and the kick units a code through the register port on the first four rising reference edges after reset. An entry at cycle 0 comes at the release of reset, before all four, so it read the reset values.

It took the kick units at their reset value of 4 and took half the ceiling's 31 units, 3.875 fine-2 codes, off the word, even in an image built with KICK_UNITS 0. It set m from the reset M of 8, and m changes only at a preset, so an image at any other M would have divided by 8 for the whole run. K and G read their reset values until the second and third edges, though the entry does not use them.

Every transistor and settling run of the loop bench entered this way, at M = 8 with KICK_UNITS 0. The word entered at FINE2 less 4 with a fraction of 4/32, so fine-2 sat four codes below the calibrated code and the ring ran fast. The settling run, which is meant to enter four codes long, entered 0.125 code above the calibrated code. The calibration runs hold the codes with the gear unloaded, so their codes were not affected.

## Fix

The d_cosim top now loads M, K, G and the kick units into the register block at the release of reset, in the tracking image only, 1 ps before the entry reads them. It acts only on a rise of rst_n that follows a fall, because in a d_cosim run rst_n first rises with the logic supply. It loads only values that the register would take. A refused M keeps its reset value, the log gets an error line, and the write on the first edge sets the error bit. The writes on the first four edges still follow with the same values, and a write of M before the first TDC step starts no relock.

## Check

The d_cosim top bench of `make rtl-test` now builds images that enter at cycle 0 with M = 6, K = 14 and G = 5, reset as the loop deck resets them, and reads them just after the first falling edge. A unit test runs the same entry in ngspice's d_cosim with the logic alone and reads the code nodes at 20.5 ns. Both were run on the old entry's sources and on the fixed ones.

| Figure at the first falling edge, FINE2 30 | Old entry | Fixed entry |
|---|---|---|
| Word with KICK_UNITS 0, in 1/32 code | 836 | 960 |
| Fine-2 on the ports with KICK_UNITS 0 | 26 | 30 |
| m for M = 6 | 7 | 5 |
| Word with KICK_UNITS 4, in 1/32 code | 836 | 836 |
| Word with KICK_UNITS 8, in 1/32 code | 836 | 898 |
| d_cosim top bench (Icarus 13) | 7 passed, 6 failed | 14 passed, 0 failed |
| d_cosim runs of the logic alone (ngspice 45), fine-2 and m at KICK_UNITS 0, 4 and 8 | 26, 26, 26 with m 7, 3 failed | 30, 26, 28 with m 5, 3 passed |

The loop bench was not run again with the fixed entry, so its transistor and settling figures still come from the old one.
