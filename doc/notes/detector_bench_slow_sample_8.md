# Detector bench's slow sample 8 could not place its edge

Slow sample 8 of the detector bench stopped on "cycle 2 cannot place its reference edge in time" (run fin2_det10_slow, schematic). That form of the search placed each edge once more from the wave's rise at line4, after a stop 0.6 ns before the predicted counting edge. At slow the placed edge comes about 0.45 ns before the counting edge, the start path's 0.32 ns and the bench driver's delay, and a first estimate 25 ps high moved it 25 ps earlier still. The stop then left less than the search's 0.1 ns before the edge, and the cycle failed.

The stop now comes 0.15 ns before the placed edge itself, and line4's rise still precedes it by at least 0.2 ns at every corner. The same sample then ran through in 6 cycles (scratch run fix_slow8 under build/scratch).
