# TDC

The TDC (circuits/tdc.sp) measures one reference period in coarse delay cells. A ring of eight coarse_cell stages, the same cell as the DCO's coarse line and on the same bias, is closed by a NAND in tdc_gate. The gate's static flop samples tdc_go on each rising reference edge, so run rises on the edge where tdc_go is high and falls on the next one. While run is high the ring oscillates with a period of 2 (8 t_coarse + t_gate). Eight tdc_capture latches follow the taps while run is high and hold them when it falls. The lap counter counts the rising edges of the captured last tap, so the count and the frozen taps always come from the same sample at a lap boundary.

| Leaf | Ports | Contents |
|---|---|---|
| tdc_gate | in out ref go run vdd vss | static master-slave flop on ref, run driver, NAND(in, run) |
| tdc_capture | d clk q vdd vss | static latch, transparent while clk is high, with its data pair loading the tap like a mux2_tri input |
| lap_counter | clk run clear q0 .. q5 vdd vss | six static toggle flops in ripple, cleared while clear is high, enabled by a delayed copy of run through a latch that is open only while clk is low |
| tdc (level) | ref tdc_go tdc_clear vbn vbp l0 .. l5 t0 .. t7 vdd vss | the gate, 8 coarse cells, 8 captures, the lap counter and wire estimates |

At rest every tap is high. A stop can freeze the captured last tap low, and the next start then raises it, so the counter's enable passes run only while clk is low and never counts the start. The enable follows run through four slow inverters, so a capture that settles high just as run falls is still counted.

The logic decodes the taps as follows. If t0 is 0, pos is the number of zeros. If every tap is 1, pos is 0. Otherwise pos is 8 plus the number of ones. The count is N = laps (16 + G) + pos, with G = 2 t_gate / t_coarse.

## Results

The TDC bench (benches/tdc.sp) drives a 50 MHz reference through the bench driver, raises tdc_clear for the first cycle and tdc_go for the second, each 0.3 ns after its reference edge. The ring is biased by bias_beta with pd low. Every output is loaded with a logic input and 10 fF of wire. The bench reads the lap count and taps 3 ns after the stop and again 40 ns later. It measures t_gate and t_coarse on the second lap, the ring period over all counted laps, and checks that the ring's rising edges before the stop equal the lap count. The expected N is 20 ns over the measured ring period, times 16 + G. The bench hints the bias and runs with KLU and a 1 Tohm tie on every node, as the ring bench does, because at slow-cold its operating point failed without them. The figures at tt, slow and fast are the same with and without these options.

Every figure comes from the schematic, run by `make preset-table` (scripts/preset_table.py, run folder build/preset), which calls `signoff sim signoff/vertick.toml tdc` at each condition. Slow-cold is slow at -40 C, and fast-hot is fast at 1.14 V and 125 C. No layout was extracted and no mismatch was run.

| Figure | tt | slow | fast | slow-cold | fast-hot |
|---|---|---|---|---|---|
| run_ns | 20.03 | 20.04 | 20.03 | 20.04 | 20.04 |
| t_coarse_ps | 69.8 | 108.1 | 51.0 | 98.9 | 65.4 |
| t_gate_ps | 53.6 | 79.7 | 36.9 | 79.9 | 46.9 |
| gate_cells (G) | 1.54 | 1.47 | 1.45 | 1.62 | 1.43 |
| ring_period_ps | 1227 | 1889 | 890 | 1741 | 1139 |
| laps | 16 | 10 | 22 | 11 | 17 |
| pos | 4 | 8 | 7 | 7 | 8 |
| n_cells | 284.6 | 182.7 | 390.8 | 200.8 | 304.4 |
| n_expected | 285.8 | 185.0 | 392.0 | 202.3 | 306.1 |
| n_error (cells) | -1.3 | -2.2 | -1.2 | -1.6 | -1.7 |
| tdc_held (same reading 40 ns later) | 1 | 1 | 1 | 1 | 1 |
| tdc_failures | 0 | 0 | 0 | 0 | 0 |
| CPU time of the run | 33 s | 32 s | 37 s | 38 s | 35 s |

N reads 1.2 to 2.2 cells short of the ring-period estimate. That offset is the tap quantisation, the gate delays that pos leaves out within a lap, and the closing delay of the captures, and the fixed-delay offset K takes it up. A coarse cell in the TDC ring, whose output also drives a capture latch and a wire estimate, is 18 to 22% slower than the coarse step of the DCO's line (69.8 ps against 58.5 ps at tt, 108.1 ps against 91.7 ps at slow, dco_ring runs in build/preset). G lies between 1.43 and 1.62 cells at the five conditions, so the register's reset value of 6 quarter cells (1.5 cells) serves all of them within 0.12 cells a lap, at most 1.3 cells of N.

Only one stop phase was simulated at each condition. A sweep of the stop across a lap boundary, which would exercise the agreement of laps and taps directly, was not run. The crossings at 1.26 V (slow and cold, fast and hot) were not run.

