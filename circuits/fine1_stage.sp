* fine-1 delay stage
* A starved inverter of 0.37u with four switched starved inverters beside it, 1.339u, 0.575u, 0.304u, 0.15u wide.
* Two stages make the DCO's fine-1 chain, with the eight thermometer bits alternating between them.
* A high enable turns its inverter off and lengthens the delay, en0 the widest first.
.subckt fine1_stage in out en0 en1 en2 en3 vbn vbp vdd vss

* Main inverter, starved like a coarse cell
* Heads wider than 10u are split into fingers, because the kit's pmos model loses current per um on wider single fingers.
* A split device's junction areas are the whole device's, from the kit's formula for shared diffusions, since the model divides them by ng.
XMPS vp vbp vdd vdd sg13_lv_pmos w=11.47u l=0.26u ng=2 as=3.9p ad=2.179p ps=24.3u pd=12.23u $ 31 times the switching width, as in the four-stage chain
XMNS vn vbn vss vss sg13_lv_nmos w=5.55u l=0.26u as=1.887p ad=1.887p ps=11.78u pd=11.78u $ 15 times the switching width
XMP out in vp vdd sg13_lv_pmos w=0.37u l=0.13u as=0.1258p ad=0.1258p ps=1.42u pd=1.42u $ sets the last step, the largest at slow-cold
XMN out in vn vss sg13_lv_nmos w=0.37u l=0.13u as=0.1258p ad=0.1258p ps=1.42u pd=1.42u

* Switch starving pair 0
* The head and foot are the tri-state's switches, so no stack sits in the ring path.
* Off, the head gate goes to vdd and the foot gate to vss.
XMPI0 enb0 en0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XMNI0 enb0 en0 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMTP0N gp0 enb0 vbp vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static pass gate, no speed needed
XMTP0P gp0 en0 vbp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUP0 gp0 enb0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMTN0N gn0 enb0 vbn vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMTN0P gn0 en0 vbn vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDN0 gn0 en0 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Tri-state inverter 0, on while en0 is low
XMPS0 vp0 gp0 vdd vdd sg13_lv_pmos w=41.51u l=0.26u ng=5 as=9.132p ad=9.132p ps=52.01u pd=52.01u $ 31 times the switch, as the main head
XMNS0 vn0 gn0 vss vss sg13_lv_nmos w=20.09u l=0.26u ng=3 as=4.82p ad=4.82p ps=28.22u pd=28.22u
XMP0 out in vp0 vdd sg13_lv_pmos w=1.339u l=0.13u as=0.4553p ad=0.4553p ps=3.358u pd=3.358u $ turned off first, so widest
XMN0 out in vn0 vss sg13_lv_nmos w=1.339u l=0.13u as=0.4553p ad=0.4553p ps=3.358u pd=3.358u

* Switch starving pair 1
XMPI1 enb1 en1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNI1 enb1 en1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMTP1N gp1 enb1 vbp vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMTP1P gp1 en1 vbp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUP1 gp1 enb1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMTN1N gn1 enb1 vbn vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMTN1P gn1 en1 vbn vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDN1 gn1 en1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Tri-state inverter 1, on while en1 is low
XMPS1 vp1 gp1 vdd vdd sg13_lv_pmos w=17.82u l=0.26u ng=2 as=6.061p ad=3.387p ps=37.01u pd=18.59u $ 31 times the switch, as the main head
XMNS1 vn1 gn1 vss vss sg13_lv_nmos w=8.625u l=0.26u as=2.933p ad=2.933p ps=17.93u pd=17.93u
XMP1 out in vp1 vdd sg13_lv_pmos w=0.575u l=0.13u as=0.1955p ad=0.1955p ps=1.83u pd=1.83u $ sized with the others for steps within 1.6 of the fine-2 range at slow-cold
XMN1 out in vn1 vss sg13_lv_nmos w=0.575u l=0.13u as=0.1955p ad=0.1955p ps=1.83u pd=1.83u

* Switch starving pair 2
XMPI2 enb2 en2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNI2 enb2 en2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMTP2N gp2 enb2 vbp vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMTP2P gp2 en2 vbp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUP2 gp2 enb2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMTN2N gn2 enb2 vbn vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMTN2P gn2 en2 vbn vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDN2 gn2 en2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Tri-state inverter 2, on while en2 is low
XMPS2 vp2 gp2 vdd vdd sg13_lv_pmos w=9.424u l=0.26u as=3.204p ad=3.204p ps=19.53u pd=19.53u $ 31 times the switch, as the main head
XMNS2 vn2 gn2 vss vss sg13_lv_nmos w=4.56u l=0.26u as=1.55p ad=1.55p ps=9.8u pd=9.8u
XMP2 out in vp2 vdd sg13_lv_pmos w=0.304u l=0.13u as=0.1034p ad=0.1034p ps=1.288u pd=1.288u $ sized with the others for steps within 1.6 of the fine-2 range at slow-cold
XMN2 out in vn2 vss sg13_lv_nmos w=0.304u l=0.13u as=0.1034p ad=0.1034p ps=1.288u pd=1.288u

* Switch starving pair 3
XMPI3 enb3 en3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNI3 enb3 en3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMTP3N gp3 enb3 vbp vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMTP3P gp3 en3 vbp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUP3 gp3 enb3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMTN3N gn3 enb3 vbn vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMTN3P gn3 en3 vbn vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDN3 gn3 en3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Tri-state inverter 3, on while en3 is low
XMPS3 vp3 gp3 vdd vdd sg13_lv_pmos w=3.1u l=0.26u as=1.054p ad=1.054p ps=6.88u pd=6.88u $ 31 times 0.1u, a third weaker than the switch's own share
XMNS3 vn3 gn3 vss vss sg13_lv_nmos w=1.5u l=0.26u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMP3 out in vp3 vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum width, and 0.2u long to weaken it, because the last step led at slow-cold
XMN3 out in vn3 vss sg13_lv_nmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends fine1_stage
