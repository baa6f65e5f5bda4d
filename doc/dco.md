# DCO

The DCO is a ring of the ring gate, a fine-1 chain of two stages, the fine-2 node driver with its loads and the kick bank, a coarse select that injects the ring edge into one cell of a coarse line, and the line itself. The edge entering at the selected cell runs to the line's end, which closes the ring into the ring gate and feeds the clk buffer. Code 0 enters the last cell, so the fixed path holds one coarse cell and three select gates in place of the six-level mux tree of the first loop.

Every ring stage except the ring gate and the select gates is lightly starved from vbn and vbp, so the coarse and fine steps follow one bias over corners. At rest (run low) the gate output is high, every line node is high and clk is high, so a code change while the ring is stopped moves no line node.

| Order | Stage | Leaf | Instances | Inverts |
|---|---|---|---|---|
| 1 | Ring gate and start latch | dco_gate | 1 | yes |
| 2 | Fine-1 chain | fine1_stage | 2 in series | yes, each |
| 3 | Fine-2 node driver | fine2_driver | 1 | yes |
| 4 | Fine-2 loads and kick bank | fine2_load, kick_load, kick_gate | 48 and 31 on the node, 5 gates | |
| 5 | Group gates, NAND2 and inverter | select_group | 8 on the node | no |
| 6 | Entry gates, NAND2 | select_entry | 8 on each group bus | yes |
| 7 | Coarse line, first input tied high | coarse_cell | 64 in series | no |
| 8 | clk buffer, outside the loop | clk_buffer | 1 | no |

The ring gate, the two fine-1 stages, the node driver and the entry gate make five inversions, so the ring has an odd count. Between the fine-2 node and a cell's inject input there are three (group NAND, group inverter, entry NAND), and a node resting low leaves every group bus low and every inject input high.

## Ports

| Port | Direction | Purpose |
|---|---|---|
| ref, go, acq, tc | in | start and stop, as in dco_gate |
| kick | in | high enables the kick units that kick_weight selects and lengthens the period |
| kick_weight0 .. kick_weight4 | in | binary weight of the kick, 0 to 31 units (Kick loads) |
| group0 .. group7 | in | one-hot, coarse code divided by 8 |
| entry0 .. entry7 | in | one-hot, coarse code modulo 8 |
| f1_0 .. f1_7 | in | fine-1 thermometer, more ones give a longer period |
| f2_0 .. f2_47 | in | fine-2 thermometer, more ones give a longer period |
| vbn, vbp | in | ring bias from bias_beta |
| clk | out | the line's end through clk_buffer |
| run | out | the start latch's state |
| vdd, vss | supply | |

Group g and entry e feed cell 64 - (8g + e), so code c = 8g + e leaves c cells after the entry cell. Each fine-1 stage has four enables, en0 for its widest tri-state to en3 for its narrowest. Bit 2k + s drives en k of stage s, so the thermometer alternates between the stages and turns off the wide tri-states first. The steps are nearly equal at slow-cold and lead early in the thermometer at slow (section "Fine stages"). The fine-1 and fine-2 steps at each setting belong to their own benches, and the logic maps its word by the measured steps.

| Parameter | Default | Purpose |
|---|---|---|
| allowance | 0 | 1 puts the layout allowance on the ring gate's output, the two fine-1 nodes and the fine-2 node |

The analog top instantiates the DCO without it, so the loop bench runs the plain schematic.

## Leaves of the select and the line

| Leaf | Devices | Sizes and reasons |
|---|---|---|
| coarse_cell | 8 | NAND2 of the line input and inject, then an inverter, all switching devices 0.15u at l = 0.13u. One head of 6u and one foot of 3u at l = 0.26u, six times the bias diodes. |
| select_group | 6 | NAND2 of the node and the group select with 1.2u node devices, then an inverter of 2u (p) and 1u (n) onto the group bus. Not starved. |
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

