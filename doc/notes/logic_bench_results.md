# Logic bench around the model

The logic bench runs vertick_ctrl in Icarus 13 under cocotb and closes every loop of the logic around the model's analog side at each corner's committed parameter set (model/parameters). You run it with `python3 scripts/logic_bench.py`. It prints each run with its CPU time as it ends, lists every failed case by name, and closes with `failures = N`. `--rtl FOLDER` (or VERTICK_RTL) points it at another copy of the logic, such as a copy with a fault patch applied, and `--corner` and `--only` pick a subset while you design. It runs at most two simulations at once and builds under build/logic, or under $SIGNOFF_DIR when signoff runs it.

The harness (model/cocotb_loop.py) steps the logic one reference cycle at a time. It reads the registered outputs just before each rising reference edge and gives them to Analog.posedge, drives early, div_late, laps and taps from the answer 5 ns after the edge, and gives the codes read after the falling edge to Analog.negedge. It decodes the coarse code from the two one-hot ports and counts the ones of fine1 and fine2. A run fails on a port fault: a one-hot port with other than one bit high, any output bit unknown, a code that moves on the rising edge, or a sequencer output that moves after it. It also fails where the coarse or fine-1 code changes while the model's ring is running. The bench writes M through the register port and leaves every other register at its reset value. A case may also delay the model's ring by a phase step on a given rising edge. The harness moves the ring's pending edge and every edge after it before the model runs to that edge, so the step shows first in that cycle's phase error, and it records in the trace whether the ring was running. The trace also records the detector's total lock point.

## Cases

Every case runs at tt, slow and fast, each with a fixed seed and the noise of its parameter set (the ring's jitter and the detector's noise, both budgets). The three step cases draw their seeds from their own range, so the other cases keep the seeds they had before the step cases came.

Every phase error is judged less the detector's total lock point, the phase error at which its decisions balance, which the trace records. Where a case gives none, it is the aperture less the twin's lead, 18.4, 29.4 and 16.7 ps at tt, slow and fast. The first lock, each relock, the step cases' ends and the limit cycle all take the error less the lock point. The carry check of the temperature cases still judges its last cycles against zero.

| Case | What the run does | It passes when |
|---|---|---|
| relock | locks at M = 8 from enable, then writes every ordered pair of ratios once, 80 cycles apart | the phase error stays under 100 ps from 40 cycles after each write to the next, lock is high and m reads M - 1 at the end of each hold, and the first lock holds under 100 ps with lock high before the first write |
| limit_cycle | locks at M = 8 with the ring's jitter off and runs 500 cycles | the last 200 cycles lie in tracking with a peak-to-peak phase error of 60 ps or less, and lock is high |
| lock_point, -60 and +60 ps | gives the detector a total lock point of -60 or +60 ps, the static phase error row's limit, then writes M = 5 and M = 8 | as relock |
| fine_ratio, 16, 23 and 30 | scales both fine-1 steps to that many fine-2 steps | as relock |
| boundary, -0.5 to +0.5 | moves the ring's fixed half period by that share of a coarse step | as relock |
| laps_zero | drives laps at 0 | unreachable is high at the end, the ring has stopped for the last 20 cycles, and lock never rose |
| duty, 40 and 60% | moves the reference's falling edge to 8 or 12 ns | as relock |
| bias_ramp | starts every ring and TDC delay 20% long at enable and settles it linearly by cycle 62 | as relock, with writes at cycles 240 and 320 |
| temperature, slower and faster | moves every ring delay by 3% over 300 cycles of lock | the coarse code moves by one within tracking (a carry, at most four cycles out of tracking and no TDC step), the phase error ends under 100 ps, and lock is high |
| unreachable | lengthens the fixed half period until code 0 runs at 390 MHz | as laps_zero |
| unreachable_slow_ring | slows every ring and TDC delay alike until code 0 runs at 390 MHz | as laps_zero |
| phase_step, +150 and -150 ps | locks at M = 8 from enable and delays the ring by 150 ps, or advances it, on the rising edge of cycle 160, then runs 160 more cycles. It tests that lock and loss of lock follow a sudden phase error. | the phase error holds under 100 ps over the 20 cycles before the step with lock high, the step finds the ring running, lol rises after the step, and lock is high with the phase error under 100 ps over the last 20 cycles |
| frequency_step, 30 ps | locks at M = 8 from enable, then slows every ring delay by 0.15% from cycle 160 on, which drifts div 30 ps a reference cycle, and runs 160 more cycles. It tests that lock and loss of lock follow a frequency error that the gear's floor cannot hold. | as phase_step |

