# DCO

The DCO is a ring of the ring gate, a fine-1 chain of four stages, the fine-2 node driver with its loads, a coarse select that injects the ring edge into one cell of a coarse line, and the line itself. The edge entering at the selected cell runs to the line's end, which closes the ring into the ring gate and feeds the clk buffer. Code 0 enters the last cell, so the fixed path holds one coarse cell and three select gates in place of the six-level mux tree of the first loop.

Every ring stage except the ring gate and the select gates is lightly starved from vbn and vbp, so the coarse and fine steps follow one bias over corners. At rest (run low) the gate output is high, every line node is high and clk is high, so a code change while the ring is stopped moves no line node.

| Order | Stage | Leaf | Instances | Inverts |
|---|---|---|---|---|
| 1 | Ring gate and start latch | dco_gate | 1 | yes |
| 2 | Fine-1 chain | fine1_cell | 4 in series | yes, each |
| 3 | Fine-2 node driver | fine2_driver | 1 | yes |
| 4 | Fine-2 loads and kick loads | fine2_load | 48 and 2 on the node | |
| 5 | Group gates, NAND2 and inverter | select_group | 8 on the node | no |
| 6 | Entry gates, NAND2 | select_entry | 8 on each group bus | yes |
| 7 | Coarse line, first input tied high | coarse_cell | 64 in series | no |
| 8 | clk buffer, outside the loop | clk_buffer | 1 | no |

The ring gate, the four fine-1 stages, the node driver and the entry gate make seven inversions, so the ring has an odd count. Between the fine-2 node and a cell's inject input there are three (group NAND, group inverter, entry NAND), and a node resting low leaves every group bus low and every inject input high.

## Ports

| Port | Direction | Purpose |
|---|---|---|
| ref, go, acq, tc | in | start and stop, as in dco_gate |
| kick | in | high enables the two kick loads and lengthens the period |
| group0 .. group7 | in | one-hot, coarse code divided by 8 |
| entry0 .. entry7 | in | one-hot, coarse code modulo 8 |
| f1_0 .. f1_7 | in | fine-1 thermometer, more ones give a longer period |
| f2_0 .. f2_47 | in | fine-2 thermometer, more ones give a longer period |
| vbn, vbp | in | ring bias from bias_beta |
| clk | out | the line's end through clk_buffer |
| run | out | the start latch's state |
| vdd, vss | supply | |

Group g and entry e feed cell 64 - (8g + e), so code c = 8g + e leaves c cells after the entry cell. The fine-1 thermometer drives en2, the larger tri-state, of stages 0 to 3 first (f1_0 to f1_3) and then en1 of stages 0 to 3 (f1_4 to f1_7), so codes below the middle and above it have different steps. The fine-1 and fine-2 steps at each setting belong to their own benches, and the logic maps its word by the measured steps.

## Leaves of the select and the line

| Leaf | Devices | Sizes and reasons |
|---|---|---|
| coarse_cell | 8 | NAND2 of the line input and inject, then an inverter, all switching devices 0.15u at l = 0.13u. One head of 6u and one foot of 3u at l = 0.26u, six times the bias diodes. |
| select_group | 6 | NAND2 of the node and the group select with 1.2u node devices, then an inverter of 5u (p) and 2.5u (n) onto the group bus. Not starved. |
| select_entry | 4 | NAND2 of the group bus and the entry select, bus devices 0.15u, static select nmos 0.3u. Not starved. |
| clk_buffer | 8 | Two starved inverters, 0.15u at the input and 1.6u (p) and 1.0u (n) at the output, each stage with its own head and foot. |

In the coarse cell the line input sits next to the output, since inject rests high in every cell but the entry. Wider devices made the cell slower, because the head and foot limit the current and a wider device only adds charge (doc/notes/dco_coarse_cell_inject.md). The clk buffer's input is minimal because the line end also drives the ring gate, and its latency lies outside the ring.

## Wire estimates

Every estimate is Metal1 or Metal2 at 0.2 fF/um. The floorplan behind them folds the line into eight rows of eight cells that run back and forth, with the entry gates beside their cells and the group gates together beside the fine-2 node. Group 0's row, which holds codes 0 to 7 and the line's end, is the nearest to the node and the ring gate.

