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

In the coarse cell the line input sits next to the output, since inject rests high in every cell but the entry. Wider devices made the cell slower, because the head and foot limit the current and a wider device only adds charge (note "Wider devices made the coarse cell slower"). The clk buffer's input is minimal because the line end also drives the ring gate, and its latency lies outside the ring.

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

| Figure | tt | slow | fast | slow-cold | fast-hot |
|---|---|---|---|---|---|
| vbn at rest | 0.681 V | 0.718 V | 0.644 V | 0.700 V | 0.663 V |
| vbp at rest | 0.383 V | 0.300 V | 0.484 V | 0.349 V | 0.329 V |
| vbn and vbp drift to the third clk edge | +0.08 mV, -0.77 mV | +0.05 mV, -0.56 mV | +0.11 mV, -1.02 mV | +0.06 mV, -0.59 mV | +0.08 mV, -0.75 mV |

At fast vbp moves by 1.02 mV to the third clk edge, just over the millivolt that the other conditions stay under.

## Ring

`signoff sim signoff/vertick.toml dco_ring --corner CORNER` runs the ring at code 0 with the fine codes at their minimum, at code 32 with the fine codes at their minimum, and at code 63 with the fine codes at their maximum, each free running with acq low. Slow-cold adds `--at temp=-40` to slow, and fast-hot adds `--at vdd=1.14 --at temp=125` to fast. The coarse step of the half period is the difference of the code 32 and code 0 periods over 64. clk drives the output buffer into 200 fF and the divider. All figures come from the schematic with wire estimates, with the leaves of section "Fine stages". The bench uses KLU, hints all five bias nodes and ties every node to ground through 1 Tohm, without which it could not start at slow-cold (note "Ring bench could not start at slow-cold"). Runs at tt, slow, fast and fast-hot without these options gave the same figures to 0.01 ps. The previous fine leaves gave 779.4 and 542.1 MHz at code 0 at tt and slow, and the same coarse step to 0.1 ps.

| Figure | tt | slow | fast | slow-cold | fast-hot | Budget |
|---|---|---|---|---|---|---|
| Frequency at code 0, fine at minimum | 778.2 MHz | 540.5 MHz | 1072.5 MHz | 560.9 MHz | 850.0 MHz | 560 MHz or higher at slow |
| Half period at code 0 | 643.0 ps | 925.8 ps | 466.7 ps | 892.0 ps | 588.8 ps | 890 ps or less at slow |
| Frequency at code 32, fine at minimum | 199.3 MHz | 129.9 MHz | 278.3 MHz | 140.2 MHz | 216.0 MHz |  |
| Frequency at code 63, fine at maximum | 113.1 MHz | 73.3 MHz | 158.0 MHz | 79.2 MHz | 122.1 MHz | 182 MHz or lower at fast |
| Coarse step of the half period | 58.3 ps | 91.4 ps | 41.6 ps | 83.6 ps | 54.0 ps | 36 ps or more at fast, about 55 ps at tt, about 80 ps at slow |
| CPU time of the run | 821 s | 799 s | 813 s | 819 s | 796 s |  |

The bench splits both half periods of the second cycle at code 0 along the ring and gives the mean of the two edges. The parts add up to the half period that the gate's own edges give.

| Stage at code 0 | tt | slow | fast | slow-cold | fast-hot | Budget at slow |
|---|---|---|---|---|---|---|
| Ring gate, line end to gate output | 100.6 ps | 146.4 ps | 72.8 ps | 138.7 ps | 94.4 ps | about 70 ps |
| Fine-1 chain at its minimum | 156.6 ps | 224.7 ps | 111.3 ps | 227.0 ps | 137.5 ps | 250 ps or less |
| Fine-2 driver to the node | 149.7 ps | 206.9 ps | 110.4 ps | 199.9 ps | 137.3 ps | 170 ps or less |
| Select path, node to the inject input | 139.5 ps | 198.3 ps | 101.5 ps | 192.8 ps | 128.0 ps | 330 ps or less for these two rows |
| Line end, the entry cell | 96.6 ps | 149.4 ps | 70.5 ps | 133.7 ps | 91.6 ps |  |
| Half period | 643.0 ps | 925.8 ps | 466.7 ps | 892.0 ps | 588.8 ps | 890 ps or less |
| clk buffer, outside the loop | 198.3 ps | 290.0 ps | 146.5 ps | 272.8 ps | 183.2 ps |  |

