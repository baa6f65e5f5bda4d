* detector twin corner bench
.include $ROOT/benches/lib/driver.sp
.include $ROOT/circuits/dco.sp
.include $ROOT/circuits/detector.sp

* Supplies, the output buffer on its own pair
VDD vdd 0 {vdd}
VSS vss 0 0
VDDO vddo 0 {vdd}
VSSO vsso 0 0

* Coarse code near 400 MHz at each corner
* The corners differ in supply: fast runs at 1.26 V and -40 C, slow at 1.14 V and 125 C, tt at
* 1.2 V and 25 C. Each code comes from a first run of this deck at that corner, and the ring then
* ran at 392, 393 and 401 MHz at tt, slow and fast. The measurement takes the ring's own error out.
.param code = {vdd > 1.23 ? 18 : (vdd < 1.17 ? 3 : 10)}
.param fine1 = 4 fine2 = 24

* Drive the selects
VG0 group0 0 {vdd*(floor(code/8) == 0)}
VG1 group1 0 {vdd*(floor(code/8) == 1)}
VG2 group2 0 {vdd*(floor(code/8) == 2)}
VG3 group3 0 {vdd*(floor(code/8) == 3)}
VG4 group4 0 {vdd*(floor(code/8) == 4)}
VG5 group5 0 {vdd*(floor(code/8) == 5)}
VG6 group6 0 {vdd*(floor(code/8) == 6)}
VG7 group7 0 {vdd*(floor(code/8) == 7)}
VE0 entry0 0 {vdd*(code - 8*floor(code/8) == 0)}
VE1 entry1 0 {vdd*(code - 8*floor(code/8) == 1)}
VE2 entry2 0 {vdd*(code - 8*floor(code/8) == 2)}
VE3 entry3 0 {vdd*(code - 8*floor(code/8) == 3)}
VE4 entry4 0 {vdd*(code - 8*floor(code/8) == 4)}
VE5 entry5 0 {vdd*(code - 8*floor(code/8) == 5)}
VE6 entry6 0 {vdd*(code - 8*floor(code/8) == 6)}
VE7 entry7 0 {vdd*(code - 8*floor(code/8) == 7)}
VF1_0 f1_0 0 {vdd*(fine1 > 0)}
VF1_1 f1_1 0 {vdd*(fine1 > 1)}
VF1_2 f1_2 0 {vdd*(fine1 > 2)}
VF1_3 f1_3 0 {vdd*(fine1 > 3)}
VF1_4 f1_4 0 {vdd*(fine1 > 4)}
VF1_5 f1_5 0 {vdd*(fine1 > 5)}
VF1_6 f1_6 0 {vdd*(fine1 > 6)}
VF1_7 f1_7 0 {vdd*(fine1 > 7)}
VF2_0 f2_0 0 {vdd*(fine2 > 0)}
VF2_1 f2_1 0 {vdd*(fine2 > 1)}
VF2_2 f2_2 0 {vdd*(fine2 > 2)}
VF2_3 f2_3 0 {vdd*(fine2 > 3)}
VF2_4 f2_4 0 {vdd*(fine2 > 4)}
VF2_5 f2_5 0 {vdd*(fine2 > 5)}
VF2_6 f2_6 0 {vdd*(fine2 > 6)}
VF2_7 f2_7 0 {vdd*(fine2 > 7)}
VF2_8 f2_8 0 {vdd*(fine2 > 8)}
VF2_9 f2_9 0 {vdd*(fine2 > 9)}
VF2_10 f2_10 0 {vdd*(fine2 > 10)}
VF2_11 f2_11 0 {vdd*(fine2 > 11)}
VF2_12 f2_12 0 {vdd*(fine2 > 12)}
VF2_13 f2_13 0 {vdd*(fine2 > 13)}
VF2_14 f2_14 0 {vdd*(fine2 > 14)}
VF2_15 f2_15 0 {vdd*(fine2 > 15)}
VF2_16 f2_16 0 {vdd*(fine2 > 16)}
VF2_17 f2_17 0 {vdd*(fine2 > 17)}
VF2_18 f2_18 0 {vdd*(fine2 > 18)}
VF2_19 f2_19 0 {vdd*(fine2 > 19)}
VF2_20 f2_20 0 {vdd*(fine2 > 20)}
VF2_21 f2_21 0 {vdd*(fine2 > 21)}
VF2_22 f2_22 0 {vdd*(fine2 > 22)}
VF2_23 f2_23 0 {vdd*(fine2 > 23)}
VF2_24 f2_24 0 {vdd*(fine2 > 24)}
VF2_25 f2_25 0 {vdd*(fine2 > 25)}
VF2_26 f2_26 0 {vdd*(fine2 > 26)}
VF2_27 f2_27 0 {vdd*(fine2 > 27)}
VF2_28 f2_28 0 {vdd*(fine2 > 28)}
VF2_29 f2_29 0 {vdd*(fine2 > 29)}
VF2_30 f2_30 0 {vdd*(fine2 > 30)}
VF2_31 f2_31 0 {vdd*(fine2 > 31)}
VF2_32 f2_32 0 {vdd*(fine2 > 32)}
VF2_33 f2_33 0 {vdd*(fine2 > 33)}
VF2_34 f2_34 0 {vdd*(fine2 > 34)}
VF2_35 f2_35 0 {vdd*(fine2 > 35)}
VF2_36 f2_36 0 {vdd*(fine2 > 36)}
VF2_37 f2_37 0 {vdd*(fine2 > 37)}
VF2_38 f2_38 0 {vdd*(fine2 > 38)}
VF2_39 f2_39 0 {vdd*(fine2 > 39)}
VF2_40 f2_40 0 {vdd*(fine2 > 40)}
VF2_41 f2_41 0 {vdd*(fine2 > 41)}
VF2_42 f2_42 0 {vdd*(fine2 > 42)}
VF2_43 f2_43 0 {vdd*(fine2 > 43)}
VF2_44 f2_44 0 {vdd*(fine2 > 44)}
VF2_45 f2_45 0 {vdd*(fine2 > 45)}
VF2_46 f2_46 0 {vdd*(fine2 > 46)}
VF2_47 f2_47 0 {vdd*(fine2 > 47)}

