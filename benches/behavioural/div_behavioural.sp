* behavioural divider
.subckt div_behavioural clk m0 m1 m2 run div tc vdd vss
+ DELAY=1p

* Bridge and gate models
* XSPICE defaults to 1 ns edges and delays, so every model here sets its own picosecond delays.
.model logic_adc adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
.model logic_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=20p t_fall=20p
.model gate_inv d_inverter rise_delay=1p fall_delay=1p
.model flop d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0

* Count tables indexed by count + 8 m, with m = M - 1
.model next0 d_lut rise_delay=1p fall_delay=1p table_values="0010101010101010100010101010101010100010101010101010100010101010"
.model next1 d_lut rise_delay=1p fall_delay=1p table_values="0110011000100110010001100110011001100110011000100110010001100110"
.model next2 d_lut rise_delay=1p fall_delay=1p table_values="0001111000011110000111100000111000010110000110100001110000011110"
.model high d_lut rise_delay={DELAY} fall_delay={DELAY} table_values="1000000010000000110000001100000011100000111000001111000011110000"
.model last d_lut rise_delay=1p fall_delay=1p table_values="1000000001000000001000000001000000001000000001000000001000000001"

* Sample the inputs
Ainputs [clk m0 m1 m2 run] [d_clk d_m0 d_m1 d_m2 d_run] logic_adc

* Count rising clk edges, held in the wrap state while run is low
Arun_n d_run run_n gate_inv
Acount0 next_0 d_clk zero run_n count0 count0_n flop
Acount1 next_1 d_clk zero run_n count1 count1_n flop
Acount2 next_2 d_clk zero run_n count2 count2_n flop
Azero zero low
.model low d_pulldown

* Decode the next count, div and the last count
Anext0 [count0 count1 count2 d_m0 d_m1 d_m2] next_0 next0
Anext1 [count0 count1 count2 d_m0 d_m1 d_m2] next_1 next1
Anext2 [count0 count1 count2 d_m0 d_m1 d_m2] next_2 next2
Ahigh [count0 count1 count2 d_m0 d_m1 d_m2] div_d high
Alast [count0 count1 count2 d_m0 d_m1 d_m2] last_d last

* Register the last count one clk edge later, as the transistor divider does
Atc last_d d_clk zero zero tc_d tc_n flop

* Drive the outputs
Aoutputs [div_d tc_d] [div tc] logic_dac

.ends div_behavioural
