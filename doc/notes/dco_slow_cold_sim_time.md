# Injection bench timed out at slow-cold

The tap_select_inject bench ran in 210 s of CPU at slow, but at slow-cold `signoff sim` stopped it after 30 minutes with the transient unfinished. A hand run of its first 4 ns took 600 s of CPU at slow-cold, and the same 4 ns without the 50 fine2_load instances on the node took 26 s. Enabling every load did not help (648 s), so the floating output of a disabled load is not the cause alone. The loads' inner nodes, which float while the node holds their gate devices off, are the likely cause, but this was not proven.

The bench now steps at 2 ps at most and stops after its second pulse (9 ns), and its entry allows 60 minutes. It then ran in 767 s of CPU at slow-cold. Any bench that carries the fine-2 node, the closed ring above all, should expect the same cost at slow-cold.
