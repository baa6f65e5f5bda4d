# Transistor run entered 58 ps later than aimed

The transistor run enters tracking as the loop does after alignment, with div late at the first sample. The bench moves the first reference edge, which starts the ring, by the first phase error of the calibration run at the same codes and by the word's entry below those codes.

## Failure

The first run of this entry at tt (run tt17, schematic, 20 ps step) aimed div 72 ps late at the first sample and got 130.1 ps. The bench had taken the first cycle as running 3.875 fine-2 codes fast, since the word enters below the calibrated code by half the ceiling's kick, and had held the detector's latch at late until the release to keep the kick off.

## Cause

The kick was on through the whole first cycle. sa_clk rises with the supplies at about 1 ns and stays high until the twin's first run, so the sense flop evaluates once while div rests high in its wrap state. Its latch therefore rests early. The hold on q and qb did not change that, because the StrongARM stage still held setb low when the hold let go at 8 ns, and q went back high at 8.5 ns. With a kick of the full 31 units (7.75 codes) over a word 3.875 codes low, the first cycle ran 3.875 codes slow, 33 ps of phase at M = 8, where the bench had taken 33 ps fast.

## Fix

The bench now takes the first cycle as 3.875 codes slow and holds the latch at early, its own rest state, until the release. The row loop_entry holds the first judged error between 50 and 80 ps, so an entry that misses its aim fails.
