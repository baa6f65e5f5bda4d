# Lock point register at the natural lock point

The lock point register (16) first took 19 at reset, the typical set's natural lock point of 18.4 ps in fine-2 period steps of 0.956 ps, and each lock replaced the bias with the one it learned.

In the relock runs that the model command makes through the RTL (20 ordered pairs of ratios at total lock points of -60, 0 and +60 ps at each corner, model with each corner's parameter set and noise), the run at tt and -60 ps never locked before its first write. The register's bias of -19 left the first search 82 steps, 10 codes at M = 8, from the tracked word. The gear at its ceiling took the word across but the phase reached 400 ps, and the floor test was not met before cycle 160. No bias was learned, every relock started from the register's bias as well, and none of the 20 pairs settled within its hold. Over the nine runs 22 of 180 pairs took more than 40 cycles with the phase error taken less the lock point.

Two changes followed. The register now resets to 0, the middle of the -60 to +60 ps that a part's total lock point may take, so the first search is never more than 63 steps (7.8 codes at M = 8, tt) from its bias. And every learned bias after the first is averaged with the one before, since the noise of one search's own result enters each learned bias whole. In the relock tours of the note "Search correction at total lock points of -60, 0 and +60 ps", which use other seeds, the averaging cut the pairs over 40 cycles from 8 to 3 of 180 and the rms distance of the gear's start from the tracked word by 12 to 31% in each of the nine runs, with the register still at 19. With both changes the model command's runs had 1 pair of 180 over 40 cycles (49 cycles, tt at +60 ps, 4 to 8), and the tours had 4.
