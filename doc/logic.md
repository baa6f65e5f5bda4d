# Control logic

The control logic, vertick_ctrl, is synthesisable SystemVerilog clocked by the 50 MHz reference. It powers up the bias, measures the reference period with the TDC, presets the coarse code, searches the DCO codes by successive approximation over aligned period comparisons, makes one aligned start and then tracks phase through the step gear. This first cut takes M, K and G as plain inputs. The register port, lock and loss-of-lock detection, carries, the learned search bias and the unreachable flag are not built yet, and lock, lol and unreachable are tied low.

The design is split into one module a file under rtl/.

| Module | Clock edge | Contents |
|---|---|---|
| sequencer | rising | state, cycle counts and every output to the analog blocks, all registered |
| tdc_decode | none | edge position from the taps, N and the shift-and-average preset |
| search | falling | coarse and fine-word trials and the code register |
| gear | falling | integral word (fine-2 steps with four fractional bits) and its step |
| code_map | none | search word to the fine-1 and fine-2 thermometers |
| vertick_ctrl | none | the coarse code decoded into one group and one entry, and fine-2 taken from the gear in tracking |

The search and the gear update on the falling reference edge, so new codes settle while the ring is stopped and before the next aligned start.

## Ports

The reference port is named ref_clk in the RTL, because ref is a SystemVerilog keyword. The d_cosim wrapper keeps the name ref.

| Port | Direction | Width | Purpose |
|---|---|---|---|
| ref_clk | in | 1 | 50 MHz reference, the logic's clock |
| rst_n | in | 1 | asynchronous reset, active low |
| en | in | 1 | enable; low returns to power-down |
| early | in | 1 | retimed detector decision, 1 when the DCO is fast |
| laps | in | 6 | TDC lap count |
| taps | in | 8 | frozen TDC taps, taps[i] is ring tap i+1 |
| m_ratio | in | 4 | M, 4 to 8 |
| k_offset | in | 6 | K, the ring's fixed delay in coarse cells |
| g_quarter | in | 6 | G, the TDC gate delay in quarter cells |
| tdc_go, tdc_clear | out | 1, 1 | run and clear the TDC |
| coarse_group | out | 8 | one-hot, coarse code div 8 |
| coarse_entry | out | 8 | one-hot, coarse code mod 8 |
| fine1, fine2 | out | 8, 48 | thermometer fine codes, counted from bit 0 |
| go, acq, track | out | 1, 1, 1 | arm a start, stop on the terminal count, enable the kick loads |
| m | out | 3 | M - 1 for the divider |
| bias_pd | out | 1 | bias power-down |
| lock, lol, unreachable | out | 1, 1, 1 | status, tied low in this cut |

## Parameters

| Parameter | Default | Meaning |
|---|---|---|
| BIAS_WAIT | 32 | reference cycles from bias power-up to the TDC clear, twice the bias bench's settling time at slow (291 ns, schematic) |
| FINE1_IN_FINE2 | 20 | fine-1 step in fine-2 steps, used by code_map |
| COARSE_IN_FINE2 | 128 | coarse step in fine-word units, used by the coarse choice |

The coarse code c runs from 0 (the shortest ring) to 63. Exactly one bit of coarse_group is high, bit c div 8, and exactly one of coarse_entry, bit c mod 8. Both come from the search's code register, which changes only on the falling reference edge while the ring is stopped.

The fine word runs from 0 to 8 x FINE1_IN_FINE2 + 48 (208 by default), and its middle is 4 x FINE1_IN_FINE2 + 24 (fine-1 at four, fine-2 at 24 of its 48 loads). code_map raises one fine-1 cell each time the word passes (48 - FINE1_IN_FINE2) / 2 + FINE1_IN_FINE2 x k and puts the rest on fine-2, so fine-2 stays near its middle between fine-1 steps.

## Sequence

Counts are reference cycles from the edge where en is seen high.

| Step | Cycles | Outputs | What happens |
|---|---|---|---|
| Power-down | while en is low | bias_pd, acq | the ring stops on its next terminal count |
| Bias | BIAS_WAIT | | the bias settles |
| TDC | 3 | tdc_clear, then tdc_go | the counter clears, the ring runs for the next reference period, then stops |
| Preset | 1 | | coarse = S(N, 2M) - K, clamped to 0 to 63, fine word at its middle |
| Search | 26 | go with acq in every other cycle | 13 decisions, each taken on the falling edge one cycle after the trial |
| Alignment | 1 | go, acq low | one last aligned start, after which the ring runs on |
| Tracking | from then on | go, track | the gear moves the integral word once a cycle |

