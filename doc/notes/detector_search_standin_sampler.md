# Stand-in comparator misread at the search's time step

The search's tests run the detector bench's control script on a stand-in ring and comparator with a known flip (tests/cases/detector_standin.sp). The first stand-in sampled div with an ideal switch onto a 10 fF hold when sa_clk, delayed by the flop's aperture in a lossless line, crossed mid-rail. It put flips of +25 and -40 ps at +28.7 and -43.5 ps.

Three faults of the stand-in caused it. Its 20 and 50 ps ramps left the crossing between time points, so the switch opened up to one step late. The switch's 1 ohm into 10 fF gave a time constant of 10 fs, which the trapezoidal rule does not damp at a step of picoseconds, and the hold rang to the last cycle's value when the switch opened. A line delay of 20 ps, shorter than the step, delayed the clock by the wrong amount.

The stand-in now gives ref and div ramps of 1 ns at the same slope, so the sign of div less the delayed clock at any time point of the edge tells which crossed mid-rail first. The switch has 500 ohm (5 ps), and every line delay is 100 ps or more. The tests then find +25 and -40 ps within 1 ps.
