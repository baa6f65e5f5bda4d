* fine-2 node driver
* Three starved inverters, tapered by about 2.3, drive the fine-2 node, its loads and the group gates.
.subckt fine2_driver in out vbn vbp vdd vss

* Starve each stage through its own head and foot
* The output stage's head is a coarse cell's ratio to its switch, and the first two have 2.5 times that.
* Every head is split into fingers of 10u or less.
* The kit's models lose pmos current and gain nmos current on single fingers much wider than 10u.
* Junction areas are the whole device's, from the kit's formula for shared diffusions, since the model divides them by ng.
XMPS1 vp1 vbp vdd vdd sg13_lv_pmos w=75u l=0.26u ng=8 as=17.06p ad=14.25p ps=97.39u pd=78.04u $ 68 times the switch, the input stages do not set the fine-2 range
XMNS1 vn1 vbn vss vss sg13_lv_nmos w=30u l=0.26u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u $ 33 times the switch
XMPS2 vp2 vbp vdd vdd sg13_lv_pmos w=175u l=0.26u ng=18 as=36.17p ad=33.25p ps=201.9u pd=181.8u
XMNS2 vn2 vbn vss vss sg13_lv_nmos w=67.5u l=0.26u ng=7 as=14.27p ad=14.27p ps=80.1u pd=80.1u
XMPS3 vp3 vbp vdd vdd sg13_lv_pmos w=96.7u l=0.26u ng=10 as=21.27p ad=18.37p ps=120.4u pd=100.5u $ coarse cell ratio, so the range follows the bias
XMNS3 vn3 vbn vss vss sg13_lv_nmos w=37.2u l=0.26u ng=4 as=9.858p ad=7.068p ps=57.92u pd=38.72u

* Input stage, loading the fine-1 chain like a fine-1 stage
XMP1 m1 in vp1 vdd sg13_lv_pmos w=1.1u l=0.13u as=0.374p ad=0.374p ps=2.88u pd=2.88u $ 2u of gate, near a fine-1 stage input of the four-stage chain
XMN1 m1 in vn1 vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
CW1 m1 vss 0.3f $ 1.5 um of Metal1

* Middle stage
XMP2 m2 m1 vp2 vdd sg13_lv_pmos w=2.6u l=0.13u as=0.884p ad=0.884p ps=5.88u pd=5.88u $ fan-out of about 2.4
XMN2 m2 m1 vn2 vss sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
CW2 m2 vss 0.5f $ 2.5 um of Metal1

* Output stage into about 40 fF
XMP3 out m2 vp3 vdd sg13_lv_pmos w=3.72u l=0.13u as=1.265p ad=1.265p ps=8.12u pd=8.12u $ 0.74 of the earlier stage, which lengthens the fine-2 range to 1.6 fine-1 steps at slow-cold
XMN3 out m2 vn3 vss sg13_lv_nmos w=2.83u l=0.13u as=0.9622p ad=0.9622p ps=6.34u pd=6.34u
.ends fine2_driver
