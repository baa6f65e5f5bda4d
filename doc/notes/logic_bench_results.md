# Logic bench around the model

The logic bench runs vertick_ctrl in Icarus 13 under cocotb and closes every loop of the logic around the model's analog side at each corner's committed parameter set (model/parameters). You run it with `python3 scripts/logic_bench.py`. It prints each run with its CPU time as it ends, lists every failed case by name, and closes with `failures = N`. `--rtl FOLDER` (or VERTICK_RTL) points it at another copy of the logic, such as a copy with a fault patch applied, and `--corner` and `--only` pick a subset while you design. It runs at most two simulations at once and builds under build/logic, or under $SIGNOFF_DIR when signoff runs it.

The harness (model/cocotb_loop.py) steps the logic one reference cycle at a time. It reads the registered outputs just before each rising reference edge and gives them to Analog.posedge, drives early, div_late, laps and taps from the answer 5 ns after the edge, and gives the codes read after the falling edge to Analog.negedge. It decodes the coarse code from the two one-hot ports and counts the ones of fine1 and fine2. A run fails on a port fault: a one-hot port with other than one bit high, any output bit unknown, a code that moves on the rising edge, or a sequencer output that moves after it. It also fails where the coarse or fine-1 code changes while the model's ring is running. The bench writes M through the register port and leaves every other register at its reset value. A case may also delay the model's ring by a phase step on a given rising edge. The harness moves the ring's pending edge and every edge after it before the model runs to that edge, so the step shows first in that cycle's phase error, and it records in the trace whether the ring was running. The trace also records the detector's total lock point.

## Cases

Every case runs at tt, slow and fast, each with a fixed seed and the noise of its parameter set (the ring's jitter and the detector's noise, both budgets). The enable cases also run at slow-cold and fast-hot. The step cases, the enable cases, the enable cases at a lock point and the fresh seeds of the cases near fine-2's low end draw their seeds from ranges of their own, so the other cases keep the seeds they had before them. The reruns near fine-2's low end keep the seeds of the runs that halted before the fix, which other cases also use.

Every phase error is judged less the detector's total lock point, the phase error at which its decisions balance, which the trace records. Where a case gives none, it is the aperture less the twin's lead, 18.4, 29.4 and 16.7 ps at tt, slow and fast. The first lock, each relock, the step cases' ends and the limit cycle all take the error less the lock point.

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
| temperature, slower and faster | moves every ring delay by 3% over 300 cycles of lock | fine-1 or the coarse code moves by exactly one within tracking (a carry, at most four cycles out of tracking, no TDC step and no lol around it), the phase error ends under 100 ps of the lock point, and lock is high |
| temperature_slow_ramp, slower and faster | moves every ring delay by 3% over 3000 cycles of lock, 0.02 to 0.03 fine-2 codes a cycle, which the gear's floor follows | as temperature, and every code move from the ramp's start is such a carry, with no lol and no TDC step anywhere in the ramp |
| unreachable | lengthens the fixed half period until code 0 runs at 390 MHz | as laps_zero |
| unreachable_slow_ring | slows every ring and TDC delay alike until code 0 runs at 390 MHz | as laps_zero |
| phase_step, +150 and -150 ps | locks at M = 8 from enable and delays the ring by 150 ps, or advances it, on the rising edge of cycle 160, then runs 160 more cycles. It tests that lock and loss of lock follow a sudden phase error. | the phase error holds under 100 ps over the 20 cycles before the step with lock high, the step finds the ring running, lol rises after the step, and lock is high with the phase error under 100 ps over the last 20 cycles |
| frequency_step, 30 ps | locks at M = 8 from enable, then slows every ring delay by 0.15% from cycle 160 on, which drifts div 30 ps a reference cycle, and runs 160 more cycles. It tests that lock and loss of lock follow a frequency error that the gear's floor cannot hold. | as phase_step |
| enable, M = 4 to 8 | writes M in the cycle before enable, so the first preset reads it, and runs 160 cycles. At slow-cold and fast-hot it runs on the slow or fast set with the TDC's cell and gate delays of the tdc bench at the crossing, and the ring's fixed half period and coarse step scaled by the dco_ring bench's code 0 half period and coarse step at the crossing over those at the corner (doc/tdc.md, Preset) | the phase error holds under 100 ps over the last 20 cycles with lock high, unreachable is low and m reads M - 1 at the end |
| enable at a lock point, M = 4 to 8 | writes M in the cycle before enable, gives the detector a total lock point of -60, 0, +60 or +64 ps, moves the ring's fixed half period by -0.5 to +0.5 of a coarse step in tenths, and runs 300 cycles, 220 runs at each corner. The search's lock point of one mismatch sample at slow lay between 62 and 64 ps on transistors. | as enable |
| enable near fine-2's low end, M = 4 | writes M = 4 in the cycle before enable, gives the detector a total lock point of +45, +50, +55 or +60 ps, moves the fixed half period by -0.50 to +0.50 of a coarse step in twentieths, and runs 300 cycles once with the noise off and at three fresh seeds. Shares of -0.10 and +0.10 also rerun seeds 100 to 109 at tt and 100 to 105 at slow and fast, and +45 ps at -0.10 reruns seed 9038 at tt, 417, 384 and 384 runs at tt, slow and fast (note "First lock from enable near fine-2's low end") | as enable |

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