The model takes new codes at half the reference period whatever the duty, so the duty cases test the logic's own timing. The bias and temperature ramps and the frequency step are parameter changes in the model, and no bench measured their rates. The frequency step slows the ring's fixed, coarse, fine-1, fine-2, top and kick delays alike, so M = 8 periods at the lock codes grow by 30 ps.

### Lock against the phase

Every case also checks that lock follows the phase. Lock must never read high for more than two cycles after the phase error, less the lock point, first passes 100 ps. Cycle n of the trace holds the phase error of div's edge near reference edge n and lock as read after the falling edge of cycle n.

| Cycle | Lock may read | Why |
|---|---|---|
| n0, the first cycle beyond 100 ps | high | the logic has taken one sample of the window on the falling edge |
| n0 + 1 | high | the logic has taken a second sample on the falling edge, and a retiming flop may hold it one cycle |
| n0 + 2 until lock has fallen | low | two cycles of lock beyond 100 ps have passed |

Logic that drops lock on two consecutive samples outside the window, on its falling edge, reads low at n0 + 1, and the rule leaves one more cycle for a retiming flop. Once lock has fallen the count starts again at its next rise. An excursion that began while lock was low counts from its own first cycle, so lock may not rise into a phase error that has stayed beyond 100 ps for two cycles. A cycle whose ring is not running counts as beyond the limit while lock is high. The check fails on a trace without a lock point, with phase error and lock columns of unequal length, or with an unknown lock or garbled phase error.

## Results

These are runs of the bench on the RTL as it stood before the lock rules of the architecture's "Revision after the second review" were built, logic sources with digest 9867ddf025e1 (RTL in Icarus, model parameters from schematic benches and budgets). That RTL has the window and ring_stopped inputs but does not use them, so the lock rule and the step cases are expected to fail on it. The bench prints both digests as it starts.

`python3 scripts/logic_bench.py --pool 1 --folder build/logic_full` ran every case at the three corners against the model files with digest 44833311ff82. It made 296 cases in 69 simulations, one at a time, took 131.6 s of CPU by its own count (124.2 s user and 7.7 s system by /usr/bin/time) and 116 s of wall time, and ended with failures = 80, of which 30 at tt, 29 at slow and 21 at fast.

| Case | tt | slow | fast |
|---|---|---|---|
| relock, 21 cases a corner | passed, every pair in 31 cycles | every pair in 31 cycles, but lock low before the first write and at the end of the 8 to 4 hold | every pair in 31 cycles, but lock low before the first write |
| limit_cycle | passed | passed | passed |
| lock_point -60 ps | first lock low, 8 to 5 never settles, 5 to 8 in 49 cycles | first lock low, 8 to 5 in 79 cycles, lock low at the end of both holds | relocks in 45 and 46 cycles, lock rule failed |
| lock_point +60 ps | first lock low, relocks in 74 and 76 cycles | passed | passed |
| fine_ratio 16, 23, 30 | 16 failed on lock | 16 failed on lock | 23 and 30 failed on lock |
| boundary | -0.25 never settles from 5 to 8, 0 and +0.25 failed on lock | -0.5, 0 and +0.25 failed on lock | passed |
| laps_zero | passed | passed | passed |
| duty 40, 60 | both failed on lock | passed | passed |
| bias_ramp | passed | ring stopped before the first write | passed |
| temperature, both ways | no carry; lock high beyond 100 ps when faster | no carry; lock high beyond 100 ps when faster | no carry; lock high beyond 100 ps both ways |
| unreachable | flag raised, but a code changed under the running ring | passed | flag never raised, and a code changed under the running ring |
| unreachable_slow_ring | passed | passed | passed |
| phase_step +150 ps | no lol, lock high beyond 100 ps | no lol, lock high beyond 100 ps | no lol, lock high beyond 100 ps |
| phase_step -150 ps | no lol, lock high beyond 100 ps | lock low before the step (first lock at cycle 240), no lol, lock high at a later excursion | no lol, lock high beyond 100 ps |
| frequency_step 30 ps | lol raised, but lock high beyond 100 ps | no lol, lock high beyond 100 ps | no lol, lock high beyond 100 ps |

