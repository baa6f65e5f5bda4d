# Kick loads

The proportional kick of the tracking law adds kick_weight units of load to the fine-2 node while kick is high. kick comes from the detector's latch, already gated by track, so the added load acts from the decision to the next one, a whole reference period. Each unit is one kick_load cell. Bit i of kick_weight enables 2^i units through its own kick_gate, so the five bits give 0 to 31 units in binary weights. The units are repeated instances, and no instance carries m=.

A kick_load holds two pairs of MOS capacitors on the node, each pair an nmos and a pmos capacitor whose back plates (source and drain tied) two local inverters drive, as in the fine-2 load. The longer pair has the fine-2 load's plates. With the unit enabled its nmos plate sits at vss and its pmos plate at vdd, so each capacitor inverts on its half of the swing. The shorter pair, of minimum length, has the plates swapped, so it inverts only while the unit is disabled. The step of a unit is therefore the charge of the longer pair less that of the shorter one. The edge charge of the two pairs cancels, and what is left is channel charge of the kind that makes the fine-2 step, so the unit follows the fine-2 load over corners. A single nmos capacitor, and a single pair of minimum size, did not (note "Kick unit of one capacitor did not track the fine-2 load").

Every node of the cell and of the gate is driven to a rail, so no charge depends on where a run starts, as with the fine-2 loads (note "Fine-2 loads with floating inner nodes").

## Ports

| Cell | Port | Direction | Purpose |
|---|---|---|---|
| kick_load | node | inout | the fine-2 node |
| kick_load | en | in | high enables the unit |
| kick_load | vdd, vss | supply | |
| kick_gate | kick | in | the detector's kick |
| kick_gate | weight | in | one bit of kick_weight |
| kick_gate | en | out | high while kick and weight are both high, to 2^i units |
| kick_gate | vdd, vss | supply | |

In the DCO (scripts/make_dco.py) the bank adds the ports kick_weight0 to kick_weight4 beside kick, and takes the place of the two fine2_load instances that served as the fixed kick. The analog top carries the five ports out to the logic's kick_weight.

## Sizes

| Cell | Device | Size | Reason |
|---|---|---|---|
| kick_load | longer pair XMNC, XMPC | nmos 0.15u by 0.185u, pmos 0.15u by 0.18u | with the shorter pair, a quarter of a fine-2 load |
| kick_load | shorter pair XMND, XMPD | nmos and pmos 0.15u by 0.13u | minimum, cancels the edge charge of the longer pair |
| kick_load | two plate inverters | 0.15u and 0.15u each | static, as in the fine-2 load |
| kick_gate | NAND2 | 0.3u for each of the four devices | no speed needed |
| kick_gate | output inverter | 0.6u (p) and 0.3u (n) | a fan-out of about 6 into bit 4's sixteen unit inputs and wire |

Wire estimates are Metal1 at 0.2 fF/um. Each of a unit's two plate nets has 0.3 fF (1.5 um to its two capacitors). In the bank, the row of 31 units adds 3.1 fF (15.5 um at 0.5 um a unit) to the fine-2 node, each enable net has 3 um from its gate and 0.5 um a unit, and kick has 2 fF (10 um) across the five gates. The row's pitch of 0.5 um was set for the earlier unit of three devices. The drawn unit has eight devices, and at the fine-2 loads' density it would take about 0.7 um, which would add about 1.2 fF to the node. The estimate was not raised.

The architecture asks for starved kick loads. A capacitor unit carries no current of its own, and its step comes from the charge that the starved node driver must move, so it follows the bias as the fine-2 loads do.

The two lengths set the unit's size. Sizing runs of a copy of the kick bench cut to four settings gave 0.302 of a fine-2 load at tt for a plain pair of minimum size, 0.239 for a longer pair of 0.18u, and 0.257 at tt and 0.255 at fast for the drawn 0.185u and 0.18u (build/size, schematic, 409 to 449 s of CPU each, note "Kick unit of one capacitor did not track the fine-2 load"). Near the drawn size, 5 nm more on the longer nmos adds about 0.018 to the ratio at tt.

