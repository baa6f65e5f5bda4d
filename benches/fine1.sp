* fine-1 chain bench
.include $ROOT/benches/lib/driver.sp

* Supplies and bias
VDD vdd 0 {vdd}
VSS vss 0 0
XBIAS vdd vss vss vbn vbp bias_beta
* Hint the bias, whose beta multiplier also has a zero-current solution, as the fine2 bench needed at slow-cold.
.nodeset v(vbn)=0.7 v(vbp)=0.35

* Set the fine-1 thermometer and the fine-2 count
* The bits alternate between the two stages, and each stage turns off its widest tri-state first.
.param setting=0 count=0
VF0 f1_0 0 {vdd*(setting>0)}
VF1 f1_1 0 {vdd*(setting>1)}
VF2 f1_2 0 {vdd*(setting>2)}
VF3 f1_3 0 {vdd*(setting>3)}
VF4 f1_4 0 {vdd*(setting>4)}
VF5 f1_5 0 {vdd*(setting>5)}
VF6 f1_6 0 {vdd*(setting>6)}
VF7 f1_7 0 {vdd*(setting>7)}
VF2ON f2on 0 {vdd*(count>0)}

* Shape a ring edge and stand in for the ring gate
* Seven coarse cells in parallel give about the ring gate's 1.0u output devices.
VIN src 0 pulse(0 {vdd} 0.5n 50p 50p 1.45n 3n)
XDRV src drv vdd vss bench_driver
XG1 drv vdd f0 vbn vbp vdd vss coarse_cell
XG2 drv vdd f0 vbn vbp vdd vss coarse_cell
XG3 drv vdd f0 vbn vbp vdd vss coarse_cell
XG4 drv vdd f0 vbn vbp vdd vss coarse_cell
XG5 drv vdd f0 vbn vbp vdd vss coarse_cell
XG6 drv vdd f0 vbn vbp vdd vss coarse_cell
XG7 drv vdd f0 vbn vbp vdd vss coarse_cell

* Fine-1 chain under test
XF1 f0 f1 f1_0 f1_2 f1_4 f1_6 vbn vbp vdd vss fine1_stage
XF2 f1 f2 f1_1 f1_3 f1_5 f1_7 vbn vbp vdd vss fine1_stage
CW0 f0 vss 0.5f $ 2.5 um from the ring gate
CW1 f1 vss 0.5f $ 2.5 um between abutted stages
CW2 f2 vss 0.5f $ 2.5 um to the abutted node driver

* Layout allowance, the DCO's values
* allowance=1 slows the ring gate, each fine-1 stage and the node driver to 0.6 of their schematic speed at slow.
.param allowance=0
CALLOW_GATE f0 vss {allowance*17.6e-15}
CALLOW_F1_0 f1 vss {allowance*9.9e-15}
CALLOW_F1_1 f2 vss {allowance*9.9e-15}
CALLOW_NODE node vss {allowance*125.0e-15}

* Fine-2 node with its driver and 48 loads
XD f2 node vbn vbp vdd vss fine2_driver
XL0 node f2on vbn vbp vdd vss fine2_load
XL1 node f2on vbn vbp vdd vss fine2_load
XL2 node f2on vbn vbp vdd vss fine2_load
XL3 node f2on vbn vbp vdd vss fine2_load
XL4 node f2on vbn vbp vdd vss fine2_load
XL5 node f2on vbn vbp vdd vss fine2_load
XL6 node f2on vbn vbp vdd vss fine2_load
XL7 node f2on vbn vbp vdd vss fine2_load
XL8 node f2on vbn vbp vdd vss fine2_load
XL9 node f2on vbn vbp vdd vss fine2_load
XL10 node f2on vbn vbp vdd vss fine2_load
XL11 node f2on vbn vbp vdd vss fine2_load
XL12 node f2on vbn vbp vdd vss fine2_load
XL13 node f2on vbn vbp vdd vss fine2_load
XL14 node f2on vbn vbp vdd vss fine2_load
XL15 node f2on vbn vbp vdd vss fine2_load
XL16 node f2on vbn vbp vdd vss fine2_load
XL17 node f2on vbn vbp vdd vss fine2_load
XL18 node f2on vbn vbp vdd vss fine2_load
XL19 node f2on vbn vbp vdd vss fine2_load
XL20 node f2on vbn vbp vdd vss fine2_load
XL21 node f2on vbn vbp vdd vss fine2_load
XL22 node f2on vbn vbp vdd vss fine2_load
XL23 node f2on vbn vbp vdd vss fine2_load
XL24 node f2on vbn vbp vdd vss fine2_load
XL25 node f2on vbn vbp vdd vss fine2_load
XL26 node f2on vbn vbp vdd vss fine2_load
XL27 node f2on vbn vbp vdd vss fine2_load
XL28 node f2on vbn vbp vdd vss fine2_load
XL29 node f2on vbn vbp vdd vss fine2_load
XL30 node f2on vbn vbp vdd vss fine2_load
XL31 node f2on vbn vbp vdd vss fine2_load
XL32 node f2on vbn vbp vdd vss fine2_load
XL33 node f2on vbn vbp vdd vss fine2_load
XL34 node f2on vbn vbp vdd vss fine2_load
XL35 node f2on vbn vbp vdd vss fine2_load
XL36 node f2on vbn vbp vdd vss fine2_load
XL37 node f2on vbn vbp vdd vss fine2_load
XL38 node f2on vbn vbp vdd vss fine2_load
XL39 node f2on vbn vbp vdd vss fine2_load
XL40 node f2on vbn vbp vdd vss fine2_load
XL41 node f2on vbn vbp vdd vss fine2_load
XL42 node f2on vbn vbp vdd vss fine2_load
XL43 node f2on vbn vbp vdd vss fine2_load
XL44 node f2on vbn vbp vdd vss fine2_load
XL45 node f2on vbn vbp vdd vss fine2_load
XL46 node f2on vbn vbp vdd vss fine2_load
XL47 node f2on vbn vbp vdd vss fine2_load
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
VCS csrc 0 pulse(0 {vdd} 0.5n 50p 50p 1.45n 3n)
XCDRV csrc cdrv vdd vss bench_driver
XR1 cdrv vdd r1 vbn vbp vdd vss coarse_cell
XR2 r1 vdd r2 vbn vbp vdd vss coarse_cell
XR3 r2 vdd r3 vbn vbp vdd vss coarse_cell
XR4 r3 vdd r4 vbn vbp vdd vss coarse_cell
CR1 r1 vss 0.5f $ 2.5 um between abutted cells
CR2 r2 vss 0.5f $ 2.5 um between abutted cells
CR3 r3 vss 0.5f $ 2.5 um between abutted cells
CR4 r4 vss 0.5f $ 2.5 um between abutted cells