* Ratio 4 for the first run, then 8
* The divider's m changes at 18 ns, while the ring is stopped, as the logic changes it at a preset.
VM0 m0 0 {vdd}
VM1 m1 0 {vdd}
VM2 m2 0 pwl(0 0 18n 0 18.05n {vdd})

* Reference rising at 2, 22 and 42 ns
* The edge at 2 ns runs the ring once for M = 4, which stops by about 15 ns, and runs the twin. The
* edge at 22 ns starts the judged run, and the edge at 42 ns, one 50 MHz period later, clocks the
* sense flop on which div's first edge is judged. Every aligned start of the search and the
* alignment follows a run of the ring, and a ring started from the operating point ran its first
* period 13.4 ps longer at fast (note "Twin bench started from the operating point").
VREF refsrc 0 pwl(0 0 2n 0 2.05n {vdd} 12n {vdd} 12.05n 0 22n 0 22.05n {vdd} 32n {vdd} 32.05n 0
+ 42n 0 42.05n {vdd})
XREF refsrc ref vdd vss bench_driver

* Arm two starts, stop on the count, no kick
* The bench's post script takes the start at 22 ns (its --start in signoff/vertick.toml).
VGO gosrc 0 pwl(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0 20n 0 20.05n {vdd} 30n {vdd} 30.05n 0)
XGO gosrc go vdd vss bench_driver
VACQ acqsrc 0 {vdd}
XACQ acqsrc acq vdd vss bench_driver
VTRACK tracksrc 0 0
XTRACK tracksrc track vdd vss bench_driver

* Blocks as in the analog top
XBIAS vdd vss vss vbn vbp bias_beta
XDCO ref go acq tc kick vss vss vss vss vss group0 group1 group2 group3 group4 group5 group6 group7 entry0 entry1 entry2 entry3 entry4 entry5 entry6 entry7 f1_0 f1_1 f1_2 f1_3 f1_4 f1_5 f1_6 f1_7
+ f2_0 f2_1 f2_2 f2_3 f2_4 f2_5 f2_6 f2_7 f2_8 f2_9 f2_10 f2_11 f2_12 f2_13 f2_14 f2_15 f2_16 f2_17 f2_18 f2_19 f2_20 f2_21 f2_22 f2_23
+ f2_24 f2_25 f2_26 f2_27 f2_28 f2_29 f2_30 f2_31 f2_32 f2_33 f2_34 f2_35 f2_36 f2_37 f2_38 f2_39 f2_40 f2_41 f2_42 f2_43 f2_44 f2_45 f2_46 f2_47
+ vbn vbp clk run vdd vss dco
XDIV clk m0 m1 m2 run div tc vdd vss div_tspc
XDET ref div track early window_early window_late kick vbn vbp vdd vss detector
XOUT clk clk_out vddo vsso out_buffer
CLOAD clk_out vsso 200f

* Wire loads between blocks, Metal2 at about 0.2 fF/um as in the analog top
CWIRE_CLK clk vss 4f $ 20 um from the ring to the divider and the output buffer
CWIRE_DIV div vss 3f $ 15 um to the detector
CWIRE_TC tc vss 2f $ 10 um back to the ring gate
CWIRE_RUN run vss 2f $ 10 um to the divider
CWIRE_KICK kick vss 4f $ 20 um from the detector to the fine-2 node
CWIRE_VBN vbn vss 20f $ 100 um across the ring and the TDC
CWIRE_VBP vbp vss 20f $ 100 um across the ring and the TDC
CEARLY early vss 10f $ 50 um to the logic
CWINDOW_EARLY window_early vss 10f $ 50 um to the logic
CWINDOW_LATE window_late vss 10f $ 50 um to the logic

* Start with the ring and the twin stopped, the twin's output stage reset and its chain at rest
* The operating point would otherwise rest on a running ring's metastable midpoint, and the twin's
* qb floats while its clock copy is low.
.ic v(run)=0 v(clk)={vdd} v(xdet.twin_run)=0 v(xdet.twin_run_rc)=0 v(xdet.twin_qb)={vdd}
.ic v(xdet.twin_clk)=0 v(xdet.dly1)=0 v(xdet.dly3)=0
.ic v(xdet.chain0)={vdd} v(xdet.dly2)={vdd} v(xdet.twin_in)={vdd}

.option method=trap
.tran 5p 44.5n

.control
set num_threads=1
run

* Write the waves for benches/twin.py, which judges them
set wr_vecnames
set wr_singlescale
option numdgt=9
wrdata twin.dat v(vdd) v(ref) v(go) v(run) v(clk) v(div) v(tc) v(xdet.sa_clk) v(vbn) v(vbp)
echo "twin_waves_written = 1"
.endc
.end
