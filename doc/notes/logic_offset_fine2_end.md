# First lock at a detector offset of +60 ps

With the detector sampling 60 ps late, the smoke bench's search ended at fine-1 0 and fine-2 13, because the offset reads the DCO as fast and the search makes M periods about 60 ps too long. Tracking then needed about 12 fine-2 codes less, below the entry word of 9.1 codes. The word ran into 0, which raised loss of lock and restarted the sequence, and the phase error reached 791 ps with no lock in 200 cycles (gear law of the model, kick unit of a quarter load). At -60 ps the first lock came 93 cycles into tracking, learned a bias of 96 and started the relock to M = 5 at fine-2 32 against the search's 13. The fix is the carry, which moves the coarse code while fine-2 is near an end, or a search that leaves fine-2 nearer the middle when fine-1 is at 0. Neither is built yet, so the smoke bench runs -20 ps, and the ±60 ps cases belong to the logic bench on the model.