The ring now reaches 200 MHz and 400 MHz at all five conditions. Code 63 with the fine codes at their maximum gives 158.0 MHz at fast against the 182 MHz budget, and code 0 gives 540.5 MHz at slow against 560 MHz. At slow the select path with its entry cell takes 347.7 ps, 17.7 ps over its budget, the ring gate is 76 ps over and the fine-2 driver 37 ps over. The ring gate drives the fine-1 stage, whose input carries the main inverter and both tri-states (note "Fixed half period still over budget after edge injection").

The coarse step in the ring is 58.3 ps at tt, 91.4 ps at slow and 41.6 ps at fast, near the coarse_cell bench's 56.4, 88.9 and 39.9 ps. Its spread from fast to slow is 2.2. A faster cell that brought slow to 80 ps would bring fast to about 36 ps, the least that lets code 63 reach 2.75 ns.

## Stop without a runt

The stop run starts the ring at code 0 on the ref edge at 2 ns with go high, drops go at 5 ns and raises acq. A bench pulse on tc, placed a quarter period after the 7th and after the 8th rising clk edge, stands in for the divider's terminal count. The bench times the 16 crossings that a clean stop leaves on the gate output and on clk. A pulse shorter than 0.375 of the code-0 period (0.75 of a half period) counts as a runt, and so does any crossing after the 16th. The bench prints that threshold as runt_limit_ps. The figures come from the ring runs above.

| Figure | tt | slow | fast | slow-cold | fast-hot |
|---|---|---|---|---|---|
| runt_limit_ps | 481.9 | 693.8 | 349.7 | 668.6 | 441.2 |
| runt_count | 0 | 0 | 0 | 0 | 0 |
| min_pulse_ps | 603.5 | 860.5 | 433.9 | 837.1 | 539.8 |
| run at the end | 0.00 V | 0.00 V | 0.00 V | 0.00 V | 0.00 V |
| clk at the end | 1.200 V | 1.140 V | 1.260 V | 1.140 V | 1.140 V |
| line nodes below 0.9 vdd, before the start and after the stop | 0 and 0 | 0 and 0 | 0 and 0 | 0 and 0 | 0 and 0 |

## Coarse cell

`signoff sim signoff/vertick.toml coarse_cell --corner CORNER` drives a chain of four cells, each loaded by the next cell and 0.5 fF of wire, and times the third on its second pulse. It also times an entry cell from its inject input. The bias is bias_beta.

| Figure | tt | slow | fast | slow-cold |
|---|---|---|---|---|
| coarse_delay_ps (rise, fall) | 56.4 (62.2, 50.7) ps | 88.9 (98.3, 79.5) ps | 39.9 (44.0, 35.7) ps | 81.2 (90.0, 72.4) ps |
| inject to output (fall, rise) | 53.8, 59.4 ps | 83.8, 92.3 ps | 38.4, 42.6 ps | 75.6, 83.5 ps |
| CPU time | 27 s | 27 s | 28 s | 30 s |

The TDC ring uses the same cell with inject tied to vdd. Its bench at tt after the change gave t_coarse_ps 69.8, t_gate_ps 53.6, 16 laps and 4 taps, N = 284.6 against 285.9 expected (n_error -1.25) and no failures, in 72 s of CPU (`signoff sim signoff/vertick.toml tdc --corner tt`).

## Fine stages

The fine-1 stage is a starved inverter with two switched starved inverters beside it, drawn 1 and 3.5 by width, and a high enable turns a switched inverter off. The weights follow the steps measured in the chain rather than the architecture's 1 and 1.6, so the eight steps are unequal by the ratios below, and the logic maps its word by the measured steps. fine2_driver is three starved inverters tapered by about 2.3, each head and foot at the coarse cell's ratio to its switch.

fine2_load is a pair of MOS capacitors of 0.15u by 0.27u on the node. The load's enable inverter drives the nmos capacitor's source and drain, and a second minimum inverter drives the pmos capacitor's. Enabled, the nmos plate sits at vss and the pmos plate at vdd, so each capacitor inverts on its half of the node's swing. Disabled, the plates swap rails and neither can invert. No node of the load floats, so its charge does not depend on where a run starts (note "Fine-2 loads with floating inner nodes"). vbn and vbp stay in its port list and are unused.

