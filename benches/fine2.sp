* fine-2 node bench
.include $ROOT/benches/lib/driver.sp

* Supplies and bias
VDD vdd 0 {vdd}
VSS vss 0 0
XBIAS vdd vss vss vbn vbp bias_beta
* Hint the bias, whose beta multiplier also has a zero-current solution.
* Without it the operating point failed at counts 25 and 39 at slow-cold, with every bias node at nan.
.nodeset v(vbn)=0.7 v(vbp)=0.35

* Set the fine-2 thermometer count
.param count=0
VF0 f2_0 0 {vdd*(count>0)}
VF1 f2_1 0 {vdd*(count>1)}
VF2 f2_2 0 {vdd*(count>2)}
VF3 f2_3 0 {vdd*(count>3)}
VF4 f2_4 0 {vdd*(count>4)}
VF5 f2_5 0 {vdd*(count>5)}
VF6 f2_6 0 {vdd*(count>6)}
VF7 f2_7 0 {vdd*(count>7)}
VF8 f2_8 0 {vdd*(count>8)}
VF9 f2_9 0 {vdd*(count>9)}
VF10 f2_10 0 {vdd*(count>10)}
VF11 f2_11 0 {vdd*(count>11)}
VF12 f2_12 0 {vdd*(count>12)}
VF13 f2_13 0 {vdd*(count>13)}
VF14 f2_14 0 {vdd*(count>14)}
VF15 f2_15 0 {vdd*(count>15)}
VF16 f2_16 0 {vdd*(count>16)}
VF17 f2_17 0 {vdd*(count>17)}
VF18 f2_18 0 {vdd*(count>18)}
VF19 f2_19 0 {vdd*(count>19)}
VF20 f2_20 0 {vdd*(count>20)}
VF21 f2_21 0 {vdd*(count>21)}
VF22 f2_22 0 {vdd*(count>22)}
VF23 f2_23 0 {vdd*(count>23)}
VF24 f2_24 0 {vdd*(count>24)}
VF25 f2_25 0 {vdd*(count>25)}
VF26 f2_26 0 {vdd*(count>26)}
VF27 f2_27 0 {vdd*(count>27)}
VF28 f2_28 0 {vdd*(count>28)}
VF29 f2_29 0 {vdd*(count>29)}
VF30 f2_30 0 {vdd*(count>30)}
VF31 f2_31 0 {vdd*(count>31)}
VF32 f2_32 0 {vdd*(count>32)}
VF33 f2_33 0 {vdd*(count>33)}
VF34 f2_34 0 {vdd*(count>34)}
VF35 f2_35 0 {vdd*(count>35)}
VF36 f2_36 0 {vdd*(count>36)}
VF37 f2_37 0 {vdd*(count>37)}
VF38 f2_38 0 {vdd*(count>38)}
VF39 f2_39 0 {vdd*(count>39)}
VF40 f2_40 0 {vdd*(count>40)}
VF41 f2_41 0 {vdd*(count>41)}
VF42 f2_42 0 {vdd*(count>42)}
VF43 f2_43 0 {vdd*(count>43)}
VF44 f2_44 0 {vdd*(count>44)}
VF45 f2_45 0 {vdd*(count>45)}
VF46 f2_46 0 {vdd*(count>46)}
VF47 f2_47 0 {vdd*(count>47)}

* Shape a ring edge through the two fine-1 stages at their minimum delay
VIN src 0 pulse(0 {vdd} 0.5n 50p 50p 1.15n 2.4n)
XDRV src drv vdd vss bench_driver
XF3 drv f3 vss vss vss vss vbn vbp vdd vss fine1_stage
XF4 f3 f4 vss vss vss vss vbn vbp vdd vss fine1_stage
CW3 f3 vss 0.5f $ 2.5 um between abutted stages
CW4 f4 vss 0.5f $ 2.5 um to the abutted node driver

* Layout allowance, the DCO's values
* allowance=1 slows the two fine-1 stages and the node driver to 0.6 of their schematic speed at slow.
.param allowance=0
CALLOW_F1_0 f3 vss {allowance*9.9e-15}
CALLOW_F1_1 f4 vss {allowance*9.9e-15}
CALLOW_NODE node vss {allowance*125.0e-15}

