* kick weight gate
* Enables one weight bit's kick units while kick and the bit are both high.
.subckt kick_gate kick weight en vdd vss

* Combine kick and the weight bit
* kick sits next to the output, because it switches every reference cycle and the weight only with the gear.
XMPK enb kick vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ no speed needed, twice minimum for a clean edge
XMPW enb weight vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNK enb kick mid vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack of two, so as wide as the pmos
XMNW mid weight vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
CWB enb vss 0.2f $ 1 um of Metal1 to the output stage

* Drive the units' enables
* Bit 4 drives sixteen unit inverters, 4.8u of gate, and about 11 um of wire.
XMPO en enb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ fan-out of about 6 at bit 4, and the edge comes once a reference period
XMNO en enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends kick_gate