| Net | Estimate | Length |
|---|---|---|
| gate output | 1 fF | 5 um to the first fine-1 stage |
| fine-1 nodes | 0.6 fF each | 3 um |
| fine-2 node | 7 fF | 25 um along the loads and 10 um across the group gates |
| group bus g | (28 + 5g) x 0.2 fF, 5.6 to 12.6 fF | 3 + 5g um to row g and 25 um along it |
| inject nets | 0.5 fF each | 2.5 um from the entry gate to its cell |
| line nodes | 0.5 fF, 1 fF at each row end | 2.5 um, 5 um around a row end |
| line end | 1 fF | 5 um to the ring gate and the clk buffer |
| clk | 6 fF | 30 um to the output buffer and the divider |

Because the group buses grow with g, a code in group g sees about g fF more on its bus than code 0. The coarse step at a group boundary is therefore a few picoseconds longer than inside a group, and the search's measured step absorbs that only as a mean.

## Choice of the tap select

One bench for each candidate loads one level as the ring would and prints its delay. mux_level chains 2:1 tri-state levels (mux2_tri) with 1.4 fF (7 um, the mean of the six tree levels) on each output. tap_select_mux4 chains 4:1 tri-state levels, each branch a mux2_tri branch, so each output carries eight data drains, with 2.4 fF (12 um, the mean of three levels) on each output. tap_select_inject drives a fine-2 node through fine2_driver with its 50 loads, broadcasts it through the eight group gates, and enters group 0's bus with eight entry gates, then the entry cell, loaded by the ring gate, the clk buffer and 15 fF of clk. The path of 64 codes is six 2:1 levels, three 4:1 levels, or the broadcast, one entry gate and the entry cell.

Each figure below comes from `signoff sim signoff/vertick.toml BENCH --corner slow`, with `--at temp=-40` for slow-cold, on the schematic with wire estimates.

| Candidate | Level, slow | Level, slow-cold | Path for 64 codes, slow | Path, slow-cold | CPU, slow and slow-cold |
|---|---|---|---|---|---|
| 2:1 tri-state tree | 118.9 ps | 108.2 ps | 713.5 ps | 649.1 ps | 30 s, 27 s |
| 4:1 tri-state tree | 212.6 ps | 189.9 ps | 637.9 ps | 569.8 ps | 52 s, 53 s |
| Edge injection | 198.1 ps (broadcast 146.5, entry gate 51.6) | 220.5 ps (broadcast 170.9, entry gate 49.6) | 344.3 ps with the entry cell (146.2) | 352.4 ps with the entry cell (131.9) | 77 s, 767 s |

Edge injection is the fastest at both corners, so the DCO uses it. None of the three meets the 330 ps that the budget gives the select path with its entry cell at slow. The injection bench at slow-cold costs ten times the CPU of slow, because of the 50 fine-2 loads on its node (a run without them took 26 s for what took 600 s with them), so it steps at 2 ps at most and stops after its second pulse. The 4:1 level is slower than two 2:1 levels because its output node carries twice the drains and a longer wire, as the design review's arithmetic for the 8:1 bus predicted. Both tree paths leave out the clk buffer and ring gate load at the top of the tree, so they are, if anything, optimistic.

The injection's sizes came from four hand runs of the same bench at slow (build/work/dco, schematic, about 195 s of CPU each), all with one version of the fine-2 driver. Group gates of 0.5u and 2.4u gave a path of 376 ps and a node driver of 245 ps, gates of 0.8u and 3.6u gave 358 and 249 ps, and 1.2u and 5u gave 344 and 255 ps. A minimum pmos on the static group input then gave 341 ps. Larger gates still would load the node more for less gain.

## Bias

Every DCO bench uses the ring's own bias block, bias_beta, with pd tied low, and not the fixed bench current. The ring bench checks vbn and vbp at rest and at the third clk edge.

| Figure | tt | slow |
|---|---|---|
| vbn at rest | 0.681 V | 0.718 V |
| vbp at rest | 0.383 V | 0.300 V |
| vbn and vbp drift to the third clk edge | +0.20 mV, -0.53 mV | +0.11 mV, -0.39 mV |

## Ring

