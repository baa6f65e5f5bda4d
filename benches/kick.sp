* kick load bench
.include $ROOT/benches/lib/driver.sp

* Supplies and the ring's own bias block
VDD vdd 0 {vdd}
VSS vss 0 0
XBIAS vdd vss vss vbn vbp bias_beta

* Set kick and the five weight bits
.param kickv=0 weight=0
VKICK kicks 0 {vdd*kickv}
XDKICK kicks kick vdd vss bench_driver
VW0 ws0 0 {vdd*(floor(weight/1) - 2*floor(weight/2))}
VW1 ws1 0 {vdd*(floor(weight/2) - 2*floor(weight/4))}
VW2 ws2 0 {vdd*(floor(weight/4) - 2*floor(weight/8))}
VW3 ws3 0 {vdd*(floor(weight/8) - 2*floor(weight/16))}
VW4 ws4 0 {vdd*(floor(weight/16) - 2*floor(weight/32))}
XDW0 ws0 kick_weight0 vdd vss bench_driver
XDW1 ws1 kick_weight1 vdd vss bench_driver
XDW2 ws2 kick_weight2 vdd vss bench_driver
XDW3 ws3 kick_weight3 vdd vss bench_driver
XDW4 ws4 kick_weight4 vdd vss bench_driver

* Start on the ref edge at 2 ns
VREF refs 0 pulse(0 {vdd} 2n 50p 50p 10n 1u)
XDREF refs ref vdd vss bench_driver
VGO gos 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
XDGO gos go vdd vss bench_driver

* Ring at coarse code 0, fine-1 at its minimum and fine-2 at its middle
* The 63 line cells and the 56 entry gates that code 0 leaves at rest are left out.
* Cell 64's line input is tied high, where line63 rests high in the ring.
XGATE line64 gate ref go vss vss run vdd vss dco_gate
CGATE gate vss 1f $ 5 um of Metal1 to the first fine-1 stage
XF1_0 gate f1n0 vss vss vss vss vbn vbp vdd vss fine1_stage
XF1_1 f1n0 f1n1 vss vss vss vss vbn vbp vdd vss fine1_stage
CF1_0 f1n0 vss 0.6f $ 3 um of Metal1 to the next stage
CF1_1 f1n1 vss 0.6f $ 3 um of Metal1 to the next stage
XDRV f1n1 node vbn vbp vdd vss fine2_driver

