* four-input tri-state mux level bench
.include $ROOT/benches/lib/driver.sp

* Candidate four-input tri-state mux, one-hot selects
* Each branch is the mux2_tri branch, so the output node carries eight data drains.
.subckt mux4_tri a b c d s0 s1 s2 s3 out vdd vss
XMPI0 s0b s0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static select inverters
XMNI0 s0b s0 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPI1 s1b s1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNI1 s1b s1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPI2 s2b s2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNI2 s2b s2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPI3 s3b s3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNI3 s3b s3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPAE pa s0b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ enables at the rails, as in mux2_tri
XMPA out a pa vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ smallest data gates load the line least
XMNA out a na vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNAE na s0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPBE pb s1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPB out b pb vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNB out b nb vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNBE nb s1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPCE pc s2b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPC out c pc vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNC out c nc vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNCE nc s2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPDE pd s3b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPD out d pd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMND out d nd vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNDE nd s3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends mux4_tri

* Supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* Drive the chain from one pulse
VIN src 0 pulse(0 {vdd} 1n 50p 50p 2.95n 6n)
XDRV src drv vdd vss bench_driver

* Chain through input a with s0 high
XL1 drv vss vss vss vdd vss vss vss q1 vdd vss mux4_tri
XL2 q1 vss vss vss vdd vss vss vss q2 vdd vss mux4_tri
XL3 q2 vss vss vss vdd vss vss vss q3 vdd vss mux4_tri
XL4 q3 vss vss vss vdd vss vss vss q4 vdd vss mux4_tri

* Estimate 12 um of Metal2 on each level output, the mean of the three levels
CQ1 q1 vss 2.4f
CQ2 q2 vss 2.4f
CQ3 q3 vss 2.4f
CQ4 q4 vss 2.4f

* Chain through input d with s3 high, the branch farthest from the first
XM1 vss vss vss drv vss vss vss vdd r1 vdd vss mux4_tri
XM2 vss vss vss r1 vss vss vss vdd r2 vdd vss mux4_tri
XM3 vss vss vss r2 vss vss vss vdd r3 vdd vss mux4_tri
XM4 vss vss vss r3 vss vss vss vdd r4 vdd vss mux4_tri
CR1 r1 vss 2.4f
CR2 r2 vss 2.4f
CR3 r3 vss 2.4f
CR4 r4 vss 2.4f

.csparam vmid={vdd/2}
.option method=trap
.tran 1p 13n

.control
set num_threads=1
run

* Time the second level of each chain, output edge named
meas tran ta_rise trig v(q1) val=$&vmid fall=2 targ v(q2) val=$&vmid rise=2
meas tran ta_fall trig v(q1) val=$&vmid rise=2 targ v(q2) val=$&vmid fall=2
meas tran td_rise trig v(r1) val=$&vmid fall=2 targ v(r2) val=$&vmid rise=2
meas tran td_fall trig v(r1) val=$&vmid rise=2 targ v(r2) val=$&vmid fall=2

* Report in picoseconds and estimate the three-level path
let a_ps = (ta_rise + ta_fall)*0.5e12
let d_ps = (td_rise + td_fall)*0.5e12
let mux4_ps = max(a_ps, d_ps)
let path_ps = 3*mux4_ps
let a_rise_ps = ta_rise*1e12
let a_fall_ps = ta_fall*1e12
echo "mux4_a_rise_ps = $&a_rise_ps"
echo "mux4_a_fall_ps = $&a_fall_ps"
echo "mux4_a_delay_ps = $&a_ps"
echo "mux4_d_delay_ps = $&d_ps"
echo "mux4_delay_ps = $&mux4_ps"
echo "mux4_path_ps = $&path_ps"
.endc
.end
