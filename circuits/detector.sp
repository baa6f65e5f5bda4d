* lead/lag phase detector
.subckt detector ref div track early kick vbn vbp vdd vss

* Twin of the ring start path
* The ring's edge that makes div rise is the line end's rising edge after M periods, and the gate's
* output falls a gate delay after it. At the start the gate's output falls a gate delay after run
* rises, so run's rising edge stands for the line end's, and run drives the twin's clk buffer.
* The ring gate itself serves as the twin, with go and acq high. It starts on every ref edge, and
* the delay chain stops it about 3 ns later through twin_in. tc comes from the first long stage of
* the chain, so it is high when twin_in falls and low again before the next ref edge, which clears
* the gate's stop flop.
Xtwin twin_in twin_out ref vdd vdd dly1 twin_run vdd vss dco_gate

* Load twin_run like run, less a trim
* The clk buffer copy's input stands in for the divider's hold pull-up, 0.3u of gate each. The
* divider's run inverter is copied at 0.35u where it has 0.45u. That trim lets sa_clk lead div by
* a third to a half of the sense flop's aperture and keeps the lead within 20 ps at every corner.
XMLP run_load twin_run vdd vdd sg13_lv_pmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u $ trim, 0.3u in the divider
XMLN run_load twin_run vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Crun twin_run vss 2.0f $ 10 um to the divider at 0.2 fF/um

* Copy the clk buffer
Xtwin_buffer twin_run twin_clk vbn vbp vdd vss clk_buffer

* Load twin_clk like clk
* Gate loads stand for the divider's other clock inputs, with their channels at the rail they sit
* at on the counting edge. The chain tap's 0.3u and 0.15u are taken off them.
XMKP vdd twin_clk vdd vdd sg13_lv_pmos w=3.3u l=0.13u as=1.122p ad=1.122p ps=6.68u pd=6.68u $ bit 0 first stage 0.6u and bits 1 to 3 1.0u each, less the tap
XMKN vss twin_clk vss vss sg13_lv_nmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u $ bits 1 to 3 0.8u each, less the tap

* Copy the output buffer's input stage and its load
XMOP out_in twin_clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMON out_in twin_clk vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMOLP out_next out_in vdd vdd sg13_lv_pmos w=3.6u l=0.13u as=1.224p ad=1.224p ps=7.88u pd=7.88u
XMOLN out_next out_in vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Cclk twin_clk vss 10f $ 30 um in the ring and 20 um in the analog top at 0.2 fF/um, as on clk

* Copy the divider's output stage
* x is low at the start, so y stays high and qb falls on the rising clock as at the counting edge.
* dly1 rises about 1 ns later and resets qb, and the off pull-up stands for the divider's hold.
Xtwin_output twin_clk dly1 twin_y twin_qb sa_clk vdd vss divider_output
XMYH twin_y vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ off, like the hold pull-up on y0
XMQP vdd twin_qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ the divider's tc gate on qb0
XMQN vss twin_qb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Csa sa_clk vss 1f $ 5 um to the sense flop

* Complement div
XMDP divb div vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMDN divb div vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Sample div
Xsense sa_clk div divb q qb vdd vss sa_flop

* Tap the clock copy with a small gate
XMCP chain0 twin_clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMCN chain0 twin_clk vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Delay the clock about 3 ns
* Long channels give about 1 ns a stage at tt with few devices.
XMD1P dly1 chain0 vdd vdd sg13_lv_pmos w=0.3u l=1.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD1N dly1 chain0 vss vss sg13_lv_nmos w=0.15u l=2.6u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMD2P dly2 dly1 vdd vdd sg13_lv_pmos w=0.3u l=1.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD2N dly2 dly1 vss vss sg13_lv_nmos w=0.15u l=2.6u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMD3P dly3 dly2 vdd vdd sg13_lv_pmos w=0.3u l=1.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD3N dly3 dly2 vss vss sg13_lv_nmos w=0.15u l=2.6u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Square the slow edge
XMD4P twin_in dly3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMD4N twin_in dly3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD5P retime_clk twin_in vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMD5N retime_clk twin_in vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Retime the decision
Xretime retime_clk q early vdd vss retime_flop

* Gate the kick, kick = q and track
Xkick vdd qb track kick vdd vss mux2_tri

.ends detector