## Bench

`signoff sim signoff/vertick.toml kick --corner CORNER` runs benches/kick.sp. The bench builds the ring at coarse code 0 from the leaves, with the fine-1 chain at its minimum, 24 of the 48 fine-2 loads on, the kick bank, all eight group gates, group 0's eight entry gates and the entry cell. The 63 line cells and 56 entry gates that rest at code 0 are left out, and cell 64's line input is tied high, where line63 rests high in the DCO. clk drives the output buffer into 200 fF and the divider. Every input comes through the bench driver, and the bias is bias_beta.

The bench runs nine settings, each from its own operating point and a ref edge at 2 ns, with a 5 ps step. It times ten ring periods from the fourth rising edge of the line end. The first setting has kick low with every weight bit high, and it is the reference for every step. The second has kick high with no weight bit, which must give the same period. The next six have kick high with weights 1, 2, 4, 8, 16 and 31. The last has kick low and a 25th fine-2 load on, so the unit can be compared with a fine-2 load in the same ring.

| Figure | Meaning |
|---|---|
| kick_period_off_ps | ring period with kick low |
| kick_period_drift_ps | change of the mean period from the first five periods to the next five, kick low |
| kick_vbn_drift_mv, kick_vbp_drift_mv | bias drift over the ten periods, kick low |
| kick_leak_ps | period with kick high and no weight, less the reference |
| kick_step_W_ps | period with weight W, less the reference |
| kick_error_W_pct | error of weight W against W times weight 1 |
| kick_unit_ps | period step of weight 1 |
| kick_linearity_pct | largest error of any weight against its multiple of weight 1 |
| kick_fine2_step_ps | period with one more fine-2 load, less the reference |
| kick_unit_over_fine2 | kick_unit_ps over kick_fine2_step_ps |
| kick_failures | a failed measure, a weight 1 step that is not positive, a weight more than 20% from its multiple, a fine-2 step no larger than the unit, or a leak over a fifth of the unit |

## Results

Each figure below comes from `signoff sim signoff/vertick.toml kick --corner CORNER` on the schematic with wire estimates, with the drawn unit (runs build/kick/tt, build/kick/slow and build/kick/fast). Periods are in ps.

| Figure | tt | slow | fast |
|---|---|---|---|
| kick_period_off_ps | 1357.23 | 1948.44 | 986.45 |
| kick_unit_ps (weight 1) | 0.2245 | 0.290 | 0.1824 |
| kick_step_2_ps | 0.4453 | 0.577 | 0.3656 |
| kick_step_4_ps | 0.895 | 1.152 | 0.7255 |
| kick_step_8_ps | 1.791 | 2.304 | 1.4561 |
| kick_step_16_ps | 3.5807 | 4.607 | 2.9076 |
| kick_step_31_ps | 6.9366 | 8.925 | 5.6339 |
| kick_linearity_pct | 0.82 | 0.72 | 0.56 |
| kick_leak_ps | 0 | 0 | 0 |
| kick_fine2_step_ps | 0.8754 | 1.111 | 0.7172 |
| kick_unit_over_fine2 | 0.256 | 0.261 | 0.254 |
| Error against a quarter of a fine-2 load | +2.6% | +4.4% | +1.7% |
| kick_period_drift_ps | -0.011 | 0.038 | 0.004 |
| kick_vbn_drift_mv, kick_vbp_drift_mv | -0.02, 0.19 | -0.06, 0.18 | 0.00, 0.25 |
| kick_failures | 0 | 0 | 0 |
| CPU time (user + sys) | 556 s | 903 s | 486 s |

In the same ring the unit is 0.256 of one fine-2 load at tt, 0.261 at slow and 0.254 at fast, each within 5% of the quarter that the tracking law needs. Every weight lies within 0.9% of its multiple of weight 1. The periods print to 0.001 ps at slow, so the unit there is known to about 0.4%.

The model takes the unit as this ratio times its own fine-2 step, which the loop bench's calibration measured in the whole top (model/parameters). The bench's ring runs at code 0, near 740 MHz at tt, where the node's edges are not those of the whole top at 400 MHz, so its ratio carries over and its picoseconds do not.

