* detector phase window bench
.include $ROOT/benches/lib/driver.sp
.include $ROOT/circuits/detector.sp

* Skew of div's edge from the flop clock, and the source time that puts skew 0 on it
.param skew = 0
.param tzero = 1.6n

* Supplies, detector on its own
Vdd vdd 0 {vdd}
Vdet vdet 0 {vdd}

* Bias for the twin's clk buffer
Xbias vdd 0 0 vbn vbp bias_beta
Cwire_vbn vbn 0 20f $ 100 um across the ring and the TDC
Cwire_vbp vbp 0 20f $ 100 um across the ring and the TDC

* Gate load of one small inverter
.subckt gate_load node vdd vss
XMP out node vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN out node vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends gate_load

* Reference rising once at 1 ns
Vref refsrc 0 pwl(0 0 1n 0 1.05n {vdd})
Xref_driver refsrc ref vdd 0 bench_driver

* Divider output rising once, through an inverter sized like the divider's output
Vdiv divsrc 0 pwl(0 {vdd} {tzero+skew} {vdd} {tzero+skew+50p} 0)
Xdiv_driver divsrc divb_source vdd 0 bench_driver
XMDP div divb_source vdd vdd sg13_lv_pmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u $ the divider's output inverter
XMDN div divb_source 0 0 sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
Xdiv_load div vdd 0 gate_load
Cdiv_wire div 0 3f $ 15 um of Metal2 at 0.2 fF/um

Vtrack track 0 0
Xdet ref div track early window_early window_late kick vbn vbp vdet 0 detector
Xearly_load early vdd 0 gate_load
Xwindow_early_load window_early vdd 0 gate_load
Xwindow_late_load window_late vdd 0 gate_load
Cearly_wire early 0 10f $ 50 um to the logic at 0.2 fF/um
Cwindow_early_wire window_early 0 10f $ 50 um to the logic
Cwindow_late_wire window_late 0 10f $ 50 um to the logic
Xkick_load kick vdd 0 gate_load

* Start the twin stopped with its output stage reset and its chain at rest
* At slow the operating point left the chain near mid-rail without these.
.ic v(xdet.twin_run)=0 v(xdet.twin_run_rc)=0 v(xdet.twin_qb)={vdd} v(xdet.twin_clk)=0 v(xdet.dly1)=0 v(xdet.dly3)=0
.ic v(xdet.chain0)={vdd} v(xdet.dly2)={vdd} v(xdet.twin_in)={vdd}

.option method=trap
.tran 5p 9n

.control
set num_threads=1

* Locate the flop clock with div far late
* The first run goes to 9 ns, so the retimed outputs can be read after it.
alterparam skew=3n
reset
run
let vhigh = v(vdd)[0]
let vmid = 0.5*vhigh
let t_ref = -99
let t_clk = -99
let t_late_clk = -99
let t_div = -99
meas tran t_ref when v(ref)=$&vmid rise=1
meas tran t_clk when v(xdet.sa_clk)=$&vmid rise=1
meas tran t_late_clk when v(xdet.late_clk)=$&vmid rise=1
meas tran t_div when v(div)=$&vmid rise=1
if t_ref lt -90 or t_clk lt -90 or t_div lt -90 or t_late_clk lt -90
  echo "window_clock_failed = 1"
  quit 1
end
let div_driver = t_div - 1.6e-9 - 3e-9 - 25e-12
let tzero_new = t_clk - div_driver - 25e-12
let twin_delay_ps = (t_clk - t_ref)*1e12
let late_clock_delay_ps = (t_late_clk - t_clk)*1e12
echo "twin_delay_ps = $&twin_delay_ps"
echo "late_clock_delay_ps = $&late_clock_delay_ps"
set t_clk = $&t_clk
set vmid = $&vmid
alterparam tzero=$&tzero_new