* Fine-2 loads, 24 of 48 on, and the 25th for the reference step
.param fine2_extra=0
VF2_24 f2_24s 0 {vdd*fine2_extra}
XDF2_24 f2_24s f2_24 vdd vss bench_driver
XF2_0 node vdd vbn vbp vdd vss fine2_load
XF2_1 node vdd vbn vbp vdd vss fine2_load
XF2_2 node vdd vbn vbp vdd vss fine2_load
XF2_3 node vdd vbn vbp vdd vss fine2_load
XF2_4 node vdd vbn vbp vdd vss fine2_load
XF2_5 node vdd vbn vbp vdd vss fine2_load
XF2_6 node vdd vbn vbp vdd vss fine2_load
XF2_7 node vdd vbn vbp vdd vss fine2_load
XF2_8 node vdd vbn vbp vdd vss fine2_load
XF2_9 node vdd vbn vbp vdd vss fine2_load
XF2_10 node vdd vbn vbp vdd vss fine2_load
XF2_11 node vdd vbn vbp vdd vss fine2_load
XF2_12 node vdd vbn vbp vdd vss fine2_load
XF2_13 node vdd vbn vbp vdd vss fine2_load
XF2_14 node vdd vbn vbp vdd vss fine2_load
XF2_15 node vdd vbn vbp vdd vss fine2_load
XF2_16 node vdd vbn vbp vdd vss fine2_load
XF2_17 node vdd vbn vbp vdd vss fine2_load
XF2_18 node vdd vbn vbp vdd vss fine2_load
XF2_19 node vdd vbn vbp vdd vss fine2_load
XF2_20 node vdd vbn vbp vdd vss fine2_load
XF2_21 node vdd vbn vbp vdd vss fine2_load
XF2_22 node vdd vbn vbp vdd vss fine2_load
XF2_23 node vdd vbn vbp vdd vss fine2_load
XF2_24 node f2_24 vbn vbp vdd vss fine2_load
XF2_25 node vss vbn vbp vdd vss fine2_load
XF2_26 node vss vbn vbp vdd vss fine2_load
XF2_27 node vss vbn vbp vdd vss fine2_load
XF2_28 node vss vbn vbp vdd vss fine2_load
XF2_29 node vss vbn vbp vdd vss fine2_load
XF2_30 node vss vbn vbp vdd vss fine2_load
XF2_31 node vss vbn vbp vdd vss fine2_load
XF2_32 node vss vbn vbp vdd vss fine2_load
XF2_33 node vss vbn vbp vdd vss fine2_load
XF2_34 node vss vbn vbp vdd vss fine2_load
XF2_35 node vss vbn vbp vdd vss fine2_load
XF2_36 node vss vbn vbp vdd vss fine2_load
XF2_37 node vss vbn vbp vdd vss fine2_load
XF2_38 node vss vbn vbp vdd vss fine2_load
XF2_39 node vss vbn vbp vdd vss fine2_load
XF2_40 node vss vbn vbp vdd vss fine2_load
XF2_41 node vss vbn vbp vdd vss fine2_load
XF2_42 node vss vbn vbp vdd vss fine2_load
XF2_43 node vss vbn vbp vdd vss fine2_load
XF2_44 node vss vbn vbp vdd vss fine2_load
XF2_45 node vss vbn vbp vdd vss fine2_load
XF2_46 node vss vbn vbp vdd vss fine2_load
XF2_47 node vss vbn vbp vdd vss fine2_load
CNODE node vss 7f $ 25 um along the fine-2 loads and 10 um across the group gates, at 0.2 fF/um

* Kick bank
* Bit i enables 2^i units, placed in a row beside the fine-2 loads.
XKG0 kick kick_weight0 kick_en0 vdd vss kick_gate
XKG1 kick kick_weight1 kick_en1 vdd vss kick_gate
XKG2 kick kick_weight2 kick_en2 vdd vss kick_gate
XKG3 kick kick_weight3 kick_en3 vdd vss kick_gate
XKG4 kick kick_weight4 kick_en4 vdd vss kick_gate
XKICK0_0 node kick_en0 vdd vss kick_load
XKICK1_0 node kick_en1 vdd vss kick_load
XKICK1_1 node kick_en1 vdd vss kick_load
XKICK2_0 node kick_en2 vdd vss kick_load
XKICK2_1 node kick_en2 vdd vss kick_load
XKICK2_2 node kick_en2 vdd vss kick_load
XKICK2_3 node kick_en2 vdd vss kick_load
XKICK3_0 node kick_en3 vdd vss kick_load
XKICK3_1 node kick_en3 vdd vss kick_load
XKICK3_2 node kick_en3 vdd vss kick_load
XKICK3_3 node kick_en3 vdd vss kick_load
XKICK3_4 node kick_en3 vdd vss kick_load
XKICK3_5 node kick_en3 vdd vss kick_load
XKICK3_6 node kick_en3 vdd vss kick_load
XKICK3_7 node kick_en3 vdd vss kick_load
XKICK4_0 node kick_en4 vdd vss kick_load
XKICK4_1 node kick_en4 vdd vss kick_load
XKICK4_2 node kick_en4 vdd vss kick_load
XKICK4_3 node kick_en4 vdd vss kick_load
XKICK4_4 node kick_en4 vdd vss kick_load
XKICK4_5 node kick_en4 vdd vss kick_load
XKICK4_6 node kick_en4 vdd vss kick_load
XKICK4_7 node kick_en4 vdd vss kick_load
XKICK4_8 node kick_en4 vdd vss kick_load
XKICK4_9 node kick_en4 vdd vss kick_load
XKICK4_10 node kick_en4 vdd vss kick_load
XKICK4_11 node kick_en4 vdd vss kick_load
XKICK4_12 node kick_en4 vdd vss kick_load
XKICK4_13 node kick_en4 vdd vss kick_load
XKICK4_14 node kick_en4 vdd vss kick_load
XKICK4_15 node kick_en4 vdd vss kick_load
CKEN0 kick_en0 vss 0.70f $ 3.5 um, 3 um from the gate and 0.5 um a unit
CKEN1 kick_en1 vss 0.80f $ 4 um, 3 um from the gate and 0.5 um a unit
CKEN2 kick_en2 vss 1.00f $ 5 um, 3 um from the gate and 0.5 um a unit
CKEN3 kick_en3 vss 1.40f $ 7 um, 3 um from the gate and 0.5 um a unit
CKEN4 kick_en4 vss 2.20f $ 11 um, 3 um from the gate and 0.5 um a unit
CKNODE node vss 3.1f $ 15.5 um along 31 units at 0.5 um
CKICK kick vss 2f $ 10 um across the five gates

