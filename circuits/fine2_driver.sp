* fine-2 node driver
* Three starved inverters, tapered by about 2.3, drive the fine-2 node, its loads and the group gates.
.subckt fine2_driver in out vbn vbp vdd vss

* Starve each stage through its own head and foot
* Each head is a coarse cell's ratio to its switch, split into fingers of 10u or less.
* The kit's models lose pmos current and gain nmos current on single fingers much wider than 10u.
* Junction areas are the whole device's, from the kit's formula for shared diffusions, since the model divides them by ng.
XMPS1 vp1 vbp vdd vdd sg13_lv_pmos w=30.0u l=0.26u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u $ coarse cell ratio, 27 times the switch
XMNS1 vn1 vbn vss vss sg13_lv_nmos w=12.0u l=0.26u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ coarse cell ratio, 13 times the switch
XMPS2 vp2 vbp vdd vdd sg13_lv_pmos w=70.0u l=0.26u ng=7 as=14.8p ad=14.8p ps=82.96u pd=82.96u
XMNS2 vn2 vbn vss vss sg13_lv_nmos w=27.0u l=0.26u ng=3 as=6.48p ad=6.48p ps=37.44u pd=37.44u
XMPS3 vp3 vbp vdd vdd sg13_lv_pmos w=130.0u l=0.26u ng=13 as=26.2p ad=26.2p ps=145.2u pd=145.2u $ coarse cell ratio, so the range follows the bias
XMNS3 vn3 vbn vss vss sg13_lv_nmos w=50.0u l=0.26u ng=5 as=11p ad=11p ps=62.2u pd=62.2u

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