The bench steps at 5 ps. A hand copy of the earlier bench at a 2 ps step at tt gave the same steps to the 0.01 ps that its progress lines printed (build/work/kick/runs/tt_2p_partial.log, 1881 s of CPU). That check was not repeated for the drawn unit.

The bank costs fixed load, since the shorter pair of every unit is on while the bank is off. Hand copies of the earlier bench with the bank replaced by the two fine2_load instances it takes the place of gave 1303.96 ps at tt and 1875.15 ps at slow with those loads off (build/work/kick/old_kick, schematic, 239 s and 318 s of CPU). The disabled bank therefore lengthens the period at code 0 by 53.3 ps at tt and 73.3 ps at slow, 26.6 and 36.6 ps of half period, against 15.8 and 22.4 ps of period for the earlier unit of one nmos capacitor (notes "Kick bank lengthens the fixed half period" and "Kick unit of one capacitor did not track the fine-2 load"). In the loop bench at tt the fit's frequency at code 0 fell from 776.5 to 745.8 MHz. The dco_ring bench at slow with the bank gave 519.6 MHz and a half period of 962.9 ps at code 0, against 540.5 MHz and 925.8 ps before, with 91.4 ps of coarse step as before and 72.9 MHz at code 63 with the fine codes at their maximum (build/ring/slow, schematic, 382 s of CPU). The twin bench at tt gave a twin error of 11.33 ps, against 11.34 ps before (build/twin/tt, schematic, 285 s of CPU).

## In the loop

The loop bench (scripts/loop_bench.py) connects the logic's kick_weight to the bank, and builds the logic with 4 kick units a fine-2 code, the law's value, so the transistor run's kick follows the gear and the entry takes the ceiling's mean off the word. Its calibration holds kick_weight at 0. The settling run's behavioural ring carries the same bank, each unit the ratio above times the calibrated fine-2 step, so its logic takes the law's 4 units a code as well (note "Settling run from 200 ps with the fitted kick bank").

One run at tt and one at slow gave the figures below (`python3 scripts/loop_bench.py --corner CORNER --folder build/loop/CORNER --pool 1`, schematic). A pool of one runs the same decks as a pool of two, one after the other.

| Figure | tt | slow |
|---|---|---|
| fmax_fit_mhz | 745.8 | 522.4 |
| fine2_step_ps, whole top | 0.947 | 1.062 |
| calibration_rounds, settled | 1, yes | 2, yes |
| lock_error_ps (limit 100) | 62.7 | 64.5 |
| count_ok | 1 | 1 |
| kick_sign_ok | 1 | 1 |
| power_mw | 0.480 | 0.414 |
| bias_start_mv | 0.106 | 0.050 |
| settle_error_ps (limit 100) | 1091.9 | 1062.4 |
| cosim_reversals | 0 | 32 |
| cpu_s | 1699 | 1780 |

At tt the judged phase errors were 37.6, 62.7, 39.8, 19.1, 23.0, 26.4, 36.4, 37.3, 35.7 and 39.7 ps, with seven of the ten decisions early. At slow they were 56.5, 18.3, 37.5, 58.1, 51.7, 62.7, 62.3, 62.3, 64.5 and 58.7 ps, with three early. At slow the calibration ended at coarse code 3 and fine-1 code 0. The runs save neither kick_weight nor the node, so they show the kick's sign and not its weight.

## What was not run

The bench ran at tt, slow and fast on the schematic. It was not run at slow-cold, fast-hot or the other crossings, nor with mismatch, and no layout exists. The kick was held static in every setting. The delay from a detector decision to the units, and the charge that the plates inject into the node when kick switches under a running edge, were not measured. The fixed-load comparison with the two fine2_load instances comes from the earlier copies at tt and slow and was not rerun. The bench counts no failure for a unit outside 5% of a quarter load, so that check is made by reading kick_unit_over_fine2. The bench's measurement is written in the deck's own control language and has no pytest tests. The loop bench ran with the bank at tt and slow, and not at fast.
