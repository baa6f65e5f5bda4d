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
| vbn at rest | 0.681 V | 0.718 V | 0.644 V | not rerun | not rerun |
| vbp at rest | 0.383 V | 0.300 V | 0.484 V | not rerun | not rerun |
| vbn and vbp drift to the third clk edge | 0.21 mV, -1.06 mV | 0.19 mV, -0.81 mV | 0.28 mV, -1.39 mV | not rerun | not rerun |

## Layout allowance

The fine stages have no layout yet, so the DCO carries an allowance for it. allowance=1 adds a capacitor to ground on the ring gate's output, on each of the two fine-1 nodes and on the fine-2 node. The values were sized at slow for the two-stage chain and the 1.0u ring gate, in a copy of the ring bench cut to its code 0 run (build/work/ring0.tmpl, with the three capacitors as parameters, 37 to 41 s of CPU a run), so that the ring gate, the fine-1 chain and the node driver each take 1/0.6 of their schematic delay in the bench's split. You can repeat it the same way. One run without the allowance gives each stage's schematic delay, two runs with trial values give each stage's delay against its capacitor, and the values below come from a straight line through them. The ring gate's capacitor also moves the chain by about 1.5 ps a fF, which the fine-1 value takes into account. The same capacitors stay at every corner. The fine1 and fine2 benches put the same values on their copies of those nodes, and tests/test_allowance.py checks that the three decks agree with scripts/make_dco.py. The dco subcircuit leaves it off by default, so the analog top and the loop bench run without it.

| Node | Capacitor | Stage | Schematic, slow | With the allowance, slow | Speed |
|---|---|---|---|---|---|
| gate output | 17.6 fF | ring gate | 131.2 ps | 218.3 ps | 0.601 |
| each fine-1 node | 9.9 fF | fine-1 chain | 112.0 ps | 186.2 ps | 0.601 |
| fine-2 node | 125 fF | node driver | 229.0 ps | 382.0 ps | 0.599 |

The delays in the table come from the full ring bench at slow (section "Ring"). The earlier values of 8.7, 4.7 and 115 fF belonged to the four-stage chain, the 0.6u ring gate and the node without the kick bank. The select path carries no allowance, but the slower edge of the fine-2 node lengthens it from 198.0 ps to 245.9 ps at slow.

## Kick bank in the ring

The kick bank's disabled units load the fine-2 node. The DCO carries the bank itself, and the fine1 and fine2 benches carry their own copy with every weight low, five kick_gate and 31 kick_load instances with the DCO's wire estimates. The 8 fF that stood in for the bank before it arrived is gone from every deck.

You can see what the bank and the clk buffer's wider input stage (Phase detector, section "Sizes for matching") cost in the ring with the four-stage fine-1 chain, before the chain changed. Each cell gives the schematic figure and, after the slash, the figure with the allowance of that chain (dco_ring, slow, build/runs/ring_merged_slow_a0 and ring_merged_slow_a1, 359 and 358 s of CPU).

| Figure at slow, four-stage chain | Value |
|---|---|
| Frequency at code 0 | 540.4 / 377.0 MHz |
| Half period at code 0 | 925.9 / 1326.8 ps |
| Ring gate, fine-1 chain, node driver | 110.3, 209.0, 234.9 / 183.8, 347.8, 378.5 ps |
| Select path, line end | 198.0, 173.8 / 242.7, 174.0 ps |
| Coarse step of the half period | 91.7 / 91.7 ps |

## Ring

`signoff sim signoff/vertick.toml dco_ring --corner CORNER` runs the ring at code 0 with the fine codes at their minimum, at code 32 with the fine codes at their minimum, and at code 63 with the fine codes at their maximum, each free running with acq low, and then the stop. Add `--at allowance=1` for the layout allowance. Slow-cold adds `--at temp=-40` to slow, and fast-hot adds `--at vdd=1.14 --at temp=125` to fast. The coarse step of the half period is the difference of the code 32 and code 0 periods over 64. clk drives the output buffer into 200 fF and the divider. All figures come from the schematic with wire estimates and the kick bank, with the two-stage fine-1 chain and the leaves of section "Fine stages". The bench uses KLU, hints all five bias nodes and ties every node to ground through 1 Tohm, without which it could not start at slow-cold (note "Ring bench could not start at slow-cold"). A condition marked "not rerun" was not run with these leaves.

