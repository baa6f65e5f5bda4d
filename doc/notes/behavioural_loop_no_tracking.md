# Behavioural loop no longer reaches tracking

`make loop-behavioural` runs the loop from enable with behavioural blocks and the shipped RTL through d_cosim for 1.6 us. In run build/loop_behavioural it failed. div rose only 20 times in the 80 reference cycles, in pairs about 40 ns apart, as the search's aligned comparisons do, and no div edge lay within half a period of the reference at 1.41 us, so scripts/phase_error.py stopped with "no feedback edge within half a period". The run took 5.7 s of CPU.

The README's figure of 29.8 ps for this loop named no run, and it is withdrawn.

The cause was not traced. The behavioural DCO, TDC and divider predate the two-stage fine-1 chain, the kick bank's weights and the logic's later changes to the search and the carry, so the likeliest cause is a behavioural model whose codes no longer match the logic's code map. The loop bench's settling run uses the same behavioural ring with fitted figures and still enters tracking at given codes, which this target does not. The target stays in the Makefile as a listed miss (signoff/pending, loop-behavioural).