Every head and foot wider than 10u in fine1_cell and fine2_driver is split into fingers of 10u or less with ng, because the kit's model gives a single finger much wider than that far less pmos current than its width (note "Wide single-finger heads in the node driver"). The model divides as, ad, ps and pd by ng, so a split device carries the whole device's junction areas, from the kit's own formula for shared diffusions (note "Junction areas of the split heads given per finger").

The figures below are half-period terms in ps, on bias_beta and the schematic with wire estimates, with the leaves of this page. The fine1 bench loads the chain with the fine-2 node's 48 + 2 loads and the group gates, and the coarse step beside its ratios comes from its own chain of coarse cells. Each run is `signoff sim signoff/vertick.toml BENCH --corner CORNER`, with `--at temp=-40` for slow-cold (ss, 1.14 V, -40 C) and `--at vdd=1.14 --at temp=125` on fast for fast-hot (ff, 1.14 V, 125 C).

| Figure (fine1 bench) | tt | slow | fast | slow-cold | fast-hot | Target |
|---|---|---|---|---|---|---|
| fine-1 chain at its minimum | 135.0 | 194.1 | 97.1 | 190.7 | 120.5 | |
| fine-1 range | 88.2 | 121.5 | 64.3 | 144.1 | 84.9 | |
| largest and smallest fine-1 step | 12.5, 9.7 | 18.4, 12.6 | 9.4, 7.0 | 19.7, 16.0 | 12.3, 9.3 | |
| fine-2 range | 21.8 | 27.5 | 17.9 | 24.9 | 22.0 | |
| coarse step | 56.5 | 89.0 | 40.0 | 81.3 | 52.3 | |
| fine range over the coarse step | 1.95 | 1.68 | 2.06 | 2.08 | 2.05 | 1.5 or more |
| fine-2 range over the largest fine-1 step | 1.75 | 1.50 | 1.90 | 1.26 | 1.79 | 1.25 or more |
| CPU time | 315 s | 313 s | 293 s | 311 s | 305 s | |

| Figure (fine2 bench) | tt | slow | fast | slow-cold | fast-hot | Target |
|---|---|---|---|---|---|---|
| path at count 0, last fine-1 output to entry cell output | 354.1 | 507.9 | 257.5 | 485.4 | 325.5 | |
| node driver at count 0 | 151.2 | 209.2 | 111.3 | 201.9 | 138.8 | |
| node rise and fall, 10 to 90% | 104.5, 69.2 | 142.0, 96.3 | 76.7, 54.2 | 127.1, 83.0 | 97.4, 74.9 | |
| fine-2 range, 48 loads | 21.8 | 27.5 | 17.9 | 24.9 | 22.0 | |
| largest and smallest step | 0.469, 0.444 | 0.583, 0.564 | 0.392, 0.360 | 0.526, 0.510 | 0.474, 0.449 | |
| largest period step | 0.94 ps | 1.17 ps | 0.78 ps | 1.05 ps | 0.95 ps | 1.2 ps or less at slow |
| CPU time | 1055 s | 1113 s | 1012 s | 1098 s | 986 s | |

The fine2 run at fast came before the bench's bias hint, which only guides the operating point, and the slow-cold run gave the same range to 0.001 ps with and without it. Every target holds at all five conditions. The tightest are the fine-2 overlap at slow-cold, 1.26 against 1.25, where the fine-1 steps are largest and the fine-2 range is smaller than at slow, and the period step at slow, 1.17 ps against 1.2 ps. The 48 steps of each fine2 run differ by less than 10%, and fine-1 and fine-2 are monotonic at every condition.

### Fine-2 from a supply ramp

The loop bench's fit of the whole ring at fast had found that 24 more fine-2 loads lengthened the period by 1.7 ps (note "Fine-2 step nearly vanishes at the fast corner"). The load of that run left its inner nodes floating, so its charge depended on where they started. Two hand decks check the new load over many pulses from the loop bench's start, a supply ramp over 1 ns with vbn, vbp and the bias block's inner nodes held at their operating point until 8 ns and released over 200 ps.