The injection's sizes came from four hand runs of the same bench at slow (build/work/dco, schematic, about 195 s of CPU each), all with one version of the fine-2 driver. Group gates of 0.5u and 2.4u gave a path of 376 ps and a node driver of 245 ps, gates of 0.8u and 3.6u gave 358 and 249 ps, and 1.2u and 5u gave 344 and 255 ps. A minimum pmos on the static group input then gave 341 ps. Larger gates still would load the node more for less gain. The group bus driver was later cut from 5u and 2.5u to 2u and 1u, which took 23 ps out of the select path at slow in the ring (section "Ring").

## Bias

Every DCO bench uses the ring's own bias block, bias_beta, with pd tied low, and not the fixed bench current. The ring bench checks vbn and vbp at rest and at the third clk edge. The figures come from the schematic ring runs of section "Ring".

| Figure | tt | slow | fast | slow-cold | fast-hot |
|---|---|---|---|---|---|
| vbn at rest | 0.681 V | 0.718 V | 0.644 V | 0.700 V | 0.663 V |
| vbp at rest | 0.383 V | 0.300 V | 0.484 V | 0.349 V | 0.329 V |
| vbn and vbp drift to the third clk edge | 0.11 mV, -0.81 mV | 0.09 mV, -0.61 mV | 0.15 mV, -1.06 mV | 0.08 mV, -0.62 mV | 0.15 mV, -0.81 mV |

## Layout allowance

The fine stages have no layout yet, so the DCO carries an allowance for it. allowance=1 adds a capacitor to ground on the ring gate's output, on each of the four fine-1 nodes and on the fine-2 node. The values were sized once at slow, in a copy of the ring bench cut to its code 0 run (build/work/dco/iter/ring0.sp), so that the ring gate, the fine-1 chain and the node driver each take 1/0.6 of their schematic delay in the bench's split. One run with trial values gave each stage's delay against its capacitor, a second bracketed the answer, and the values below were set by interpolation. The fine-2 node's value was set again from the same slope after the node driver's output stage was weakened, and the full ring bench confirmed all three. The same capacitors stay at every corner. The fine1 and fine2 benches put the same values on their copies of those nodes, and tests/test_allowance.py checks that the three decks agree with scripts/make_dco.py. The dco subcircuit leaves it off by default, so the analog top and the loop bench run without it.

| Node | Capacitor | Stage | Schematic, slow | With the allowance, slow | Speed |
|---|---|---|---|---|---|
| gate output | 8.7 fF | ring gate | 105.9 ps | 176.5 ps | 0.600 |
| each fine-1 node | 4.7 fF | fine-1 chain | 207.5 ps | 346.2 ps | 0.599 |
| fine-2 node | 115 fF | node driver | 213.9 ps | 357.8 ps | 0.598 |

The select path carries no allowance, but the slower edge of the fine-2 node lengthens it from 188.2 ps to 236.5 ps at slow.

## Kick bank in the ring

The kick bank's disabled units load the fine-2 node. The DCO carries the bank itself, and the fine1 and fine2 benches carry their own copy with every weight low, five kick_gate and 31 kick_load instances with the DCO's wire estimates. The 8 fF that stood in for the bank before it arrived is gone from every deck.

You can see what the bank and the clk buffer's wider input stage (Phase detector, section "Sizes for matching") cost in the ring with the four-stage fine-1 chain, before the chain changed. Each cell gives the schematic figure and, after the slash, the figure with the allowance of that chain (dco_ring, slow, build/runs/ring_merged_slow_a0 and ring_merged_slow_a1, 358 and 357 s of CPU).

| Figure at slow, four-stage chain | Value |
|---|---|
| Frequency at code 0 | 540.4 / 377.0 MHz |
| Half period at code 0 | 925.9 / 1326.8 ps |
| Ring gate, fine-1 chain, node driver | 110.3, 209.0, 234.9 / 183.8, 347.8, 378.5 ps |
| Select path, line end | 198.0, 173.8 / 242.7, 174.0 ps |
| Coarse step of the half period | 91.7 / 91.7 ps |

## Ring

