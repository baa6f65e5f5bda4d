# Fine1 bench too short for the layout allowance

With the layout allowance on, the fine1 bench at slow and slow-cold counted two and three failed measures, and printed a fine-1 range of -5e11 ps (build/work/dco/final_old, schematic, 116 and 122 s of CPU). At setting 8 the path from the driven edge to the entry cell's output took about 1.4 ns, so the second falling edge of line0 came after the run's end at 6.5 ns and its measure failed. The bench counted the failure and the run was not used.

The bench now runs to 8 ns. The settings and the 5 ps step, which also caps the solver's step, are unchanged, so the runs without the allowance that ended at 6.5 ns were not repeated.