* Broadcast the node to the group buses, group 0 selected
XG0 node vdd bus0 vdd vss select_group
XG1 node vss bus1 vdd vss select_group
XG2 node vss bus2 vdd vss select_group
XG3 node vss bus3 vdd vss select_group
XG4 node vss bus4 vdd vss select_group
XG5 node vss bus5 vdd vss select_group
XG6 node vss bus6 vdd vss select_group
XG7 node vss bus7 vdd vss select_group
CBUS0 bus0 vss 5.6f $ 28 um, 3 um to row 0 and 25 um along it
CBUS1 bus1 vss 6.6f $ 33 um, 8 um to row 1 and 25 um along it
CBUS2 bus2 vss 7.6f $ 38 um, 13 um to row 2 and 25 um along it
CBUS3 bus3 vss 8.6f $ 43 um, 18 um to row 3 and 25 um along it
CBUS4 bus4 vss 9.6f $ 48 um, 23 um to row 4 and 25 um along it
CBUS5 bus5 vss 10.6f $ 53 um, 28 um to row 5 and 25 um along it
CBUS6 bus6 vss 11.6f $ 58 um, 33 um to row 6 and 25 um along it
CBUS7 bus7 vss 12.6f $ 63 um, 38 um to row 7 and 25 um along it

* Entry gates of group 0, entry 0 selected
XE0_0 bus0 vdd inj64 vdd vss select_entry
XE0_1 bus0 vss inj63 vdd vss select_entry
XE0_2 bus0 vss inj62 vdd vss select_entry
XE0_3 bus0 vss inj61 vdd vss select_entry
XE0_4 bus0 vss inj60 vdd vss select_entry
XE0_5 bus0 vss inj59 vdd vss select_entry
XE0_6 bus0 vss inj58 vdd vss select_entry
XE0_7 bus0 vss inj57 vdd vss select_entry
CINJ64 inj64 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ63 inj63 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ62 inj62 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ61 inj61 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ60 inj60 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ59 inj59 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ58 inj58 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ57 inj57 vss 0.5f $ 2.5 um from the entry gate to its cell

* Entry cell at the line end
XC64 vdd inj64 line64 vbn vbp vdd vss coarse_cell
CLINE64 line64 vss 1f $ 5 um to the ring gate and the clk buffer

* Buffer clk and load it with the output buffer and the divider
XCLK line64 clk vbn vbp vdd vss clk_buffer
CCLK clk vss 6f $ 30 um of Metal2 to the output buffer and the divider
XBUF clk clk_out vdd vss out_buffer
CLOAD clk_out vss 200f
XDIV clk vdd vdd vdd run div div_tc vdd vss div_tspc

* Start from rest
* The beta multiplier and the run latch need a hint, as in the ring bench.
.nodeset v(vbn)=0.7 v(vbp)=0.35 v(xbias.src)=0.1 v(xbias.stup)=0.02 v(xbias.pdb)={vdd}
.ic v(run)=0 v(clk)={vdd}

.csparam vmid={vdd/2}
.option method=trap klu
.save v(line64) v(node) v(vbn) v(vbp) v(kick_en0) v(kick_en4)

.control
set num_threads=1
setplot const

