# CPU time of the loop bench

The closed loop with every analog block as transistors costs 8 to 10 CPU seconds a nanosecond in ngspice once the ring runs at 400 MHz (the calibration and transistor runs below). A run from enable through the bias wait, TDC, preset, search and 50 tracking cycles is about 2 us, which would take four to six CPU hours at each corner. The bench therefore uses the specification's two-run form (README, "The loop bench").

The table gives the CPU time (user and system) of each run of the loop bench, as the bench printed it. Every run is schematic, on one ngspice thread. The typical column comes from one whole run of the bench with a pool of two runs on the 8-core machine, which other work shared. Its wall time was 63 minutes. The slow and fast columns come from runs with `--pool 1 --skip-settle`, which leave out the settling run and so fail by design.

| Run | tt | slow | fast |
|---|---|---|---|
| bias, 800 ns | 1 s | 1 s | 1 s |
| fit, two coarse runs of 45 ns | 194 + 193 s | SLOW_A | FAST_A |
| fit, four runs of 35 ns | 149 + 150 + 147 + 147 s | SLOW_B | FAST_B |
| calibration, 77 ns each | 531 s, one run | SLOW_C | FAST_C |
| transistor run, 257 ns | 2208 s | SLOW_L | FAST_L |
| settling run, 1.03 us | 2231 s | not run | not run |
| cpu_s | 5950 s | SLOW_T | FAST_T |

With a pool of two runs the settling run goes beside the calibration and the transistor run, so the wall time at a corner is about the fit's four rounds and the transistor path, 55 to 65 minutes on an idle machine. signoff runs the three corners at once, each with two runs, on 6 of 8 cores. The bench's minutes are set to 90, so a hung run fails 30 minutes before CI's limit.

The first loop bench ran the whole transistor loop from enable and reached 68 ns in 3.5 CPU minutes with the ring still stopped. The operating point of the whole analog top at full supply does not converge either, through gmin and source stepping, because the ring gates' start latches and the detector's twin have no preferred state. Every run of the bench therefore starts from a supply ramp with its bias held (doc/notes/transistor_run_bias_start.md).