The ring gate's NAND has 1.0u devices on the line end and a 1.0u nmos on run. A 2.0u run nmos gave 6.7 MHz more at slow with the allowance but started the ring sooner than the twin assumes, and failed the twin_error row (note "Wide run nmos in the ring gate moved the twin out of its row"). The figures below come from the 2.0u run nmos, except the slow column with the allowance, which is rerun with the 1.0u nmos. With the two-stage chain the gate drives a stage input of 2.7u of gate, where the four-stage chain's was 1.1u. Against the 0.6u gate at slow, the 1.0u gate took 21.9 ps off the gate and 12.1 ps off the chain, and added 21.7 ps to the line end, which the coarse cell drives and which carries no allowance (build/work/RD4 and build/work/RG4, code 0 only, 39 s of CPU each). With the allowance, which scales the gate and chain by 1/0.6 but not the line end, that comes to about 35 ps less in the half period, an estimate from those two runs. A 0.8u gate gave about three quarters of that (build/work/RG3, 41 s of CPU).

| Figure, schematic | tt | slow | fast | slow-cold | fast-hot | Budget |
|---|---|---|---|---|---|---|
| Frequency at code 0, fine at minimum | 832.1 MHz | 578.1 MHz | 1138.4 MHz | not rerun | not rerun | 560 MHz or higher at slow |
| Half period at code 0 | 601.5 ps | 865.6 ps | 439.8 ps | not rerun | not rerun | 890 ps or less at slow |
| Frequency at code 32, fine at minimum | 202.2 MHz | 131.6 MHz | 282.0 MHz | not rerun | not rerun |  |
| Frequency at code 63, fine at maximum | 114.3 MHz | 73.9 MHz | 159.6 MHz | not rerun | not rerun | 182 MHz or lower at fast |
| Coarse step of the half period | 58.5 ps | 91.7 ps | 41.7 ps | not rerun | not rerun | 36 ps or more at fast, about 55 ps at tt, about 80 ps at slow |
| Shortest pulse in the stop, against the runt limit | 566.9 against 450.7 ps | 831.6 against 648.7 ps | 414.8 against 329.4 ps | not rerun | not rerun |  |
| Runts in the stop | 0 | 0 | 0 | not rerun | not rerun |  |
| CPU time of the run (user and system) | 356 s | 359 s | 378 s | not rerun | not rerun |  |

| Figure, with the allowance | tt | slow | fast | slow-cold | fast-hot | Need |
|---|---|---|---|---|---|---|
| Frequency at code 0, fine at minimum | 586.8 MHz | 400.7 MHz | 811.8 MHz | 420.8 MHz | not rerun | 400 MHz or higher at slow |
| Half period at code 0 | 852.5 ps | 1248.6 ps | 616.4 ps | 1188.9 ps | not rerun | 1250 ps or less at slow |
| Frequency at code 32, fine at minimum | 183.5 MHz | 119.6 MHz | 256.4 MHz | 129.1 MHz | not rerun |  |
| Frequency at code 63, fine at maximum | 104.7 MHz | 67.9 MHz | 146.3 MHz | 73.0 MHz | not rerun | 182 MHz or lower at fast |
| Coarse step of the half period | 58.5 ps | 91.7 ps | 41.7 ps | 83.9 ps | not rerun |  |
| Shortest pulse in the stop, against the runt limit | 802.2 against 639.0 ps | 1175.1 against 935.9 ps | 580.5 against 461.9 ps | 1118.0 against 891.2 ps | not rerun |  |
| Runts in the stop | 0 | 0 | 0 | 0 | not rerun |  |
| CPU time of the run (user and system) | 354 s | 360 s | 371 s | 349 s | not rerun |  |

The bench splits both half periods of the second cycle at code 0 along the ring and gives the mean of the two edges. The parts add up to the half period that the gate's own edges give. Each cell gives the schematic figure and, after the slash, the figure with the allowance.

