* closed DCO ring bench
.include $ROOT/benches/lib/driver.sp
.include $ROOT/circuits/dco.sp

* Supplies and the ring's own bias block
VDD vdd 0 {vdd}
VSS vss 0 0
XBIAS vdd vss vss vbn vbp bias_beta

* Ring codes
* The coarse code is one-hot in a group of eight and an entry within it.
.param code=0 fine1=0 fine2=0
VG0 group0 0 {vdd*(floor(code/8)==0)}
VG1 group1 0 {vdd*(floor(code/8)==1)}
VG2 group2 0 {vdd*(floor(code/8)==2)}
VG3 group3 0 {vdd*(floor(code/8)==3)}
VG4 group4 0 {vdd*(floor(code/8)==4)}
VG5 group5 0 {vdd*(floor(code/8)==5)}
VG6 group6 0 {vdd*(floor(code/8)==6)}
VG7 group7 0 {vdd*(floor(code/8)==7)}
VE0 entry0 0 {vdd*((code-8*floor(code/8))==0)}
VE1 entry1 0 {vdd*((code-8*floor(code/8))==1)}
VE2 entry2 0 {vdd*((code-8*floor(code/8))==2)}
VE3 entry3 0 {vdd*((code-8*floor(code/8))==3)}
VE4 entry4 0 {vdd*((code-8*floor(code/8))==4)}
VE5 entry5 0 {vdd*((code-8*floor(code/8))==5)}
VE6 entry6 0 {vdd*((code-8*floor(code/8))==6)}
VE7 entry7 0 {vdd*((code-8*floor(code/8))==7)}
VF1_0 f1_0 0 {vdd*(fine1>0)}
VF1_1 f1_1 0 {vdd*(fine1>1)}
VF1_2 f1_2 0 {vdd*(fine1>2)}
VF1_3 f1_3 0 {vdd*(fine1>3)}
VF1_4 f1_4 0 {vdd*(fine1>4)}
VF1_5 f1_5 0 {vdd*(fine1>5)}
VF1_6 f1_6 0 {vdd*(fine1>6)}
VF1_7 f1_7 0 {vdd*(fine1>7)}
VF2_0 f2_0 0 {vdd*(fine2>0)}
VF2_1 f2_1 0 {vdd*(fine2>1)}
VF2_2 f2_2 0 {vdd*(fine2>2)}
VF2_3 f2_3 0 {vdd*(fine2>3)}
VF2_4 f2_4 0 {vdd*(fine2>4)}
VF2_5 f2_5 0 {vdd*(fine2>5)}
VF2_6 f2_6 0 {vdd*(fine2>6)}
VF2_7 f2_7 0 {vdd*(fine2>7)}
VF2_8 f2_8 0 {vdd*(fine2>8)}
VF2_9 f2_9 0 {vdd*(fine2>9)}
VF2_10 f2_10 0 {vdd*(fine2>10)}
VF2_11 f2_11 0 {vdd*(fine2>11)}
VF2_12 f2_12 0 {vdd*(fine2>12)}
VF2_13 f2_13 0 {vdd*(fine2>13)}
VF2_14 f2_14 0 {vdd*(fine2>14)}
VF2_15 f2_15 0 {vdd*(fine2>15)}
VF2_16 f2_16 0 {vdd*(fine2>16)}
VF2_17 f2_17 0 {vdd*(fine2>17)}
VF2_18 f2_18 0 {vdd*(fine2>18)}
VF2_19 f2_19 0 {vdd*(fine2>19)}
VF2_20 f2_20 0 {vdd*(fine2>20)}
VF2_21 f2_21 0 {vdd*(fine2>21)}
VF2_22 f2_22 0 {vdd*(fine2>22)}
VF2_23 f2_23 0 {vdd*(fine2>23)}
VF2_24 f2_24 0 {vdd*(fine2>24)}
VF2_25 f2_25 0 {vdd*(fine2>25)}
VF2_26 f2_26 0 {vdd*(fine2>26)}
VF2_27 f2_27 0 {vdd*(fine2>27)}
VF2_28 f2_28 0 {vdd*(fine2>28)}
VF2_29 f2_29 0 {vdd*(fine2>29)}
VF2_30 f2_30 0 {vdd*(fine2>30)}
VF2_31 f2_31 0 {vdd*(fine2>31)}
VF2_32 f2_32 0 {vdd*(fine2>32)}
VF2_33 f2_33 0 {vdd*(fine2>33)}
VF2_34 f2_34 0 {vdd*(fine2>34)}
VF2_35 f2_35 0 {vdd*(fine2>35)}
VF2_36 f2_36 0 {vdd*(fine2>36)}
VF2_37 f2_37 0 {vdd*(fine2>37)}
VF2_38 f2_38 0 {vdd*(fine2>38)}
VF2_39 f2_39 0 {vdd*(fine2>39)}
VF2_40 f2_40 0 {vdd*(fine2>40)}
VF2_41 f2_41 0 {vdd*(fine2>41)}
VF2_42 f2_42 0 {vdd*(fine2>42)}
VF2_43 f2_43 0 {vdd*(fine2>43)}
VF2_44 f2_44 0 {vdd*(fine2>44)}
VF2_45 f2_45 0 {vdd*(fine2>45)}
VF2_46 f2_46 0 {vdd*(fine2>46)}
VF2_47 f2_47 0 {vdd*(fine2>47)}
VKICK kick 0 0

