* divider output stage
* The last two stages of the divider's bit 0 and its output inverter. The divider and the
* detector's twin both instantiate this leaf, so the twin carries the very same devices.
.subckt divider_output clk x y qb out vdd vss

* Precharge y while clk is low, evaluate x while clk is high
XMP3 y clk vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ precharge within a half period
XMN2 y x b vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMN3 b clk vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* Pull qb low on the rising clk edge while y is high
XMP4 qb y vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN4 qb clk c vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ sets clk to div
XMN5 c y vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Drive the output
XMP5 out qb vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ drives the detector wire
XMN6 out qb vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends divider_output
