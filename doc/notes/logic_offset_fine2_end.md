# First lock at a detector offset of +60 ps

With the detector sampling 60 ps late, the smoke bench's search ended at fine-1 0 and fine-2 13, because the offset reads the DCO as fast and the search makes M periods about 60 ps too long. Tracking then needed about 12 fine-2 codes less, below the entry word of 9.1 codes. The word ran into 0, which raised loss of lock and restarted the sequence, and the phase error reached 791 ps with no lock in 200 cycles (gear law of the model, kick unit of a quarter load). At -60 ps the first lock came 93 cycles into tracking, learned a bias of 96 and started the relock to M = 5 at fine-2 32 against the search's 13. The carry was built next, but with the gear at its ceiling the kick's mean fills the carry's low zone, so the word still ran into 0. The fix is the restart's estimate of the bias from the tracked word, and the smoke bench now runs +60 ps from enable as well as -20 ps (note "First lock from enable at a large lock point").