| Stage at code 0, ps | tt | slow | fast | slow-cold | fast-hot |
|---|---|---|---|---|---|
| Ring gate, line end to gate output | 92.2 / 152.0 | 131.2 / 232.1 | 68.1 / 111.0 | not rerun / 207.1 | not rerun / not rerun |
| Fine-1 chain at its minimum | 78.5 / 130.2 | 112.0 / 193.0 | 56.3 / 91.8 | not rerun / 190.2 | not rerun / not rerun |
| Fine-2 driver to the node | 165.0 / 271.7 | 229.0 / 382.3 | 121.3 / 197.8 | not rerun / 358.5 | not rerun / not rerun |
| Select path, node to the inject input | 137.9 / 170.6 | 198.0 / 245.9 | 99.4 / 121.1 | not rerun / 258.8 | not rerun / not rerun |
| Line end, the entry cell | 127.9 / 128.1 | 195.5 / 195.3 | 94.7 / 94.8 | not rerun / 174.3 | not rerun / not rerun |
| Half period | 601.5 / 852.5 | 865.6 / 1248.6 | 439.8 / 616.4 | not rerun / 1188.9 | not rerun / not rerun |
| clk buffer, outside the loop | 227.2 / 219.7 | 320.6 / 322.2 | 167.4 / 162.5 | not rerun / 305.7 | not rerun / not rerun |

With the allowance code 0 at slow gives 400.7 MHz, a half period of 1248.6 ps against the 1250 ps that 400 MHz allows (dco_ring bench, slow, allowance, 1.0u run nmos, 360 s of CPU). That is 0.2% of margin, far short of the 10% that the architecture's Range budget wants. On the schematic code 0 at slow gives 578.1 MHz, a half period of 865.6 ps, against 925.9 ps with the four-stage chain, the kick bank and the clk buffer's wider input. The ring gate, the fine-1 chain and the node driver run at 0.601, 0.601 and 0.599 of their schematic speed at slow with the allowance, and the slower edge of the fine-2 node lengthens the select path by 47.9 ps.

The two-stage chain takes 112.0 ps at slow against 209.0 ps for four stages, but its wider input slows the ring gate from 110.3 ps to 131.2 ps, and the 1.0u gate loads the line end, which grew from 173.8 ps to 195.5 ps and carries no allowance. The clk buffer, outside the loop, grew from 300.9 ps to 320.6 ps with the slower line end edge. The coarse step in the ring is 58.5 ps at tt and 91.7 ps at slow, as before, since the line did not change.

## Stop without a runt

The stop run starts the ring at code 0 on the ref edge at 2 ns with go high, drops go at 5 ns and raises acq. A bench pulse on tc, placed a quarter period after the 8th and after the 9th rising clk edge, stands in for the divider's registered terminal count, which is high from the counting edge to the next clk edge. Run then clears on the falling line end after the 8th rising edge, when the gate's output has already risen, and the ring makes one more full period before it rests (note "Ring stopped after the counting edge"). The bench times the 18 crossings that a clean stop leaves on the gate output and on clk. A pulse shorter than 0.375 of the code-0 period (0.75 of a half period) counts as a runt, and so does any crossing after the 18th. The bench prints that threshold as runt_limit_ps. The ring tables above give the shortest pulse, the threshold and the count of runts with the stop before the counting edge, and the table below with the stop after it. Every line node was high before the start and after the stop, and run ended low and clk high, in each run of this page.

With the stop after the counting edge (bench tc after the 8th and 9th rising edges), runs a2f_ring_tt, a2f_ring_slow and a2f_ring_fast gave the figures below, schematic, without the allowance.

| Figure | tt | slow | fast |
|---|---|---|---|
| Shortest pulse in the stop, against the runt limit | 564.5 against 455.6 ps | 826.7 against 655.4 ps | 412.6 against 333.3 ps |
| Runts in the stop | 0 | 0 | 0 |
| Line nodes low after the stop, run and clk at the end | 0, low, high | 0, low, high | 0, low, high |
| CPU time of the run (user and system) | 513 s | 471 s | 550 s |

With the allowance at slow (run a2f_ring_slow_allow, 529 s of CPU) the stop left no runt, with a shortest pulse of 1168.6 against 935.9 ps, and code 0 still ran at 400.7 MHz.

## Coarse cell

`signoff sim signoff/vertick.toml coarse_cell --corner CORNER` drives a chain of four cells, each loaded by the next cell and 0.5 fF of wire, and times the third on its second pulse. It also times an entry cell from its inject input. The bias is bias_beta.