* Use KLU, which gave the same delays as the default solver and ran up to seven times faster at slow-cold
* Run to 8 ns, since with the allowance the slowest setting's second falling edge reaches line0 after 6.5 ns
.csparam vmid={vdd/2}
.option method=trap klu
.tran 5p 8n
.save v(drv) v(f0) v(f2) v(node) v(line0) v(r2) v(r3)

.control
set num_threads=1
setplot const
let path_ps = vector(10)
let chain_ps = vector(10)
let node_ps = vector(10)
let coarse_ps = vector(10)
let failures = 0
let k = 0

* Run settings 0 to 8 with the fine-2 loads off, then setting 0 with all 48 on
while k < 10
  if k < 9
    alterparam setting = $&k
    alterparam count = 0
  else
    alterparam setting = 0
    alterparam count = 48
  end
  reset
  run
  echo "run $&k of 10 done"
  * Time the second pulse of each edge, so the bias has settled
  let pr = -1
  let pf = -1
  let cr = -1
  let cf = -1
  let nr = -1
  let nf = -1
  let rr = -1
  let rf = -1
  meas tran pr trig v(drv) val=$&vmid rise=2 targ v(line0) val=$&vmid rise=2
  meas tran pf trig v(drv) val=$&vmid fall=2 targ v(line0) val=$&vmid fall=2
  meas tran cr trig v(f0) val=$&vmid rise=2 targ v(f2) val=$&vmid rise=2
  meas tran cf trig v(f0) val=$&vmid fall=2 targ v(f2) val=$&vmid fall=2
  meas tran nr trig v(f2) val=$&vmid rise=2 targ v(node) val=$&vmid fall=2
  meas tran nf trig v(f2) val=$&vmid fall=2 targ v(node) val=$&vmid rise=2
  meas tran rr trig v(r2) val=$&vmid rise=2 targ v(r3) val=$&vmid rise=2
  meas tran rf trig v(r2) val=$&vmid fall=2 targ v(r3) val=$&vmid fall=2
  * Count a measure that failed or went backwards
  if pr <= 0 or pf <= 0 or cr <= 0 or cf <= 0 or nr <= 0 or nf <= 0 or rr <= 0 or rf <= 0
    echo "measure failed in run $&k"
    let const.failures = const.failures + 1
  end
  let const.path_ps[k] = (pr + pf)*0.5e12
  let const.chain_ps[k] = (cr + cf)*0.5e12
  let const.node_ps[k] = (nr + nf)*0.5e12
  let const.coarse_ps[k] = (rr + rf)*0.5e12
  setplot const
  destroy all
  let k = k + 1
end

* Report every setting and step
let j = 0
while j < 9
  let d = path_ps[j]
  echo "fine1_path_ps_$&j = $&d"
  let j = j + 1
end
let steps = path_ps[1,8] - path_ps[0,7]
let j = 0
while j < 8
  let s = steps[j]
  let n = j + 1
  echo "fine1_step_ps_$&n = $&s"
  let j = j + 1
end

* Find the range, the extreme steps and the overlaps
let fine1_min_ps = chain_ps[0]
let fine1_range_ps = path_ps[8] - path_ps[0]
let fine1_step_max_ps = vecmax(steps)
let fine1_step_min_ps = vecmin(steps)
let fine2_range_ps = path_ps[9] - path_ps[0]
let coarse_step_ps = coarse_ps[0]
let fine_overlap = (fine1_range_ps + fine2_range_ps)/coarse_step_ps
let fine2_overlap = fine2_range_ps/fine1_step_max_ps
let node_delay_ps = node_ps[0]
echo "fine1_min_ps = $&fine1_min_ps"
echo "fine1_range_ps = $&fine1_range_ps"
echo "fine1_step_max_ps = $&fine1_step_max_ps"
echo "fine1_step_min_ps = $&fine1_step_min_ps"
echo "fine2_range_ps = $&fine2_range_ps"
echo "fine2_node_delay_ps = $&node_delay_ps"
echo "coarse_step_ps = $&coarse_step_ps"
echo "fine_overlap = $&fine_overlap"
echo "fine2_overlap = $&fine2_overlap"
if fine1_step_min_ps <= 0
  echo "fine-1 delay is not monotonic"
  let failures = failures + 1
end
echo "fine1_failures = $&failures"
.endc
.end