The bench printed these lines for the step cases.

```
logic bench: [21/69] phase_step_+150ps_tt: 2 of 4 passed, 1.5 s CPU
    FAILED phase_step_+150ps_tt_lol: lol did not rise after the step
    FAILED phase_step_+150ps_tt_lock_phase: lock still high at cycle 162, 2 cycles after the phase error less the lock point passed 100 ps at cycle 160; lock high too long in 158 cycles, 10 of them beyond the limit
logic bench: [22/69] phase_step_-150ps_tt: 2 of 4 passed, 1.7 s CPU
    FAILED phase_step_-150ps_tt_lol: lol did not rise after the step
    FAILED phase_step_-150ps_tt_lock_phase: lock still high at cycle 162, 2 cycles after the phase error less the lock point passed 100 ps at cycle 160; lock high too long in 158 cycles, 13 of them beyond the limit
logic bench: [23/69] frequency_step_30ps_tt: 3 of 4 passed, 1.9 s CPU
    FAILED frequency_step_30ps_tt_lock_phase: lock still high at cycle 166, 2 cycles after the phase error less the lock point passed 100 ps at cycle 164; lock high too long in 37 cycles, 37 of them beyond the limit
logic bench: [44/69] phase_step_+150ps_slow: 2 of 4 passed, 1.7 s CPU
    FAILED phase_step_+150ps_slow_lol: lol did not rise after the step
    FAILED phase_step_+150ps_slow_lock_phase: lock still high at cycle 162, 2 cycles after the phase error less the lock point passed 100 ps at cycle 160; lock high too long in 158 cycles, 16 of them beyond the limit
logic bench: [45/69] phase_step_-150ps_slow: 1 of 4 passed, 1.7 s CPU
    FAILED phase_step_-150ps_slow_before: lock low before the step
    FAILED phase_step_-150ps_slow_lol: lol did not rise after the step
    FAILED phase_step_-150ps_slow_lock_phase: lock still high at cycle 295, 2 cycles after the phase error less the lock point passed 100 ps at cycle 293; lock high too long in 25 cycles, 0 of them beyond the limit
logic bench: [46/69] frequency_step_30ps_slow: 2 of 4 passed, 1.9 s CPU
    FAILED frequency_step_30ps_slow_lol: lol did not rise after the step
    FAILED frequency_step_30ps_slow_lock_phase: lock still high at cycle 165, 2 cycles after the phase error less the lock point passed 100 ps at cycle 163; lock high too long in 155 cycles, 31 of them beyond the limit
logic bench: [67/69] phase_step_+150ps_fast: 2 of 4 passed, 2.2 s CPU
    FAILED phase_step_+150ps_fast_lol: lol did not rise after the step
    FAILED phase_step_+150ps_fast_lock_phase: lock still high at cycle 162, 2 cycles after the phase error less the lock point passed 100 ps at cycle 160; lock high too long in 158 cycles, 12 of them beyond the limit
logic bench: [68/69] phase_step_-150ps_fast: 2 of 4 passed, 2.2 s CPU
    FAILED phase_step_-150ps_fast_lol: lol did not rise after the step
    FAILED phase_step_-150ps_fast_lock_phase: lock still high at cycle 162, 2 cycles after the phase error less the lock point passed 100 ps at cycle 160; lock high too long in 158 cycles, 8 of them beyond the limit
logic bench: [69/69] frequency_step_30ps_fast: 2 of 4 passed, 2.0 s CPU
    FAILED frequency_step_30ps_fast_lol: lol did not rise after the step
    FAILED frequency_step_30ps_fast_lock_phase: lock still high at cycle 165, 2 cycles after the phase error less the lock point passed 100 ps at cycle 163; lock high too long in 155 cycles, 27 of them beyond the limit
logic bench: 296 cases in 115 s wall, 131.6 s CPU in all
```

Every step case ended relocked, with lock high and the phase error within 68 ps of the lock point over its last 20 cycles. The table below reads the same run's traces from the step on. Lock high counts the cycles with lock high and the phase error, less the lock point, beyond 100 ps, the two cycles that the rule allows included.

| Case | Peak error less the lock point | Lock high beyond 100 ps | lol |
|---|---|---|---|
| phase_step +150 ps, tt, slow, fast | 142, 174, 149 ps | 12, 18, 14 cycles | never |
| phase_step -150 ps, tt, fast | -190, -170 ps | 15, 10 cycles | never |
| frequency_step 30 ps, tt | 620 ps before lol | 39 cycles | at cycle 203, when fine-2 reached its end |
| frequency_step 30 ps, slow, fast | 446, 391 ps | 33, 29 cycles | never |