| Figure | tt | slow | fast | slow-cold |
|---|---|---|---|---|
| coarse_delay_ps (rise, fall) | 56.4 (62.2, 50.7) ps | 88.9 (98.3, 79.5) ps | 39.9 (44.0, 35.7) ps | 81.2 (90.0, 72.4) ps |
| inject to output (fall, rise) | 53.8, 59.4 ps | 83.8, 92.3 ps | 38.4, 42.6 ps | 75.6, 83.5 ps |
| CPU time | 27 s | 27 s | 28 s | 30 s |

The TDC ring uses the same cell with inject tied to vdd. Its bench at tt after the change gave t_coarse_ps 69.8, t_gate_ps 53.6, 16 laps and 4 taps, N = 284.6 against 285.9 expected (n_error -1.25) and no failures, in 72 s of CPU (`signoff sim signoff/vertick.toml tdc --corner tt`).

## Fine stages

fine1_stage is a starved inverter of 0.37u with four switched starved inverters beside it, 1.339u, 0.575u, 0.304u and 0.15u wide, and a high enable turns a switched inverter off. Every head and foot is 31 and 15 times its switch, except that the narrowest tri-state is 0.15u wide and 0.2u long with a head of 31 times 0.1u, a weaker branch than minimum width allows, because its step led the others at slow-cold. Each stage carries four of the eight thermometer bits, so its slowest setting must be about twice its fastest. The sizes come from eleven trials in the fine1 bench and the ring bench's code 0 run, and the note "Fine-1 chain of two stages, first sizes short of range, overlap or speed" gives them. The first stage drives the second stage's input and the second only the node driver's, so the odd steps run larger than the even ones, and the logic maps its word by the measured steps. fine1_cell, the leaf of the four-stage chain, has left the library, and the detector bench now loads its ring gate with a fine1_stage. fine2_driver is three starved inverters. Its output stage of 3.72u and 2.83u has heads at the coarse cell's ratio, and its weaker current lengthens the fine-2 range to 1.6 fine-1 steps at slow-cold. The two input stages have heads 2.5 times that ratio, since they do not set the range (note "Fine-2 range short of 1.6 fine-1 steps").

fine2_load is a pair of MOS capacitors of 0.15u by 0.27u on the node. The load's enable inverter drives the nmos capacitor's source and drain, and a second minimum inverter drives the pmos capacitor's. Enabled, the nmos plate sits at vss and the pmos plate at vdd, so each capacitor inverts on its half of the node's swing. Disabled, the plates swap rails and neither can invert. No node of the load floats, so its charge does not depend on where a run starts (note "Fine-2 loads with floating inner nodes"). vbn and vbp stay in its port list and are unused.

Every head and foot wider than 10u in fine1_stage and fine2_driver is split into fingers of 10u or less with ng, because the kit's model gives a single finger much wider than that far less pmos current than its width (note "Wide single-finger heads in the node driver"). The model divides as, ad, ps and pd by ng, so a split device carries the whole device's junction areas, from the kit's own formula for shared diffusions (note "Junction areas of the split heads given per finger").

The figures below are half-period terms in ps, on bias_beta and the schematic with wire estimates and the kick bank, with the leaves of this page. The fine1 bench drives the chain from seven coarse cells in parallel, which give about the ring gate's 1.0u output devices, and loads it with the fine-2 node's 48 loads, the kick bank with every weight low and the group gates. The coarse step beside its ratios comes from its own chain of coarse cells. Each run is `signoff sim signoff/vertick.toml BENCH --corner CORNER`, with `--at temp=-40` for slow-cold (ss, 1.14 V, -40 C), `--at vdd=1.14 --at temp=125` on fast for fast-hot (ff, 1.14 V, 125 C), and `--at allowance=1` for the layout allowance.

