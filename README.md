# vertick

vertick is an all-digital PLL for one tile of a many-core accelerator on IHP SG13G2 at 1.2 V. It multiplies a 50 MHz reference by M = 4 to 8 to give a 200 to 400 MHz clock. A recirculating TDC measures the reference period in the ring's own coarse cells, so the logic presets the DCO in two reference cycles. A successive-approximation search over aligned period comparisons then sets the codes, and a sense-amplifier bang-bang detector tracks phase through the published step gear, with a zero-delay proportional kick on the fine-2 node. The technique follows Sheng, Chung and Lee, "A Fast-Lock-In ADPLL with High-Resolution and Low-Power DCO for SoC Applications", sections III and IV.

Every analog block is a hand-written SPICE subcircuit of sg13_lv devices under circuits/. The logic is synthesisable SystemVerilog under rtl/, clocked by the reference. The loop model under model/ is an edge-by-edge loop in Python around the shipped RTL, which cocotb runs in Icarus (doc/model.md).

```
             +---------------------------- vertick_ctrl (rtl/, clocked by ref) ----------------------+
 ref ------->| sequencer | tdc_decode | search | gear | code_map | lock_detect | learned_bias | regs |
   |         +---^-------------^---------------------|-----------------------------------------------+
   |        early|   laps, taps|     tdc_go, tdc_clear, coarse group and entry, fine1, fine2, kick_weight, go, acq, track, m
   |   +---------+--------+  +-+----------+   +------v---------------------------------+   +------------+
   +-->| detector: twin,  |  | tdc: gate, |   | dco: dco_gate -> fine-1 (2) -> fine-2  |-->| out_buffer |--> clk_out
   +-->| sa_flop, window, |  | 8 coarse,  |   | node (48 loads, 31-unit kick bank)     |   | vddo, vsso |    200 fF
   |   | retime, kick     |  | captures,  |   | -> entry tree -> coarse line (64)      |   +------------+
   |   +---^-------+------+  | laps       |   +-------------^---------------+----------+
   |    div|       | kick    +-----^------+                 | vbn, vbp      | clk
   |   +---+-------v--+            |                        |               |
   |   | div_tspc M 4-8|<----------------------------------------------------+
   |   +--------------+      +-----+------+                 |
   +------------------------>| bias_beta  |-----------------+
                             +------------+
```

The DCO injects the ring's edge at the selected cell of its coarse line. The fine-2 node is broadcast through eight group gates and 64 entry gates, and the one enabled entry gate passes the edge into its cell, from which it runs to the line's end. The fixed part of the ring therefore holds one entry gate and one cell in place of a six-level mux tree (doc/dco.md).

## Results

Each figure names the run that made it. Every figure here is from the schematic (no block is drawn yet) or from a behavioural run, as the table says. Open rows stand in signoff/pending.

