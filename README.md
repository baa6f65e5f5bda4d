# vertick

vertick is an all-digital PLL for one tile of a many-core accelerator on IHP SG13G2 at 1.2 V. It multiplies a 50 MHz reference by M = 4 to 8 to give a 200 to 400 MHz clock. A recirculating TDC measures the reference period in the ring's own coarse cells, so the logic presets the DCO in two reference cycles. A successive-approximation search over aligned period comparisons then sets the codes, and a sense-amplifier bang-bang detector tracks phase through the published step gear, with a zero-delay proportional kick on the fine-2 node. The technique follows Sheng, Chung and Lee, "A Fast-Lock-In ADPLL with High-Resolution and Low-Power DCO for SoC Applications", sections III and IV.

Every analog block is a hand-written SPICE subcircuit of sg13_lv devices under circuits/. The logic is synthesisable SystemVerilog under rtl/, clocked by the reference.

```
             +----------------------- vertick_ctrl (rtl/, clocked by ref) -----------------------+
 ref ------->| sequencer | tdc_decode | search | gear | code_map                                 |
   |         +---^-------------^---------------------|--------------------------------------------+
   |        early|   laps, taps|     tdc_go, tdc_clear, coarse group and entry, fine1, fine2, go, acq, track, m
   |   +---------+--------+  +-+----------+   +------v---------------------------------+   +------------+
   +-->| detector: twin,  |  | tdc: gate, |   | dco: dco_gate -> fine-1 (4) -> fine-2  |-->| out_buffer |--> clk_out
   +-->| sa_flop, retime, |  | 8 coarse,  |   | node (48 + 2 kick loads) -> entry tree |   | vddo, vsso |    200 fF
   |   | kick gate        |  | captures,  |   | -> coarse line (64) -> clk_buffer      |   +------------+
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
| Closed loop, largest phase error over the judged cycles (lock_typical, lock) | 60.8 ps, 65.9 ps (limit 100 ps); no transistor run at fast | tt, slow | loop bench run outside CI, transistor run entered in tracking (at tt with the fine leaves before their last sizing) | schematic |
| Closed loop, settling run, last ten cycles after 40 of tracking | 1216 ps (limit 100 ps) | tt | loop bench, settling run | schematic bias, TDC and detector, behavioural ring and divider fitted at the corner |
| Analog power at 400 MHz in lock, TDC stopped, both supplies | 0.469 mW, 0.399 mW (limit 10 mW) | tt, slow | loop bench run outside CI, transistor run | schematic |
| Ring frequency at code 0, fine codes at minimum | 779.4 MHz, 542.1 MHz | tt, slow | dco_ring bench on bias_beta | schematic |
| Ring frequency at code 63, fine codes at maximum | 113.2 MHz, 73.4 MHz | tt, slow | dco_ring bench on bias_beta | schematic |
| Half period at code 0 | 642.1 ps, 923.1 ps (budget 890 ps at slow) | tt, slow | dco_ring bench | schematic |
| Coarse step of the half period | 58.3 ps, 91.4 ps | tt, slow | dco_ring bench | schematic |
| Tap select path for 64 codes: 2:1 tree, 4:1 tree, injection | 713.5, 637.9 and 344.3 ps | slow | mux_level and tap_select benches | schematic |
| Pulses shorter than 0.375 of the code-0 period when the ring stops | 0 | tt, slow | dco_ring bench | schematic |
| Twin error, div against the detector's clock after an aligned start of 8 periods | 12.68, 15.08, 7.53 ps (limit 20 ps) | tt, slow, fast | twin bench | schematic |
| Sense flop aperture | 29.7, 42.8, 22.2 ps | tt, slow, fast | detector_sign bench | schematic |
| TDC count of one reference period against its period in cells | 284.6 against 285.9 | tt | tdc bench | schematic |
| Logic benches | 29 and 10 passed, 0 failed | | make rtl-test | RTL |
| Behavioural loop, last ten cycles | 39.4 ps | tt | make loop-behavioural | behavioural blocks, RTL |

The fit of the loop bench finds a fine-2 period step of about 1.07 ps at tt and 1.05 ps at slow but only 0.07 ps at fast, where fine-2 cannot bridge two fine-1 codes (doc/notes/loop_fast_fine2_step.md). The settling run overshoots with today's gear, whose redesign in the model comes next (doc/notes/loop_settling_overshoot.md). The DCO's fast, slow-cold and fast-hot ring runs were not made.

![Settling run and transistor run of the loop at typical](doc/img/lock_tt.png)

The plot is written by `make lock` (scripts/loop_bench.py). Its upper panels come from the settling run and its lower panel from the transistor run.

## Tools

You need the machine's kit and tools: the IHP SG13G2 kit under $PDK_ROOT, ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Yosys with read_slang, and Python 3 with numpy, scipy, matplotlib and pytest (requirements.txt).

The project is signed off by the command `signoff` (`signoff help`), which runs the benches at the corners of the specification and holds each figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

## Use

Two commands do all the work on a fresh machine. Each first installs the Python packages of requirements.txt with pip where any of them is missing.

| Command | What it does |
|---|---|
| `make lock` | runs the loop bench at the typical corner, prints its figures and writes doc/img/lock_tt.png |
| `make test` | runs the unit tests and the logic's benches, then `signoff run` on every configuration in signoff/, then prints signoff/pending |

`make lock` takes about an hour of wall time on an 8-core machine (doc/notes/loop_cpu_time.md). To run the loop bench at another corner, or in a folder of your own, call it directly, for example `python3 scripts/loop_bench.py --corner slow --folder build/work/loop/slow`. `--judge FOLDER` prints the figures of an earlier transistor run again from its waves. While designing, `--pool N` runs fewer ngspice processes at once, `--fit FILE` takes the fit from an earlier run's fit.json, and `--skip-settle` leaves out the settling run, after which the bench fails.

Other targets serve the design work.

| Command | What it does |
|---|---|
| `make rtl` | compiles the logic for d_cosim into build/rtl/ |
| `make rtl-test` | runs the logic's Icarus benches |
| `make rtl-synth` | synthesises the logic with Yosys |
| `make loop-behavioural` | runs the loop with behavioural blocks and the RTL through d_cosim |
| `make tables` | remakes the gm/ID and delay tables in tables/ at the corners and crossings |
| `make benches CORNER=tt` | runs every leaf bench at one corner with `signoff sim` |

## The loop bench

The closed transistor loop from enable would take hours of ngspice at each corner, so the bench `loop` (scripts/loop_bench.py) uses the specification's two-run form. `signoff` runs it at tt, slow and fast, and `make lock` at tt. At each corner it makes the runs below.

| Run | Blocks | What it gives |
|---|---|---|
| bias | bias_beta alone, 800 ns | the settled vbn, vbp and inner bias nodes, which start every larger run |
| fit, six runs | DCO, divider, output buffer and bias as transistors, static codes | the coarse step from codes 4 and 20, then, about the coarse code nearest 400 MHz, the fine-1 steps below and above mid-range, the fine-2 step, the start latency and the clk-to-div delay |
| calibration, up to three runs | the whole analog top as transistors, static codes, no kick | the drift of div against the detector's clock over three reference cycles after an aligned start, in fine-2 steps of the fit |
| transistor run | the whole analog top as transistors, the RTL through d_cosim | the loop entered in tracking at the calibrated codes, with the ring started on the next reference edge and the last ten of eleven cycles judged |
| settling run | the RTL through d_cosim, the ring and divider behavioural and fitted, bias, TDC and detector as transistors | the loop entered in tracking four fine-2 steps long with its start 1 ns late, judged over its last ten cycles after 40 cycles of tracking |

The fit's code goes to the first calibration run. A run that finds the ring within six fine-2 steps of 400 MHz, with no change of the coarse or fine-1 code needed, is corrected by the fit's fine-2 step and ends the calibration. So does a run after which the fit knows no nearer codes, and the bench fails where three runs do neither. After the fit, the settling run and the transistor path (calibration, then the transistor run) go at once.

Every transistor run starts the same way. Its supplies ramp from zero over 1 ns, and the bench holds the bias nodes at their settled values and the run latches of the ring gate, the detector's twin and the TDC low, through 10 Ohm, until 8 ns. The first reference edge comes at 12 ns. Just before it the bench reads vbn, vbp, run, clk, div and the divider's bits, and the run fails unless the bias is within 1 mV of its settled value, the ring is stopped with clk high and the divider is in its wrap state.

The logic runs as the tracking entry (benches/rtl/vertick_ctrl_tracking.sv inside benches/rtl/vertick_ctrl_cosim.sv), which leaves the sequencer in tracking with the given codes on the first reference edge, so the kick and the integral word both act. The bench compiles one image for each run into the run's own folder and loads it by the relative path ctrl.vvp, and it fails every run whose log says "Unable to open input file". The logic's bias_pd output is left open and the bench holds the bias on, because the logic raises bias_pd from reset to its first reference edge. The gear's fraction does not reach the DCO, so the calibrated codes are rounded to whole fine-2 steps.

| Figure | Run | Meaning |
|---|---|---|
| fmax_fit_mhz | fit | frequency at code 0 with the fine codes at zero, from the fitted fixed half period |
| fine2_step_fit_ps | fit | fine-2 step of the period |
| calibration_runs | calibration | runs made |
| lock_error_ps | transistor run | largest phase error of div against the detector's clock over the judged cycles |
| count_ok | transistor run | 1 where div rises exactly once a reference period, a whole period apart within 1/(2M) |
| kick_sign_ok | transistor run | 1 where div moves later after the detector's early decisions than after its late ones, both present |
| power_mw | transistor run | the analog supply and the output buffer's vddo over the judged cycles, TDC stopped |
| settle_error_ps | settling run | largest phase error over its last ten cycles |
| cosim_reversals | settling run | d_cosim's time reversals (doc/notes/cosim_time_reversal.md) |
| bias_start_mv | every transistor run | the largest distance of vbn or vbp from its settled value at the first reference edge |
| pool_runs | | ngspice runs at once: the machine's cores divided by the three corners that signoff runs at once, at least one |
| cpu_fit_s, cpu_settle_s, cpu_calibrate_s, cpu_locked_s, cpu_s | | CPU time (user and system) of the runs of each kind, and of all |

The figures below come from the loop bench's own runs, all schematic (doc/notes/loop_cpu_time.md gives their CPU time). The typical column is one whole run of the bench. The slow column left out the settling run, which ran on its own from the same fit. At fast the bench stops after three calibration runs, because the fine-2 step nearly vanishes there (doc/notes/loop_fast_fine2_step.md). A transistor run started by hand outside the bench at the codes that the calibration measured nearest had not finished when these figures were taken.

| Figure | tt | slow | fast |
|---|---|---|---|
| fmax_fit_mhz | 759.6 | 545.3 | 1048.1 |
| fine2_step_fit_ps | 1.074 | 1.049 | 0.069 |
| calibration_runs | 1 | 1 | 3, not settled |
| lock_error_ps (limit 100) | 60.8 | 66.0 | not finished |
| count_ok | 1 | 1 | not finished |
| kick_sign_ok | 1 | 1 | not finished |
| power_mw | 0.469 | 0.399 | not finished |
| bias_start_mv (limit 1) | 0.077 | 0.057 | not finished |
| settle_error_ps (limit 100) | 1215.8 | not finished | not run |

The settling run misses its row because the logic's gear overshoots a 1 ns phase error (doc/notes/loop_settling_overshoot.md).

Each run prints its CPU time as it ends, and the bench prints every figure that it has before it stops on a later failure. The leaf cells come from [library] cells in signoff/vertick.toml, whose loop bench must list the same cells. The bench's measurements have known-answer tests in tests/test_loop_measure.py and tests/test_loop_bench.py.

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
