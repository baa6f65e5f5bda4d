# Transistor run started with an unsettled bias

The first transistor run of the loop bench at typical (twelve reference cycles, every analog block as transistors, started without an operating point) ended with lock_error_ps = 3155, kick_sign_ok = 0 and count_ok = 1. Setting the inner nodes of bias_beta as well still gave 3118 ps.

The cause is the start under uic. The kit's PSP devices do not keep .ic values, so every node set by .ic moved in the first step. vbp started at 1.17 V, which starved the ring and the clk buffer, and the ring did not run until 36.7 ns. The starved clk buffer left the divider out of its wrap state, so it counted five edges to its first div, and div lay about 3 ns behind the detector's clock from the first cycle on. Holding the bias nodes until 4 ns brought the error from 2995 ps to 203 ps at the same codes.

Every transistor run of the loop bench now starts with its supplies ramping from zero over 1 ns, where the operating point is trivial, and holds vbn, vbp and the inner nodes of bias_beta at the values that a bias-only run settles to, and the run latches of the ring gate, the detector's twin and the TDC low. Each node is held through 10 Ohm until 8 ns and let go over 200 ps, and the first reference edge comes at 10 ns (the note "Ring rest state reaches clk late at power-up" gives the reason for these times). Just before that edge the bench reads vbn, vbp, run, clk, div and the divider's bits q1 to q3, and fails the run if the bias is more than 1 mV from its settled value, the ring is not stopped with clk high, or the divider is not in its wrap state. The largest bias error of all the runs is printed as bias_start_mv.

A trial of the hold on the design as it was before the DCO's rebuild (whole top at typical, schematic, static codes with the kick off, started under uic with the hold until 3 ns and the ring started on the first reference edge at 5 ns, 87 ns, 504 s CPU) started with the bias 0.17 mV off, the ring stopped and the divider in its wrap state. Its first div came 470 ps after the detector's clock instead of about 3 ns. That run tested the start only, at codes that were not calibrated, so its drift of 277 ps a cycle says nothing about the loop.