* Start on the ref edge at 2 ns
VREF refs 0 pulse(0 {vdd} 2n 50p 50p 10n 20n)
XDREF refs ref vdd vss bench_driver
* Drop go after the start so the next ref edge at 22 ns finds the latch disarmed
VGO gos 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
XDGO gos go vdd vss bench_driver

* Stop on a bench terminal count placed after the 8th and 9th rising edges, as the divider's
* registered tc is high from the counting edge to the next clk edge
.param acqv=0 tcrise=1u tcfall=1.1u
VACQ acqs 0 {vdd*acqv}
XDACQ acqs acq vdd vss bench_driver
VTC tcs 0 pwl(0 0 {tcrise} 0 {tcrise+50p} {vdd} {tcfall} {vdd} {tcfall+50p} 0)
XDTC tcs tc vdd vss bench_driver

* Ring under test
* allowance=1 puts the layout allowance on the fine-stage nodes.
.param allowance=0
XDCO ref go acq tc kick vss vss vss vss vss group0 group1 group2 group3 group4 group5 group6 group7 entry0 entry1 entry2 entry3 entry4 entry5 entry6 entry7 f1_0 f1_1 f1_2 f1_3 f1_4 f1_5 f1_6 f1_7
+ f2_0 f2_1 f2_2 f2_3 f2_4 f2_5 f2_6 f2_7 f2_8 f2_9 f2_10 f2_11 f2_12 f2_13 f2_14 f2_15 f2_16 f2_17 f2_18 f2_19 f2_20 f2_21 f2_22 f2_23 f2_24 f2_25 f2_26 f2_27 f2_28 f2_29 f2_30 f2_31 f2_32 f2_33 f2_34 f2_35 f2_36 f2_37 f2_38 f2_39 f2_40 f2_41 f2_42 f2_43 f2_44 f2_45 f2_46 f2_47
+ vbn vbp clk run vdd vss dco allowance={allowance}

* Load clk with the output buffer and the divider
XBUF clk clk_out vdd vss out_buffer
CLOAD clk_out vss 200f
XDIV clk vdd vdd vdd run div div_tc vdd vss div_tspc

* Start from rest
* The beta multiplier and the run latch need a hint, or the operating point fails.
* The hint reaches the bias block's inner nodes, because at slow-cold code 0 failed with vbn and vbp alone.
.nodeset v(vbn)=0.7 v(vbp)=0.35 v(xbias.src)=0.1 v(xbias.stup)=0.02 v(xbias.pdb)={vdd}
.ic v(run)=0 v(clk)={vdd}

.csparam vmid={vdd/2}
* Use KLU, because with the default solver the operating point at slow-cold had not finished after 30 minutes
* Tie every node to ground through 1 Tohm, because at slow-cold the matrix was singular at the start and gmin stepping ran the bias to nan at one code or another.
.option method=trap klu rshunt=1e12
.tran 10p 12n
.save v(clk) v(run) v(vbn) v(vbp) v(xdco.line64) v(xdco.gate) v(xdco.f1n1) v(xdco.node) v(xdco.inj64)
.save v(xdco.line1) v(xdco.line2) v(xdco.line3) v(xdco.line4) v(xdco.line5) v(xdco.line6) v(xdco.line7) v(xdco.line8) v(xdco.line9) v(xdco.line10) v(xdco.line11) v(xdco.line12) v(xdco.line13) v(xdco.line14) v(xdco.line15) v(xdco.line16) v(xdco.line17) v(xdco.line18) v(xdco.line19) v(xdco.line20) v(xdco.line21) v(xdco.line22) v(xdco.line23) v(xdco.line24) v(xdco.line25) v(xdco.line26) v(xdco.line27) v(xdco.line28) v(xdco.line29) v(xdco.line30) v(xdco.line31) v(xdco.line32) v(xdco.line33) v(xdco.line34) v(xdco.line35) v(xdco.line36) v(xdco.line37) v(xdco.line38) v(xdco.line39) v(xdco.line40) v(xdco.line41) v(xdco.line42) v(xdco.line43) v(xdco.line44) v(xdco.line45) v(xdco.line46) v(xdco.line47) v(xdco.line48) v(xdco.line49) v(xdco.line50) v(xdco.line51) v(xdco.line52) v(xdco.line53) v(xdco.line54) v(xdco.line55) v(xdco.line56) v(xdco.line57) v(xdco.line58) v(xdco.line59) v(xdco.line60) v(xdco.line61) v(xdco.line62) v(xdco.line63) v(xdco.line64)

