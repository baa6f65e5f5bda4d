* mux level delay bench
.include $ROOT/benches/lib/driver.sp

* Supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* Drive both chains from one pulse
VIN src 0 pulse(0 {vdd} 1n 50p 50p 2.95n 6n)
XDRVA src drva vdd vss bench_driver
XDRVB src drvb vdd vss bench_driver

* Chain through input a with sel low
XA1 drva vss vss a1 vdd vss mux2_tri
XA2 a1 vss vss a2 vdd vss mux2_tri
XA3 a2 vss vss a3 vdd vss mux2_tri
XA4 a3 vss vss a4 vdd vss mux2_tri

* Estimate 7 um of Metal2 on each level output, the mean of the six tree levels
CA1 a1 vss 1.4f
CA2 a2 vss 1.4f
CA3 a3 vss 1.4f
CA4 a4 vss 1.4f

* Chain through input b with sel high
XB1 vss drvb vdd b1 vdd vss mux2_tri
XB2 vss b1 vdd b2 vdd vss mux2_tri
XB3 vss b2 vdd b3 vdd vss mux2_tri
XB4 vss b3 vdd b4 vdd vss mux2_tri
CB1 b1 vss 1.4f
CB2 b2 vss 1.4f
CB3 b3 vss 1.4f
CB4 b4 vss 1.4f

.csparam vmid={vdd/2}
.option method=trap
.tran 1p 13n

.control
set num_threads=1
run

* Time the second level of each chain, output edge named
meas tran ta_rise trig v(a1) val=$&vmid fall=2 targ v(a2) val=$&vmid rise=2
meas tran ta_fall trig v(a1) val=$&vmid rise=2 targ v(a2) val=$&vmid fall=2
meas tran tb_rise trig v(b1) val=$&vmid fall=2 targ v(b2) val=$&vmid rise=2
meas tran tb_fall trig v(b1) val=$&vmid rise=2 targ v(b2) val=$&vmid fall=2

* Report in picoseconds
let a_rise_ps = ta_rise*1e12
let a_fall_ps = ta_fall*1e12
let b_rise_ps = tb_rise*1e12
let b_fall_ps = tb_fall*1e12
let a_ps = (a_rise_ps + a_fall_ps)/2
let b_ps = (b_rise_ps + b_fall_ps)/2
let mux_ps = max(a_ps, b_ps)
echo "mux_a_rise_ps = $&a_rise_ps"
echo "mux_a_fall_ps = $&a_fall_ps"
echo "mux_b_rise_ps = $&b_rise_ps"
echo "mux_b_fall_ps = $&b_fall_ps"
echo "mux_a_delay_ps = $&a_ps"
echo "mux_b_delay_ps = $&b_ps"
echo "mux_delay_ps = $&mux_ps"

* Estimate the six-level select path for 64 codes
let path_ps = 6*mux_ps
echo "mux_path_ps = $&path_ps"
.endc
.end
