* fine-2 switched load
* A pair of MOS capacitors on the ring node whose back plates the enable drives.
* A high enable gives the capacitors a channel and lengthens the delay.
.subckt fine2_load node en vbn vbp vdd vss

* Drive the back plates
* Enabled, the nmos plate sits at vss and the pmos plate at vdd, so each capacitor inverts on its half of the swing.
* Disabled, the plates swap rails and neither capacitor can invert, which leaves only overlap and depletion charge.
* No plate floats, so the step does not drift with leakage or with the ring's history.
XMPI enb en vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XMNI enb en vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPB bp enb vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ local driver, so the plate charge comes from the rails
XMNB bp enb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Capacitors on the node
* vbn and vbp are unused, and the port list is kept for the ring.
XMNC enb node enb vss sg13_lv_nmos w=0.15u l=0.27u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ length sets the step, about 0.57 ps at slow
XMPC bp node bp vdd sg13_lv_pmos w=0.15u l=0.27u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum width keeps the overlap charge small

* Inner wires
CWB bp vss 0.2f $ 1 um of Metal1 to the pmos plate
CWN enb vss 0.2f $ 1 um of Metal1 to the nmos plate
.ends fine2_load
