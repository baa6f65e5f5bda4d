* detector sign bench
.include $ROOT/benches/lib/driver.sp
.include $ROOT/circuits/detector.sp

* Skew of the measured div edge from the flop clock, and the source time that puts skew 0 on it
.param skew = 0
.param first = -3n
.param tzero = 25.5n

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

* Reference at 50 MHz, rising at 5 ns and 25 ns
Vref refsrc 0 pulse(0 {vdd} 5n 50p 50p 9.95n 20n)
Xref_driver refsrc ref vdd 0 bench_driver

* Divider output, first edge set to give the opposite decision
* The source is inverted, because div comes through an inverter sized like the divider's output.
Vdiv divsrc 0 pwl(0 {vdd} {tzero-20n+first} {vdd} {tzero-20n+first+50p} 0
+ {tzero-15n+first} 0 {tzero-15n+first+50p} {vdd}
+ {tzero+skew} {vdd} {tzero+skew+50p} 0 {tzero+skew+5n} 0 {tzero+skew+5.05n} {vdd})
Xdiv_driver divsrc divb_source vdd 0 bench_driver
XMDP div divb_source vdd vdd sg13_lv_pmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u $ the divider's output inverter
XMDN div divb_source 0 0 sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u

* Load div like the divider's bit 1 input and the wire to the detector
Xdiv_load div vdd 0 gate_load
Cdiv_wire div 0 3f $ 15 um of Metal2 at 0.2 fF/um

* Track high through the second decision, low from 9 ns after it
Vtrack tracksrc 0 pwl(0 {vdd} {tzero+9n} {vdd} {tzero+9.05n} 0)
Xtrack_driver tracksrc track vdd 0 bench_driver

Xdet ref div track early window_early window_late kick vbn vbp vdet 0 detector

* Start the twin stopped, its clock copy low and its output stage reset
* With its start latch set, the twin and its delay chain form a ring of seven inversions, and the
* operating point would rest on that ring's metastable midpoint until the stop catches it. The
* output stage's qb floats while the clock copy is low, so the operating point sets it too.
.ic v(xdet.twin_run)=0 v(xdet.twin_qb)={vdd}
.ic v(xdet.twin_clk)=0 v(xdet.dly1)=0 v(xdet.dly3)=0
.ic v(xdet.chain0)={vdd} v(xdet.dly2)={vdd} v(xdet.twin_in)={vdd}

* Load kick like the enables of two fine-2 kick loads and early like a logic input
Xkick_load kick vdd 0 gate_load
Ckick_wire kick 0 4f $ 20 um of Metal2 at 0.2 fF/um
Xearly_load early vdd 0 gate_load
Xwindow_early_load window_early vdd 0 gate_load
Xwindow_late_load window_late vdd 0 gate_load
Cearly_wire early 0 10f $ 50 um to the logic at 0.2 fF/um

.option method=trap
.tran 10p 37.5n

.control
set num_threads=1

* Locate the flop clock with div far from the edge
* Skews count from the flop clock's rising edge, so the flip point is the flop's aperture.
run
let vhigh = v(vdd)[0]
let vmid = 0.5*vhigh
let tzero_old = 25.5e-9
let t_ref2 = -1
let t_copy2 = -1
let t_clk2 = -1
let t_div2 = -1
let t_retime2 = -1
meas tran t_ref2 when v(ref)=$&vmid rise=1 td=20n
meas tran t_copy2 when v(xdet.twin_clk)=$&vmid rise=1 td=20n
meas tran t_clk2 when v(xdet.sa_clk)=$&vmid rise=1 td=20n
meas tran t_retime2 when v(xdet.retime_clk)=$&vmid rise=1 td=20n
meas tran t_div2 when v(div)=$&vmid rise=1 td=20n
if t_ref2 lt 0 or t_copy2 lt 0 or t_clk2 lt 0 or t_div2 lt 0 or t_retime2 lt 0
  echo "zero_point_failed = 1"
  quit 1