N = laps x (16 + G) + pos, with pos the number of zeros when taps[0] is 0, zero when every tap is 1, and otherwise 8 plus the number of ones. S(N, 2M) is N >> 3 for M = 4, N >> 4 for M = 8, and the mean of N >> 3 and N >> 4 for M = 5 to 7 (the shift-and-average estimate of Sheng, Chung and Lee, A Fast-Lock-In ADPLL with High-Resolution and Low-Power DCO, section III.A).

Each search trial raises go with acq high for one cycle. The next reference edge starts the ring, the divider's terminal count stops it after M periods, and the detector samples div at the following reference edge. early = 1 keeps the trial bit. The decisions are:

| Decisions | Trial | Result |
|---|---|---|
| 1 to 5 | coarse = preset - 12 + u, u from 16 down by bits, fine word at its middle | coarse within -12 to +19 of the preset |
| 6 | fine word at its middle plus COARSE_IN_FINE2 / 2 | one coarse step up when the DCO is still fast, so the fine word lands nearer its middle |
| 7 to 13 | fine word from 128 down by bits to bit 1 | fine word within two fine-2 steps, then set to the middle of the last pair |

In tracking, fine-1 holds its search result and the integral word acts on fine-2 alone, starting from the fine-2 count that the search left and clamped to the 48 loads. The ratio of the fine-1 step to the fine-2 step is not calibrated, so a fine-1 change in tracking would land with that ratio's error as a phase step (doc/notes/fine1_boundary_in_tracking.md). early = 1 raises the integral word by the gear's step, and early = 0 lowers it. The step starts at half a fine-2 step, halves on each reversal and doubles after eight decisions in one direction, between 1/16 and 1/2 of a fine-2 step. The kick loads act in the same cycle through the detector's own track input.

## Results

| Run | Kind | Figure | CPU time |
|---|---|---|---|
| make rtl-test, smoke bench (M = 8) | behavioural models in SystemVerilog | 29 passed, 0 failed; track rises on the 65th reference edge after en; worst phase error after 30 tracking cycles 4.0 ps | 1.4 s for both benches |
| make rtl-test, tracking entry bench | the wrapper alone, no DCO | 10 passed, 0 failed | (above) |
| make rtl-synth (Yosys synth -top vertick_ctrl) | generic gates | passes; 1,320 cells, 69 flops | 3.5 s |
| make loop-behavioural (ngspice with d_cosim, M = 8, typical header) | behavioural blocks, logic in Icarus | worst phase error over the last 10 of 80 cycles 41.6 ps with the logic driving through 1 kOhm, 39.4 ps with two inverters on each output | 17 s user CPU with 1 kOhm, 187 s with the inverters |
| make loop-behavioural-tracking (the same deck, entry at cycle 12 with coarse 12, fine-1 5, fine-2 30) | behavioural blocks, tracking entry in Icarus | entry at 230.1 ns; worst phase error over the last 10 cycles 29.1 ps | 237 s |

The smoke bench checks the reset values, the order of clear and TDC run, a stopped ring at the first trial, the 13 trials, the cycles to tracking and the phase error, with a nominal DCO and with DCOs 150 ps a half period fast and slow. The fast DCO moves the coarse code up from the preset and the slow one moves it down. It drives all 64 coarse codes onto the decoder and reads them back from the two one-hot ports, and at every reference edge it checks that the ports decode to the code register. No transistor block has been run with this logic yet.

A short ngspice run of the tracking image through ctrl_cosim (entry at cycle 10 with coarse 37, fine-1 3, fine-2 30 and M = 6, K = 12, with rst_n low from time zero so the logic missed its reset) read go and track low and acq high before the entry. After it, group4, entry5, f1_0 to f1_2, f2_0 to f2_29, go, track, m0 and m2 were high and every other output node low. It took 30 s of CPU and is not a make target.

## Tracking entry for benches

