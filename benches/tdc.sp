* TDC one-period count bench
.include $ROOT/benches/lib/driver.sp
.include $ROOT/circuits/tdc.sp

* Load an output like a logic input and its wire
.subckt logic_load node vdd vss
XMP out node vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN out node vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
CWIRE node vss 10f $ 50 um of Metal2 to the logic
.ends logic_load

* Supplies and bias
VDD vdd 0 {vdd}
VSS vss 0 0
XBIAS vdd vss vss vbn vbp bias_beta

* Reference at 50 MHz, rising at 10, 30, 50, 70, 90 and 110 ns
VREF refsrc 0 pulse(0 {vdd} 9.975n 50p 50p 9.95n 20n)
XDREF refsrc ref vdd vss bench_driver

* Clear in the first cycle and go in the second, each 0.3 ns after its edge like a logic flop
VCLR clrsrc 0 pwl(0 0 10.275n 0 10.325n {vdd} 30.275n {vdd} 30.325n 0)
VGO gosrc 0 pwl(0 0 30.275n 0 30.325n {vdd} 50.275n {vdd} 50.325n 0)
XDCLR clrsrc clear vdd vss bench_driver
XDGO gosrc go vdd vss bench_driver

* TDC under test
XTDC ref go clear vbn vbp l0 l1 l2 l3 l4 l5 t0 t1 t2 t3 t4 t5 t6 t7 vdd vss tdc
XLL0 l0 vdd vss logic_load
XLL1 l1 vdd vss logic_load
XLL2 l2 vdd vss logic_load
XLL3 l3 vdd vss logic_load
XLL4 l4 vdd vss logic_load
XLL5 l5 vdd vss logic_load
XLT0 t0 vdd vss logic_load
XLT1 t1 vdd vss logic_load
XLT2 t2 vdd vss logic_load
XLT3 t3 vdd vss logic_load
XLT4 t4 vdd vss logic_load
XLT5 t5 vdd vss logic_load
XLT6 t6 vdd vss logic_load
XLT7 t7 vdd vss logic_load

* Hint the bias, since at slow-cold the operating point failed without it
.nodeset v(vbn)=0.7 v(vbp)=0.35 v(xbias.src)=0.1 v(xbias.stup)=0.02 v(xbias.pdb)={vdd}

.csparam vmid={vdd/2}
* Use KLU and tie every node to ground through 1 Tohm, as the ring bench does at slow-cold
.option method=trap klu rshunt=1e12
.tran 20p 115n

.control
set num_threads=1
run
let failures = 0

* Time the run window
let t_start = -1
let t_stop = -1
meas tran t_start when v(xtdc.run)=$&vmid rise=1
meas tran t_stop when v(xtdc.run)=$&vmid fall=1 td=40n
if t_start < 0 or t_stop < 0
  echo "run window measure failed"
  let failures = failures + 1
end
let run_ns = (t_stop - t_start)*1e9

* Time the gate and the cells on the second lap
let g_rise = -1
let g_fall = -1
let c_fall = -1
let c_rise = -1
meas tran g_rise trig v(xtdc.r8) val=$&vmid fall=2 targ v(xtdc.r0) val=$&vmid rise=2
meas tran g_fall trig v(xtdc.r8) val=$&vmid rise=2 targ v(xtdc.r0) val=$&vmid fall=3
meas tran c_fall trig v(xtdc.r0) val=$&vmid fall=2 targ v(xtdc.r8) val=$&vmid fall=2
meas tran c_rise trig v(xtdc.r0) val=$&vmid rise=2 targ v(xtdc.r8) val=$&vmid rise=2
if g_rise < 0 or g_fall < 0 or c_fall < 0 or c_rise < 0
  echo "ring timing measure failed"
  let failures = failures + 1
end
let t_gate_ps = (g_rise + g_fall)/2*1e12
let t_coarse_ps = (c_fall + c_rise)/16*1e12
let gate_cells = 2*t_gate_ps/t_coarse_ps

* Read the lap count and the taps after the stop and 40 ns later
let laps_first = 0
let pos_first = 0
let pass = 0
foreach when 73n 113n
  let laps = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5
    let level = -1
    meas tran level find v(l$bit) at=$when
    if level < 0
      let failures = failures + 1
    end
    if level > vmid
      let laps = laps + weight
    end
    let weight = 2*weight
  end
  let ones = 0
  let first = -1
  foreach tap 0 1 2 3 4 5 6 7
    let level = -1
    meas tran level find v(t$tap) at=$when
    if level < 0
      let failures = failures + 1
    end
    if level > vmid
      let ones = ones + 1
    end
    if first < 0
      let first = level
    end
  end

  * Decode as the logic does
  if first < vmid
    let pos = 8 - ones
  else
    if ones = 8
      let pos = 0
    else
      let pos = 8 + ones
    end
  end
  echo "read at $when: laps = $&laps, taps with ones = $&ones, pos = $&pos"
  if pass = 0
    let laps_first = laps
    let pos_first = pos
  end
  let pass = pass + 1
end

* Check that the count held
let held = 1
if laps <> laps_first or pos <> pos_first
  let held = 0
  let failures = failures + 1
end

* Check that the counter saw every lap that ended before the stop and no other
let t_last = -1
let t_next = -1
let next_lap = laps_first + 1
meas tran t_last when v(xtdc.r8)=$&vmid rise=$&laps_first
meas tran t_next when v(xtdc.r8)=$&vmid rise=$&next_lap
if t_last < 0 or t_next < 0 or t_last > t_stop or t_next < t_stop
  echo "lap count disagrees with the ring's rising edges"
  let failures = failures + 1
end

* Average the ring period over the counted laps
let t_first = -1
meas tran t_first when v(xtdc.r8)=$&vmid rise=1
let ring_ps = (t_last - t_first)/(laps_first - 1)*1e12

* Compare with the count that the ring period predicts
let n_cells = laps_first*(16 + gate_cells) + pos_first
let n_expected = 20000/ring_ps*(16 + gate_cells)
let laps_expected = 20000/ring_ps
let n_error = n_cells - n_expected
* Allow the tap quantisation, the gate delays left out of pos, and the capture's closing delay
let n_allowed = gate_cells + 2
if abs(n_error) > n_allowed
  echo "count is off the ring period by more than G + 2 cells"
  let failures = failures + 1
end

echo "run_ns = $&run_ns"
echo "t_gate_ps = $&t_gate_ps"
echo "t_coarse_ps = $&t_coarse_ps"
echo "ring_period_ps = $&ring_ps"
echo "gate_cells = $&gate_cells"
echo "laps = $&laps_first"
echo "pos = $&pos_first"
echo "n_cells = $&n_cells"
echo "n_expected = $&n_expected"
echo "laps_expected = $&laps_expected"
echo "n_error = $&n_error"
echo "tdc_held = $&held"
echo "tdc_failures = $&failures"
.endc
.end
