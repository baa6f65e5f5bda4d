* behavioural DCO
.subckt dco_behavioural
+ ref go acq tc kick kick_weight0 kick_weight1 kick_weight2 kick_weight3 kick_weight4 group0
+ group1 group2 group3 group4 group5 group6 group7 entry0 entry1
+ entry2 entry3 entry4 entry5 entry6 entry7 f1_0 f1_1 f1_2 f1_3 f1_4 f1_5 f1_6 f1_7 f2_0 f2_1
+ f2_2 f2_3 f2_4 f2_5 f2_6 f2_7 f2_8 f2_9 f2_10 f2_11 f2_12 f2_13 f2_14 f2_15 f2_16 f2_17 f2_18
+ f2_19 f2_20 f2_21 f2_22 f2_23 f2_24 f2_25 f2_26 f2_27 f2_28 f2_29 f2_30 f2_31 f2_32 f2_33
+ f2_34 f2_35 f2_36 f2_37 f2_38 f2_39 f2_40 f2_41 f2_42 f2_43 f2_44 f2_45 f2_46 f2_47 vbn vbp
+ clk run vdd vss
+ FIXED=600p COARSE=50p FINE1=8p FINE2=0.3p KICK=0.075p START=1p

* Bridge and gate models
* XSPICE defaults to 1 ns edges and delays, so every model here sets its own picosecond delays.
.model logic_adc adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
.model logic_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=20p t_fall=20p
.model gate_and d_and rise_delay=1p fall_delay=1p
.model gate_or d_or rise_delay=1p fall_delay=1p
.model gate_nand d_nand rise_delay=1p fall_delay=1p
.model gate_inv d_inverter rise_delay=1p fall_delay=1p
.model gate_buf d_buffer rise_delay=1p fall_delay=1p
* The start pulse is 100 ps wide. A 20 ps pulse through the start delay was lost at one pair of
* start and ring delays, and the ring never started (note "Behavioural ring that never started").
.model gate_late d_inverter rise_delay=100p fall_delay=100p
.model gate_late_buf d_buffer rise_delay=20p fall_delay=20p
.model flop d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0

* Select a delayed or a direct path; the inputs are select, delayed, direct
.model path_select d_lut rise_delay=1p fall_delay=1p table_values="00011011"

* Stage delays
* Every stage adds its select delay, and each fine-2 and kick stage 1 ps more, so the fixed delay
* is cut by all of them.
.model fixed_delay d_buffer rise_delay={FIXED - 33p} fall_delay={FIXED - 33p}
.model coarse_delay0 d_buffer rise_delay={1 * COARSE} fall_delay={1 * COARSE}
.model coarse_delay1 d_buffer rise_delay={2 * COARSE} fall_delay={2 * COARSE}
.model coarse_delay2 d_buffer rise_delay={4 * COARSE} fall_delay={4 * COARSE}
.model coarse_delay3 d_buffer rise_delay={8 * COARSE} fall_delay={8 * COARSE}
.model coarse_delay4 d_buffer rise_delay={16 * COARSE} fall_delay={16 * COARSE}
.model coarse_delay5 d_buffer rise_delay={32 * COARSE} fall_delay={32 * COARSE}
.model fine1_delay0 d_buffer rise_delay={1 * FINE1} fall_delay={1 * FINE1}
.model fine1_delay1 d_buffer rise_delay={2 * FINE1} fall_delay={2 * FINE1}
.model fine1_delay2 d_buffer rise_delay={4 * FINE1} fall_delay={4 * FINE1}
.model fine1_delay3 d_buffer rise_delay={8 * FINE1} fall_delay={8 * FINE1}
* A fine-2 step is below the 1 ps least delay of a gate, so each fine-2 stage selects between two delayed paths.
.model fine2_delay0 d_buffer rise_delay={1p + 1 * FINE2} fall_delay={1p + 1 * FINE2}
.model fine2_delay1 d_buffer rise_delay={1p + 2 * FINE2} fall_delay={1p + 2 * FINE2}
.model fine2_delay2 d_buffer rise_delay={1p + 4 * FINE2} fall_delay={1p + 4 * FINE2}
.model fine2_delay3 d_buffer rise_delay={1p + 8 * FINE2} fall_delay={1p + 8 * FINE2}
.model fine2_delay4 d_buffer rise_delay={1p + 16 * FINE2} fall_delay={1p + 16 * FINE2}
.model fine2_delay5 d_buffer rise_delay={1p + 32 * FINE2} fall_delay={1p + 32 * FINE2}
* KICK is one unit of the kick bank, which adds to the half period while kick and its weight bit are high.
.model kick_delay0 d_buffer rise_delay={1p + 1 * KICK} fall_delay={1p + 1 * KICK}
.model kick_delay1 d_buffer rise_delay={1p + 2 * KICK} fall_delay={1p + 2 * KICK}
.model kick_delay2 d_buffer rise_delay={1p + 4 * KICK} fall_delay={1p + 4 * KICK}
.model kick_delay3 d_buffer rise_delay={1p + 8 * KICK} fall_delay={1p + 8 * KICK}
.model kick_delay4 d_buffer rise_delay={1p + 16 * KICK} fall_delay={1p + 16 * KICK}

