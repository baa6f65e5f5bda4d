* dco clock buffer
.subckt clk_buffer in out vbn vbp vdd vss

* Starve each stage through its own head and foot
* Separate heads keep the output stage's current off the input stage.
XMPS1 vp1 vbp vdd vdd sg13_lv_pmos w=16u l=1.04u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ the coarse cell head's ratio at four times its length, for matching
XMNS1 vn1 vbn vss vss sg13_lv_nmos w=8u l=1.04u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ the coarse cell foot's ratio at four times its length
XMPS2 vp2 vbp vdd vdd sg13_lv_pmos w=32u l=0.52u as=10.88p ad=10.88p ps=64.68u pd=64.68u $ four coarse cell heads' ratio at twice their length
XMNS2 vn2 vbn vss vss sg13_lv_nmos w=16u l=0.52u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ four coarse cell feet's ratio at twice their length

* Input stage
XMP1 mid in vp1 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, the line end also drives the ring gate, and 0.6u lengthened the ring's period by 82 ps
XMN1 mid in vn1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Output stage into about 15 fF
XMP2 out mid vp2 vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ fan-out of about 9; clk latency is outside the ring
XMN2 out mid vn2 vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends clk_buffer