The first is the fine2 bench with that start, timing twelve pulses from 9 ns at counts 0, 24 and 48 (build/work/fine2/ramp_deck.py, schematic). vbn and vbp were within 0.15 mV of their operating point at the first pulse.

| Figure (fine2 bench from a ramp) | fast | slow-cold |
|---|---|---|
| path at count 0, 24 and 48 on the 12th pulse | 257.61, 266.66, 275.53 | 485.55, 498.06, 510.42 |
| range of 48 loads, 2nd and 12th pulse | 17.92, 17.92 | 24.87, 24.88 |
| largest change of a count's path from the 2nd to the 12th pulse | 0.002 | 0.013 |
| CPU time for the three counts | 376 s | 383 s |

The second is the whole ring from the same start at the fit's codes, coarse 17 and fine-1 4, timing the periods of clk after the ref edge (build/work/fine2/ring_ramp.py, schematic). At fast it timed 13 periods and gives the mean of periods 3 to 13. At slow-cold it timed 8, because the runs stopped one period short of the 9 that the script asked for, so the script exited non-zero and the figures come from the 9 edges that it logged, as the mean of periods 3 to 8. No period of a run differs from its mean by more than 1.5 ps at fast and 2.3 ps at slow-cold.

| Figure (whole ring from a ramp) | fast | slow-cold |
|---|---|---|
| Period with 0 fine-2 loads on | 2411.07 ps | 4771.63 ps |
| Period with 24 on | 2429.08 ps | not run |
| Period with 48 on | 2447.35 ps | 4821.67 ps |
| Mean period step | 0.76 ps | 1.04 ps |
| CPU time | 373 s, 336 s, 376 s | 384 s, 402 s |

24 more loads now lengthen the period at fast by 18.3 ps, against 1.7 ps in the loop bench's fit with the old load, and 48 by 36.3 ps. At both conditions the fine2 bench's range, doubled to a period, agrees with the ring to 0.5 ps (35.8 against 36.3 ps at fast, 49.7 against 50.0 ps at slow-cold).

## Benches

| Bench | Deck | What it prints |
|---|---|---|
| coarse_cell | benches/coarse_cell.sp | coarse_delay_ps, inject_fall_ps, inject_rise_ps |
| mux_level | benches/mux_level.sp | mux_delay_ps, mux_path_ps for six 2:1 levels |
| tap_select_mux4 | benches/tap_select_mux4.sp | mux4_delay_ps, mux4_path_ps for three 4:1 levels |
| tap_select_inject | benches/tap_select_inject.sp | inject_broadcast_ps, inject_entry_gate_ps, inject_entry_cell_ps, inject_path_ps, inject_node_driver_ps |
| dco_ring | benches/dco_ring.sp | frequencies at codes 0, 32 and 63, coarse_step_ps, the split at code 0, runt_count |

The ring bench needs a hint for its operating point (note "Ring bench failed its operating point on bias_beta"), and at slow-cold also KLU and a 1 Tohm tie on every node (note "Ring bench could not start at slow-cold"). The fine benches hint the bias too (note "Fine-2 bench lost its bias at slow-cold").

## What was not run

The ring and the fine benches ran at tt, slow, fast, slow-cold and fast-hot. The crossings at the other supply limit (ss at 1.26 V and -40 C, ff at 1.26 V and 125 C) were not run, nor were power, phase noise and mismatch, and no extracted layout exists. The fine-2 step in the whole ring was measured only from a supply ramp at coarse 17 and fine-1 4, at fast and slow-cold, and the fine-1 step in the ring was not measured here. The loop bench was not rerun with these leaves. The coarse_cell bench was not run at fast-hot, and the 4:1 candidate exists only inside its bench.

## Open items

The fixed half period at slow is 925.8 ps against 890 ps, so code 0 gives 540.5 MHz against 560 MHz. The ring gate and the fine-2 driver are the largest excesses, and the select path with its entry cell is 17.7 ps over. The coarse step at slow is 91.4 ps against about 80 ps.

Two fine targets hold with little room on the schematic. The fine-2 range at slow-cold is 1.26 times the largest fine-1 step against 1.25, and the fine-2 period step at slow is 1.17 ps against 1.2 ps, with layout still to add its capacitance to the node. At fast vbp drifts by 1.02 mV to the third clk edge. The two kick loads are fine2_load instances and so are no longer starved, where the architecture asks for starved kick loads.