benches/rtl/vertick_ctrl_tracking.sv is a bench-only stand-in for vertick_ctrl with the same ports in the same order. It holds the sequencer in its bias wait, so no TDC step or trial runs. On the ENTRY_CYCLE-th rising reference edge after rst_n rises, or at that rise where ENTRY_CYCLE is 0, it sets the search's code register to COARSE and to a word that gives FINE1 fine-1 cells, loads the gear with the word FINE2 at its ceiling, and leaves the sequencer in TRACK with go and track high and acq low, as the sequencer leaves it after ALIGN and FIRST. The ring starts on the next reference edge, which is the first where ENTRY_CYCLE is 0. The gear's first decision takes the detector's sample one more edge on, after the ring has run one reference period, as in the sequence. The kick can act one cycle earlier than in the sequence, because track is already high at the ring's first edge. It uses hierarchical assignments and forces from the wrapper, and the product RTL has no switch or port for it. en must be high by the entry cycle, and the entry cycle must leave the bias its settling time.

| Parameter | Default | Meaning |
|---|---|---|
| ENTRY_CYCLE | 40 | rising reference edges after rst_n rises |
| COARSE | 12 | coarse code, 0 to 63 |
| FINE1 | 4 | fine-1 cells on, 0 to 8 |
| FINE2 | 24 | gear word, fine-2 loads on, 0 to 48 |

d_cosim cannot load vertick_ctrl or the wrapper directly. ngspice's Icarus shim keeps one 32-bit word a port, and the 48-bit fine2 port hangs it. Both images are therefore built under benches/rtl/vertick_ctrl_cosim.sv, which splits fine2 into fine2_high and fine2_low in the same bit order and runs the wrapper when TRACKING is 1. ctrl_cosim loads either image with the same vectors. Build a tracking image with

```
make rtl-tracking TRACKING_IMAGE=path/ctrl_tracking.vvp TRACKING_CYCLE=40 TRACKING_COARSE=12 TRACKING_FINE1=4 TRACKING_FINE2=24
```

or with Icarus directly, from the project root:

```
iverilog -g2012 -s vertick_ctrl_cosim -P vertick_ctrl_cosim.TRACKING=1 \
  -P vertick_ctrl_cosim.ENTRY_CYCLE=40 -P vertick_ctrl_cosim.COARSE=12 \
  -P vertick_ctrl_cosim.FINE1=4 -P vertick_ctrl_cosim.FINE2=24 -o path/ctrl_tracking.vvp \
  benches/rtl/vertick_ctrl_cosim.sv benches/rtl/vertick_ctrl_tracking.sv rtl/*.sv
```

The cosim top comes first, so its 1 ps time unit holds for every file. Point ctrl_cosim at the image with `python3 benches/lib/ctrl_cosim.py --image ctrl_tracking.vvp --output RUN/ctrl_cosim.sp`, which writes a copy whose sim_args names the image relative to the folder where ngspice runs. Fill in $ROOT in that copy as in the committed file. d_cosim lower-cases the path, so the generator refuses capitals outside $ROOT.

## Running

| Target | What it does |
|---|---|
| make rtl | compiles build/rtl/vertick_ctrl.vvp for d_cosim under vertick_ctrl_cosim, with a 1 ps time unit |
| make rtl-tracking | compiles a tracking image, TRACKING_IMAGE, at the entry cycle and codes given |
| make rtl-test | runs the smoke bench and the tracking entry bench in tests/rtl/, and builds a tracking image |
| make rtl-synth | runs Yosys synthesis, with its log in build/rtl/synth.log |
| make loop-behavioural | runs benches/loop_behavioural.sp in build/loop_behavioural/ and prints lock_error_ps |
| make loop-behavioural-tracking | runs the same deck with a tracking image in build/loop_behavioural_tracking/ |

The wrapper benches/lib/ctrl_cosim.sp (subcircuit ctrl_cosim, parameters M, K and G) loads $ROOT/build/rtl/vertick_ctrl.vvp. It is written by benches/lib/ctrl_cosim.py, and tests/rtl/test_ctrl_cosim.py checks that the committed file is the script's output and that its vectors match the image's ports. ngspice does not expand $ROOT or $PDK_ROOT, so make loop-behavioural copies the decks into the run folder with both filled in. Both loop targets fail when the log holds "aborted", "too small", "error" or "Unable to open input file".

A bench that instances ctrl_cosim must keep two things in mind. Its supply pair is the 100th and 101st node on the instance line, where ngspice braces a node name that matches a .param (such as vdd), so connect the supply under another name (the loop deck uses vdd_logic). And d_cosim passes no input edge at time zero, so rst_n must fall after time zero for the logic's asynchronous reset to act.
