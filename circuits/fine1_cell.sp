* fine-1 delay stage
* An inverter with two switched starved inverters beside it, weighted 1 and 3.5 by width, chosen by measurement for equal steps.
* A high enable turns its inverter off and lengthens the delay.
.subckt fine1_cell in out en1 en2 vbn vbp vdd vss

* Invert the enables
XMPI1 enb1 en1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XMNI1 enb1 en1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPI2 enb2 en2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNI2 enb2 en2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Main inverter, starved like a coarse cell
* Heads wider than 10u are split into fingers, because the kit's pmos model loses current per um on wider single fingers.
* A split device's junction areas are the whole device's, from the kit's formula for shared diffusions, since the model divides them by ng.
XMPS vp vbp vdd vdd sg13_lv_pmos w=12.3u l=0.26u ng=2 as=4.182p ad=2.337p ps=25.96u pd=13.06u $ coarse cell ratio, head 27 times the switching width
XMNS vn vbn vss vss sg13_lv_nmos w=6.1u l=0.26u as=2.074p ad=2.074p ps=12.88u pd=12.88u $ coarse cell ratio, foot 13 times the switching width
XMP out in vp vdd sg13_lv_pmos w=0.46u l=0.13u as=0.1564p ad=0.1564p ps=1.6u pd=1.6u $ three times the narrow tri-state, sets the range near 118 ps at slow
XMN out in vn vss sg13_lv_nmos w=0.46u l=0.13u as=0.1564p ad=0.1564p ps=1.6u pd=1.6u

* Switch the first starving pair
* The head and foot are the tri-state's switches, so no stack sits in the ring path.
* Off, the head gate goes to vdd and the foot gate to vss.
XMTP1N gp1 enb1 vbp vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static pass gate, no speed needed
XMTP1P gp1 en1 vbp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUP1 gp1 enb1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMTN1N gn1 enb1 vbn vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMTN1P gn1 en1 vbn vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDN1 gn1 en1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Tri-state inverter of weight 1, on while en1 is low
XMPS1 vp1 gp1 vdd vdd sg13_lv_pmos w=4.0u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ coarse cell head, starved no harder than a coarse cell
XMNS1 vn1 gn1 vss vss sg13_lv_nmos w=2.0u l=0.26u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ coarse cell foot
XMP1 out in vp1 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum width, the unit step
XMN1 out in vn1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Switch the second starving pair
XMTP2N gp2 enb2 vbp vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static pass gate, no speed needed
XMTP2P gp2 en2 vbp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUP2 gp2 enb2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMTN2N gn2 enb2 vbn vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMTN2P gn2 en2 vbn vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDN2 gn2 en2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Tri-state inverter of weight 3.5, on while en2 is low
XMPS2 vp2 gp2 vdd vdd sg13_lv_pmos w=14.0u l=0.26u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u $ coarse cell ratio
XMNS2 vn2 gn2 vss vss sg13_lv_nmos w=7.0u l=0.26u as=2.38p ad=2.38p ps=14.68u pd=14.68u $ coarse cell ratio
XMP2 out in vp2 vdd sg13_lv_pmos w=0.52u l=0.13u as=0.1768p ad=0.1768p ps=1.72u pd=1.72u $ turned off first, 3.5 times the narrow one for an equal step
XMN2 out in vn2 vss sg13_lv_nmos w=0.52u l=0.13u as=0.1768p ad=0.1768p ps=1.72u pd=1.72u
.ends fine1_cell
