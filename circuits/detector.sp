* lead/lag phase detector
.subckt detector ref div track early window_early window_late kick vbn vbp vdd vss

* Twin of the ring start path
* The ring's edge that makes div rise is the line end's rising edge after M periods, and the gate's
* output falls a gate delay after it. At the start the gate's output falls a gate delay after run
* rises, so run's rising edge stands for the line end's, and run drives the twin's clk buffer.
* The ring gate itself serves as the twin, with go and acq high. It starts on every rising ref
* edge and stops on the falling one, when twin_in falls. tc comes from the first long stage of the
* chain, so it is high when twin_in falls and low again before the next rising edge, which clears
* the gate's stop flop.
Xtwin twin_in twin_out ref vdd vdd dly1 twin_run vdd vss dco_gate

* Load twin_run like run, less a trim
* The clk buffer copy's input stands in for the divider's hold pull-up, 0.3u of gate each. The
* divider's run inverter is left out as a trim, because run rises more slowly than the line end
* and the twin would otherwise lag div.
Crun twin_run vss 2.0f $ 10 um to the divider at 0.2 fF/um

* Copy the clk buffer behind a trim
* Without the rppd, div came 7.1, 23.3 and -0.4 ps after sa_clk at tt, slow and fast (twin bench),
* over the twin row's 20 ps at slow. The rppd delays the copy's input by an RC that moves less over
* the corners than a gate load, of which an nmos gate of 1.0 by 0.5 um on twin_run moved sa_clk 43 ps.
XRTRIM twin_run twin_run_rc vss rppd w=0.5u l=1.8u $ about 0.9 kOhm into the buffer's input, 5.4 ps at slow, puts div at most 20 ps after sa_clk at every corner
Xtwin_buffer twin_run_rc twin_clk vbn vbp vdd vss clk_buffer

* Load twin_clk like clk
* Gate loads stand for the divider's other clock inputs, with their channels at the rail they sit
* at on the counting edge. The chain tap's 0.3u and 0.15u are taken off them.
XMKP vdd twin_clk vdd vdd sg13_lv_pmos w=4.3u l=0.13u as=1.462p ad=1.462p ps=9.28u pd=9.28u $ bit 0 first stage 0.6u, bits 1 to 3 and the tc register 1.0u each, less the tap
XMKN vss twin_clk vss vss sg13_lv_nmos w=3.05u l=0.13u as=1.037p ad=1.037p ps=6.78u pd=6.78u $ bits 1 to 3 and the tc register 0.8u each, less the tap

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

* Window samplers
* The early sampler reads div through an rppd on the flop clock, and the late sampler reads div on
* a clock taken from the twin's qb through an rppd, so each samples div about 70 ps from the lock
* point on its own side. Each window is the rppd's delay into the next gates, because a window of
* gate delays would scale with the corners by a factor of two and leave the 50 to 90 ps band.
XREARLY div early_rc vss rppd w=0.5u l=20u $ 10.4 kOhm into the sampler's pair and inverter sets the early window
XMEBP early_rcb early_rc vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as divb
XMEBN early_rcb early_rc vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xearly_sampler sa_clk early_rc early_rcb window_early_q window_early_qb vdd vss sa_flop

XRLATE twin_qb late_rc vss rppd w=0.5u l=24u $ 12.5 kOhm into the inverter sets the late window, and qb0 carries the same tap
XMLOP late_clk late_rc vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ as the output stage's inverter
XMLON late_clk late_rc vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMLBP divb_late div vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMLBN divb_late div vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xlate_sampler late_clk div divb_late window_late_q window_late_qb vdd vss sa_flop

* Load div and sa_clk alike
* div drives the early tap and the late sampler's pair and complement, and sa_clk the early
* sampler's clock, so each carries a dummy of the other's load.
XMDCK vss div vss vss sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ a sampler's tail
XMDCP vdd div vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ its four precharge gates
XRSD sa_clk sa_clk_tap vss rppd w=0.5u l=20u $ the early tap
XMSTN vss sa_clk_tap vss vss sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ and its sampler's input device
XMSTP sa_clk_tapb sa_clk_tap vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMSTM sa_clk_tapb sa_clk_tap vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSDN vss sa_clk vss vss sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ the late sampler's input device
XMSBP sa_clk_dummy sa_clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ and its complement inverter
XMSBN sa_clk_dummy sa_clk vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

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

* Square the slow edge for the retiming clock
XMD4P dly3b dly3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMD4N dly3b dly3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD5P retime_clk dly3b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMD5N retime_clk dly3b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Gate the twin's stop with ref
* twin_in = NAND(dly3, not ref) is held high while ref is high, which arms the stop flop's master,
* and falls on the falling ref edge once the chain has run, which stops the twin. A twin left
* running with its master cleared (twin_in low, run high, a static chain) then stops within the
* cycle, where an ungated twin_in never moved again. The retiming clock stays on the ungated edge,
* because the logic samples early on the falling ref edge.
XMRP refb ref vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRN refb ref vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMGP1 twin_in dly3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMGP2 twin_in refb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMGN1 twin_in dly3 gate_n vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stacked pair at twice the inverter nmos
XMGN2 gate_n refb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Retime the decision and the window
Xretime retime_clk q early vdd vss retime_flop
Xretime_early retime_clk window_early_q window_early vdd vss retime_flop
Xretime_late retime_clk window_late_qb window_late vdd vss retime_flop

* Gate the kick, kick = q and track
Xkick vdd qb track kick vdd vss mux2_tri

.ends detector
