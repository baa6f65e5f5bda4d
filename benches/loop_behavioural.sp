behavioural vertick loop at M = 8

* Typical corner
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.param vdd=1.2
.temp 25

.include $ROOT/benches/lib/driver.sp
.include $ROOT/benches/lib/ctrl_cosim.sp
.include $ROOT/benches/behavioural/bias_behavioural.sp
.include $ROOT/benches/behavioural/tdc_behavioural.sp
.include $ROOT/benches/behavioural/dco_behavioural.sp
.include $ROOT/benches/behavioural/div_behavioural.sp
.include $ROOT/benches/behavioural/detector_behavioural.sp

.option method=trap

* Supply, with the logic's own source
* The logic's supply node is past the hundredth on its instance line, where ngspice would brace the
* name vdd as a parameter and leave the node floating.
Vdd vdd 0 {vdd}
Vdd_logic vdd_logic 0 {vdd}

* Reference, reset and enable through bench drivers
* Reset falls after time zero, because d_cosim passes no input edge at time zero and the logic's
* asynchronous reset would never act.
Vref ref_source 0 PULSE(0 {vdd} 10n 50p 50p 9.95n 20n)
Vrst rst_source 0 PWL(0 {vdd} 1n {vdd} 1.05n 0 5n 0 5.05n {vdd})
Ven en_source 0 PWL(0 0 52n 0 52.05n {vdd})
Xref_drive ref_source ref vdd 0 bench_driver
Xrst_drive rst_source rst_n vdd 0 bench_driver
Xen_drive en_source en vdd 0 bench_driver

* Control logic at M = 8
Xctrl
+ ref rst_n en early div_late l0 l1 l2 l3 l4 l5 t0 t1 t2 t3 t4 t5 t6 t7 tdc_go tdc_clear group0
+ group1 group2 group3 group4 group5 group6 group7 entry0 entry1 entry2 entry3 entry4 entry5
+ entry6 entry7 f1_0 f1_1 f1_2 f1_3 f1_4 f1_5 f1_6 f1_7 f2_0 f2_1 f2_2 f2_3 f2_4 f2_5 f2_6 f2_7
+ f2_8 f2_9 f2_10 f2_11 f2_12 f2_13 f2_14 f2_15 f2_16 f2_17 f2_18 f2_19 f2_20 f2_21 f2_22 f2_23
+ f2_24 f2_25 f2_26 f2_27 f2_28 f2_29 f2_30 f2_31 f2_32 f2_33 f2_34 f2_35 f2_36 f2_37 f2_38
+ f2_39 f2_40 f2_41 f2_42 f2_43 f2_44 f2_45 f2_46 f2_47 kick_weight0 kick_weight1 kick_weight2
+ kick_weight3 kick_weight4 go acq track m0 m1 m2 bias_pd vdd_logic 0
+ ctrl_cosim M=8 K=12 G=4

* Analog blocks, each replaceable by its transistor subcircuit
Xbias vdd 0 bias_pd vbn vbp bias_behavioural
Xtdc
+ ref tdc_go tdc_clear vbn vbp l0 l1 l2 l3 l4 l5 t0 t1 t2 t3 t4 t5 t6 t7 vdd 0
+ tdc_behavioural
Xdco
+ ref go acq tc kick kick_weight0 kick_weight1 kick_weight2 kick_weight3 kick_weight4
+ group0 group1 group2 group3 group4 group5 group6 group7 entry0 entry1
+ entry2 entry3 entry4 entry5 entry6 entry7 f1_0 f1_1 f1_2 f1_3 f1_4 f1_5 f1_6 f1_7 f2_0 f2_1
+ f2_2 f2_3 f2_4 f2_5 f2_6 f2_7 f2_8 f2_9 f2_10 f2_11 f2_12 f2_13 f2_14 f2_15 f2_16 f2_17 f2_18
+ f2_19 f2_20 f2_21 f2_22 f2_23 f2_24 f2_25 f2_26 f2_27 f2_28 f2_29 f2_30 f2_31 f2_32 f2_33
+ f2_34 f2_35 f2_36 f2_37 f2_38 f2_39 f2_40 f2_41 f2_42 f2_43 f2_44 f2_45 f2_46 f2_47 vbn vbp
+ clk run vdd 0
+ dco_behavioural
Xdiv clk m0 m1 m2 run div tc vdd 0 div_behavioural
Xdetector ref div track early kick vdd 0 detector_behavioural

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* Run from reset through the search to tracking
tran 100p 1600n
rusage all

* Write the reference and feedback for the phase-error script
wrdata waves.dat v(ref) v(div)
quit
.endc

.end