* Fine-2 node with its driver and 48 loads
XD f4 node vbn vbp vdd vss fine2_driver
XL0 node f2_0 vbn vbp vdd vss fine2_load
XL1 node f2_1 vbn vbp vdd vss fine2_load
XL2 node f2_2 vbn vbp vdd vss fine2_load
XL3 node f2_3 vbn vbp vdd vss fine2_load
XL4 node f2_4 vbn vbp vdd vss fine2_load
XL5 node f2_5 vbn vbp vdd vss fine2_load
XL6 node f2_6 vbn vbp vdd vss fine2_load
XL7 node f2_7 vbn vbp vdd vss fine2_load
XL8 node f2_8 vbn vbp vdd vss fine2_load
XL9 node f2_9 vbn vbp vdd vss fine2_load
XL10 node f2_10 vbn vbp vdd vss fine2_load
XL11 node f2_11 vbn vbp vdd vss fine2_load
XL12 node f2_12 vbn vbp vdd vss fine2_load
XL13 node f2_13 vbn vbp vdd vss fine2_load
XL14 node f2_14 vbn vbp vdd vss fine2_load
XL15 node f2_15 vbn vbp vdd vss fine2_load
XL16 node f2_16 vbn vbp vdd vss fine2_load
XL17 node f2_17 vbn vbp vdd vss fine2_load
XL18 node f2_18 vbn vbp vdd vss fine2_load
XL19 node f2_19 vbn vbp vdd vss fine2_load
XL20 node f2_20 vbn vbp vdd vss fine2_load
XL21 node f2_21 vbn vbp vdd vss fine2_load
XL22 node f2_22 vbn vbp vdd vss fine2_load
XL23 node f2_23 vbn vbp vdd vss fine2_load
XL24 node f2_24 vbn vbp vdd vss fine2_load
XL25 node f2_25 vbn vbp vdd vss fine2_load
XL26 node f2_26 vbn vbp vdd vss fine2_load
XL27 node f2_27 vbn vbp vdd vss fine2_load
XL28 node f2_28 vbn vbp vdd vss fine2_load
XL29 node f2_29 vbn vbp vdd vss fine2_load
XL30 node f2_30 vbn vbp vdd vss fine2_load
XL31 node f2_31 vbn vbp vdd vss fine2_load
XL32 node f2_32 vbn vbp vdd vss fine2_load
XL33 node f2_33 vbn vbp vdd vss fine2_load
XL34 node f2_34 vbn vbp vdd vss fine2_load
XL35 node f2_35 vbn vbp vdd vss fine2_load
XL36 node f2_36 vbn vbp vdd vss fine2_load
XL37 node f2_37 vbn vbp vdd vss fine2_load
XL38 node f2_38 vbn vbp vdd vss fine2_load
XL39 node f2_39 vbn vbp vdd vss fine2_load
XL40 node f2_40 vbn vbp vdd vss fine2_load
XL41 node f2_41 vbn vbp vdd vss fine2_load
XL42 node f2_42 vbn vbp vdd vss fine2_load
XL43 node f2_43 vbn vbp vdd vss fine2_load
XL44 node f2_44 vbn vbp vdd vss fine2_load
XL45 node f2_45 vbn vbp vdd vss fine2_load
XL46 node f2_46 vbn vbp vdd vss fine2_load
XL47 node f2_47 vbn vbp vdd vss fine2_load
CNODE node vss 8f $ 40 um of Metal1 and Metal2 along the 48 loads

* Kick bank, every weight low
XKG0 vss vss kick_en0 vdd vss kick_gate
XKG1 vss vss kick_en1 vdd vss kick_gate
XKG2 vss vss kick_en2 vdd vss kick_gate
XKG3 vss vss kick_en3 vdd vss kick_gate
XKG4 vss vss kick_en4 vdd vss kick_gate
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

* Broadcast to eight group gates, group 0 selected
XB0 node vdd bus0 vdd vss select_group
XB1 node vss bus1 vdd vss select_group
XB2 node vss bus2 vdd vss select_group
XB3 node vss bus3 vdd vss select_group
XB4 node vss bus4 vdd vss select_group
XB5 node vss bus5 vdd vss select_group
XB6 node vss bus6 vdd vss select_group
XB7 node vss bus7 vdd vss select_group
CBC node vss 2f $ 10 um across the clustered group gates

* Group bus 0 with its eight entry gates, entry 0 selected
XE0 bus0 vdd inj0 vdd vss select_entry
XE1 bus0 vss inj1 vdd vss select_entry
XE2 bus0 vss inj2 vdd vss select_entry
XE3 bus0 vss inj3 vdd vss select_entry
XE4 bus0 vss inj4 vdd vss select_entry
XE5 bus0 vss inj5 vdd vss select_entry
XE6 bus0 vss inj6 vdd vss select_entry
XE7 bus0 vss inj7 vdd vss select_entry
CBUS0 bus0 vss 5.6f $ 28 um along row 0

* Entry cell and the next line cell
XC0 vdd inj0 line0 vbn vbp vdd vss coarse_cell
CINJ0 inj0 vss 0.5f $ 2.5 um from the entry gate to its cell
XC1 line0 vdd line1 vbn vbp vdd vss coarse_cell
CL0 line0 vss 0.5f $ 2.5 um between abutted cells
CL1 line1 vss 0.5f $ 2.5 um to the next cell