## Preset

The logic presets the coarse code to S(N, 2M) - K, with N decoded from the count with G at 6 quarter cells and K at 12 (doc/logic.md, Sequence). The search then tries 32 codes, from 12 below the preset clamped to the line to 19 above it. A preset a little below 0 is clamped to code 0 and searched, and a preset is refused only where its own window holds no code of the line.

Because the TDC cells run slower than the line's, the estimate falls short of the ratio's code, most at M = 4, and the shift-and-average estimate is 31% long at M = 7. The table gives the preset and the search's code at each ratio, from the TDC reading above and the dco_ring bench's code 0 half period and coarse step at the same condition (runs in build/preset, schematic). The search's code is the highest coarse code whose M periods, with the fine codes at zero, are still shorter than the reference period. The search's trials hold fine-2 at 12 codes, which adds about a tenth of a coarse step and can move that code down by one. The last two columns count the window's codes below and above it. Below code 0 they include codes off the line, which the search clamps.

| Condition | Code 0 half period | Coarse step | N | M | Preset | Search's code | Codes below it | Codes above it |
|---|---|---|---|---|---|---|---|---|
| tt | 607.4 ps | 58.5 ps | 284 | 4 | 23 | 32 | 21 | 10 |
| tt | 607.4 ps | 58.5 ps | 284 | 5 | 14 | 23 | 21 | 10 |
| tt | 607.4 ps | 58.5 ps | 284 | 6 | 14 | 18 | 16 | 15 |
| tt | 607.4 ps | 58.5 ps | 284 | 7 | 14 | 14 | 12 | 19 |
| tt | 607.4 ps | 58.5 ps | 284 | 8 | 5 | 10 | 17 | 14 |
| slow | 873.9 ps | 91.7 ps | 183 | 4 | 10 | 17 | 19 | 12 |
| slow | 873.9 ps | 91.7 ps | 183 | 5 | 4 | 12 | 20 | 11 |
| slow | 873.9 ps | 91.7 ps | 183 | 6 | 4 | 8 | 16 | 15 |
| slow | 873.9 ps | 91.7 ps | 183 | 7 | 4 | 6 | 14 | 17 |
| slow | 873.9 ps | 91.7 ps | 183 | 8 | -1 | 4 | 16 | 15 |
| fast | 444.4 ps | 41.7 ps | 392 | 4 | 37 | 49 | 24 | 7 |
| fast | 444.4 ps | 41.7 ps | 392 | 5 | 24 | 37 | 25 | 6 |
| fast | 444.4 ps | 41.7 ps | 392 | 6 | 24 | 29 | 17 | 14 |
| fast | 444.4 ps | 41.7 ps | 392 | 7 | 24 | 23 | 11 | 20 |
| fast | 444.4 ps | 41.7 ps | 392 | 8 | 12 | 19 | 19 | 12 |
| slow-cold | 838.3 ps | 83.8 ps | 199 | 4 | 12 | 19 | 19 | 12 |
| slow-cold | 838.3 ps | 83.8 ps | 199 | 5 | 6 | 13 | 19 | 12 |
| slow-cold | 838.3 ps | 83.8 ps | 199 | 6 | 6 | 9 | 15 | 16 |
| slow-cold | 838.3 ps | 83.8 ps | 199 | 7 | 6 | 7 | 13 | 18 |
| slow-cold | 838.3 ps | 83.8 ps | 199 | 8 | 0 | 4 | 16 | 15 |
| fast-hot | 558.3 ps | 54.1 ps | 305 | 4 | 26 | 35 | 21 | 10 |
| fast-hot | 558.3 ps | 54.1 ps | 305 | 5 | 16 | 26 | 22 | 9 |
| fast-hot | 558.3 ps | 54.1 ps | 305 | 6 | 16 | 20 | 16 | 15 |
| fast-hot | 558.3 ps | 54.1 ps | 305 | 7 | 16 | 16 | 12 | 19 |
| fast-hot | 558.3 ps | 54.1 ps | 305 | 8 | 7 | 12 | 17 | 14 |

Every preset is accepted. The ratio's code lies 1 below to 13 above the preset, and at least 6 codes from either end of its window (fast, M = 5). The slow corner's preset at M = 8 is -1, and the search finds code 4 from code 0.

The layout allowance slows the ring's fixed part by about four coarse steps at tt, slow and fast (doc/dco.md, Ring), which moves each ratio's code about four lower, to 5 below the preset at M = 7, still 7 codes above the window's bottom. K at 12 leaves about the same room at both ends for the schematic and the allowance together. The allowance was not run through this table, and this paragraph is arithmetic on the two tables.

The logic bench closes the logic around the model with these TDC delays at tt, slow and fast (model/parameters), and enables it at each M from 4 to 8 there and at the two crossings, where the cases take the TDC's delays and the ring's code 0 half period and coarse step of the crossing runs above. Every one of those 25 cases locks (doc/logic.md, Results).