* Sample the inputs
Ainputs
+ [ ref go acq tc kick kick_weight0 kick_weight1 kick_weight2 kick_weight3 kick_weight4 group0
+ group1 group2 group3 group4 group5 group6 group7 entry0 entry1
+ entry2 entry3 entry4 entry5 entry6 entry7 f1_0 f1_1 f1_2 f1_3 f1_4 f1_5 f1_6 f1_7 f2_0 f2_1
+ f2_2 f2_3 f2_4 f2_5 f2_6 f2_7 f2_8 f2_9 f2_10 f2_11 f2_12 f2_13 f2_14 f2_15 f2_16 f2_17 f2_18
+ f2_19 f2_20 f2_21 f2_22 f2_23 f2_24 f2_25 f2_26 f2_27 f2_28 f2_29 f2_30 f2_31 f2_32 f2_33
+ f2_34 f2_35 f2_36 f2_37 f2_38 f2_39 f2_40 f2_41 f2_42 f2_43 f2_44 f2_45 f2_46 f2_47 ]
+ [ d_ref d_go d_acq d_tc d_kick d_kick_weight0 d_kick_weight1 d_kick_weight2 d_kick_weight3
+ d_kick_weight4 d_group0 d_group1 d_group2 d_group3 d_group4 d_group5 d_group6
+ d_group7 d_entry0 d_entry1 d_entry2 d_entry3 d_entry4 d_entry5 d_entry6 d_entry7 d_f1_0
+ d_f1_1 d_f1_2 d_f1_3 d_f1_4 d_f1_5 d_f1_6 d_f1_7 d_f2_0 d_f2_1 d_f2_2 d_f2_3 d_f2_4 d_f2_5
+ d_f2_6 d_f2_7 d_f2_8 d_f2_9 d_f2_10 d_f2_11 d_f2_12 d_f2_13 d_f2_14 d_f2_15 d_f2_16 d_f2_17
+ d_f2_18 d_f2_19 d_f2_20 d_f2_21 d_f2_22 d_f2_23 d_f2_24 d_f2_25 d_f2_26 d_f2_27 d_f2_28
+ d_f2_29 d_f2_30 d_f2_31 d_f2_32 d_f2_33 d_f2_34 d_f2_35 d_f2_36 d_f2_37 d_f2_38 d_f2_39
+ d_f2_40 d_f2_41 d_f2_42 d_f2_43 d_f2_44 d_f2_45 d_f2_46 d_f2_47 ]
+ logic_adc

* Start on a rising reference edge while go is high
* START stands for the latch and gate delay of the transistor ring's start path. It delays the
* start pulse, not the reference, so go is still sampled at the reference edge itself.
.model start_delay d_buffer rise_delay={START} fall_delay={START}
Aref_late d_ref ref_late_n gate_late
Astart [d_ref ref_late_n d_go] start_now gate_and
Astart_delay start_now start start_delay

* Stop on a falling ring edge while acq and tc are high
Aclk_n clk_d clk_n gate_inv
Aclk_late clk_d clk_late gate_late_buf
Astop [clk_n clk_late d_acq d_tc] stop gate_and

* Hold the run latch between the two
Alatch zero zero start stop latch latch_n flop
Azero zero low
.model low d_pulldown

* Decode the one-hot group and entry into the binary coarse code
Acoarse_bit0 [d_entry1 d_entry3 d_entry5 d_entry7] coarse_bit0 gate_or
Acoarse_bit1 [d_entry2 d_entry3 d_entry6 d_entry7] coarse_bit1 gate_or
Acoarse_bit2 [d_entry4 d_entry5 d_entry6 d_entry7] coarse_bit2 gate_or
Acoarse_bit3 [d_group1 d_group3 d_group5 d_group7] coarse_bit3 gate_or
Acoarse_bit4 [d_group2 d_group3 d_group6 d_group7] coarse_bit4 gate_or
Acoarse_bit5 [d_group4 d_group5 d_group6 d_group7] coarse_bit5 gate_or

