* dco clock buffer
.subckt clk_buffer in out vbn vbp vdd vss

* Starve each stage through its own head and foot
* Separate heads keep the output stage's current off the input stage.
XMPS1 vp1 vbp vdd vdd sg13_lv_pmos w=4.0u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ coarse cell head, light starving
XMNS1 vn1 vbn vss vss sg13_lv_nmos w=2.0u l=0.26u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ coarse cell foot
XMPS2 vp2 vbp vdd vdd sg13_lv_pmos w=16.0u l=0.26u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ four coarse cell heads, as the four parallel cells had
XMNS2 vn2 vbn vss vss sg13_lv_nmos w=8.0u l=0.26u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ four coarse cell feet

* Input stage
* Its devices limit the starved stage's current, so their mismatch sets most of the buffer's.
* At 0.15u the offset's sigma was about 25 ps at tt, and at 0.6u the ring's period grew by 72 ps.
XMP1 mid in vp1 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ twice minimum for matching with the twin, the line end also drives the ring gate
XMN1 mid in vn1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Output stage into about 15 fF
XMP2 out mid vp2 vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ fan-out of about 9; clk latency is outside the ring
XMN2 out mid vn2 vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends clk_buffer
