* fine-2 node driver
* Three starved inverters, tapered by about 2.3, drive the fine-2 node, its loads and the group gates.
.subckt fine2_driver in out vbn vbp vdd vss

* Starve each stage through its own head and foot
* Every head is lighter than a coarse cell's, for speed, and the output pmos head most of all.
XMPS1 vp1 vbp vdd vdd sg13_lv_pmos w=44.0u l=0.26u as=14.96p ad=14.96p ps=88.68u pd=88.68u $ 40 times the 1.1u pmos, lighter than a coarse cell for speed
XMNS1 vn1 vbn vss vss sg13_lv_nmos w=18.0u l=0.26u as=6.12p ad=6.12p ps=36.68u pd=36.68u $ 20 times the 0.9u nmos
XMPS2 vp2 vbp vdd vdd sg13_lv_pmos w=104.0u l=0.26u as=35.36p ad=35.36p ps=208.68u pd=208.68u
XMNS2 vn2 vbn vss vss sg13_lv_nmos w=40.0u l=0.26u as=13.6p ad=13.6p ps=80.68u pd=80.68u
XMPS3 vp3 vbp vdd vdd sg13_lv_pmos w=300.0u l=0.26u as=102.0p ad=102.0p ps=600.68u pd=600.68u $ 60 times the switch, so the node still rises fast at slow-cold where vbp leaves the head little overdrive
XMNS3 vn3 vbn vss vss sg13_lv_nmos w=100.0u l=0.26u as=34.0p ad=34.0p ps=200.68u pd=200.68u $ 26 times the switch, the coarse cell ratio

* Input stage, loading the fine-1 chain like a fine-1 stage
XMP1 m1 in vp1 vdd sg13_lv_pmos w=1.1u l=0.13u as=0.374p ad=0.374p ps=2.88u pd=2.88u $ 2u of gate, near a fine1_cell input
XMN1 m1 in vn1 vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
CW1 m1 vss 0.3f $ 1.5 um of Metal1

* Middle stage
XMP2 m2 m1 vp2 vdd sg13_lv_pmos w=2.6u l=0.13u as=0.884p ad=0.884p ps=5.88u pd=5.88u $ fan-out of about 2.4
XMN2 m2 m1 vn2 vss sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
CW2 m2 vss 0.5f $ 2.5 um of Metal1

* Output stage into about 40 fF
XMP3 out m2 vp3 vdd sg13_lv_pmos w=5.0u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ a wider stage adds its own drain and shrinks the fine-2 range
XMN3 out m2 vn3 vss sg13_lv_nmos w=3.8u l=0.13u as=1.292p ad=1.292p ps=8.28u pd=8.28u
.ends fine2_driver
