# Settling run's model swap took the DCO's .ends line

The settling run turns the analog top's oscillator and divider into their behavioural models by rewriting the lines that end in the cell's name. The DCO's own ".ends dco" line, which the deck inlines, ends in that name too, so every settling deck up to CI's last run carried ".ends dco_behavioural FIXED=... START=..." in place of ".ends dco". A settling run at tt from CI's fit gave the same 1158.976 ps as CI with that deck (build/runs/baseline_tt, schematic bias, TDC and detector with the behavioural ring, 308 s of CPU), so ngspice read past the words after .ends and no figure moved.

The swap now takes only lines that start with neither "." nor "*", and the run fails unless it swapped exactly one ring and one divider. A first form of the fix that ignored case also matched the behavioural model's title line "* behavioural DCO", which that count caught in the tests.
