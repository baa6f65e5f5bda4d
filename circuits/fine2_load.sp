* fine-2 switched load
* A tri-state inverter whose input is the ring node. A high enable turns it on and lengthens the delay.
.subckt fine2_load node en vbn vbp vdd vss

* Invert the enable
XMPI enb en vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XMNI enb en vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Starve the load from the ring bias
XMPS vp vbp vdd vdd sg13_lv_pmos w=2.0u l=0.26u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ light starving of a 0.18u device
XMNS vn vbn vss vss sg13_lv_nmos w=1.0u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Place the enables at the rails and the node gates at the output
* Disabled, the node devices see only small floating nodes, so their channels hardly form.
* Enabled, they add their gate charge and the Miller charge of the output, which sets the step.
XMPE pe enb vp vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, keeps the floating node small
XMPD out node pe vdd sg13_lv_pmos w=0.18u l=0.13u as=0.0612p ad=0.0612p ps=1.04u pd=1.04u $ width sets the step, about 0.5 ps at slow
XMND out node ne vss sg13_lv_nmos w=0.18u l=0.13u as=0.0612p ad=0.0612p ps=1.04u pd=1.04u
XMNE ne en vn vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Inner wires
CWO out vss 0.2f $ 1 um of Metal1 between the node device drains
CWP pe vss 0.1f $ 0.5 um of Metal1 between the pmos pair
CWN ne vss 0.1f $ 0.5 um of Metal1 between the nmos pair
.ends fine2_load