`signoff sim signoff/vertick.toml dco_ring --corner CORNER` runs the ring at code 0 with the fine codes at their minimum, at code 32 with the fine codes at their minimum, and at code 63 with the fine codes at their maximum, each free running with acq low. Add `--at allowance=1` for the layout allowance. Slow-cold adds `--at temp=-40` to slow, and fast-hot adds `--at vdd=1.14 --at temp=125` to fast. The coarse step of the half period is the difference of the code 32 and code 0 periods over 64. clk drives the output buffer into 200 fF and the divider. All figures come from the schematic with wire estimates and the kick stand-in, with the leaves of section "Fine stages". The bench uses KLU, hints all five bias nodes and ties every node to ground through 1 Tohm, without which it could not start at slow-cold (note "Ring bench could not start at slow-cold").

The ring gate's NAND has 0.6u devices on the line end and a 1.2u nmos on run, where it had 0.3u throughout. Its delay at slow fell by 40 ps, and the sharper edge into the first fine-1 stage took 24 ps off the chain, while the line end, which the coarse cell drives, grew by 16 ps. A 1u gate loaded the line end by more than it gained (note "Code 0 below 400 MHz with the layout allowance").

| Figure, schematic | tt | slow | fast | slow-cold | fast-hot | Budget |
|---|---|---|---|---|---|---|
| Frequency at code 0, fine at minimum | 817.4 MHz | 567.7 MHz | 1127.0 MHz | 589.3 MHz | 896.7 MHz | 560 MHz or higher at slow |
| Half period at code 0 | 612.3 ps | 881.4 ps | 444.1 ps | 849.0 ps | 558.2 ps | 890 ps or less at slow |
| Frequency at code 32, fine at minimum | 201.4 MHz | 131.1 MHz | 281.3 MHz | 141.6 MHz | 218.4 MHz |  |
| Frequency at code 63, fine at maximum | 113.9 MHz | 73.7 MHz | 159.2 MHz | 79.6 MHz | 123.1 MHz | 182 MHz or lower at fast |
| Coarse step of the half period | 58.5 ps | 91.7 ps | 41.7 ps | 83.8 ps | 54.1 ps | 36 ps or more at fast, about 55 ps at tt, about 80 ps at slow |
| CPU time of the run (user and system) | 325 s | 301 s | 306 s | 334 s | 315 s |  |

| Figure, with the allowance | tt | slow | fast | slow-cold | fast-hot | Need |
|---|---|---|---|---|---|---|
| Frequency at code 0, fine at minimum | 561.9 MHz | 389.9 MHz | 783.1 MHz | 400.9 MHz | 623.5 MHz | 400 MHz or higher at slow |
| Half period at code 0 | 890.4 ps | 1283.0 ps | 639.1 ps | 1247.7 ps | 802.5 ps | 1250 ps or less at slow |
| Frequency at code 32, fine at minimum | 181.1 MHz | 118.6 MHz | 253.5 MHz | 127.2 MHz | 197.3 MHz |  |
| Frequency at code 63, fine at maximum | 104.6 MHz | 68.1 MHz | 146.6 MHz | 73.1 MHz | 113.6 MHz | 182 MHz or lower at fast |
| Coarse step of the half period | 58.5 ps | 91.7 ps | 41.7 ps | 83.8 ps | 54.1 ps |  |
| CPU time of the run (user and system) | 340 s | 291 s | 310 s | 320 s | 293 s |  |

The bench splits both half periods of the second cycle at code 0 along the ring and gives the mean of the two edges. The parts add up to the half period that the gate's own edges give. Each cell gives the schematic figure and, after the slash, the figure with the allowance.

| Stage at code 0, ps | tt | slow | fast | slow-cold | fast-hot | Budget at slow, schematic |
|---|---|---|---|---|---|---|
| Ring gate, line end to gate output | 73.9 / 122.3 | 105.9 / 176.5 | 53.9 / 88.7 | 105.0 / 167.8 | 66.4 / 112.8 | about 70 |
| Fine-1 chain at its minimum | 146.2 / 241.9 | 207.5 / 346.2 | 104.5 / 170.2 | 206.7 / 347.6 | 129.6 / 211.0 | 250 or less |
| Fine-2 driver to the node | 153.6 / 254.2 | 213.9 / 357.8 | 112.1 / 184.4 | 204.9 / 338.0 | 141.0 / 232.8 | 170 or less |
| Select path, node to the inject input | 130.7 / 163.9 | 188.2 / 236.5 | 94.3 / 116.5 | 184.4 / 246.1 | 118.4 / 143.2 | 330 or less for these two rows |
| Line end, the entry cell | 107.9 / 108.0 | 165.9 / 166.1 | 79.2 / 79.3 | 147.8 / 148.3 | 102.8 / 102.7 |  |
| Half period | 612.3 / 890.4 | 881.4 / 1283.0 | 444.1 / 639.1 | 849.0 / 1247.7 | 558.2 / 802.5 | 890 or less |
| clk buffer, outside the loop | 211.2 / 206.7 | 310.9 / 303.7 | 154.8 / 152.1 | 293.1 / 286.3 | 193.7 / 190.2 |  |

