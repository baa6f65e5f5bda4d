* divider output stage
* The last two stages of the divider's bit 0 and its output inverter. The divider and the
* detector's twin both instantiate this leaf, so the twin carries the very same devices.
.subckt divider_output clk x y qb out vdd vss

* Precharge y while clk is low, evaluate x while clk is high
* Every device is four times its first width, for matching with the twin. The y stack keeps its ratio
* to the qb stack, because a qb stack three times wider pulled qb low before y fell and glitched div.
XMP3 y clk vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ precharge within a half period
XMN2 y x b vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMN3 b clk vss vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u

* Pull qb low on the rising clk edge while y is high
XMP4 qb y vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMN4 qb clk c vss sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ sets clk to div
XMN5 c y vss vss sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u

* Drive the output
XMP5 out qb vdd vdd sg13_lv_pmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u $ drives div to the detector's three samplers, sharp edges shorten the aperture
XMN6 out qb vss vss sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
.ends divider_output
