# Detector bench's twin without a clock at slow with four periods

The detector bench runs its ring free and clocks the detector on every later reference edge, so the reference cycle is M ring periods. With M = 4 and a ring of 10 coarse cells (2.40 ns a period) at slow, the first decision cycle had no rising edge of sa_clk within 2.5 ns of its reference edge, and the search stopped on "cycle 1 has no flop clock" (nominal run nom2_slow, schematic).

The twin runs until its delay chain has risen and the reference has fallen, and then needs its first long stage to fall again before tc clears its stop flop. At slow the chain alone takes about 5.5 ns after sa_clk, so the twin was not ready for an edge 9.6 ns after the one before.

The bench now runs the divider at M = 5 at slow, a reference cycle of about 12 ns, and keeps M = 4 at tt and fast. The same nominal deck then gave a decision in every cycle (run nom5_slow).