* List the settings, kick low with every bit high first and one more fine-2 load last
compose kicks values 0 1 1 1 1 1 1 1 0
compose weights values 31 0 1 2 4 8 16 31 31
compose extras values 0 0 0 0 0 0 0 0 1
let settings = 9
let kick_settings = 8
let period_ps = vector(settings)
let drift_ps = 0
let bias_drift_mv = vector(2)
let failures = 0
let stop_time = 34e-9
let k = 0

* Run each setting and time ten periods from the fourth rising edge
while k < settings
  let kick_value = kicks[k]
  let weight_value = weights[k]
  let extra_value = extras[k]
  alterparam kickv = $&kick_value
  alterparam weight = $&weight_value
  alterparam fine2_extra = $&extra_value
  reset
  echo "kick: setting $&k, kick $&kick_value, weight $&weight_value, fine-2 loads 24 + $&extra_value, to $&stop_time s"
  tran 5p $&stop_time
  let t_start = -1
  let t_middle = -1
  let t_end = -1
  meas tran t_start when v(line64)=$&vmid rise=4
  meas tran t_middle when v(line64)=$&vmid rise=9
  meas tran t_end when v(line64)=$&vmid rise=14
  if t_start <= 0 or t_middle <= t_start or t_end <= t_middle
    echo "kick: period measure failed at setting $&k"
    let const.failures = const.failures + 1
  end
  let const.period_ps[k] = (t_end - t_start)*1e11

  * Check the ring and the bias for drift in the first run
  if k = 0
    let const.drift_ps = ((t_end - t_middle) - (t_middle - t_start))*2e11
    meas tran vbn_start find v(vbn) at=$&t_start
    meas tran vbn_end find v(vbn) at=$&t_end
    meas tran vbp_start find v(vbp) at=$&t_start
    meas tran vbp_end find v(vbp) at=$&t_end
    let const.bias_drift_mv[0] = (vbn_end - vbn_start)*1e3
    let const.bias_drift_mv[1] = (vbp_end - vbp_start)*1e3
    let const.stop_time = t_end + 0.6e-9
  end
  let p = const.period_ps[k]
  let s = const.period_ps[k] - const.period_ps[0]
  echo "kick: period $&p ps, $&s ps from the first setting"
  setplot const
  destroy all
  let k = k + 1
end

* Report the period with kick low
let off_ps = period_ps[0]
echo "kick_period_off_ps = $&off_ps"
echo "kick_period_drift_ps = $&drift_ps"
let b = bias_drift_mv[0]
echo "kick_vbn_drift_mv = $&b"
let b = bias_drift_mv[1]
echo "kick_vbp_drift_mv = $&b"

* Check the gate with kick high and no weight
let leak = period_ps[1] - off_ps
echo "kick_leak_ps = $&leak"

* Report the step of each weight against kick low
let unit_ps = period_ps[2] - off_ps
let worst_pct = 0
let j = 2
while j < kick_settings
  let w = weights[j]
  let s = period_ps[j] - off_ps
  echo "kick_step_{$&w}_ps = $&s"
  let error_pct = 100*(s/(w*unit_ps) - 1)
  echo "kick_error_{$&w}_pct = $&error_pct"
  if abs(error_pct) > abs(worst_pct)
    let worst_pct = error_pct
  end
  let j = j + 1
end
let worst_abs = abs(worst_pct)
echo "kick_unit_ps = $&unit_ps"
echo "kick_linearity_pct = $&worst_abs"

* Compare the unit with one fine-2 load in the same ring
let fine2_ps = period_ps[8] - off_ps
let unit_over_fine2 = unit_ps/fine2_ps
echo "kick_fine2_step_ps = $&fine2_ps"
echo "kick_unit_over_fine2 = $&unit_over_fine2"

* Count what does not hold
if unit_ps <= 0
  echo "kick: weight 1 does not lengthen the period"
  let failures = failures + 1
end
if worst_abs > 20
  echo "kick: a weight lies more than 20% from its multiple of weight 1"
  let failures = failures + 1
end
if fine2_ps <= unit_ps
  echo "kick: one fine-2 load does not move the period more than a kick unit"
  let failures = failures + 1
end
if abs(leak) > 0.2*abs(unit_ps)
  echo "kick: kick high with no weight moves the period"
  let failures = failures + 1
end
echo "kick_failures = $&failures"
.endc
.end
