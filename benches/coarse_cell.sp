* coarse cell delay bench
.include $ROOT/benches/lib/driver.sp

* Supplies and bias
VDD vdd 0 {vdd}
VSS vss 0 0
XBIAS vdd vss vss vbn vbp bias_beta

* Drive the line input of a shaping cell from the pulse
VIN src 0 pulse(0 {vdd} 1n 50p 50p 2.95n 6n)
XDRV src drv vdd vss bench_driver
X1 drv vdd n1 vbn vbp vdd vss coarse_cell

* Cell under test, loaded by the next cell as on the line
X2 n1 vdd n2 vbn vbp vdd vss coarse_cell
X3 n2 vdd n3 vbn vbp vdd vss coarse_cell
X4 n3 vdd n4 vbn vbp vdd vss coarse_cell

* Estimate 2.5 um of Metal1 between abutted cells at 0.2 fF/um
CW1 n1 vss 0.5f
CW2 n2 vss 0.5f
CW3 n3 vss 0.5f
CW4 n4 vss 0.5f

* Entry cell, edge on inject with the line input high
VINJ isrc 0 pulse({vdd} 0 1n 50p 50p 2.95n 6n)
XDRVI isrc idrv vdd vss bench_driver
XE1 vdd idrv e1 vbn vbp vdd vss coarse_cell
XE2 e1 vdd e2 vbn vbp vdd vss coarse_cell
CWE1 e1 vss 0.5f $ 2.5 um to the next cell
CWE2 e2 vss 0.5f $ 2.5 um to the next cell
XE3 e2 vdd e3 vbn vbp vdd vss coarse_cell
CWE3 e3 vss 0.5f $ 2.5 um to the next cell

.csparam vmid={vdd/2}
.option method=trap
.tran 1p 13n

.control
set num_threads=1
run

* Time the third cell on the second pulse, after the bias has settled
meas tran t_rise trig v(n2) val=$&vmid rise=2 targ v(n3) val=$&vmid rise=2
meas tran t_fall trig v(n2) val=$&vmid fall=2 targ v(n3) val=$&vmid fall=2
let rise_ps = t_rise*1e12
let fall_ps = t_fall*1e12
let mean_ps = (rise_ps + fall_ps)/2
echo "coarse_rise_ps = $&rise_ps"
echo "coarse_fall_ps = $&fall_ps"
echo "coarse_delay_ps = $&mean_ps"

* Time the entry cell from its inject input
* inject falls when the edge enters, so a falling inject gives a falling output.
meas tran t_inj_fall trig v(idrv) val=$&vmid fall=2 targ v(e1) val=$&vmid fall=2
meas tran t_inj_rise trig v(idrv) val=$&vmid rise=2 targ v(e1) val=$&vmid rise=2
let inj_fall_ps = t_inj_fall*1e12
let inj_rise_ps = t_inj_rise*1e12
echo "inject_fall_ps = $&inj_fall_ps"
echo "inject_rise_ps = $&inj_rise_ps"

* Report the bias at rest
let vbn_v = v(vbn)[0]
let vbp_v = v(vbp)[0]
echo "bias_vbn_v = $&vbn_v"
echo "bias_vbp_v = $&vbp_v"
.endc
.end