* Count the thermometer codes in binary
Afine1_bit0_0 [d_f1_0 ~d_f1_1] fine1_bit0_0 gate_and
Afine1_bit0_1 [d_f1_2 ~d_f1_3] fine1_bit0_1 gate_and
Afine1_bit0_2 [d_f1_4 ~d_f1_5] fine1_bit0_2 gate_and
Afine1_bit0_3 [d_f1_6 ~d_f1_7] fine1_bit0_3 gate_and
Afine1_bit0
+ [ fine1_bit0_0 fine1_bit0_1 fine1_bit0_2 fine1_bit0_3 ] fine1_bit0 gate_or
Afine1_bit1_0 [d_f1_1 ~d_f1_3] fine1_bit1_0 gate_and
Afine1_bit1_1 [d_f1_5 ~d_f1_7] fine1_bit1_1 gate_and
Afine1_bit1
+ [ fine1_bit1_0 fine1_bit1_1 ] fine1_bit1 gate_or
Afine1_bit2_0 [d_f1_3 ~d_f1_7] fine1_bit2_0 gate_and
Afine1_bit2 fine1_bit2_0 fine1_bit2 gate_buf
Afine1_bit3 d_f1_7 fine1_bit3 gate_buf
Afine2_bit0_0 [d_f2_0 ~d_f2_1] fine2_bit0_0 gate_and
Afine2_bit0_1 [d_f2_2 ~d_f2_3] fine2_bit0_1 gate_and
Afine2_bit0_2 [d_f2_4 ~d_f2_5] fine2_bit0_2 gate_and
Afine2_bit0_3 [d_f2_6 ~d_f2_7] fine2_bit0_3 gate_and
Afine2_bit0_4 [d_f2_8 ~d_f2_9] fine2_bit0_4 gate_and
Afine2_bit0_5 [d_f2_10 ~d_f2_11] fine2_bit0_5 gate_and
Afine2_bit0_6 [d_f2_12 ~d_f2_13] fine2_bit0_6 gate_and
Afine2_bit0_7 [d_f2_14 ~d_f2_15] fine2_bit0_7 gate_and
Afine2_bit0_8 [d_f2_16 ~d_f2_17] fine2_bit0_8 gate_and
Afine2_bit0_9 [d_f2_18 ~d_f2_19] fine2_bit0_9 gate_and
Afine2_bit0_10 [d_f2_20 ~d_f2_21] fine2_bit0_10 gate_and
Afine2_bit0_11 [d_f2_22 ~d_f2_23] fine2_bit0_11 gate_and
Afine2_bit0_12 [d_f2_24 ~d_f2_25] fine2_bit0_12 gate_and
Afine2_bit0_13 [d_f2_26 ~d_f2_27] fine2_bit0_13 gate_and
Afine2_bit0_14 [d_f2_28 ~d_f2_29] fine2_bit0_14 gate_and
Afine2_bit0_15 [d_f2_30 ~d_f2_31] fine2_bit0_15 gate_and
Afine2_bit0_16 [d_f2_32 ~d_f2_33] fine2_bit0_16 gate_and
Afine2_bit0_17 [d_f2_34 ~d_f2_35] fine2_bit0_17 gate_and
Afine2_bit0_18 [d_f2_36 ~d_f2_37] fine2_bit0_18 gate_and
Afine2_bit0_19 [d_f2_38 ~d_f2_39] fine2_bit0_19 gate_and
Afine2_bit0_20 [d_f2_40 ~d_f2_41] fine2_bit0_20 gate_and
Afine2_bit0_21 [d_f2_42 ~d_f2_43] fine2_bit0_21 gate_and
Afine2_bit0_22 [d_f2_44 ~d_f2_45] fine2_bit0_22 gate_and
Afine2_bit0_23 [d_f2_46 ~d_f2_47] fine2_bit0_23 gate_and
Afine2_bit0
+ [ fine2_bit0_0 fine2_bit0_1 fine2_bit0_2 fine2_bit0_3 fine2_bit0_4 fine2_bit0_5 fine2_bit0_6
+ fine2_bit0_7 fine2_bit0_8 fine2_bit0_9 fine2_bit0_10 fine2_bit0_11 fine2_bit0_12
+ fine2_bit0_13 fine2_bit0_14 fine2_bit0_15 fine2_bit0_16 fine2_bit0_17 fine2_bit0_18
+ fine2_bit0_19 fine2_bit0_20 fine2_bit0_21 fine2_bit0_22 fine2_bit0_23 ] fine2_bit0 gate_or
Afine2_bit1_0 [d_f2_1 ~d_f2_3] fine2_bit1_0 gate_and
Afine2_bit1_1 [d_f2_5 ~d_f2_7] fine2_bit1_1 gate_and
Afine2_bit1_2 [d_f2_9 ~d_f2_11] fine2_bit1_2 gate_and
Afine2_bit1_3 [d_f2_13 ~d_f2_15] fine2_bit1_3 gate_and
Afine2_bit1_4 [d_f2_17 ~d_f2_19] fine2_bit1_4 gate_and
Afine2_bit1_5 [d_f2_21 ~d_f2_23] fine2_bit1_5 gate_and
Afine2_bit1_6 [d_f2_25 ~d_f2_27] fine2_bit1_6 gate_and
Afine2_bit1_7 [d_f2_29 ~d_f2_31] fine2_bit1_7 gate_and
Afine2_bit1_8 [d_f2_33 ~d_f2_35] fine2_bit1_8 gate_and
Afine2_bit1_9 [d_f2_37 ~d_f2_39] fine2_bit1_9 gate_and
Afine2_bit1_10 [d_f2_41 ~d_f2_43] fine2_bit1_10 gate_and
Afine2_bit1_11 [d_f2_45 ~d_f2_47] fine2_bit1_11 gate_and
Afine2_bit1
+ [ fine2_bit1_0 fine2_bit1_1 fine2_bit1_2 fine2_bit1_3 fine2_bit1_4 fine2_bit1_5 fine2_bit1_6
+ fine2_bit1_7 fine2_bit1_8 fine2_bit1_9 fine2_bit1_10 fine2_bit1_11 ] fine2_bit1 gate_or
Afine2_bit2_0 [d_f2_3 ~d_f2_7] fine2_bit2_0 gate_and
Afine2_bit2_1 [d_f2_11 ~d_f2_15] fine2_bit2_1 gate_and
Afine2_bit2_2 [d_f2_19 ~d_f2_23] fine2_bit2_2 gate_and
Afine2_bit2_3 [d_f2_27 ~d_f2_31] fine2_bit2_3 gate_and
Afine2_bit2_4 [d_f2_35 ~d_f2_39] fine2_bit2_4 gate_and
Afine2_bit2_5 [d_f2_43 ~d_f2_47] fine2_bit2_5 gate_and
Afine2_bit2
+ [ fine2_bit2_0 fine2_bit2_1 fine2_bit2_2 fine2_bit2_3 fine2_bit2_4 fine2_bit2_5 ] fine2_bit2
+ gate_or
Afine2_bit3_0 [d_f2_7 ~d_f2_15] fine2_bit3_0 gate_and
Afine2_bit3_1 [d_f2_23 ~d_f2_31] fine2_bit3_1 gate_and
Afine2_bit3_2 [d_f2_39 ~d_f2_47] fine2_bit3_2 gate_and
Afine2_bit3
+ [ fine2_bit3_0 fine2_bit3_1 fine2_bit3_2 ] fine2_bit3 gate_or
Afine2_bit4_0 [d_f2_15 ~d_f2_31] fine2_bit4_0 gate_and
Afine2_bit4
+ [ fine2_bit4_0 d_f2_47 ] fine2_bit4 gate_or
Afine2_bit5 d_f2_31 fine2_bit5 gate_buf

