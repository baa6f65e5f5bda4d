# Detector bench stopped on a tiny time step at slow

Slow sample 5 of the detector bench stopped its first run at 2.87 ns on "Timestep too small", with ngspice naming the branch of the source vddo (run final_det_slow). The output buffer's copied input stage was the only load on vddo, so that ideal source carried nothing but leakage, about 1 nA. At 2.87 ns the early window sampler's complement inverter switches, and the Newton step could not bring that tiny branch current within its tolerance.

A load capacitor on the copied stage's output did not help. The Gear method ran the sample through and moved the first run's figures by less than 0.2 ps. The deck now keeps the trapezoidal method and feeds vddo from vdd through a 1 ohm wire, so no ideal source carries only leakage. The same sample then ran through, and its first run's skew and lead moved by less than 0.02 ps against the run with the capacitor (runs under build/scratch, crash5a and crash5c).