On the schematic code 0 at slow gives 567.7 MHz, a half period of 881.4 ps against 925.8 ps before, with the 8 fF kick stand-in included. The stand-in's share is about 11 ps, so about 56 ps came out of the half period on a like-for-like basis, against the planned 130 ps. With the allowance code 0 gives 389.9 MHz at slow, below the 400 MHz that the architecture asks for (note "Code 0 below 400 MHz with the layout allowance"). The ring gate, the fine-1 chain and the node driver are each at their allowance of 1/0.6, and the select path grows by the slower node edge.

The ring still reaches 200 MHz and 400 MHz on the schematic at all five conditions. Code 63 with the fine codes at their maximum gives 159.2 MHz at fast against the 182 MHz budget. The select path and its entry cell take 188.2 and 165.9 ps at slow, 24 ps over their 330 ps, because the wider ring gate loads the entry cell. The ring gate is still over its share of about 70 ps and the node driver over its 170 ps, while the fine-1 chain is within its 250 ps.

The coarse step in the ring is 58.5 ps at tt, 91.7 ps at slow and 41.7 ps at fast, as before, since the line did not change.

## Stop without a runt

The stop run starts the ring at code 0 on the ref edge at 2 ns with go high, drops go at 5 ns and raises acq. A bench pulse on tc, placed a quarter period after the 7th and after the 8th rising clk edge, stands in for the divider's terminal count. The bench times the 16 crossings that a clean stop leaves on the gate output and on clk. A pulse shorter than 0.375 of the code-0 period (0.75 of a half period) counts as a runt, and so does any crossing after the 16th. The bench prints that threshold as runt_limit_ps. The figures come from the schematic ring runs above.

| Figure | tt | slow | fast | slow-cold | fast-hot |
|---|---|---|---|---|---|
| runt_limit_ps | 458.8 | 660.6 | 332.7 | 636.3 | 418.2 |
| runt_count | 0 | 0 | 0 | 0 | 0 |
| min_pulse_ps | 572.3 | 820.5 | 413.2 | 794.0 | 515.3 |
| run at the end | 0.00 V | 0.00 V | 0.00 V | 0.00 V | 0.00 V |
| clk at the end | 1.200 V | 1.140 V | 1.260 V | 1.140 V | 1.140 V |
| line nodes below 0.9 vdd, before the start and after the stop | 0 and 0 | 0 and 0 | 0 and 0 | 0 and 0 | 0 and 0 |

With the allowance the stop was clean too. The slow run gave runt_count 0 and a shortest pulse of 1200.1 ps against a limit of 961.8 ps.

## Coarse cell

`signoff sim signoff/vertick.toml coarse_cell --corner CORNER` drives a chain of four cells, each loaded by the next cell and 0.5 fF of wire, and times the third on its second pulse. It also times an entry cell from its inject input. The bias is bias_beta.

| Figure | tt | slow | fast | slow-cold |
|---|---|---|---|---|
| coarse_delay_ps (rise, fall) | 56.4 (62.2, 50.7) ps | 88.9 (98.3, 79.5) ps | 39.9 (44.0, 35.7) ps | 81.2 (90.0, 72.4) ps |
| inject to output (fall, rise) | 53.8, 59.4 ps | 83.8, 92.3 ps | 38.4, 42.6 ps | 75.6, 83.5 ps |
| CPU time | 27 s | 27 s | 28 s | 30 s |