| Figure (fine1 bench), schematic | tt | slow | fast | slow-cold | fast-hot | Target |
|---|---|---|---|---|---|---|
| fine-1 chain at its minimum | 60.5 | 86.8 | 43.7 | 84.6 | 54.5 |  |
| fine-1 range | 70.4 | 102.3 | 51.2 | 127.3 | 75.2 |  |
| steps 1 to 8 | 11.0, 10.6, 9.6, 8.5, 8.4, 6.4, 8.3, 7.6 | 16.0, 15.7, 14.0, 12.6, 12.3, 9.7, 11.6, 10.3 | 7.7, 7.6, 6.7, 6.1, 6.1, 4.8, 6.3, 5.9 | 18.4, 16.8, 17.6, 14.4, 16.0, 11.5, 17.2, 15.3 | 10.3, 11.1, 9.5, 9.4, 9.5, 7.9, 9.7, 7.8 |  |
| fine-2 range | 25.3 | 32.1 | 20.6 | 29.6 | 25.0 |  |
| coarse step | 56.5 | 89.0 | 40.0 | 81.3 | 52.3 |  |
| fine range over the coarse step | 1.69 | 1.51 | 1.80 | 1.93 | 1.92 | 1.5 or more |
| fine-2 range over the largest fine-1 step | 2.30 | 2.00 | 2.68 | 1.60 | 2.24 | 1.25 or more, 1.6 or more at slow-cold |
| CPU time (user and system) | 200 s | 195 s | 190 s | 193 s | 171 s |  |

Every fine target holds on the schematic at the conditions that ran (tt, slow, fast, slow-cold and fast-hot). The fine range is 1.51 coarse steps at slow against 1.5, and 1.69 at tt, 1.80 at fast, 1.93 at slow-cold, 1.92 at fast-hot. The fine-2 range is 1.60 of the largest fine-1 step at slow-cold against 1.6. The steps lead early in the thermometer at slow, 16.0 ps for the first and 9.7 ps for the sixth, and lie between 11.5 and 18.4 ps at slow-cold. Fine-1 is monotonic at each of them, and no measure failed. The fine1 bench was not run with the allowance on these leaves. With the allowance the fine-1 steps grow with the fine-1 stages while the fine-2 range, the loads' charge over the output stage's current, stays about the same, so the fine-2 range over the largest fine-1 step falls well below 1.25, as it did with the four-stage chain (0.60 at slow-cold).

The fine2 bench drives the fine-2 node through the two fine-1 stages at their minimum. Its figures below were measured with the four-stage chain, whose last two stages fed the node driver, and with the 8 fF stand-in for the kick bank, and were not rerun with these leaves, except for the slow run below.

| Figure (fine2 bench), schematic | tt | slow | fast | slow-cold | fast-hot | Target |
|---|---|---|---|---|---|---|
| path at count 0, last fine-1 output to entry cell output | 350.0 | 505.8 | 252.5 | 483.1 | 320.1 |  |
| node driver at count 0 | 155.6 | 216.9 | 113.6 | 207.6 | 142.8 |  |
| node rise and fall, 10 to 90% | 150.2, 91.8 | 204.0, 128.9 | 109.3, 72.1 | 184.8, 110.7 | 137.1, 100.7 |  |
| fine-2 range, 48 loads | 26.0 | 32.9 | 21.2 | 30.3 | 25.7 |  |
| largest and smallest step | 0.556, 0.528 | 0.699, 0.672 | 0.456, 0.429 | 0.645, 0.620 | 0.557, 0.518 |  |
| largest period step | 1.11 ps | 1.40 ps | 0.91 ps | 1.29 ps | 1.11 ps | 1.2 ps or less at slow with wire estimates, 1.5 ps in the specification |
| CPU time (user and system) | 390 s | 410 s | 392 s | 406 s | 389 s |  |

At the time of those runs the fine-2 period step at slow was 1.40 ps, within the specification's 1.5 ps and over the architecture's budget of 1.2 ps with wire estimates, because the weaker output stage that gives the fine-2 range also lengthens each step. The 48 steps of each run differed by less than 8%, and fine-2 was monotonic at every condition. The fine1 bench's fine-2 range with the real bank, 32.1 ps at slow against 32.9 ps before, suggests the step moved by about 2%.

With the two-stage chain and the kick bank, the fine2 bench at slow gives a fine-2 range of 32.1 ps and a largest period step of 1.36 ps, with the node driver at 231.5 ps (build/runs/fine2_slow, schematic, 675 s of CPU).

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

The codes are the nearest to 400 MHz in the ring runs with the allowance. At slow code 0 is the fastest code and gave 407.4 MHz with the 2.0u run nmos, so the slow run is at code 0. These runs use the two-stage chain and the 1.0u ring gate.

