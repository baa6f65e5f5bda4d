# Logic bench around the model

The logic bench runs vertick_ctrl in Icarus 13 under cocotb and closes every loop of the logic around the model's analog side at each corner's committed parameter set (model/parameters). You run it with `python3 scripts/logic_bench.py`. It prints each run with its CPU time as it ends, lists every failed case by name, and closes with `failures = N`. `--rtl FOLDER` (or VERTICK_RTL) points it at another copy of the logic, such as a copy with a fault patch applied, and `--corner` and `--only` pick a subset while you design. It runs at most two simulations at once and builds under build/logic, or under $SIGNOFF_DIR when signoff runs it.

The harness (model/cocotb_loop.py) steps the logic one reference cycle at a time. It reads the registered outputs just before each rising reference edge and gives them to Analog.posedge, drives early, div_late, laps and taps from the answer 5 ns after the edge, and gives the codes read after the falling edge to Analog.negedge. It decodes the coarse code from the two one-hot ports and counts the ones of fine1 and fine2. A run fails on a port fault: a one-hot port with other than one bit high, any output bit unknown, a code that moves on the rising edge, or a sequencer output that moves after it. It also fails where the coarse or fine-1 code changes while the model's ring is running. The bench writes M through the register port and leaves every other register at its reset value.

## Cases

Every case runs at tt, slow and fast, each with a fixed seed and the noise of its parameter set (the ring's jitter and the detector's noise, both budgets).

| Case | What the run does | It passes when |
|---|---|---|
| relock | locks at M = 8 from enable, then writes every ordered pair of ratios once, 80 cycles apart | the phase error stays under 100 ps from 40 cycles after each write to the next, lock is high and m reads M - 1 at the end of each hold, and the first lock holds under 100 ps with lock high before the first write |
| limit_cycle | locks at M = 8 with the ring's jitter off and runs 500 cycles | the last 200 cycles lie in tracking with a peak-to-peak phase error of 60 ps or less, and lock is high |
| offset, -60 and +60 ps | adds that offset to the detector, then writes M = 5 and M = 8 | as relock |
| fine_ratio, 16, 23 and 30 | scales both fine-1 steps to that many fine-2 steps | as relock |
| boundary, -0.5 to +0.5 | moves the ring's fixed half period by that share of a coarse step | as relock |
| laps_zero | drives laps at 0 | unreachable is high at the end, the ring has stopped for the last 20 cycles, and lock never rose |
| duty, 40 and 60% | moves the reference's falling edge to 8 or 12 ns | as relock |
| bias_ramp | starts every ring and TDC delay 20% long at enable and settles it linearly by cycle 62 | as relock, with writes at cycles 240 and 320 |
| temperature, slower and faster | moves every ring delay by 3% over 300 cycles of lock | the coarse code moves by one within tracking (a carry, at most four cycles out of tracking and no TDC step), the phase error ends under 100 ps, and lock is high |
| unreachable | lengthens the fixed half period until code 0 runs at 390 MHz | as laps_zero |
| unreachable_slow_ring | slows every ring and TDC delay alike until code 0 runs at 390 MHz | as laps_zero |

The model takes new codes at half the reference period whatever the duty, so the duty cases test the logic's own timing. The bias and temperature ramps are parameter ramps in the model, and no bench measured either rate.

## Results

The run below simulated the logic sources with digest 0654637cd286 against the model files with digest 5349ec0d23a0 at each corner (RTL in Icarus, model parameters from schematic benches and budgets). The bench prints both digests as it starts. It made 200 cases in 60 simulations, took 157.3 s of CPU and 63 s of wall time with two simulations at once, and ended with failures = 67.

| Case | tt | slow | fast |
|---|---|---|---|
| relock, 21 cases a corner | passed, every pair in 31 cycles | 4 passed, 13 pairs took 41 to 56 cycles | passed, every pair in 31 cycles |
| limit_cycle | passed | passed | passed |
| offset -60 ps | passed | passed | passed |
| offset +60 ps | failed | failed | first lock failed |
| fine_ratio 16, 23, 30 | 16 failed | 16 failed | 23 and 30 failed |
| boundary | 0 and +0.25 failed | -0.5, 0 and +0.25 failed | passed |
| laps_zero | passed | passed | passed |
| duty 40, 60 | both failed | passed | passed |
| bias_ramp | passed | failed | passed |
| temperature, both ways | failed | failed | failed |
| unreachable | flag raised, but a code changed under the running ring | passed | flag never raised, and a code changed under the running ring |
| unreachable_slow_ring | passed | passed | passed |

The failures have five causes. Lock stays low in 12 runs whose phase error is within 59 ps (doc/notes/logic_bench_lock_runs.md). Relock at slow misses 40 cycles in 13 pairs (doc/notes/logic_bench_slow_relock.md). The +60 ps offset puts the lock point at 78 to 89 ps (doc/notes/logic_bench_offset_phase_error.md). The carry and the search's saturation rule are not built, which fails the temperature cases and the unreachable case at fast (doc/notes/logic_bench_unreachable_fast.md). The search moves the coarse code while a slow trial still runs (doc/notes/logic_bench_search_stop.md). The first run of the temperature check also counted a restart that landed on a new coarse code as a carry, and the check now wants a step of one code with no TDC step and no loss of lock between.

## Figures of the model command through the logic

model/cocotb_loop.py gives the model command its relock, limit-cycle and bandwidth figures from the same harness, with the model's own conditions (detector offsets -60, 0 and +60 ps, the ring's jitter off for the limit cycle and the bandwidth, the model's settling and modulation counts). The relock figure runs the 20 pairs at each offset and counts a pair that has not settled within its 80-cycle hold as 80, a bound below its true value. The bandwidth takes each frequency of the model's grid in turn in one run per offset, with 100 quiet cycles between them.

| Figure, worst of the offsets | tt | slow | fast |
|---|---|---|---|
| relock_cycles | 80 (31 at offset 0) | 80 (57 at offset 0) | 80 (31 at offset 0) |
| limit_cycle_ps at M = 8 | 10.7 | 13.2 | 24.8 |
| bandwidth_mhz | 3.11 | 3.42 | 4.11 |
| CPU time of the three | 66.6 s | 58.9 s | 57.8 s |

These come from the same logic sources (model, RTL). The jitter transfer peaks at 1.7 to 2.0 at 2 MHz at every corner. The relock figure is 80 at every corner because some pair at -60 or +60 ps did not settle under 100 ps within its hold.

## Planted fault

tests/faults/gear_no_halving.patch removes the gear's step down on a reversal. On a patched copy of the same sources the bench ended with failures = 193 of 201 cases (147.8 s of CPU), and 126 cases that pass without the patch failed, none the other way. The three tests of tests/logic/test_law_rtl.py, which feed the same decisions to the RTL and to the law's stand-in in model/law.py, failed on the copy as well. signoff's fault check was not run, and it needs the bench to pass on the clean logic first.
