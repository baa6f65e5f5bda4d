* detector twin stuck bench
.include $ROOT/benches/lib/driver.sp
.include $ROOT/circuits/detector.sp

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

* Reference at 50 MHz, low at the start and rising at 2 ns and 22 ns
Vref refsrc 0 pulse(0 {vdd} 2n 50p 50p 9.95n 20n)
Xref_driver refsrc ref vdd 0 bench_driver

* Divider output held low
* A low div makes every decision late, so the bench also sees the flop decide once it is clocked.
Vdiv divsrc 0 {vdd}
Xdiv_driver divsrc divb_source vdd 0 bench_driver
XMDP div divb_source vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ the divider's output inverter
XMDN div divb_source 0 0 sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xdiv_load div vdd 0 gate_load
Cdiv_wire div 0 3f $ 15 um of Metal2 at 0.2 fF/um

Vtrack track 0 0
Xdet ref div track early window_early window_late kick vbn vbp vdet 0 detector
Xearly_load early vdd 0 gate_load
Xwindow_early_load window_early vdd 0 gate_load
Xwindow_late_load window_late vdd 0 gate_load
Xkick_load kick vdd 0 gate_load

* Start the twin stuck
* twin_run is high with the clock copy and the chain static behind it, twin_in is low and the stop
* flop's master is cleared (sm high, smb low), so no edge of the ring input can reach the stop.
.ic v(xdet.twin_run)={vdd} v(xdet.twin_run_rc)={vdd} v(xdet.twin_clk)={vdd} v(xdet.chain0)=0 v(xdet.dly1)={vdd}
+ v(xdet.dly2)=0 v(xdet.dly3)={vdd} v(xdet.twin_in)=0 v(xdet.xtwin.sm)={vdd} v(xdet.xtwin.smb)=0
+ v(xdet.xtwin.ss)={vdd} v(xdet.xtwin.stop)=0 v(xdet.twin_qb)={vdd}

.option method=trap
.tran 10p 24n

.control
set num_threads=1
run
let vhigh = v(vdd)[0]
let vmid = 0.5*vhigh

* Check the stuck start before the first edge
* A node at a rail may read a few microvolts below zero, so a failed measure keeps -99
let run0 = -99
let in0 = -99
let sa0 = -99
meas tran run0 find v(xdet.twin_run) at=1.5n
meas tran in0 find v(xdet.twin_in) at=1.5n
meas tran sa0 find v(xdet.sa_clk) at=1.5n
if run0 lt -90 or in0 lt -90 or sa0 lt -90
  echo "stuck_start_failed = 1"
  quit 1
end
if run0 lt 0.8*vhigh or in0 gt 0.2*vhigh or sa0 gt 0.2*vhigh
  echo "stuck_start_failed = 1"
  echo "twin_run, twin_in and sa_clk at 1.5 ns: $&run0 $&in0 $&sa0"
  quit 1
end
echo "twin stuck at the start: twin_run $&run0 V, twin_in $&in0 V, sa_clk $&sa0 V"

* Time the stop and the restart from the first reference edge
let t_ref1 = -1
let t_ref2 = -1
let t_stop = -1
let t_clear = -1
let t_clock = -1
meas tran t_ref1 when v(ref)=$&vmid rise=1
meas tran t_ref2 when v(ref)=$&vmid rise=2
meas tran t_stop when v(xdet.twin_run)=$&vmid fall=1
meas tran t_clear when v(xdet.dly1)=$&vmid fall=1
meas tran t_clock when v(xdet.sa_clk)=$&vmid rise=1
if t_ref1 lt 0 or t_ref2 lt 0 or t_stop lt 0 or t_clear lt 0 or t_clock lt 0
  echo "twin_recover_failed = 1"
  quit 1
end
let twin_stop_ns = (t_stop - t_ref1)*1e9
let twin_recover_ns = (t_clear - t_ref1)*1e9
let twin_clock_ns = (t_clock - t_ref1)*1e9
let clock_after_ps = (t_clock - t_ref2)*1e12

* Expect the flop clock from the second edge, within the path's usual delay
let twin_restart_ok = (t_clock gt t_ref2) and (t_clock lt t_ref2 + 1.5e-9)
echo "twin_stop_ns = $&twin_stop_ns"
echo "twin_recover_ns = $&twin_recover_ns"
echo "twin_clock_ns = $&twin_clock_ns"
echo "sa_clk_after_second_edge_ps = $&clock_after_ps"
echo "twin_restart_ok = $&twin_restart_ok"
.endc
.end