`signoff sim signoff/vertick.toml dco_ring --corner CORNER` runs the ring at code 0 with the fine codes at their minimum, at code 32 with the fine codes at their minimum, and at code 63 with the fine codes at their maximum, each free running with acq low. The coarse step of the half period is the difference of the code 32 and code 0 periods over 64. clk drives the output buffer into 200 fF and the divider. All figures come from the schematic with wire estimates, and both runs used the same versions of every leaf. Earlier runs with older fine leaves gave 785.4 and 545.9 MHz at code 0 and the same coarse step to 0.1 ps.

| Figure | tt | slow | Budget |
|---|---|---|---|
| Frequency at code 0, fine at minimum | 779.4 MHz | 542.1 MHz | 560 MHz or higher at slow |
| Half period at code 0 | 642.1 ps | 923.1 ps | 890 ps or less at slow |
| Frequency at code 32, fine at minimum | 199.4 MHz | 130.0 MHz | |
| Frequency at code 63, fine at maximum | 113.2 MHz | 73.4 MHz | 182 MHz or lower at fast |
| Coarse step of the half period | 58.3 ps | 91.4 ps | about 55 ps at tt, about 80 ps at slow |
| CPU time of the run | 1174 s | 1394 s | |

The bench splits both half periods of the second cycle at code 0 along the ring and gives the mean of the two edges. The parts add up to the half period that the gate's own edges give.

| Stage at code 0 | tt | slow | Budget at slow |
|---|---|---|---|
| Ring gate, line end to gate output | 99.2 ps | 144.4 ps | about 70 ps |
| Fine-1 chain at its minimum | 156.1 ps | 224.3 ps | 250 ps or less |
| Fine-2 driver to the node | 148.9 ps | 205.7 ps | 170 ps or less |
| Select path, node to the inject input | 141.3 ps | 199.3 ps | 330 ps or less for these two rows |
| Line end, the entry cell | 96.6 ps | 149.4 ps | |
| Half period | 642.1 ps | 923.1 ps | 890 ps or less |
| clk buffer, outside the loop | 198.4 ps | 290.0 ps | |

The select path with its entry cell takes 348.7 ps at slow, 19 ps over its budget. The ring gate is 74 ps over and the fine-2 driver 36 ps over. The ring gate drives the new fine-1 stage, whose input carries the main inverter and both tri-states, about 1.4u of gate against 0.6u in the first loop. At slow code 0 therefore reaches 542.1 MHz against 560 MHz (doc/notes/dco_fixed_delay_injection.md).

The coarse step in the ring is 58.3 ps at tt and 91.4 ps at slow, near the coarse_cell bench's 56.4 and 88.9 ps. At slow it is 11 ps over the target of 80 ps. The coarse_cell bench gives 39.9 ps at fast, so the step's spread from fast to slow is 2.2, and a faster cell that brings slow to 80 ps would bring fast to about 36 ps, the least that lets code 63 reach 2.75 ns. The ring at fast was not run.

## Stop without a runt

The stop run starts the ring at code 0 on the ref edge at 2 ns with go high, drops go at 5 ns and raises acq. A bench pulse on tc, placed a quarter period after the 7th and after the 8th rising clk edge, stands in for the divider's terminal count. The bench times the 16 crossings that a clean stop leaves on the gate output and on clk. A pulse shorter than 0.375 of the code-0 period (0.75 of a half period) counts as a runt, and so does any crossing after the 16th. The bench prints that threshold as runt_limit_ps.

| Figure | tt | slow |
|---|---|---|
| runt_limit_ps | 481.1 | 691.8 |
| runt_count | 0 | 0 |
| min_pulse_ps | 599.5 | 854.4 |
| run at the end | 0.00 V | 0.00 V |
| clk at the end | 1.200 V | 1.140 V |
| line nodes below 0.9 vdd, before the start and after the stop | 0 and 0 | 0 and 0 |

## Coarse cell

`signoff sim signoff/vertick.toml coarse_cell --corner CORNER` drives a chain of four cells, each loaded by the next cell and 0.5 fF of wire, and times the third on its second pulse. It also times an entry cell from its inject input. The bias is bias_beta.