* Coarse line for the step reference, inject high
XR1 drv vdd r1 vbn vbp vdd vss coarse_cell
XR2 r1 vdd r2 vbn vbp vdd vss coarse_cell
XR3 r2 vdd r3 vbn vbp vdd vss coarse_cell
XR4 r3 vdd r4 vbn vbp vdd vss coarse_cell
CR1 r1 vss 0.5f $ 2.5 um between abutted cells
CR2 r2 vss 0.5f $ 2.5 um between abutted cells
CR3 r3 vss 0.5f $ 2.5 um between abutted cells
CR4 r4 vss 0.5f $ 2.5 um between abutted cells

* Use KLU, which gave the same delays as the default solver and ran up to seven times faster at slow-cold
.csparam vmid={vdd/2}
.csparam vlow={0.1*vdd}
.csparam vhigh={0.9*vdd}
.option method=trap klu
.tran 5p 5.6n
.save v(f4) v(node) v(line0) v(r2) v(r3)

.control
set num_threads=1
setplot const
let path_ps = vector(49)
let node_ps = vector(49)
let coarse_ps = vector(49)
let failures = 0
let node_rise_ps = -1
let node_fall_ps = -1
let k = 0

* Sweep the count from 0 to 48
while k < 49
  alterparam count = $&k
  reset
  run
  * Time the second pulse of each edge
  let pr = -1
  let pf = -1
  let nr = -1
  let nf = -1
  let rr = -1
  let rf = -1
  meas tran pr trig v(f4) val=$&vmid rise=2 targ v(line0) val=$&vmid rise=2
  meas tran pf trig v(f4) val=$&vmid fall=2 targ v(line0) val=$&vmid fall=2
  meas tran nr trig v(f4) val=$&vmid rise=2 targ v(node) val=$&vmid fall=2
  meas tran nf trig v(f4) val=$&vmid fall=2 targ v(node) val=$&vmid rise=2
  meas tran rr trig v(r2) val=$&vmid rise=2 targ v(r3) val=$&vmid rise=2
  meas tran rf trig v(r2) val=$&vmid fall=2 targ v(r3) val=$&vmid fall=2
  * Count a measure that failed or went backwards
  if pr <= 0 or pf <= 0 or nr <= 0 or nf <= 0 or rr <= 0 or rf <= 0
    echo "measure failed at count $&k"
    let const.failures = const.failures + 1
  end
  let const.path_ps[k] = (pr + pf)*0.5e12
  let const.node_ps[k] = (nr + nf)*0.5e12
  let const.coarse_ps[k] = (rr + rf)*0.5e12
  * Time the node's edges at the lowest count
  if k = 0
    let er1 = -1
    let er9 = -1
    let ef9 = -1
    let ef1 = -1
    meas tran er1 when v(node)=$&vlow rise=2
    meas tran er9 when v(node)=$&vhigh rise=2
    meas tran ef9 when v(node)=$&vhigh fall=2
    meas tran ef1 when v(node)=$&vlow fall=2
    if er1 <= 0 or er9 <= 0 or ef9 <= 0 or ef1 <= 0
      echo "node edge measure failed"
      let const.failures = const.failures + 1
    end
    let const.node_rise_ps = (er9 - er1)*1e12
    let const.node_fall_ps = (ef1 - ef9)*1e12
  end
  setplot const
  destroy all
  echo "count $&k of 48 done"
  let k = k + 1
end

* Report every step
let steps = path_ps[1,48] - path_ps[0,47]
let j = 0
while j < 48
  let s = steps[j]
  let n = j + 1
  echo "fine2_step_ps_$&n = $&s"
  let j = j + 1
end

* Find the range and the extreme steps
let fine2_delay_min_ps = path_ps[0]
let fine2_node_delay_ps = node_ps[0]
let fine2_range_ps = path_ps[48] - path_ps[0]
let fine2_step_max_ps = vecmax(steps)
let fine2_step_min_ps = vecmin(steps)
let fine2_period_step_ps = 2*fine2_step_max_ps
let coarse_step_ps = coarse_ps[0]
let fine2_over_coarse = fine2_range_ps/coarse_step_ps
echo "fine2_delay_min_ps = $&fine2_delay_min_ps"
echo "fine2_node_delay_ps = $&fine2_node_delay_ps"
let fine2_node_range_ps = node_ps[48] - node_ps[0]
echo "fine2_node_range_ps = $&fine2_node_range_ps"
echo "fine2_node_rise_ps = $&node_rise_ps"
echo "fine2_node_fall_ps = $&node_fall_ps"
echo "fine2_range_ps = $&fine2_range_ps"
echo "fine2_step_max_ps = $&fine2_step_max_ps"
echo "fine2_step_min_ps = $&fine2_step_min_ps"
echo "fine2_period_step_ps = $&fine2_period_step_ps"
echo "coarse_step_ps = $&coarse_step_ps"
echo "fine2_over_coarse = $&fine2_over_coarse"
if fine2_step_min_ps <= 0
  echo "fine-2 delay is not monotonic"
  let failures = failures + 1
end
echo "fine2_failures = $&failures"
.endc
.end