The gear's rules alone leave lock high through the whole excursion, as the design review's finding 54 foresaw (note "Lock held beyond 100 ps after a phase or frequency step"). Of the other failures, 16 runs fail their first lock on lock alone, with the phase error inside 100 ps of the lock point, and their cause on this RTL was not studied here.

To tell the bench's changes from the RTL's, the bench as it stood before them (the offset cases, no lock rule, no step cases, errors judged against zero) ran on the same RTL in the same way. It made 200 cases in 60 simulations, took 107.5 s of CPU and 92 s of wall time, and ended with failures = 57. Of the 80 failures above, 17 are the step cases', 6 are the lock rule's in existing cases (the four temperature cases above and lock_point -60 ps at fast), and one, boundary -0.25 at tt from 5 to 8, comes from judging less the lock point, since its error ends at -85 ps, 103 ps below the lock point of 18.4 ps. One failure of that run passes now: fine_ratio 23 at fast relocks from 5 to 8 in 40 cycles against 41 judged from zero.

An earlier run, on logic sources 0654637cd286 and model files 5349ec0d23a0 with the earlier bench, ended with failures = 67 of 200. Its failures had five causes. Lock stayed low in 12 runs whose phase error was within 59 ps (note "Lock missed while the phase error stays inside 60 ps"). Relock at slow missed 40 cycles in 13 pairs (note "Relock at slow takes up to 56 cycles"). A detector offset of +60 ps added to the natural lock point put it at 78 to 89 ps (note "Phase error over 100 ps at a detector offset of +60 ps"), which the lock-point cases now replace by a total lock point of +60 ps. The carry and the search's saturation rule are not built, which fails the temperature cases and the unreachable case at fast (note "No unreachable flag at fast with a long fixed delay"). The search moves the coarse code while a slow trial still runs (note "Coarse code changed under a running ring").

## Figures of the model command through the logic

model/cocotb_loop.py gives the model command its relock, limit-cycle and bandwidth figures from the same harness, with the model's own conditions (detector offsets -60, 0 and +60 ps, the ring's jitter off for the limit cycle and the bandwidth, the model's settling and modulation counts). The relock figure runs the 20 pairs at each offset and counts a pair that has not settled within its 80-cycle hold as 80, a bound below its true value. The bandwidth takes each frequency of the model's grid in turn in one run per offset, with 100 quiet cycles between them.

| Figure, worst of the offsets | tt | slow | fast |
|---|---|---|---|
| relock_cycles | 80 (31 at offset 0) | 80 (57 at offset 0) | 80 (31 at offset 0) |
| limit_cycle_ps at M = 8 | 10.7 | 13.2 | 24.8 |
| bandwidth_mhz | 3.11 | 3.42 | 4.11 |
| CPU time of the three | 66.6 s | 58.9 s | 57.8 s |

These come from the earlier run's logic sources 0654637cd286 (model, RTL), with the phase error judged against zero. The jitter transfer peaks at 1.7 to 2.0 at 2 MHz at every corner. The relock figure is 80 at every corner because some pair at -60 or +60 ps did not settle under 100 ps within its hold.

The relock figure now judges the phase error less the lock point, as the bench does. relock_figure alone, run at the three corners on the logic sources 9867ddf025e1, printed 80, 80 and 53 cycles at tt, slow and fast (23.2 s user and 1.1 s system in all). At fast the slowest pair, 8 to 7 at -60 ps, took 53 cycles, and every pair at +60 ps settled within 31. The same runs judged against zero printed 80 at every corner. The limit cycle is a peak-to-peak figure and the bandwidth a transfer, so the lock point does not move either, and neither was run again.

## Planted fault

tests/faults/gear_no_halving.patch removes the gear's step down on a reversal. On a patched copy of the same sources the bench ended with failures = 193 of 201 cases (147.8 s of CPU), and 126 cases that pass without the patch failed, none the other way. The three tests of tests/logic/test_law_rtl.py, which feed the same decisions to the RTL and to the law's stand-in in model/law.py, failed on the copy as well. signoff's fault check was not run, and it needs the bench to pass on the clean logic first.
