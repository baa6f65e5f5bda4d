* detector offset bench
.include $ROOT/benches/lib/driver.sp
.include $ROOT/circuits/detector.sp

* Stand-in for the reference period and the line end's extra delay, which the search moves
* The twin's reference is an exact copy of the ring gate's, delayed by the stand-in. The ring's
* line end rises the stand-in plus the shift after run, so M exact periods against one reference
* period become the stand-in against itself, and one short run holds both starts. The line end is
* low for about half a 400 MHz period before its edge, and x0 falls just after it, as in the ring.
* With 450 ps of low time and x0 falling 170 ps before the edge the offset read 6 ps and 4 ps
* higher at tt.
.param standin = 1.5n

* Start of the search
* The first run's shift is the mean flip of the 30-sample runs at each corner (tt at 1.2 V, slow
* at 1.14 V, fast at 1.26 V) with the divider output stage at half its width. The flop's expected
* aperture is the slow run's mean with the present stage, and at tt and fast the earlier means
* scaled by the same ratio. They only save runs, since the search brackets the flip itself.
.param shift = {vdd > 1.23 ? -84p : (vdd < 1.17 ? -188p : -116p)}
.param aperture_guess = {vdd > 1.23 ? 28 : (vdd < 1.17 ? 56 : 40)}
Vshift_probe shift_probe 0 {shift*1e12}
Vaperture_probe aperture_probe 0 {aperture_guess}

* Supplies, the output buffer on its own pair
* vddo hangs on vdd through a wire. As an ideal source that carried only the copied input stage's
* leakage, its branch current failed to converge at slow and stopped a run on "Timestep too small".
Vdd vdd 0 {vdd}
Rddo vdd vddo 1 $ the output buffer's supply wire

* Bias for the clk buffers and the last coarse cell
Xbias vdd 0 0 vbn vbp bias_beta
Cwire_vbn vbn 0 20f $ 100 um across the ring and the TDC
Cwire_vbp vbp 0 20f $ 100 um across the ring and the TDC

* Gate load of one small inverter
.subckt gate_load node vdd vss
XMP out node vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN out node vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends gate_load

* Reference rising at 0.2 ns, and its exact copy for the twin
Vref refsrc 0 pwl(0 0 0.2n 0 0.25n {vdd})
Xref_driver refsrc ref vdd 0 bench_driver
Xref_load ref vdd 0 gate_load
ECOPY_REF ref_copy 0 ref 0 1
RREF_SOURCE ref_copy ref_in 50
TREF ref_in 0 ref_out 0 Z0=50 TD={standin}
RREF ref_out 0 50
ETWIN_REF ref_twin 0 ref_out 0 2

* Ring gate, armed and never stopped
XGATE line_end gate ref vdd vdd 0 run vdd 0 dco_gate
CGATE gate 0 1f $ 5 um of Metal1 to the first fine-1 stage
XFINE gate fine_next 0 0 0 0 vbn vbp vdd 0 fine1_stage
XFINE_LOAD fine_next vdd 0 gate_load

* Load run like the divider's run input
XMRH vdd run vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ the hold pull-up on y0
XMRP runb run vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRN runb run 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
CRUN run 0 2f $ 10 um to the divider

* Stand in for the M ring periods
* A copy of run goes through lossless lines, so the line's input falls 250 ps after run rises and
* rises again the stand-in plus the shift after it, with run's own edge. The last coarse cell then
* gives the line end its real edge.
ECOPY copy 0 run 0 1
RHALF_SOURCE copy half_in 50
THALF half_in 0 half_out 0 Z0=50 TD=250p
RHALF half_out 0 50
RFULL_SOURCE copy full_in 50
TFULL full_in 0 full_out 0 Z0=50 TD={standin+shift}
RFULL full_out 0 50
BLINE line_in 0 V = v(vdd) - 2*v(half_out) + 2*v(full_out)
XLAST line_in vdd line_end vbn vbp vdd 0 coarse_cell
CLINE line_end 0 1f $ 5 um to the ring gate and the clk buffer

* Clock buffer loaded like clk
XCLK line_end clk vbn vbp vdd 0 clk_buffer
CCLK clk 0 10f $ 30 um in the ring and 20 um in the analog top
XMKP vdd clk vdd vdd sg13_lv_pmos w=3.6u l=0.13u as=1.224p ad=1.224p ps=7.88u pd=7.88u $ bit 0 first stage 0.6u and bits 1 to 3 1.0u each
XMKN 0 clk 0 0 sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ bits 1 to 3 0.8u each
XMOP out_in clk vddo vddo sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ the output buffer's input stage
XMON out_in clk 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMOLP out_next out_in vddo vddo sg13_lv_pmos w=3.6u l=0.13u as=1.224p ad=1.224p ps=7.88u pd=7.88u
XMOLN out_next out_in 0 0 sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* Divider's output stage
* x0 is high at rest, which holds qb0 high and div low, and falls 350 ps after run, just after
* clk has fallen, so qb0 falls on the counting edge.
RX_SOURCE copy x_in 50
TX x_in 0 x_out 0 Z0=50 TD=350p
RX x_out 0 50
BX xsrcb 0 V = 2*v(x_out)
XMXP x0 xsrcb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ the divider's bit 0 first stage
XMXN x0 xsrcb 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOUTPUT clk x0 y0 qb0 div vdd 0 divider_output
XMYH y0 run vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ off while run is high
XMTP vdd qb0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ the tc gate
XMTN 0 qb0 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRTAP qb0 qb0_tap 0 rppd w=0.5u l=24u $ the window tap's copy
XMTAPP qb0_tapb qb0_tap vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMTAPN qb0_tapb qb0_tap 0 0 sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Load div like the divider's bit 1 input and the wire to the detector
XDIV_LOAD div vdd 0 gate_load
CDIV div 0 3f $ 15 um to the detector

Vtrack track 0 0
XDET ref_twin div track early window_early window_late kick vbn vbp vdd 0 detector
XEARLY_LOAD early vdd 0 gate_load
XWINDOW_EARLY_LOAD window_early vdd 0 gate_load
XWINDOW_LATE_LOAD window_late vdd 0 gate_load
XKICK_LOAD kick vdd 0 gate_load

* Start both latches stopped, the chain at rest and the output stages in known states
.ic v(run)=0 v(xdet.twin_run)=0 v(xdet.twin_qb)={vdd} v(y0)=0 v(qb0)={vdd} v(x0)={vdd}
.ic v(xdet.twin_clk)=0 v(xdet.dly1)=0 v(xdet.dly3)=0
.ic v(xdet.chain0)={vdd} v(xdet.dly2)={vdd} v(xdet.twin_in)={vdd}

.option method=trap

* Search the flip
.include $ROOT/benches/detector_search.sp
.end