The TDC ring uses the same cell with inject tied to vdd. Its bench at tt after the change gave t_coarse_ps 69.8, t_gate_ps 53.6, 16 laps and 4 taps, N = 284.6 against 285.9 expected (n_error -1.25) and no failures, in 72 s of CPU (`signoff sim signoff/vertick.toml tdc --corner tt`).

## Fine stages

The fine-1 stage is a starved inverter of 0.43u with two switched starved inverters beside it, 0.25u and 0.44u wide, and a high enable turns a switched inverter off. Every head and foot is 31 and 15 times its switch. The widths follow the steps measured in the chain, so that the steps of the wide inverter, which the thermometer turns off first, no longer lead those of the narrow one, and the logic maps its word by the measured steps. fine2_driver is three starved inverters. Its output stage of 3.72u and 2.83u has heads at the coarse cell's ratio, and its weaker current lengthens the fine-2 range to 1.6 fine-1 steps at slow-cold. The two input stages have heads 2.5 times that ratio, since they do not set the range (note "Fine-2 range short of 1.6 fine-1 steps").

fine2_load is a pair of MOS capacitors of 0.15u by 0.27u on the node. The load's enable inverter drives the nmos capacitor's source and drain, and a second minimum inverter drives the pmos capacitor's. Enabled, the nmos plate sits at vss and the pmos plate at vdd, so each capacitor inverts on its half of the node's swing. Disabled, the plates swap rails and neither can invert. No node of the load floats, so its charge does not depend on where a run starts (note "Fine-2 loads with floating inner nodes"). vbn and vbp stay in its port list and are unused.

Every head and foot wider than 10u in fine1_cell and fine2_driver is split into fingers of 10u or less with ng, because the kit's model gives a single finger much wider than that far less pmos current than its width (note "Wide single-finger heads in the node driver"). The model divides as, ad, ps and pd by ng, so a split device carries the whole device's junction areas, from the kit's own formula for shared diffusions (note "Junction areas of the split heads given per finger").

The figures below are half-period terms in ps, on bias_beta and the schematic with wire estimates and the kick stand-in, with the leaves of this page. The fine1 bench drives the chain from four coarse cells in parallel, which give the ring gate's 0.6u output devices, and loads it with the fine-2 node's 48 + 2 loads and the group gates. The coarse step beside its ratios comes from its own chain of coarse cells. Each run is `signoff sim signoff/vertick.toml BENCH --corner CORNER`, with `--at temp=-40` for slow-cold (ss, 1.14 V, -40 C), `--at vdd=1.14 --at temp=125` on fast for fast-hot (ff, 1.14 V, 125 C), and `--at allowance=1` for the layout allowance.

| Figure (fine1 bench), schematic | tt | slow | fast | slow-cold | fast-hot | Target |
|---|---|---|---|---|---|---|
| fine-1 chain at its minimum | 130.4 | 185.8 | 93.3 | 183.1 | 116.4 | |
| fine-1 range | 78.7 | 109.9 | 56.5 | 133.7 | 73.6 | |
| largest and smallest fine-1 step | 10.8, 8.9 | 15.0, 12.7 | 8.2, 6.2 | 18.2, 15.0 | 10.5, 7.9 | |
| fine-2 range | 26.0 | 32.9 | 21.2 | 30.3 | 25.6 | |
| coarse step | 56.5 | 89.0 | 40.0 | 81.3 | 52.3 | |
| fine range over the coarse step | 1.85 | 1.61 | 1.94 | 2.02 | 1.90 | 1.5 or more |
| fine-2 range over the largest fine-1 step | 2.41 | 2.20 | 2.59 | 1.66 | 2.44 | 1.25 or more, 1.6 or more at slow-cold |
| CPU time (user and system) | 114 s | 108 s | 122 s | 108 s | 111 s | |

| Figure (fine1 bench), with the allowance | slow | slow-cold |
|---|---|---|
| fine-1 chain at its minimum | 318.3 | 314.5 |
| fine-1 range | 263.8 | 300.3 |
| largest and smallest fine-1 step | 38.8, 28.7 | 45.5, 31.7 |
| fine-2 range | 29.3 | 27.3 |
| fine range over the coarse step | 3.30 | 4.03 |
| fine-2 range over the largest fine-1 step | 0.76 | 0.60 |
| CPU time (user and system) | 173 s | 168 s |

