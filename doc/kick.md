# Kick loads

The proportional kick of the tracking law adds kick_weight units of load to the fine-2 node while kick is high. kick comes from the detector's latch, already gated by track, so the added load acts from the decision to the next one, a whole reference period. Each unit is one kick_load cell. Bit i of kick_weight enables 2^i units through its own kick_gate, so the five bits give 0 to 31 units in binary weights. The units are repeated instances, and no instance carries m=.

A kick_load is one nmos capacitor on the node, 0.15u by 0.13u, whose back plate (source and drain tied) a minimum local inverter drives. With the unit enabled the plate sits at vss, and the channel inverts while the node is high, so the unit loads both edges of the node. With the unit disabled the plate sits at vdd, and the channel cannot invert. Every node of the cell and of the gate is driven to a rail, so no charge depends on where a run starts, as with the fine-2 loads (note "Fine-2 loads with floating inner nodes").

The unit has no pmos capacitor. One of the same size gave no consistent step in the sizing runs (note "pmos kick capacitor gave no consistent step").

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

In the DCO the bank adds the ports kick_weight0 to kick_weight4 beside kick, and replaces the two fine2_load instances that served as fixed kick loads.

## Sizes

| Cell | Device | Size | Reason |
|---|---|---|---|
| kick_load | capacitor XMC | nmos 0.15u by 0.13u | the smallest device, about a seventh of a fine-2 load |
| kick_load | plate inverter | 0.15u and 0.15u | static, and returns the channel charge of one 0.02 um2 gate |
| kick_gate | NAND2 | 0.3u for each of the four devices | no speed needed |
| kick_gate | output inverter | 0.6u (p) and 0.3u (n) | a fan-out of about 6 into bit 4's sixteen unit inputs and wire |

Wire estimates are Metal1 at 0.2 fF/um. Each unit's plate has 0.2 fF (1 um). In the bank, the row of 31 units adds 3.1 fF (15.5 um at 0.5 um a unit) to the fine-2 node, each enable net has 3 um from its gate and 0.5 um a unit, and kick has 2 fF (10 um) across the five gates.

The architecture asks for starved kick loads. A capacitor unit carries no current of its own, and its step comes from the charge that the starved node driver must move, so it follows the bias as the fine-2 loads do.

The unit's length sets its size. Hand runs of a copy of the fine2 bench at tt, with 24 fine-2 loads on and eight units added, gave the half-period path below (build/work/kick/size, schematic, 38 to 70 s of CPU each). One more fine-2 load moved the same path by 0.452 ps. These are sizing runs on an open chain, not the ring bench, which gave 0.158 of a fine-2 load for the drawn unit where the chain gave 0.163.

| Capacitor length | Path change for 8 units | One unit over one fine-2 load |
|---|---|---|
| 0.13u (drawn) | 0.588 ps | 0.163 |
| 0.16u | 0.977 ps | 0.270 |
| 0.20u | 1.512 ps | 0.418 |

A unit of a quarter of a fine-2 load would need about 0.155u, and near there one 5 nm step of length moves the ratio by about 0.018.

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

Each figure below comes from `signoff sim` of the bench on the schematic with wire estimates, with kick_load and kick_gate added to the library's cells in a copy of the configuration (build/work/kick/runs/sim9_tt, sim9_slow and sim9_fast). Periods are in ps.

| Figure | tt | slow | fast |
|---|---|---|---|
| kick_period_off_ps | 1319.78 | 1897.50 | 958.34 |
| kick_unit_ps (weight 1) | 0.1431 | 0.1750 | 0.1282 |
| kick_step_2_ps | 0.2915 | 0.3477 | 0.2526 |
| kick_step_4_ps | 0.5849 | 0.6960 | 0.5031 |
| kick_step_8_ps | 1.1682 | 1.3929 | 1.0038 |
| kick_step_16_ps | 2.3330 | 2.7832 | 2.0068 |
| kick_step_31_ps | 4.5161 | 5.3818 | 3.8679 |
| kick_linearity_pct | 2.18 | 0.80 | 2.67 |
| kick_leak_ps | 0 | 0 | 0 |
| kick_fine2_step_ps | 0.9037 | 1.1384 | 0.7397 |
| kick_unit_over_fine2 | 0.158 | 0.154 | 0.173 |
| Phase a reference cycle at M = 8, weight 1 (8 times the unit) | 1.14 | 1.40 | 1.03 |
| kick_period_drift_ps | 0.008 | -0.021 | -0.010 |
| kick_vbn_drift_mv, kick_vbp_drift_mv | -0.01, 0.18 | -0.05, 0.17 | 0.01, 0.23 |
| kick_failures | 0 | 0 | 0 |
| CPU time (user + sys) | 1081 s | 1464 s | 1047 s |

Every weight lies within 2.7% of its multiple of weight 1 at all three corners, against the 20% allowed. Weight 1 moves the phase by 1.14 ps a reference cycle at M = 8 at tt and 1.40 ps at slow, inside the 1 to 1.5 ps that the law's floor needs. At fast it gives 1.03 ps. In the same ring the unit is 0.158 of one fine-2 load at tt, 0.154 at slow and 0.173 at fast, so it follows the fine-2 step within 12% over the three corners.

The bench steps at 5 ps. A hand copy at a 2 ps step at tt gave 0.15 and 0.29 ps for weights 1 and 2, to the 0.01 ps that its progress lines print, and was stopped after four settings because it would not finish in an hour (build/work/kick/runs/tt_2p_partial.log, 1881 s of CPU). The period with kick low moves by 0.7 ps between the two steps, while the steps agree to 0.01 ps.

The bank costs fixed load. Hand copies of the bench with the bank replaced by the two fine2_load instances it takes the place of gave 1303.96 ps at tt and 1875.15 ps at slow with those loads off (build/work/kick/old_kick, schematic, 239 s and 318 s of CPU). The disabled bank therefore lengthens the period at code 0 by 15.8 ps at tt and 22.4 ps at slow (note "Kick bank lengthens the fixed half period"). With both fine2 loads on, the copies gave 1.83 ps more at tt and 2.30 ps more at slow, near twice the bench's own fine-2 step.

## What was not run

The bench ran at tt, slow and fast on the schematic. It was not run at slow-cold, fast-hot or the other crossings, nor with mismatch, and no layout exists. The kick was held static in every setting. The delay from a detector decision to the units, and the charge that the plates inject into the node when kick switches under a running edge, were not measured. The fixed-load comparison ran at tt and slow only. The bench's measurement is written in the deck's own control language and has no pytest tests.