.control
set num_threads=1
setplot const
let period_ns = vector(3)
let split_ps = vector(7)
let t_first = 0
let t_period = 0
let rest_low = 0
let bias = vector(4)

* Run code 0 with the fine codes at their minimum
alterparam code = 0
alterparam fine1 = 0
alterparam fine2 = 0
alterparam acqv = 0
reset
echo "dco_ring: code 0, fine 0 and 0"
tran 10p 16n
meas tran t_edge1 when v(clk)=$&vmid rise=1
meas tran t_edge2 when v(clk)=$&vmid rise=2
meas tran t_edge3 when v(clk)=$&vmid rise=3
let const.period_ns[0] = (t_edge3 - t_edge2)*1e9
let const.t_first = t_edge1
let const.t_period = t_edge3 - t_edge2

* Check the bias and the rest state before the start
meas tran vbn_start find v(vbn) at=1.9n
meas tran vbn_late find v(vbn) at=$&t_edge3
meas tran vbp_start find v(vbp) at=1.9n
meas tran vbp_late find v(vbp) at=$&t_edge3
let k = 1
let low = 0
while k <= 64
  meas tran v_line find v(xdco.line$&k) at=1.9n
  if v_line < 1.8*$&vmid
    let low = low + 1
  end
  let k = k + 1
end
let const.rest_low = low
let const.bias[0] = vbn_start
let const.bias[1] = vbn_late
let const.bias[2] = vbp_start
let const.bias[3] = vbp_late

* Split both half periods of the second cycle along the ring
meas tran g_f2 when v(xdco.gate)=$&vmid fall=2
meas tran f_f2 when v(xdco.f1n1)=$&vmid fall=2
meas tran n_r2 when v(xdco.node)=$&vmid rise=2
meas tran i_f2 when v(xdco.inj64)=$&vmid fall=2
meas tran l_f2 when v(xdco.line64)=$&vmid fall=2
meas tran g_r2 when v(xdco.gate)=$&vmid rise=2
meas tran f_r2 when v(xdco.f1n1)=$&vmid rise=2
meas tran n_f2 when v(xdco.node)=$&vmid fall=2
meas tran i_r2 when v(xdco.inj64)=$&vmid rise=2
meas tran l_r2 when v(xdco.line64)=$&vmid rise=2
meas tran g_f3 when v(xdco.gate)=$&vmid fall=3
meas tran c_f2 when v(clk)=$&vmid fall=2
meas tran c_r2 when v(clk)=$&vmid rise=2
let const.split_ps[0] = ((g_r2 - l_f2) + (g_f3 - l_r2))*0.5e12
let const.split_ps[1] = ((f_f2 - g_f2) + (f_r2 - g_r2))*0.5e12
let const.split_ps[2] = ((n_r2 - f_f2) + (n_f2 - f_r2))*0.5e12
let const.split_ps[3] = ((i_f2 - n_r2) + (i_r2 - n_f2))*0.5e12
let const.split_ps[4] = ((l_f2 - i_f2) + (l_r2 - i_r2))*0.5e12
let const.split_ps[5] = ((c_f2 - l_f2) + (c_r2 - l_r2))*0.5e12
let const.split_ps[6] = (g_f3 - g_f2)*0.5e12
setplot const
let p = period_ns[0]
let f = 1e3/p
echo "period_ns_code0 = $&p"
echo "freq_mhz_code0 = $&f"
let part = split_ps[0]
echo "gate_ps = $&part"
let part = split_ps[1]
echo "fine1_chain_ps = $&part"
let part = split_ps[2]
echo "fine2_driver_ps = $&part"
let part = split_ps[3]
echo "select_ps = $&part"
let part = split_ps[4]
echo "line_end_ps = $&part"
let part = split_ps[0] + split_ps[1] + split_ps[2] + split_ps[3] + split_ps[4]
echo "half_period_sum_ps = $&part"
let part = split_ps[6]
echo "half_period_ps = $&part"
let part = split_ps[5]
echo "clk_buffer_ps = $&part"
echo "rest_low_count = $&rest_low"
let vb = bias[0]
echo "vbn_v = $&vb"
let vb = (bias[1] - bias[0])*1e3
echo "vbn_drift_mv = $&vb"
let vb = bias[2]
echo "vbp_v = $&vb"
let vb = (bias[3] - bias[2])*1e3
echo "vbp_drift_mv = $&vb"
destroy all

