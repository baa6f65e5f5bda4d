# Gear hunting in the smoke bench's loop

The first cut of the gear took the law's structure alone (ceiling 5, kick 31 at the ceiling, no compensation of the kick's mean). In the smoke bench's behavioural loop, with a kick unit of a sixth of a fine-2 load, it never passed the floor test of lock within 60 cycles of tracking. The gear hunted between levels 1 and 4 with runs of 5 to 11 decisions, and at a detector offset of -20 ps the phase swung by up to 90 ps. The kick only adds delay, so each change of level stepped the kick's mean and with it the frequency, and a run of late decisions had no proportional action. The model then chose a ceiling of 4, a kick unit of a quarter of a fine-2 load, and a word that follows each change of the kick's mean the other way. With that law and the unit in the bench, every case locked at the default floor of 0 for the noise seeds 1 to 10. The floor test of lock first asked for a reversal within every five decisions, and at the floor's kick of one unit runs of five to seven came often in lock, so it now asks only that the gear sits at its floor.
