* fine-1 delay stage
* An inverter with two switched starved inverters beside it, 0.25u and 0.44u wide, chosen by measurement for even steps.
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
XMPS vp vbp vdd vdd sg13_lv_pmos w=13.2u l=0.26u ng=2 as=4.488p ad=2.508p ps=27.76u pd=13.96u $ 31 times the switching width, since 27 left the fine-1 steps too large at slow-cold
XMNS vn vbn vss vss sg13_lv_nmos w=6.56u l=0.26u as=2.23p ad=2.23p ps=13.8u pd=13.8u $ 15 times the switching width
XMP out in vp vdd sg13_lv_pmos w=0.43u l=0.13u as=0.1462p ad=0.1462p ps=1.54u pd=1.54u $ sets the fine-1 range, about 110 ps at slow
XMN out in vn vss sg13_lv_nmos w=0.43u l=0.13u as=0.1462p ad=0.1462p ps=1.54u pd=1.54u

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
XMPS1 vp1 gp1 vdd vdd sg13_lv_pmos w=7.67u l=0.26u as=2.608p ad=2.608p ps=16.02u pd=16.02u $ 31 times the switch, as the main head
XMNS1 vn1 gn1 vss vss sg13_lv_nmos w=3.83u l=0.26u as=1.302p ad=1.302p ps=8.34u pd=8.34u $ 15 times the switch
XMP1 out in vp1 vdd sg13_lv_pmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u $ the later steps, widened until they match the wide one's
XMN1 out in vn1 vss sg13_lv_nmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u

* Switch the second starving pair
XMTP2N gp2 enb2 vbp vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static pass gate, no speed needed
XMTP2P gp2 en2 vbp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUP2 gp2 enb2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMTN2N gn2 enb2 vbn vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMTN2P gn2 en2 vbn vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDN2 gn2 en2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Tri-state inverter of weight 3.5, on while en2 is low
XMPS2 vp2 gp2 vdd vdd sg13_lv_pmos w=13.6u l=0.26u ng=2 as=4.624p ad=2.584p ps=28.56u pd=14.36u $ 31 times the switch
XMNS2 vn2 gn2 vss vss sg13_lv_nmos w=6.81u l=0.26u as=2.315p ad=2.315p ps=14.3u pd=14.3u $ 15 times the switch
XMP2 out in vp2 vdd sg13_lv_pmos w=0.44u l=0.13u as=0.1496p ad=0.1496p ps=1.56u pd=1.56u $ turned off first, so narrowed until its steps no longer lead
XMN2 out in vn2 vss sg13_lv_nmos w=0.44u l=0.13u as=0.1496p ad=0.1496p ps=1.56u pd=1.56u
.ends fine1_cell
