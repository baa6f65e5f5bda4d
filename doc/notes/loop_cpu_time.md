# CPU time of the loop bench

The closed loop with every analog block as transistors costs 8 to 10 CPU seconds a nanosecond in ngspice once the ring runs at 400 MHz (the calibration and transistor runs below). A run from enable through the bias wait, TDC, preset, search and 50 tracking cycles is about 2 us, which would take four to six CPU hours at each corner. The bench therefore uses the specification's two-run form (README, "The loop bench").

The table gives the CPU time (user and system) of each run of the loop bench, as the bench printed it. Every run is schematic, on one ngspice thread, on the 8-core machine, which other work shared. The typical column comes from one whole run of the bench with a pool of two runs, whose wall time was 63 minutes. The slow column comes from a run with `--pool 1 --skip-settle` (60 minutes of wall time), which leaves out the settling run and so fails by design. At fast the fit came from one such run and the calibration from a second, which took the first run's fit, and the transistor run was started by hand at the codes that the calibration measured nearest (doc/notes/loop_fast_fine2_step.md).

| Run | tt | slow | fast |
|---|---|---|---|
| bias, 800 ns | 1 s | 1 s | 1 s |
| fit, two coarse runs of 45 ns | 194 + 193 s | 166 + 180 s | 187 + 213 s |
| fit, four runs of 35 ns | 149 + 150 + 147 + 147 s | 121 + 124 + 139 + 142 s | 158 + 161 + 170 + 173 s |
| calibration, 77 ns each | 531 s, one run | 462 s, one run | 602 + 593 + 613 s, three runs |
| transistor run, 257 ns | 2208 s | 1969 s | not finished |
| settling run, 1.03 us | 2231 s | not finished | not run |
| cpu_s printed by the bench | 5950 s | 3306 s, without the settling run | see the rows |

With a pool of two runs the settling run goes beside the calibration and the transistor run, so the wall time at a corner is about the fit's three rounds and the transistor path. From the CPU times above that is about 54 minutes at tt and 48 at slow. At fast the bench stops after its three calibration runs, about 40 minutes in. These are estimates from CPU time on an idle machine, not measured wall times. signoff runs the three corners at once, each with two runs, on 6 of 8 cores. The bench's minutes are set to 90, so a hung run fails 30 minutes before CI's limit. CI's wall time is therefore set by the transistor path at tt, about 55 minutes on 8 cores, which misses the aim of 45 minutes. On 2 cores the pool is one run a corner and the three corners share two cores, so the roughly 18,000 CPU seconds of the loop and twin benches would take about 150 minutes, past CI's limit of 120.

Not run: the whole bench in one piece at slow and fast, and the settling run at fast.

The first loop bench ran the whole transistor loop from enable and reached 68 ns in 3.5 CPU minutes with the ring still stopped. The operating point of the whole analog top at full supply does not converge either, through gmin and source stepping, because the ring gates' start latches and the detector's twin have no preferred state. Every run of the bench therefore starts from a supply ramp with its bias held (doc/notes/transistor_run_bias_start.md).
