* vertick analog top
.subckt vertick_analog ref tdc_go tdc_clear
+ group0 group1 group2 group3 group4 group5 group6 group7
+ entry0 entry1 entry2 entry3 entry4 entry5 entry6 entry7
+ f1_0 f1_1 f1_2 f1_3 f1_4 f1_5 f1_6 f1_7
+ f2_0 f2_1 f2_2 f2_3 f2_4 f2_5 f2_6 f2_7 f2_8 f2_9 f2_10 f2_11 f2_12 f2_13 f2_14 f2_15
+ f2_16 f2_17 f2_18 f2_19 f2_20 f2_21 f2_22 f2_23 f2_24 f2_25 f2_26 f2_27 f2_28 f2_29 f2_30 f2_31
+ f2_32 f2_33 f2_34 f2_35 f2_36 f2_37 f2_38 f2_39 f2_40 f2_41 f2_42 f2_43 f2_44 f2_45 f2_46 f2_47
+ kick_weight0 kick_weight1 kick_weight2 kick_weight3 kick_weight4
+ go acq track m0 m1 m2 bias_pd
+ early window_early window_late l0 l1 l2 l3 l4 l5 t0 t1 t2 t3 t4 t5 t6 t7 clk_out
+ vdd vss vddo vsso

* Bias
xbias vdd vss bias_pd vbn vbp bias_beta

* Oscillator
xdco ref go acq tc kick kick_weight0 kick_weight1 kick_weight2 kick_weight3 kick_weight4
+ group0 group1 group2 group3 group4 group5 group6 group7
+ entry0 entry1 entry2 entry3 entry4 entry5 entry6 entry7
+ f1_0 f1_1 f1_2 f1_3 f1_4 f1_5 f1_6 f1_7
+ f2_0 f2_1 f2_2 f2_3 f2_4 f2_5 f2_6 f2_7 f2_8 f2_9 f2_10 f2_11 f2_12 f2_13 f2_14 f2_15
+ f2_16 f2_17 f2_18 f2_19 f2_20 f2_21 f2_22 f2_23 f2_24 f2_25 f2_26 f2_27 f2_28 f2_29 f2_30 f2_31
+ f2_32 f2_33 f2_34 f2_35 f2_36 f2_37 f2_38 f2_39 f2_40 f2_41 f2_42 f2_43 f2_44 f2_45 f2_46 f2_47
+ vbn vbp clk run vdd vss dco

* Feedback divider
xdiv clk m0 m1 m2 run div tc vdd vss div_tspc

* Phase detector
xdet ref div track early window_early window_late kick vbn vbp vdd vss detector

* Period converter
xtdc ref tdc_go tdc_clear vbn vbp l0 l1 l2 l3 l4 l5 t0 t1 t2 t3 t4 t5 t6 t7 vdd vss tdc

* Output on its own supply pair
* Its 6 mA edges into 200 fF then stay off the ring, the twin and the sense flop.
xout clk clk_out vddo vsso out_buffer

* Wire loads between blocks
* Each is Metal2 at about 0.2 fF/um over the planned floorplan.
cwire_clk clk vss 4f $ 20 um from the line end to the divider and the output buffer
cwire_div div vss 3f $ 15 um to the detector
cwire_tc tc vss 2f $ 10 um back to the ring gate
cwire_run run vss 2f $ 10 um to the divider
cwire_kick kick vss 4f $ 20 um from the detector to the fine-2 node
cwire_vbn vbn vss 20f $ 100 um across the ring and the TDC
cwire_vbp vbp vss 20f $ 100 um across the ring and the TDC
.ends vertick_analog