The run below is CI's, on a clean clone of the logic sources with digest 4ff7c0fd327a and the model files with digest 5a2ffcadbb9c (RTL in Icarus, model parameters from schematic benches and budgets), run by signoff's logic bench at every corner in one invocation with two simulations at once. It made 4,052 cases in 1,945 simulations, took 2,132.5 s of CPU by its own count and 2,262 s of wall time beside the transistor benches, and ended with failures = 22, 6 at tt, 8 at slow and 8 at fast. Every case not named below passed, the lock rule included in every case, and so did all nine step cases and all 25 enable cases. No case stopped in HALT.

| Failed case | Cause |
|---|---|
| temperature_slower and temperature_faster, tt, slow and fast (6) | the ramp needs the word to move 0.15 to 0.26 codes a cycle, beyond the gear's floor, and the phase passes 100 ps before a carry, so lol rises and no clean carry is made (note "Temperature ramp faster than the gear can follow") |
| temperature_slow_ramp_slower at tt, slow and fast, and temperature_slow_ramp_faster at slow and fast, each on its clean check (5) | the first carry takes the fine-1 step register's 20 codes where the parameter sets have about 10, 24 and 27 at fast, tt and slow, so the word lands off, the phase runs away and the sequence restarts (note "First carry with an estimated fine-1 step"). temperature_slow_ramp_faster_tt made three clean carries with lock held |
| relock_fast, 5 to 4 (1) | 54 cycles. The relock started about two codes off, the residual that the search's last code and the learned bias leave (note "Relock and the search's last code") |
| enable_m4_-60ps_+0.1_tt and enable_m5_-60ps_-0.3_tt (2) | the first lock came at cycles 184 and 160, and lock dropped 109 and 95 cycles later on two window samples outside in a row, with the phase error at -84 and -77 ps. The ring's budget jitter carries the phase past the 70 ps window |
| enable_near_m4 at +45 ps -0.10 seed 103 at tt, +45 and +50 ps +0.10 seeds 101 and 102 at slow, +45, +55 and +60 ps -0.10 seed 103 at fast (8) | the first lock came, and lock dropped at cycles 253 to 293 on two window samples outside in a row, with the phase 69 to 78 ps from the lock point, as above (note "First lock from enable near fine-2's low end") |

enable_m4_+64ps_-0.1_tt and enable_m5_+64ps_-0.5_tt, which stopped in HALT in the CI before, now lock.

The cases that enable at a lock point and near fine-2's low end draw their seeds by corner, so a run of one corner gives the same cases. Runs after_tt, after_slow and after_fast, one corner at a time on sources that differ only in one comment, gave the same results for the cases near fine-2's low end. The rest of this paragraph is from runs rec_tt, rec_slow and rec_fast of the cases at a lock point on the logic before the room above fine-2's 0, and those figures were not made again. Over their 660 runs lock dropped after the first lock 5, 2 and 1 times at tt, slow and fast, in 36,700, 39,200 and 42,100 cycles, three of the drops at 0 ps. The first lock came 130, 122 and 105 cycles after enable at the median and 231, 192 and 176 at worst. 58, 25 and 17 of the 220 runs at each corner took it after one restart, where the first spell gave up at a fine-2 end or at the ceiling and the bias took the tracked word's estimate.