| Figure (fine2 bench), schematic | tt | slow | fast | slow-cold | fast-hot | Target |
|---|---|---|---|---|---|---|
| path at count 0, last fine-1 output to entry cell output | 350.0 | 505.8 | 252.5 | 483.1 | 320.1 |  |
| node driver at count 0 | 155.6 | 216.9 | 113.6 | 207.6 | 142.8 |  |
| node rise and fall, 10 to 90% | 150.2, 91.8 | 204.0, 128.9 | 109.3, 72.1 | 184.8, 110.7 | 137.1, 100.7 |  |
| fine-2 range, 48 loads | 26.0 | 32.9 | 21.2 | 30.3 | 25.7 |  |
| largest and smallest step | 0.556, 0.528 | 0.699, 0.672 | 0.456, 0.429 | 0.645, 0.620 | 0.557, 0.518 |  |
| largest period step | 1.11 ps | 1.40 ps | 0.91 ps | 1.29 ps | 1.11 ps | 1.2 ps or less at slow with wire estimates, 1.5 ps in the specification |
| CPU time (user and system) | 390 s | 410 s | 392 s | 406 s | 389 s |  |

Every schematic target of the fine stages holds at the five conditions. The fine-2 range at slow-cold is 1.66 times the largest fine-1 step against 1.6, and the fine range at slow is 1.61 coarse steps against 1.5. The fine-2 period step at slow is 1.40 ps, within the specification's 1.5 ps and over the architecture's budget of 1.2 ps with wire estimates, because the weaker output stage that gives the fine-2 range also lengthens each step. The 48 steps of each fine2 run differ by less than 8%, and fine-1 and fine-2 are monotonic at every condition.

With the allowance the fine-1 steps grow with the fine-1 stages, while the fine-2 range, the loads' charge over the output stage's current, stays about the same. The fine-2 range then falls to 0.60 of the largest fine-1 step at slow-cold, as the design review's finding on the DCO's room for layout expected.

### Fine-2 from a supply ramp

The runs of this subsection used the leaves before the changes of this page's fixed-delay and fine-2 range work, and were not repeated.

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

## Duty

`signoff sim signoff/vertick.toml clk_duty --corner CORNER --at code=N` starts the ring on the ref edge at 2 ns with the layout allowance on, the fine codes at their minimum and coarse code N, and lets it run to 40 ns. clk drives the output buffer into 200 fF and the divider. benches/duty.py reads the waves and takes each net's high time over its period at mid-rail, summed over the 8 periods after the first 3. tests/test_duty.py checks it on known waves.

The codes are the nearest to 400 MHz in the ring runs with the allowance. At slow code 0 is the fastest code and gives 389.9 MHz, so the slow run is at code 0.

| Figure, with the allowance | tt, code 6 | slow, code 0 | fast, code 15 | Limit |
|---|---|---|---|---|
| clk_out frequency | 405.8 MHz | 389.7 MHz | 397.9 MHz | |
| duty at the line end | 49.60% | 51.16% | 48.15% | |
| duty of clk, after the clk buffer | 50.48% | 52.62% | 48.94% | |
| duty of clk_out, into 200 fF | 49.67% | 51.63% | 48.32% | 45 to 55%, with mismatch |
| shift by the output buffer | -0.81 points | -1.00 points | -0.62 points | |
| CPU time (user and system) | 109 s | 95 s | 105 s | |

clk_out stays within 45 to 55% at the three corners on the nominal schematic with the allowance, and the output buffer moves it by -0.62 to -1.00 points. The earlier ring gave 47.6% at fast at code 18 and 50.2% at slow at code 3. The allowance lengthens the fixed half period, so 400 MHz takes fewer coarse cells, whose rise is longer than their fall (coarse_cell bench), and fast moves toward 50%. On the schematic without the allowance, fast would need about 19 cells again. The clk buffer adds 0.8 to 1.5 points, and the line itself sits 48.15% at fast and 51.16% at slow. Mismatch, the row's ten samples, and the extracted fine stages and buffer were not run.