* Close the ring through binary-weighted stages, so each half period costs few events
Agate [latch clk_d] ring0 gate_nand
Afixed ring0 ring1 fixed_delay
Acoarse0 ring1 coarse0_late coarse_delay0
Acoarse0_select [coarse_bit0 coarse0_late ring1] coarse0_out path_select
Acoarse1 coarse0_out coarse1_late coarse_delay1
Acoarse1_select [coarse_bit1 coarse1_late coarse0_out] coarse1_out path_select
Acoarse2 coarse1_out coarse2_late coarse_delay2
Acoarse2_select [coarse_bit2 coarse2_late coarse1_out] coarse2_out path_select
Acoarse3 coarse2_out coarse3_late coarse_delay3
Acoarse3_select [coarse_bit3 coarse3_late coarse2_out] coarse3_out path_select
Acoarse4 coarse3_out coarse4_late coarse_delay4
Acoarse4_select [coarse_bit4 coarse4_late coarse3_out] coarse4_out path_select
Acoarse5 coarse4_out coarse5_late coarse_delay5
Acoarse5_select [coarse_bit5 coarse5_late coarse4_out] coarse5_out path_select
Afine1_0 coarse5_out fine1_0_late fine1_delay0
Afine1_0_select [fine1_bit0 fine1_0_late coarse5_out] fine1_0_out path_select
Afine1_1 fine1_0_out fine1_1_late fine1_delay1
Afine1_1_select [fine1_bit1 fine1_1_late fine1_0_out] fine1_1_out path_select
Afine1_2 fine1_1_out fine1_2_late fine1_delay2
Afine1_2_select [fine1_bit2 fine1_2_late fine1_1_out] fine1_2_out path_select
Afine1_3 fine1_2_out fine1_3_late fine1_delay3
Afine1_3_select [fine1_bit3 fine1_3_late fine1_2_out] fine1_3_out path_select
Afine2_0_long fine1_3_out fine2_0_long fine2_delay0
Afine2_0_short fine1_3_out fine2_0_short gate_buf
Afine2_0_select [fine2_bit0 fine2_0_long fine2_0_short] fine2_0_out path_select
Afine2_1_long fine2_0_out fine2_1_long fine2_delay1
Afine2_1_short fine2_0_out fine2_1_short gate_buf
Afine2_1_select [fine2_bit1 fine2_1_long fine2_1_short] fine2_1_out path_select
Afine2_2_long fine2_1_out fine2_2_long fine2_delay2
Afine2_2_short fine2_1_out fine2_2_short gate_buf
Afine2_2_select [fine2_bit2 fine2_2_long fine2_2_short] fine2_2_out path_select
Afine2_3_long fine2_2_out fine2_3_long fine2_delay3
Afine2_3_short fine2_2_out fine2_3_short gate_buf
Afine2_3_select [fine2_bit3 fine2_3_long fine2_3_short] fine2_3_out path_select
Afine2_4_long fine2_3_out fine2_4_long fine2_delay4
Afine2_4_short fine2_3_out fine2_4_short gate_buf
Afine2_4_select [fine2_bit4 fine2_4_long fine2_4_short] fine2_4_out path_select
Afine2_5_long fine2_4_out fine2_5_long fine2_delay5
Afine2_5_short fine2_4_out fine2_5_short gate_buf
Afine2_5_select [fine2_bit5 fine2_5_long fine2_5_short] fine2_5_out path_select
* Enable each binary group of kick units while kick is high
Akick_enable0 [d_kick d_kick_weight0] kick_on0 gate_and
Akick_enable1 [d_kick d_kick_weight1] kick_on1 gate_and
Akick_enable2 [d_kick d_kick_weight2] kick_on2 gate_and
Akick_enable3 [d_kick d_kick_weight3] kick_on3 gate_and
Akick_enable4 [d_kick d_kick_weight4] kick_on4 gate_and

* Add the enabled units in binary stages, like the fine-2 stages
Akick0_long fine2_5_out kick0_long kick_delay0
Akick0_short fine2_5_out kick0_short gate_buf
Akick0_select [kick_on0 kick0_long kick0_short] kick0_out path_select
Akick1_long kick0_out kick1_long kick_delay1
Akick1_short kick0_out kick1_short gate_buf
Akick1_select [kick_on1 kick1_long kick1_short] kick1_out path_select
Akick2_long kick1_out kick2_long kick_delay2
Akick2_short kick1_out kick2_short gate_buf
Akick2_select [kick_on2 kick2_long kick2_short] kick2_out path_select
Akick3_long kick2_out kick3_long kick_delay3
Akick3_short kick2_out kick3_short gate_buf
Akick3_select [kick_on3 kick3_long kick3_short] kick3_out path_select
Akick4_long kick3_out kick4_long kick_delay4
Akick4_short kick3_out kick4_short gate_buf
Akick4_select [kick_on4 kick4_long kick4_short] clk_d path_select

* Report the ring as running until its last rising edge has passed
Arun [latch clk_n] run_d gate_or

* Drive the outputs
Aoutputs [clk_d run_d] [clk run] logic_dac

.ends dco_behavioural
