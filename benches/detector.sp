* detector offset bench
.include $ROOT/benches/lib/driver.sp
.include $ROOT/circuits/detector.sp

* Offset, skew and sign
* The ring gate, a chain of coarse cells and the real divider run free from the first reference
* edge, as in tracking, and every later edge clocks the detector once. The skew of cycle k is the
* time from the gate's fall at the start to its fall on the k-th counting edge, less the time
* between the two reference edges, both read from the waves. It is zero for a perfect aligned
* start of exact periods, and the chain's delay is inside both falls, so it drops out. The offset
* is the skew at which the decision flips, positive where div must come late.

* Search settings
* flip_guess is the first cycle's skew, the mean offset of the mismatch runs det30_tt, det10_slow
* and det10_fast, and aperture_guess the sense flop's mean flip in div after its clock in those
* runs. They only save cycles, since the search brackets the flip itself.
.param periods = {vdd < 1.17 ? 5 : 4}
.param thigh = 5n
.param tstart = 0.2n
.param flip_guess = {vdd > 1.23 ? 12 : (vdd < 1.17 ? -4 : 11)}
.param aperture_guess = {vdd > 1.23 ? 27 : (vdd < 1.17 ? 54 : 38)}
Vperiods_probe periods_probe 0 {periods}
Vflip_probe flip_probe 0 {flip_guess}
Vaperture_probe aperture_probe 0 {aperture_guess}
Vstart_probe start_probe 0 {tstart*1e9}
Vhigh_probe high_probe 0 {thigh*1e9}
Vramp_probe ramp_probe 0 50

* Supplies, the output buffer on its own pair
* vddo hangs on vdd through a wire, because an ideal source that carried only the copied input
* stage's leakage stopped a run at slow on "Timestep too small".
Vdd vdd 0 {vdd}
Rddo vdd vddo 1 $ the output buffer's supply wire

* Bias for the chain, the clk buffers and the twin
Xbias vdd 0 0 vbn vbp bias_beta
Cwire_vbn vbn 0 20f $ 100 um across the ring and the TDC
Cwire_vbp vbp 0 20f $ 100 um across the ring and the TDC

* Gate load of one small inverter
.subckt gate_load node vdd vss
XMP out node vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN out node vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends gate_load

* Reference through one driver to the ring gate and the detector
* The first edge starts the ring. The search places each later edge by altering this source during
* the run, and the edges it has not placed yet wait beyond the end of any run.
Vref refsrc 0 pwl(0 0 {tstart} 0 {tstart+50p} {vdd} {tstart+thigh} {vdd} {tstart+thigh+50p} 0
+ 1.00000u 0 1.00005u {vdd} 1.00500u {vdd} 1.00505u 0 1.01000u 0 1.01005u {vdd} 1.01500u {vdd} 1.01505u 0
+ 1.02000u 0 1.02005u {vdd} 1.02500u {vdd} 1.02505u 0 1.03000u 0 1.03005u {vdd} 1.03500u {vdd} 1.03505u 0
+ 1.04000u 0 1.04005u {vdd} 1.04500u {vdd} 1.04505u 0 1.05000u 0 1.05005u {vdd} 1.05500u {vdd} 1.05505u 0
+ 1.06000u 0 1.06005u {vdd} 1.06500u {vdd} 1.06505u 0 1.07000u 0 1.07005u {vdd} 1.07500u {vdd} 1.07505u 0)
Xref_driver refsrc ref vdd 0 bench_driver
Cref ref 0 10f $ 50 um to the ring gate, the twin and the TDC gate

* Ring gate, armed and never stopped
* acq is low as in tracking, so the divider's tc reaches the stop flop and never stops the ring.
XGATE line_end gate ref vdd 0 tc run vdd 0 dco_gate
CGATE gate 0 1f $ 5 um of Metal1 to the first fine-1 stage

* Load the gate with the first fine-1 stage's inputs
* One inverter of the stage's summed input widths stands for its 52 devices, which took about a
* tenth of the CPU. It moved div against the flop clock by 0.2 ps at tt and fast and 0.4 ps at
* slow (note "Detector bench of real parts over its CPU share").
XFINE_P fine_next gate vdd vdd sg13_lv_pmos w=2.74u l=0.13u as=0.93p ad=0.93p ps=6.2u pd=6.2u $ the stage's five input pmos, 0.15u to 1.339u
XFINE_N fine_next gate 0 0 sg13_lv_nmos w=2.74u l=0.13u as=0.93p ad=0.93p ps=6.2u pd=6.2u $ its five input nmos
CFINE fine_next 0 2f $ the stage's output node
CRUN run 0 2f $ 10 um to the divider

