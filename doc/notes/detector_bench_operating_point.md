# Detector benches started with the twin's chain near mid-rail

After the twin's stop was gated with ref, the window bench at slow failed with no rising edge of sa_clk. The operating point, which only held twin_run low, needed gmin and source stepping and left dly1 at 0.65 V and twin_in at 0.71 V, so the stop flop's stop output sat high and the twin never started. At tt the same deck started correctly.

Every bench that includes the detector now also sets the chain's rest state in the operating point (twin_clk, dly1 and dly3 low, chain0, dly2 and twin_in high), which the twin reaches by itself after any stop. The loop bench starts from a supply ramp with twin_run held low until 8 ns, so its chain settles before the first reference edge and it needs no such setting.