* Run code 32 with the fine codes at their minimum, which gives the mean coarse step
alterparam code = 32
alterparam fine1 = 0
alterparam fine2 = 0
alterparam acqv = 0
reset
echo "dco_ring: code 32, fine 0 and 0"
tran 10p 32n
meas tran t_edge1 when v(clk)=$&vmid rise=1
meas tran t_edge2 when v(clk)=$&vmid rise=2
let const.period_ns[1] = (t_edge2 - t_edge1)*1e9
setplot const
destroy all
let p = period_ns[1]
let f = 1e3/p
echo "period_ns_code32 = $&p"
echo "freq_mhz_code32 = $&f"
let step = (period_ns[1] - period_ns[0])*1e3/64
echo "coarse_step_ps = $&step"

* Run code 63 with the fine codes at their maximum
alterparam code = 63
alterparam fine1 = 8
alterparam fine2 = 48
alterparam acqv = 0
reset
echo "dco_ring: code 63, fine 8 and 48"
tran 10p 48n
meas tran t_edge1 when v(clk)=$&vmid rise=1
meas tran t_edge2 when v(clk)=$&vmid rise=2
let const.period_ns[2] = (t_edge2 - t_edge1)*1e9
setplot const
destroy all
let p = period_ns[2]
let f = 1e3/p
echo "period_ns_code63 = $&p"
echo "freq_mhz_code63 = $&f"

* Report the range ends
let fmax_mhz = 1e3/period_ns[0]
let fmin_mhz = 1e3/period_ns[2]
echo "fmax_mhz = $&fmax_mhz"
echo "fmin_mhz = $&fmin_mhz"

* Start at code 0 and stop on the terminal count
alterparam code = 0
alterparam fine1 = 0
alterparam fine2 = 0
alterparam acqv = 1
let tc_on = t_first + 7.25*t_period
let tc_off = t_first + 8.25*t_period
let stop_time = t_first + 9*t_period + 3e-9
let end_time = stop_time - 20e-12
alterparam tcrise = $&tc_on
alterparam tcfall = $&tc_off
reset
echo "dco_ring: stop on the terminal count at code 0"
tran 10p $&stop_time

* Time the 18 crossings that a clean stop leaves on each node
* Run clears on the falling line end after the 8th rising edge, when the gate's output has already
* risen, so the ring makes one more full period and stops with the gate's output high.
* A pulse shorter than 0.75 of a half period counts as a runt, which leaves room for the ring's duty error.
* A crossing after the 18th is an extra pulse and counts as a runt too.
let runt_limit = 0.375*t_period
let runt_count = 0
let min_pulse_ps = 1e6
foreach node xdco.gate clk
  let k = 1
  let previous = 0
  while k <= 18
    meas tran t_cross when v($node)=$&vmid cross=$&k
    if k > 1
      let width = t_cross - previous
      if width < runt_limit
        let runt_count = runt_count + 1
      end
      if width*1e12 < min_pulse_ps
        let min_pulse_ps = width*1e12
      end
    end
    let previous = t_cross
    let k = k + 1
  end
  meas tran t_last when v($node)=$&vmid cross=LAST
  if t_last > previous + 1e-12
    let runt_count = runt_count + 1
  end
end

* Check that run cleared, clk rests high and every line node rests high
meas tran run_end find v(run) at=$&end_time
meas tran clk_end find v(clk) at=$&end_time
let k = 1
let low_end = 0
while k <= 64
  meas tran v_line find v(xdco.line$&k) at=$&end_time
  if v_line < 1.8*$&vmid
    let low_end = low_end + 1
  end
  let k = k + 1
end
let limit_ps = runt_limit*1e12
echo "run_end_v = $&run_end"
echo "clk_end_v = $&clk_end"
echo "rest_low_end_count = $&low_end"
echo "runt_limit_ps = $&limit_ps"
echo "runt_count = $&runt_count"
echo "min_pulse_ps = $&min_pulse_ps"
.endc
.end