* Chain of coarse cells, about 400 MHz at each corner
* The cells stand for the fine stages, the entry and the coarse line, so the line end has the
* ring's low time before each edge. Each cell's inject input rests high, as in every cell but the
* entry, and each output starts high, as the stopped ring leaves it. 18, 10 and 24 cells gave
* periods of 2.47, 2.38 and 2.26 ns at tt, slow and fast.
XC1 gate vdd line1 vbn vbp vdd 0 coarse_cell
CL1 line1 0 0.5f $ 2.5 um to the next cell
.ic v(line1)={vdd}
XC2 line1 vdd line2 vbn vbp vdd 0 coarse_cell
CL2 line2 0 0.5f $ 2.5 um to the next cell
.ic v(line2)={vdd}
XC3 line2 vdd line3 vbn vbp vdd 0 coarse_cell
CL3 line3 0 0.5f $ 2.5 um to the next cell
.ic v(line3)={vdd}
XC4 line3 vdd line4 vbn vbp vdd 0 coarse_cell
CL4 line4 0 0.5f $ 2.5 um to the next cell
.ic v(line4)={vdd}
XC5 line4 vdd line5 vbn vbp vdd 0 coarse_cell
CL5 line5 0 0.5f $ 2.5 um to the next cell
.ic v(line5)={vdd}
XC6 line5 vdd line6 vbn vbp vdd 0 coarse_cell
CL6 line6 0 0.5f $ 2.5 um to the next cell
.ic v(line6)={vdd}
XC7 line6 vdd line7 vbn vbp vdd 0 coarse_cell
CL7 line7 0 0.5f $ 2.5 um to the next cell
.ic v(line7)={vdd}
XC8 line7 vdd line8 vbn vbp vdd 0 coarse_cell
CL8 line8 0 1f $ 5 um around the row end
.ic v(line8)={vdd}
XC9 line8 vdd line9 vbn vbp vdd 0 coarse_cell
CL9 line9 0 0.5f $ 2.5 um to the next cell
.ic v(line9)={vdd}
.if (vdd < 1.17)
XC10 line9 vdd line_end vbn vbp vdd 0 coarse_cell
.else
XC10 line9 vdd line10 vbn vbp vdd 0 coarse_cell
CL10 line10 0 0.5f $ 2.5 um to the next cell
.ic v(line10)={vdd}
XC11 line10 vdd line11 vbn vbp vdd 0 coarse_cell
CL11 line11 0 0.5f $ 2.5 um to the next cell
.ic v(line11)={vdd}
XC12 line11 vdd line12 vbn vbp vdd 0 coarse_cell
CL12 line12 0 0.5f $ 2.5 um to the next cell
.ic v(line12)={vdd}
XC13 line12 vdd line13 vbn vbp vdd 0 coarse_cell
CL13 line13 0 0.5f $ 2.5 um to the next cell
.ic v(line13)={vdd}
XC14 line13 vdd line14 vbn vbp vdd 0 coarse_cell
CL14 line14 0 0.5f $ 2.5 um to the next cell
.ic v(line14)={vdd}
XC15 line14 vdd line15 vbn vbp vdd 0 coarse_cell
CL15 line15 0 0.5f $ 2.5 um to the next cell
.ic v(line15)={vdd}
XC16 line15 vdd line16 vbn vbp vdd 0 coarse_cell
CL16 line16 0 1f $ 5 um around the row end
.ic v(line16)={vdd}
XC17 line16 vdd line17 vbn vbp vdd 0 coarse_cell
CL17 line17 0 0.5f $ 2.5 um to the next cell
.ic v(line17)={vdd}
.if (vdd < 1.23)
XC18 line17 vdd line_end vbn vbp vdd 0 coarse_cell
.else
XC18 line17 vdd line18 vbn vbp vdd 0 coarse_cell
CL18 line18 0 0.5f $ 2.5 um to the next cell
.ic v(line18)={vdd}
XC19 line18 vdd line19 vbn vbp vdd 0 coarse_cell
CL19 line19 0 0.5f $ 2.5 um to the next cell
.ic v(line19)={vdd}
XC20 line19 vdd line20 vbn vbp vdd 0 coarse_cell
CL20 line20 0 0.5f $ 2.5 um to the next cell
.ic v(line20)={vdd}
XC21 line20 vdd line21 vbn vbp vdd 0 coarse_cell
CL21 line21 0 0.5f $ 2.5 um to the next cell
.ic v(line21)={vdd}
XC22 line21 vdd line22 vbn vbp vdd 0 coarse_cell
CL22 line22 0 0.5f $ 2.5 um to the next cell
.ic v(line22)={vdd}
XC23 line22 vdd line23 vbn vbp vdd 0 coarse_cell
CL23 line23 0 0.5f $ 2.5 um to the next cell
.ic v(line23)={vdd}
XC24 line23 vdd line_end vbn vbp vdd 0 coarse_cell
.endif
.endif
CLINE line_end 0 1f $ 5 um to the ring gate and the clk buffer

