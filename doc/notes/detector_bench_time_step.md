# Detector bench at a 25 ps time step

A free-running ring of coarse cells makes the detector bench about twice as long as the earlier bench's runs, so a 25 ps step limit was tried against the 10 ps of every other detector bench. Both runs are the nominal circuit at tt, schematic.

| Figure | 10 ps (run d10) | 25 ps (run d25) |
|---|---|---|
| offset_signed_ps | 14.12, bracket 13.55 to 14.69 | 12.78, bracket 12.61 to 12.96 |
| realised skew less its target, each cycle | -0.86, -0.88, -0.77 ps | -0.4 to +1.0 ps, and -8.7 and -7.8 ps in two cycles |
| cycles | 4 | 7 |
| CPU time | 52 s | 47 s |

At 25 ps a single ring period moved by up to 4 ps from one period to the next, so the search's prediction of the counting edge missed by up to 5 ps, and the reference edge came 119.8 to 124.5 ps after its placed time against a constant delay at 10 ps. The altered source's corners are not breakpoints, since ngspice sets each source breakpoint only on reaching the one before it, so a 25 ps step can cut across the 50 ps ramp. A 50 ps limit lengthened the ring's period by 14% against 10 ps in an earlier scratch run (45 ns, 19 cells). The cheaper step therefore saved only 10% of the CPU, because the search needed more cycles, and it moved the nominal flip by 1.3 ps. The bench keeps 10 ps.