| Figure | Value | Corner | Run | Source |
|---|---|---|---|---|
| Closed loop, largest phase error over the judged cycles (lock_typical, lock) | 72.4 ps, 75.8 ps, 71.2 ps (limit 100 ps), each the entry's own error with div put 72 ps late | tt, slow, fast | loop bench runs validate/tt, validate/slow and validate/fast outside CI (section The loop bench below), transistor run entered in tracking with div late, at a 10, 12.5 and 10 ps step | schematic |
| Closed loop, settling run, last ten cycles after 15 of tracking | 36.2 ps, 57.5 ps, 33.7 ps (limit 100 ps) | tt, slow, fast | the same runs, settling run from 200 ps late | schematic bias, TDC and detector, behavioural ring and divider fitted at the corner |
| Analog power at 400 MHz in lock, TDC stopped, both supplies | 0.505 mW, 0.437 mW, 0.593 mW (limit 10 mW at tt) | tt, slow, fast | the same runs, transistor run | schematic |
| Ring frequency at code 0, fine codes at minimum | 823.1, 572.1, 1125.1 MHz, and 400.7 MHz at slow with the layout allowance | tt, slow, fast | dco_ring bench on bias_beta, runs a2f_ring_tt, a2f_ring_slow, a2f_ring_fast and a2f_ring_slow_allow (doc/dco.md) | schematic, the allowance standing in for layout |
| Ring frequency at code 63, fine codes at maximum | 114.1, 73.8, 159.3 MHz | tt, slow, fast | the same dco_ring runs | schematic |
| Half period at code 0 | 874.7 ps on the schematic, 1248.6 ps with the layout allowance (1250 ps for 400 MHz) | slow | the same dco_ring runs | schematic |
| Coarse step of the half period | 58.5, 91.7, 41.7 ps | tt, slow, fast | the same dco_ring runs | schematic |
| Fine-2 range over the largest fine-1 step | 2.30, 2.00, 2.68, 1.60, 2.24 | tt, slow, fast, slow-cold, fast-hot | fine1 bench | schematic |
| Kick unit over one fine-2 load | 0.256, 0.261, 0.254 | tt, slow, fast | kick bench | schematic |
| Tap select path for 64 codes: 2:1 tree, 4:1 tree, injection | 713.5, 637.9 and 344.3 ps | slow | mux_level and tap_select benches | schematic |
| Pulses shorter than 0.375 of the code-0 period when the ring stops one clk edge after the counting edge | 0 | tt, slow, fast, and slow with the layout allowance | the same dco_ring runs | schematic |
| Twin error, div against the detector's clock after an aligned start of 8 periods, the ring run once before | 2.90, 17.98, -3.50 ps (limit 20 ps) | tt, slow, fast | twin bench runs a2i_twin_tt, a2i_twin_slow and a2h_twin_fast (doc/detector.md) | schematic |
| Detector offset, worst of the mismatch samples, on the bench of real parts with the ring running free as in tracking | 41.6 ps over 30 samples, 33.8 ps over 10, 30.6 ps over 10 (limit 60 ps) | tt, slow, fast | detector bench runs det_tt, det_slow and det_fast outside CI (doc/detector.md, Offset with mismatch) | schematic |
| Twin started stuck, time to stop and clear | 12.17, 13.39, 11.53 ns (limit 20 ns) | tt, slow, fast | twin_stuck bench runs a2g_stuck_tt, a2g_stuck_slow and a2g_stuck_fast | schematic |
| Phase window edges from the sense flop's flip, early and late | 54.1 and 63.4, 60.3 and 70.3, 50.3 and 54.7 ps | tt, slow, fast | window bench runs a2g_window_tt, a2g_window_slow and a2g_window_fast | schematic |
| Sense flop aperture | 37.2, 48.4, 25.9 ps | tt, slow, fast | detector_sign bench runs sign_tt, sign_slow and sign_fast | schematic |
| TDC count of one reference period against its period in cells | 284.6 against 285.8 | tt | tdc bench, run build/preset/tdc_tt of make preset-table (doc/tdc.md) | schematic |
| TDC preset at M = 4 to 8: presets refused, and the least room between the search's code and an end of its window | 0 refused, 6 codes | tt, slow, fast, slow-cold, fast-hot | tdc and dco_ring benches, make preset-table (doc/tdc.md, Preset) | schematic |
| Logic's Icarus benches | 30, 174, 22 and 14 passed, 0 failed | | make rtl-test | RTL |
| Logic's reset test, outputs unknown on a reference edge from reset through the first lock | 0 | | make logic-reset, logic bench in signoff | RTL |
| Logic bench, failed cases around the model, every phase error judged less the detector's total lock point | 22 of 4,052 (listed in signoff/pending), none of them among the 25 cases that enable at each M; no case that enables at a total lock point stops in HALT, and two of the 660 at -60 to +64 ps and eight of the 1,185 at M = 4 near fine-2's low end dropped lock after their first lock | tt, slow, fast parameter sets, and the enable cases at slow-cold and fast-hot | make logic | model with the RTL |
| Relock, worst of the 20 ratio pairs at total lock points of -60, 0 and +60 ps with the ring's and the detector's noise on (limit 40 cycles) | 79, 33, 58 cycles, each miss one pair; every other pair 34 cycles or less | tt, slow, fast parameter sets | model bench (python3 -m model.run) on the committed logic | model with the RTL |
| Limit cycle at M = 8, peak to peak, ring silent and detector noise on (limit 60 ps at slow; the row waits for parameters from the corner's own runs) | 16.8, 23.3, 20.7 ps | tt, slow, fast parameter sets | model bench | model with the RTL |
| Effective bandwidth from the jitter transfer of a 5 ps tone with the noise on, four seeds (limit 5 MHz; the row waits for parameters from the corner's own runs) | 2.94, 3.11, 4.73 MHz | tt, slow, fast parameter sets | model bench | model with the RTL |

The loop bench's calibration, in the transistor run's own deck, measures a fine-2 period step of 1.044, 1.340 and 0.853 ps in the whole top at tt, slow and fast (runs validate/tt, validate/slow and validate/fast). The transistor runs show early and late decisions and a kick of the right sign at every corner. signoff takes none of the model bench's figures as this circuit's, because the model runs on committed parameter sets and reads no netlist of the corner.

![Settling run and transistor run of the loop at typical](doc/img/lock_tt.png)

The plot is written by `make lock` (scripts/loop_bench.py). Its upper panels come from the settling run and its lower panel from the transistor run.

## Tools

You need the machine's kit and tools: the IHP SG13G2 kit under $PDK_ROOT, ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Yosys with read_slang, and Python 3 with numpy, scipy, matplotlib, pytest and cocotb (requirements.txt).

The project is signed off by the command `signoff` (`signoff help`), which runs the benches at the corners of the specification and holds each figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

## Use

Two commands do all the work on a fresh machine. Each first installs the Python packages of requirements.txt with pip where any of them is missing.

| Command | What it does |
|---|---|
| `make lock` | runs the loop bench at the typical corner, prints its figures and writes doc/img/lock_tt.png |
| `make test` | runs the unit tests and the logic's benches, then `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `bash .ci/run` | installs what CI uses, runs the reference deck (the loop bench's ring fit at coarse 4 at tt) alone, runs `make test`, and prints CI's whole CPU in units of the reference run's CPU (budget 55 units) |

`make lock` takes about half an hour of wall time on an 8-core machine (note "CPU time of the loop bench"). To run the loop bench at another corner, or in a folder of your own, call it directly, for example `python3 scripts/loop_bench.py --corner slow --folder build/work/loop/slow`. `--judge FOLDER` prints the figures of an earlier transistor run again from its waves. `--pool N` runs N ngspice processes at once, up to the cores, where you share the cores by hand. While designing, `--fit FILE` takes the fit from an earlier run's fit.json, and `--skip-settle` leaves out the settling run, after which the bench fails.

Other targets serve the design work.

| Command | What it does |
|---|---|
| `make rtl` | compiles the logic for d_cosim into build/rtl/ |
| `make rtl-test` | runs the logic's Icarus benches |
| `make rtl-synth` | synthesises the logic with Yosys |
| `make loop-behavioural` | runs the loop with behavioural blocks and the RTL through d_cosim; it no longer reaches tracking (note "Behavioural loop no longer reaches tracking") |
| `make logic` | runs the logic's reset test in Icarus and its bench around the model at every corner's parameter set, as the signoff bench `logic` does |
| `make model CORNER=tt` | prints the model's relock, limit cycle and bandwidth through the RTL at one corner, as the signoff bench `model` does |
| `make preset-table` | runs the tdc and dco_ring benches at tt, slow, fast, slow-cold and fast-hot and prints each ratio's TDC preset against the search's code (doc/tdc.md, Preset) |
| `make tables` | remakes the gm/ID and delay tables in tables/ at the corners and crossings |
| `make benches CORNER=tt` | runs every leaf bench at one corner with `signoff sim` |

## The loop bench

The closed transistor loop from enable would take hours of ngspice at each corner, so the bench `loop` (scripts/loop_bench.py) uses the specification's two-run form. `signoff` runs it at tt, slow and fast, and `make lock` at tt. At each corner it makes the runs below, each at that corner's largest time step, 10 ps at tt and fast and 12.5 ps at slow (note "Time step and tolerances of the whole top at each corner").

| Run | Blocks | What it gives |
|---|---|---|
| bias | bias_beta alone, 800 ns | the settled vbn, vbp and inner bias nodes, which start every larger run |
| fit, two runs at once | DCO, divider, output buffer and bias as transistors, static codes | the coarse step from two runs of 35 ns at codes 4 and 20, with fine-1 at its middle and fine-2 at zero, the base period at the coarse code nearest 400 MHz taken between them, the start latency and the clk-to-div delay; the fine-1 steps are taken as 0.15 of the coarse step (note "Fit takes the fine-1 step as a share of the coarse step") |
| calibration, one round of two runs of 38 ns at once | the transistor run's deck, with the logic holding the codes and the kick off | the ring's period over the eight periods after its first one, from the falling clk edges after an aligned start, and the first phase error. The two fine-2 codes eight apart give the fine-2 step in the whole top and the code of zero frequency error |
| transistor run | the whole analog top as transistors, the RTL through d_cosim | the loop entered in tracking at the calibrated codes with div late, and the ten cycles after the start judged |
| settling run | the RTL through d_cosim, the ring and divider behavioural and fitted, bias, TDC and detector as transistors, the output buffer left out | the loop entered in tracking four fine-2 steps long with its start 200 ps late, judged over its last ten cycles after 15 cycles of tracking, 502 ns in all, with XSPICE's truncation tolerance at ngspice's default (note "Settling run's length and tolerance") |

The fit's codes go to the calibration, with fine-2 placed by the logic's code map of 20 fine-2 codes to a fine-1 code. The calibration runs them and the same codes with fine-2 eight codes nearer its middle. Each run measures its period over the eight ring periods after the first, one whole count of the divider, whose last state loads clk on one edge in eight. The two periods give the fine-2 step and the code of zero frequency error, and the transistor run takes the pair's coarse and fine-1 codes with fine-2 at that code, rounded. Fine-2 stays four codes from each end, because the word enters 3.875 codes below the code. Its first phase error comes from the run of the pair nearer in fine-2, moved by M times the measured step for each code between them. A second round runs one more code only where zero error lies more than 3.875 fine-2 codes beyond that reach, since the ceiling's kick, with its mean kept off the word, turns that much frequency error in every cycle. There the codes move fine-1 or coarse, whose steps come only from the ring fit, and the transistor run takes the second run's codes and its own period and first error. The calibration measures the fine-2 step itself, because at fast the ring fit's step missed the whole top's by a factor of 1.7, and it runs the transistor run's own deck, because the logic's XSPICE instances change ngspice's time steps and with them the ring's period (note "Calibration deck ran slower than the transistor run at the same codes"). Each of the eight single periods of the pair gives a fine-2 step of its own, the period against the same period of the other run, so the divider's load cancels. Where those steps spread by more than a third of their mean, the time step hides the step, and the row loop_calibration fails. The bench then submits the transistor run, which is the longest path, and the settling run beside it. The settling run's behavioural ring takes the fine-2 step of the whole top, its fixed delay is set so that it runs at 400 MHz at the calibration's code of zero error, and its kick bank adds the kick bench's share of a fine-2 load for each unit (note "Settling run from 200 ps with the fitted kick bank").

Every transistor run starts the same way. Its supplies ramp from zero over 1 ns, and the bench holds the bias nodes at their settled values, the run latches of the ring gate, the detector's twin and the TDC low, and the detector's latch at early, its own rest state, through 10 Ohm, until 8 ns. The first reference edge comes at 10 ns. Just before it the bench reads vbn, vbp, run, clk, div and the divider's bits, and the run fails unless the bias is within 1 mV of its settled value, the ring is stopped with clk high and the divider is in its wrap state.

The transistor run enters tracking as the loop does after alignment. The gear sits at its ceiling, the word at the calibrated code less the ceiling's kick mean, and div comes late at the first sample, past the detector's lock point, so the first decisions are late. The bench moves the first reference edge, which starts the ring, so that div lands 72 ps late at the first sample. It takes the shift from the calibration's first phase error at the same codes, and from the first cycle's kick, which acts with the latch's early rest over a word 3.875 fine-2 codes low (note "Transistor run entered 58 ps later than aimed"). The row loop_entry holds that first error between 50 and 80 ps. The run saves the kick, the kick weight, the decision and the codes. The kick check takes the phase that the kick should add in each cycle, from the time the kick is high times its weight times a quarter of the calibrated fine-2 step over the DCO period, and compares the phase change after early decisions less that after late ones with the same difference of the expected kick. kick_sign_ok is 1 where both decisions come and the ratio is 0.5 or more. A copy with the kick's sign swapped gave 0 (note "Swapped kick in the transistor run").

The logic runs as the tracking entry (benches/rtl/vertick_ctrl_tracking.sv inside benches/rtl/vertick_ctrl_cosim.sv), which leaves the sequencer in tracking with the given codes at the release of reset (ENTRY_CYCLE 0), so the ring starts on the first reference edge and the kick and the integral word both act. The d_cosim top loads the bench's M, K, G and kick units into the register block at that same release, so the entry takes them and not the reset values (note "Tracking entry at cycle 0 took the reset registers"). It passes the detector's window_early and window_late to the logic, and ties its ring_stopped input high, because the analog top has no retimed run latch yet. The bench compiles one image for each run into the run's own folder and loads it by the relative path ctrl.vvp, and it fails every run whose log says "Unable to open input file". The logic's bias_pd output is left open and the bench holds the bias on, because the logic raises bias_pd from reset to its first reference edge. The bench pulses rst_n low once the logic supply is up, because d_cosim passes no edge at time zero and the logic's registers would otherwise never reset. The logic's kick_weight drives the DCO's kick bank, and both runs build the logic with 4 kick units a fine-2 code, the tracking law's value. The logic's div_late input is tied high, since the detector has no retimed copy of div yet.

| Figure | Run | Meaning |
|---|---|---|
| fmax_fit_mhz | fit | frequency at code 0 with the fine codes at zero, from the fitted fixed half period of the ring alone |
| fine2_step_ps | calibration | fine-2 step of the period in the whole top, from the pair's periods |
| calibration_rounds | calibration | rounds made, 1 unless zero error lies beyond fine-2's reach by more than the kick turns |
| calibration_settled | calibration | 1 where the transistor run's codes lie within 3.875 fine-2 steps of zero error, which the ceiling's kick turns |
| calibration_step_spread | calibration | largest less smallest fine-2 step given by the pair's single periods, each against the same period of the other run, over the mean step (row loop_calibration, a third) |
| calibration_twin_signed_ps | calibration | the twin bench's figure read from the calibration run nearest the transistor run's codes, where the ring runs free with acq low (note "Twin figure from the calibration runs differs at tt") |
| calibration_rest_steps | calibration | fine-2 codes that the transistor run's codes still lie from zero frequency error, by the measured step |
| lock_error_ps | transistor run | largest phase error of div against the detector's clock over the judged cycles |
| entry_error_ps | transistor run | the phase error at the first judged sample (row loop_entry) |
| count_ok | transistor run | 1 where div rises exactly once a reference period, a whole period apart within 1/(2M) |
| early_decisions, late_decisions, decision_reversals | transistor run | decisions at the judged edges, and changes between them |
| kick_ratio | transistor run | phase change after early decisions less that after late ones, over the same difference of the expected kick |
| kick_sign_ok | transistor run | 1 where both decisions come and kick_ratio is 0.5 or more |
| power_mw | transistor run | the analog supply and the output buffer's vddo over the judged cycles, TDC stopped |
| settle_error_ps | settling run | largest phase error over its last ten cycles |
| cosim_reversals | settling run | d_cosim's time reversals (note "Time reversals between ngspice and Icarus") |
| bias_start_mv | every transistor run | the largest distance of vbn or vbp from its settled value at the first reference edge |
| pool_runs | | ngspice runs at once: the machine's cores divided by the three corners that signoff runs at once, at least one, or --pool up to the cores |
| cpu_fit_s, cpu_settle_s, cpu_calibrate_s, cpu_locked_s, cpu_s | | CPU time (user and system) of the runs of each kind, and of all |

The figures below come from the loop bench runs validate/tt, validate/slow and validate/fast (build/validate/), one at each corner outside CI with a pool of two, on the circuit with the divider's tc register and the twin's trim, all schematic, the settling run with its behavioural ring and divider. doc/img/lock_tt.png plots the run tt_b, made before the divider's tc register, with the same calibration and entry.

| Figure | tt | slow | fast |
|---|---|---|---|
| largest time step | 10 ps | 12.5 ps | 10 ps |
| fmax_fit_mhz | 819.5 | 572.8 | 1118.6 |
| fine2_step_ps, whole top | 1.044 | 1.340 | 0.853 |
| calibration_rounds, settled | 1, yes | 1, yes | 1, yes |
| code of zero error, fine-2 | 14.41 | 29.59 | 14.19 |
| calibrated codes, coarse, fine-1, fine-2 | 10, 5, 14 | 3, 6, 30 | 18, 7, 14 |
| calibration_rest_steps | +0.41 | -0.41 | +0.19 |
| calibration_step_spread (row loop_calibration, 0.333) | 0.032 | 0.047 | 0.187 |
| calibration_twin_signed_ps, ring free | +30.6 | +41.7 | -9.2 |
| entry_error_ps (row loop_entry, 50 to 80) | 72.4 | 75.8 | 71.2 |
| lock_error_ps (limit 100) | 72.4 | 75.8 | 71.2 |
| decisions, early as 1 | 0101111111 | 0101110000 | 0011101111 |
| kick_ratio (0.5 or more) | 2.23 | 1.01 | 1.73 |
| count_ok, kick_sign_ok | 1, 1 | 1, 1 | 1, 1 |
| power_mw | 0.505 | 0.437 | 0.593 |
| bias_start_mv (limit 1) | 0.080 | 0.061 | 0.104 |
| settle_error_ps (limit 100) | 36.2 | 57.5 | 33.7 |
| cpu_s | 2447 | 1971 | 2572 |

The three runs went at once on six cores while the detector bench's samples ran on two more, so their CPU times run above those of runs tt_b, slow_b and fast_b (2279, 1790 and 2387 s, note "CPU time of the loop bench").

In every transistor run the largest error is the entry's own, and the loop then reverses within two or three cycles and settles near the detector's lock point in tracking, about 15 to 30 ps at tt, 55 to 60 ps at slow and about 20 ps at fast. At tt and slow the whole top's aligned start puts div 27.7 and 23.7 ps later than the twin bench does, through the ring's first period after a start from the supply ramp (signoff/pending, tracking-lock-point and ring-first-period).

Each run prints its CPU time as it ends, and the bench prints every figure that it has before it stops on a later failure. The leaf cells come from [library] cells in signoff/vertick.toml, whose loop bench must list the same cells. The bench's measurements have known-answer tests in tests/test_loop_measure.py, tests/test_loop_bench.py and tests/test_loop_judges.py, and the note "Measurement tests against planted mutants" shows each of six planted mutants failing them.

## Layout

| Folder | Contents |
|---|---|
| circuits/ | one leaf subcircuit a file, and the levels dco, tdc, detector and vertick_analog |
| benches/ | leaf benches, the behavioural loop and its models, and bench libraries |
| rtl/ | the control logic |
| scripts/ | the loop bench, its measurements, the phase-error measurement and the DCO level's generator |
| tables/ | gm/ID and delay tables and their generator |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, the logic's smoke bench and their cases |
| doc/ | block pages, the design review, notes on design failures and plots |