## Benches

| Bench | Deck | What it prints |
|---|---|---|
| coarse_cell | benches/coarse_cell.sp | coarse_delay_ps, inject_fall_ps, inject_rise_ps |
| mux_level | benches/mux_level.sp | mux_delay_ps, mux_path_ps for six 2:1 levels |
| tap_select_mux4 | benches/tap_select_mux4.sp | mux4_delay_ps, mux4_path_ps for three 4:1 levels |
| tap_select_inject | benches/tap_select_inject.sp | inject_broadcast_ps, inject_entry_gate_ps, inject_entry_cell_ps, inject_path_ps, inject_node_driver_ps |
| fine1 | benches/fine1.sp | each fine-1 setting and step, fine1_range_ps, fine2_range_ps, coarse_step_ps, fine_overlap, fine2_overlap |
| fine2 | benches/fine2.sp | each fine-2 step, fine2_range_ps, fine2_period_step_ps, the node's delay and edges |
| dco_ring | benches/dco_ring.sp | frequencies at codes 0, 32 and 63, coarse_step_ps, the split at code 0, runt_count |
| clk_duty | benches/duty.sp, benches/duty.py | duty_line_pct, duty_clk_pct, duty_out_pct, the buffers' shifts, freq_out_mhz |

The fine1, fine2 and dco_ring benches take allowance (default 0) and kick_standin (default 1). The clk_duty bench takes the same two, with the allowance on by default, and the coarse code as code. It is not the duty_cycle row's bench, which takes mismatch samples at the 400 MHz code on the extracted fine stages. The ring bench needs a hint for its operating point (note "Ring bench failed its operating point on bias_beta"), and at slow-cold also KLU and a 1 Tohm tie on every node (note "Ring bench could not start at slow-cold"). The fine benches hint the bias too (note "Fine-2 bench lost its bias at slow-cold").

## What was not run

On the present leaves, the dco_ring bench ran at all five conditions with and without the allowance, the fine1 bench at all five without it and at slow and slow-cold with it, the fine2 bench at all five without it, and the clk_duty bench at tt, slow and fast with it. The fine2 bench did not run with the allowance. The fine1 runs without the allowance ended at 6.5 ns, before the bench was lengthened to 8 ns (note "Fine1 bench too short for the layout allowance"). Each run's CPU time is in its table.

The crossings at the other supply limit (ss at 1.26 V and -40 C, ff at 1.26 V and 125 C) were not run, nor were power, phase noise and mismatch, and no extracted layout exists. The fine-2 step in the whole ring was measured only from a supply ramp with the earlier leaves, and the fine-1 step in the ring was not measured. The loop bench was not rerun with these leaves. The kick bench builds its own ring from the leaves, so its fixed delay follows these leaves, and it was not rerun. The coarse_cell bench was not run at fast-hot, and the 4:1 candidate exists only inside its bench.

## Open items

With the layout allowance, code 0 at slow gives 389.9 MHz against 400 MHz (note "Code 0 below 400 MHz with the layout allowance"). On the schematic it gives 567.7 MHz, above the 560 MHz budget, with a half period of 881.4 ps within 890 ps. The ring gate and the node driver are over their shares, and the select path with its entry cell is 24 ps over. The coarse step at slow is 91.7 ps against about 80 ps.

The fine-2 period step at slow is 1.40 ps, over the 1.2 ps budget and within the specification's 1.5 ps. With the allowance the fine-2 range falls to 0.60 of the largest fine-1 step at slow-cold, below the overlap row's 1.25, so that row holds on the drawn fine stages only if they come in faster than the allowance. At fast vbp falls by 1.06 mV to the third clk edge. The two kick loads are still fine2_load instances, and the benches stand in for the kick bank's extra load with 8 fF. The ring gate's new sizes also reach the detector's twin, which instantiates dco_gate, and the twin bench was not rerun with them.

The duty of clk_out at 400 MHz holds nominally with 48.32% at fast as the worst, 3.3 points inside the limit, and the duty_cycle row waits for mismatch and the drawn fine stages and buffer.
