* kick load unit
* Two pairs of MOS capacitors on the ring node, driven as the fine-2 load drives its pair.
* A high enable gives the longer pair a channel and takes it from the shorter pair.
* The step is the difference of the two lengths, so the edge charge of each device cancels.
.subckt kick_load node en vdd vss

* Drive the back plates
* Enabled, enb sits at vss and bp at vdd. No plate floats.
XMPI enb en vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XMNI enb en vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPB bp enb vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ local driver, so the plate charge comes from the rails
XMNB bp enb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Longer pair, on while enabled
* Plates as in the fine-2 load, so each capacitor inverts on its half of the swing.
XMNC enb node enb vss sg13_lv_nmos w=0.15u l=0.185u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ length sets the step with the pmos below
XMPC bp node bp vdd sg13_lv_pmos w=0.15u l=0.18u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum width, as in the fine-2 load

* Shorter pair, on while disabled
* Plates swapped, so this pair inverts only while the unit is off.
* A pair of minimum length alone gave 0.30 of a fine-2 load, too large for a quarter.
XMND bp node bp vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, subtracts the edge charge of the longer pair
XMPD enb node enb vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Inner wires
CWB bp vss 0.3f $ 1.5 um of Metal1 to the two plates on bp
CWN enb vss 0.3f $ 1.5 um of Metal1 to the two plates on enb
.ends kick_load