| Figure, with the allowance | tt, code 7 | slow, code 0 | fast, code 15 | Limit |
|---|---|---|---|---|
| clk_out frequency | 399.4 MHz | 407.2 MHz | 404.9 MHz |  |
| duty at the line end | 49.52% | 51.36% | 48.19% |  |
| duty of clk, after the clk buffer | 49.69% | 51.18% | 48.40% |  |
| duty of clk_out, into 200 fF | 48.72% | 49.85% | 47.67% | 45 to 55%, with mismatch |
| shift by the clk buffer | +0.17 points | -0.18 points | +0.21 points |  |
| shift by the output buffer | -0.96 points | -1.33 points | -0.73 points |  |
| CPU time (user and system) | 114 s | 102 s | 130 s |  |

clk_out stays within 45 to 55% at the corners that ran on the nominal schematic with the allowance, with 47.67% at fast as the worst, 2.7 points inside the limit. The ring with the four-stage chain gave 49.67%, 51.63% and 48.32% at tt (code 6), slow (code 0) and fast (code 15). Mismatch, the row's ten samples, and the extracted fine stages and buffer were not run.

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

The fine1, fine2 and dco_ring benches take allowance (default 0). The clk_duty bench takes it too, on by default, and the coarse code as code. It is not the duty_cycle row's bench, which takes mismatch samples at the 400 MHz code on the extracted fine stages. The ring bench needs a hint for its operating point (note "Ring bench failed its operating point on bias_beta"), and at slow-cold also KLU and a 1 Tohm tie on every node (note "Ring bench could not start at slow-cold"). The fine benches hint the bias too (note "Fine-2 bench lost its bias at slow-cold").

## What was not run

On the present leaves, the dco_ring bench ran at tt, slow and fast with and without the allowance, and at slow-cold with the allowance only. The fine1 bench ran at tt, slow, fast, slow-cold and fast-hot without the allowance, and not with it. The fine2 bench ran at slow without the allowance, and its other figures are from the four-stage chain. The clk_duty bench ran at tt, slow and fast with the allowance. Each run's CPU time is in its table, and its folder is build/runs/NAME in the worktree that made it, named by bench, corner and allowance (for example ring_slow_a1).

The crossings at the other supply limit (ss at 1.26 V and -40 C, ff at 1.26 V and 125 C) were not run, nor were power, phase noise and mismatch, and no extracted layout exists. The fine-2 step in the whole ring was measured only from a supply ramp with the earlier leaves, and the fine-1 step in the ring was not measured. The loop bench was not rerun with these leaves. The kick bench's ring copy now holds the two-stage chain, and the kick bench was not rerun. The detector bench now loads the ring gate with a fine1_stage as the ring does. The twin and detector benches were not rerun with the 1.0u ring gate outside CI. The coarse_cell bench was not run at fast-hot, and the 4:1 candidate exists only inside its bench.

## Open items

Code 0 at slow gives 400.7 MHz with the layout allowance, 0.2% above 400 MHz, where the architecture's Range budget wants 10%. The fine range at slow is 1.51 coarse steps against 1.5, and the fine-2 range at slow-cold is 1.60 of the largest fine-1 step against 1.6, so neither fine target has margin. A larger fine-1 range or a shorter largest step costs ring gate load, because the stage's narrowest branch is already at minimum width. The coarse step at slow is 91.7 ps against about 80 ps, and the line end at slow is 195.5 ps with the 1.0u ring gate.

The loop bench's fit takes the fine-1 step as 0.19 of the coarse step. The two-stage chain's mean step at slow is about 0.14 of it (12.8 ps against 89.0 ps in the fine1 bench). The fit treats the first four bits and the last four as two step sizes, which still fits the new order, since the early steps lead. The share was left as it is, and the loop bench was not run.

The fine-2 period step at slow is 1.36 ps with the two-stage chain and the kick bank, over the 1.2 ps budget and within the specification's 1.5 ps. At fast vbp falls by 1.39 mV to the third clk edge. The ring gate's new NAND also reaches the detector's twin, which instantiates dco_gate.

The duty of clk_out at 400 MHz holds nominally with 47.67% at fast as the worst, 2.7 points inside the limit, and the duty_cycle row waits for mismatch and the drawn fine stages and buffer.