The older cases take their seeds in turn across the corners that a run lists, so a run with `--corner slow` or `--corner fast` gives them other seeds than a run of every corner. The runs one corner at a time therefore differ from CI's at fast, where bias_ramp_fast from 8 to 5 took 42 cycles and boundary_+0.50_fast from 5 to 8 took 47, and temperature_slower_fast and relock_fast passed. A subset of corners does not reproduce the full run's older cases.

On the logic before the bias's estimate (sources 711ccc95a3ca), 42 of the 495 enable runs at -60, 0 and +60 ps stopped in HALT, 27 at tt, 9 at slow and 6 at fast, in 300-cycle runs before_tt, before_slow and before_fast (note "First lock from enable at a large lock point"). The earlier run of the whole bench on those sources (run build/runs/logic_after) ended with failures = 12 of 362, the twelve older cases above.

The same bench on the logic before the TDC preset's change and with the same model files (run build/runs/logic_before) ended with failures = 63. Every slow case that must lock from enable at M = 8 failed there, the enable case at slow and M = 8 among them, because the preset of -1 was refused twice (note "TDC preset below the line at slow").

Earlier runs of this bench, on logic sources 9867ddf025e1 before the lock rules were built and on 0654637cd286 before the carry, ended with failures = 80 of 296 and 67 of 200. Their causes (lock held beyond 100 ps after the step cases, lock missed at the floor, the search's lock point, no carry, the coarse code changed under a running ring) are gone in the run above, except the temperature cases.

## Figures of the model command through the logic

model/cocotb_loop.py gives the model command its relock, limit-cycle and bandwidth figures from the same harness, with the model's own conditions (doc/model.md, "Methods"): total lock points of -60, 0 and +60 ps, the ring's and the detector's budget noise on for the relock and the bandwidth, the ring silent and the detector's noise on for the limit cycle. The relock figure runs the 20 pairs at each lock point in one ratio tour and counts a pair that has not settled within its 80-cycle hold as its hold. The bandwidth averages the complex jitter transfer of four noise seeds.

| Figure, worst of the lock points | tt | slow | fast |
|---|---|---|---|
| relock_cycles | 79 (the first relock, 8 to 4 at -60 ps; every other pair 34 or less) | 33 | 58 (4 to 5 at +60 ps; 33 at -60 and 0 ps) |
| limit_cycle_ps at M = 8 | 16.8 | 23.3 | 20.7 |
| bandwidth_mhz | 2.94 | 3.11 | 4.73 |
| CPU time of the model command, the stand-in's figures included, three runs side by side | 285 s | 290 s | 297 s |

These come from `python3 -m model.run --corner C` on the logic sources 0752780c3f06, which differ from 4ff7c0fd327a only in one comment (runs model_tt, model_slow and model_fast), one corner at a time. They equal the figures of the logic before the room above fine-2's 0 and before the bias's estimate. Over six noise seeds at each lock point, 5, 2 and 2 of 360 relocks at tt, slow and fast took more than 40 cycles on that earlier logic, and those seeds were not run again (note "Relock and the search's last code").

## Planted fault

tests/faults/gear_no_halving.patch removes the gear's step down on a reversal. On a patched copy of the logic of the run above (logic sources cfe6b55c1683 with the patch) the bench ended with failures = 228 of 312 cases, against 14 on the clean logic (132.1 s of CPU, 57 s of wall time). The three tests of tests/logic/test_law_rtl.py, which feed the same decisions to the RTL and to the law's stand-in in model/law.py, failed on an earlier patched copy as well. The fault does not enter signoff's configuration, because a planted fault must turn a passing check into a failing one and the bench does not pass on the clean logic. signoff's fault check was not run.