end
let div_driver = t_div2 - tzero_old - 25e-12
let zero = t_clk2
let tzero_new = zero - div_driver - 25e-12
let twin_delay_ps = (t_clk2 - t_ref2)*1e12
let clock_copy_delay_ps = (t_copy2 - t_ref2)*1e12
let retime_delay_ns = (t_retime2 - t_clk2)*1e9
echo "twin_delay_ps = $&twin_delay_ps"
echo "clock_copy_delay_ps = $&clock_copy_delay_ps"
echo "retime_delay_ns = $&retime_delay_ns"

* Keep sample times as variables, because every run opens a new plot
let t_early2 = zero + 8e-9
let t_early1 = t_early2 - 20e-9
let t_kick_off = zero + 11e-9
set t_early1 = $&t_early1
set t_early2 = $&t_early2
set t_kick_off = $&t_kick_off
set t_ref2 = $&t_ref2
set vmid = $&vmid
alterparam tzero=$&tzero_new

* Decide at each known skew
* Leads of 100 and 20 ps and lags of 100 and 200 ps, since the flop decides after its clock.
set failed = 0
set sign_ok = 1
set kick_track0 = -1
set kick_track1 = -1
set kick_delay_ps = -1
set supply_ua = -1
foreach skew_ps -100 -20 100 200
  let skew_s = $skew_ps*1e-12
  if $skew_ps lt 0
    alterparam first=3n
  else
    alterparam first=-3n
  end
  alterparam skew=$&skew_s
  reset
  run
  let e1 = -1
  let e2 = -1
  meas tran e1 find v(early) at=$t_early1
  meas tran e2 find v(early) at=$t_early2
  if e1 lt 0 or e2 lt 0
    set failed = 1
  end
  let decision = e2 gt $vmid
  let before = e1 gt $vmid

  * Expect early for a lead only, and the opposite decision one cycle before
  if $skew_ps lt 0
    if decision eq 0 or before eq 1
      set sign_ok = 0
    end
  else
    if decision eq 1 or before eq 0
      set sign_ok = 0
    end
  end
  if $skew_ps eq -100
    set tag = m100ps
  end
  if $skew_ps eq -20
    set tag = m20ps
  end
  if $skew_ps eq 100
    set tag = p100ps
  end
  if $skew_ps eq 200
    set tag = p200ps
  end
  echo "early_at_$tag = $&decision"

  * Read the kick with track high and low on a lead
  if $skew_ps eq -100
    let k1 = -1
    let k0 = -1
    let t_kick = -1
    meas tran k1 find v(kick) at=$t_early2
    meas tran k0 find v(kick) at=$t_kick_off
    meas tran t_kick when v(kick)=$vmid rise=1 td=20n
    if k1 lt 0 or k0 lt 0 or t_kick lt 0
      set failed = 1
    end
    let kick_track1 = k1 gt $vmid
    let kick_track0 = k0 gt $vmid
    let kick_delay_ps = (t_kick - $t_ref2)*1e12
    let i_det = 0
    meas tran i_det avg i(Vdet) from=17n to=37n
    let supply_ua = -i_det*1e6
    set kick_track1 = $&kick_track1
    set kick_track0 = $&kick_track0
    set kick_delay_ps = $&kick_delay_ps
    set supply_ua = $&supply_ua
  end
end

* Bisect the flip point between the lead of 20 ps and the lag of 100 ps
set low = -20
set high = 100
set aperture_ps = nan
if $sign_ok eq 1
  alterparam first=3n
  repeat 6
    let middle = ($low + $high)/2
    let skew_s = middle*1e-12
    set middle = $&middle
    alterparam skew=$&skew_s
    reset
    run
    let e2 = -1
    meas tran e2 find v(early) at=$t_early2
    if e2 lt 0
      set failed = 1
    end
    if e2 gt $vmid
      set low = $middle
    else
      set high = $middle
    end
  end
  let aperture_ps = ($low + $high)/2
  set aperture_ps = $&aperture_ps
end

* Report figures
if $failed gt 0
  echo "detector_measure_failed = 1"
  set sign_ok = 0
end
echo "sign_ok = $sign_ok"
echo "kick_track0 = $kick_track0"
echo "kick_track1 = $kick_track1"
echo "kick_delay_ps = $kick_delay_ps"
echo "supply_ua = $supply_ua"
echo "aperture_ps = $aperture_ps"
.endc
.end