| Figure | tt | slow | fast | slow-cold |
|---|---|---|---|---|
| coarse_delay_ps (rise, fall) | 56.4 (62.2, 50.7) ps | 88.9 (98.3, 79.5) ps | 39.9 (44.0, 35.7) ps | 81.2 (90.0, 72.4) ps |
| inject to output (fall, rise) | 53.8, 59.4 ps | 83.8, 92.3 ps | 38.4, 42.6 ps | 75.6, 83.5 ps |
| CPU time | 27 s | 27 s | 28 s | 30 s |

The TDC ring uses the same cell with inject tied to vdd. Its bench at tt after the change gave t_coarse_ps 69.8, t_gate_ps 53.6, 16 laps and 4 taps, N = 284.6 against 285.9 expected (n_error -1.25) and no failures, in 72 s of CPU (`signoff sim signoff/vertick.toml tdc --corner tt`).

## Fine stages

The fine-1 stage is a starved inverter with two switched starved inverters beside it, drawn 1 and 3.5 by width, and a high enable turns a switched inverter off. The weights follow the steps measured in the chain rather than the architecture's 1 and 1.6, so the eight steps are unequal by the ratios below, and the logic maps its word by the measured steps. fine2_load keeps its port list and has wire estimates on its inner nodes. fine2_driver is three starved inverters tapered by about 2.3.

The figures below come from the fine1 bench on bias_beta with the committed leaves, loading the chain with the fine-2 node's 48 + 2 loads and the group gates (schematic, runs made while the leaves were sized). They are half-period terms in ps. The coarse step beside them is the coarse_cell bench's.

| Figure | tt | slow | fast | slow-cold | fast-hot |
|---|---|---|---|---|---|
| fine-1 chain at its minimum | 134.7 | 194.0 | 96.8 | 190.4 | 120.2 |
| fine-1 range | 86.4 | 118.9 | 63.1 | 142.8 | 83.0 |
| largest and smallest fine-1 step | 12.7, 9.3 | 17.3, 12.9 | 9.9, 6.5 | 19.8, 15.6 | 12.2, 8.8 |
| fine-2 range | 19.6 | 24.2 | 18.0 | 45.8 | 16.2 |
| coarse step (coarse_cell bench) | 56.4 | 88.9 | 39.9 | 81.2 | not run |
| fine range over the coarse step | 1.88 | 1.61 | 2.03 | 2.32 | |
| fine-2 range over the largest fine-1 step | 1.54 | 1.40 | 1.82 | 2.32 | 1.33 |

The loop bench's fit in the whole ring disagrees at fast. There 24 more fine-2 loads lengthen the period by only 1.7 ps (doc/notes/loop_fast_fine2_step.md), against about 25 ps at tt and slow, so the bench's fine-2 range at fast does not hold in the ring. The cause is not found yet and stands in signoff/pending.

## Benches

| Bench | Deck | What it prints |
|---|---|---|
| coarse_cell | benches/coarse_cell.sp | coarse_delay_ps, inject_fall_ps, inject_rise_ps |
| mux_level | benches/mux_level.sp | mux_delay_ps, mux_path_ps for six 2:1 levels |
| tap_select_mux4 | benches/tap_select_mux4.sp | mux4_delay_ps, mux4_path_ps for three 4:1 levels |
| tap_select_inject | benches/tap_select_inject.sp | inject_broadcast_ps, inject_entry_gate_ps, inject_entry_cell_ps, inject_path_ps, inject_node_driver_ps |
| dco_ring | benches/dco_ring.sp | frequencies at codes 0, 32 and 63, coarse_step_ps, the split at code 0, runt_count |

The ring bench needs a hint for its operating point (doc/notes/dco_ring_operating_point.md).

## What was not run

The ring ran at tt and slow only. Fast, fast-hot and slow-cold ring runs, the crossings, power and phase noise were not run, and no mismatch or extracted layout exists. The fine-1 and fine-2 steps in the ring were not measured here. The 4:1 candidate exists only inside its bench.

## Open items

The fixed half period at slow is 923.1 ps against 890 ps, so code 0 gives 542.1 MHz against 560 MHz. The ring gate and the fine-2 driver are the largest excesses, and the select path with its entry cell is 19 ps over. The coarse step at slow is 91.4 ps against about 80 ps, and the fast end of the range is not yet measured in the ring.