* Clock buffer, loaded by the divider and the output buffer's input stage
XCLK line_end clk vbn vbp vdd 0 clk_buffer
CCLK clk 0 10f $ 30 um in the ring and 20 um in the analog top
XMOP out_in clk vddo vddo sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ the output buffer's input stage
XMON out_in clk 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMOLP out_next out_in vddo vddo sg13_lv_pmos w=3.6u l=0.13u as=1.224p ad=1.224p ps=7.88u pd=7.88u $ its second stage's gate
XMOLN out_next out_in 0 0 sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* Divider at M = 4, or 5 at slow
* The twin needs about 10 ns at slow to stop and clear its stop flop before the next edge, so
* four periods of 2.4 ns left it without a clock on the second edge.
Vm0 m0 0 {periods == 4 ? vdd : 0}
Vm1 m1 0 {periods == 4 ? vdd : 0}
Vm2 m2 0 {periods == 5 ? vdd : 0}
XDIV clk m0 m1 m2 run div tc vdd 0 div_tspc
CDIV div 0 3f $ 15 um to the detector
CTC tc 0 2f $ 10 um back to the ring gate

* Detector and the loads of its outputs
Vtrack track 0 0
XDET ref div track early window_early window_late kick vbn vbp vdd 0 detector
XEARLY_LOAD early vdd 0 gate_load
CEARLY early 0 10f $ 50 um to the logic
XWINDOW_EARLY_LOAD window_early vdd 0 gate_load
XWINDOW_LATE_LOAD window_late vdd 0 gate_load
XKICK_LOAD kick vdd 0 gate_load
CKICK kick 0 4f $ 20 um to the fine-2 node

* Start the ring stopped, the divider in its wrap state and the twin at rest
* The divider's bits 2 and 3 hold their first stage dynamically while clk is high, so the
* operating point sets them as the last count left them. Without the chain's and the divider's
* states the operating point needed source stepping and took 6.3 s of CPU, and 1.6 s with them.
.ic v(run)=0 v(gate)={vdd} v(line_end)={vdd} v(clk)={vdd} v(div)={vdd}
.ic v(xdiv.x0)=0 v(xdiv.y0)={vdd} v(xdiv.qb0)=0 v(xdiv.x1)=0 v(xdiv.x2)={vdd} v(xdiv.x3)={vdd}
.ic v(xdiv.y1)=0 v(xdiv.y2)=0 v(xdiv.y3)=0 v(xdiv.qb1)={vdd} v(xdiv.qb2)={vdd} v(xdiv.qb3)={vdd}
.ic v(xdiv.q1)=0 v(xdiv.q2)=0 v(xdiv.q3)=0 v(xdiv.feed)={vdd} v(tc)=0
.ic v(xdet.twin_run)=0 v(xdet.twin_qb)={vdd}
.ic v(xdet.twin_clk)=0 v(xdet.dly1)=0 v(xdet.dly3)=0
.ic v(xdet.chain0)={vdd} v(xdet.dly2)={vdd} v(xdet.twin_in)={vdd}

* Solve with KLU, and skip the plain Newton start of the operating point
* The plain start never converged and cost about 100 iterations before gmin stepping.
.option method=trap klu noopiter

* Search the flip
.include $ROOT/benches/detector_search.sp
.end
