# Loss of lock in healthy tracking

Two of the new rules that drop lock without a restart first fired while the phase error stayed within about 40 ps of the lock point (logic bench at tt, slow and fast, model with the RTL).

## A run of equal decisions above the floor

The first rule dropped lock on four equal decisions at two or more levels above the floor, counting the run from wherever it began. With the floor at 0 it fired on the runs of 16 that lift the gear from its floor to level 2, which healthy lock shows because the floor cannot hold the ring's walk. It also fired during the pull-in after a relock, where lock rises at the first reversal with the gear still at level 3 and runs of four to eight at that level are normal. That version of the logic failed 74 cases, most on lock low at the end of a hold. Counting only decisions taken at two or more levels above the floor, and dropping on eight of them, left 36 failures but still dropped lock at phase errors of 7 and 15 ps in two relocks at tt, where a run of eight at level 3 lifts the gear to its ceiling while the phase creeps back. The rule now counts 16 equal decisions taken at floor + 2 or above, which left 30 failures at the floor of 0 and 21 with the floor at 1 in a local copy.

## The word's drift since lock

The drift rule compared the gear's integer word with its value at lock. The gear moves the word against each change of the kick's mean, by up to 3.75 codes between the ceiling and the floor, so a relock that locked at its first reversal at level 3 dropped lock as the gear fell to its floor with the frequency unchanged (offset_-60ps_tt with the floor at 1, at a phase error of -41 ps). The rule now compares the word plus the kick's mean, as the learned bias does. After the change the bench failed 26 cases at the floor of 0 and 21 at the floor of 1, and no loss of lock there came from this rule (note "Logic bench with the phase window and the corrected search").