* Read the retimed outputs with div far late
* Decisions are read on the flops' q at 1 ns after the flop clock, the retimed ones at 8.5 ns.
set failed = 0
let r1 = -99
let r2 = -99
let r3 = -99
meas tran r1 find v(early) at=8.5n
meas tran r2 find v(window_early) at=8.5n
meas tran r3 find v(window_late) at=8.5n
if r1 lt -90 or r2 lt -90 or r3 lt -90
  set failed = 1
end
let flags_late = (r1 lt $vmid) and (r2 lt $vmid) and (r3 gt $vmid)
set flags_late = $&flags_late
echo "retimed early, window_early, window_late with div 3 ns late: $&r1 $&r2 $&r3"

* Read them again with div far early
alterparam skew=-400p
reset
run
let r1 = -99
let r2 = -99
let r3 = -99
meas tran r1 find v(early) at=8.5n
meas tran r2 find v(window_early) at=8.5n
meas tran r3 find v(window_late) at=8.5n
if r1 lt -90 or r2 lt -90 or r3 lt -90
  set failed = 1
end
let flags_early = (r1 gt $vmid) and (r2 gt $vmid) and (r3 lt $vmid)
set flags_early = $&flags_early
echo "retimed early, window_early, window_late with div 400 ps early: $&r1 $&r2 $&r3"

* Run the bisections only to 1 ns past the flop clock
let t_read = $t_clk + 1e-9
set t_read = $&t_read
let t_stop = $t_clk + 1.1e-9
set t_stop = $&t_stop

* Bisect the sense flop's flip point
* q is 1 for a lead, so the flip lies between a lead of 40 ps and a lag of 120 ps.
set low = -40
set high = 120
repeat 8
  let middle = ($low + $high)/2
  let skew_s = middle*1e-12
  set middle = $&middle
  alterparam skew=$&skew_s
  reset
  tran 5p $t_stop
  let e = -99
  meas tran e find v(xdet.q) at=$t_read
  if e lt -90
    set failed = 1
  end
  if e gt $vmid
    set low = $middle
  else
    set high = $middle
  end
end
let lock_ps = ($low + $high)/2
if lock_ps lt -39 or lock_ps gt 119
  set failed = 1
end
set lock_ps = $&lock_ps
echo "lock_point_ps = $lock_ps"

* Bisect the early sampler's flip point, up to 160 ps before the lock point
let low_v = $lock_ps - 160
set low = $&low_v
set high = $lock_ps
repeat 8
  let middle = ($low + $high)/2
  let skew_s = middle*1e-12
  set middle = $&middle
  alterparam skew=$&skew_s
  reset
  tran 5p $t_stop
  let e = -99
  meas tran e find v(xdet.window_early_q) at=$t_read
  if e lt -90
    set failed = 1
  end
  if e gt $vmid
    set low = $middle
  else
    set high = $middle
  end
end
let early_flip = ($low + $high)/2
let window_early_ps = $lock_ps - early_flip
set window_early_ps = $&window_early_ps

* Bisect the late sampler's flip point, up to 160 ps after the lock point
* window_late_q is 1 while div has risen at the late clock, so a lead sets it.
let high_v = $lock_ps + 160
set low = $lock_ps
set high = $&high_v
repeat 8
  let middle = ($low + $high)/2
  let skew_s = middle*1e-12
  set middle = $&middle
  alterparam skew=$&skew_s
  reset
  tran 5p $t_stop
  let e = -99
  meas tran e find v(xdet.window_late_q) at=$t_read
  if e lt -90
    set failed = 1
  end
  if e gt $vmid
    set low = $middle
  else
    set high = $middle
  end
end
let late_flip = ($low + $high)/2
let window_late_ps = late_flip - $lock_ps
set window_late_ps = $&window_late_ps

* Report figures
* An edge that reached a bracket's end means the sampler flips outside it, which fails.
let window_flags_ok = $flags_late and $flags_early
if $failed gt 0
  echo "window_measure_failed = 1"
  let window_flags_ok = 0
end
echo "window_flags_ok = $&window_flags_ok"
echo "window_early_ps = $window_early_ps"
echo "window_late_ps = $window_late_ps"
.endc
.end
