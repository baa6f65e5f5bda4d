* edge injection select bench
.include $ROOT/benches/lib/driver.sp

* Supplies and bias
VDD vdd 0 {vdd}
VSS vss 0 0
XBIAS vdd vss vss vbn vbp bias_beta

* Shape a ring edge
VIN src 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
XDRV src drv vdd vss bench_driver
XS1 drv vdd s1 vbn vbp vdd vss coarse_cell
CS1 s1 vss 0.5f $ 2.5 um to the node driver

* Drive the fine-2 node as the ring does
XD s1 node vbn vbp vdd vss fine2_driver

* Load the node with 48 fine-2 loads and two kick loads, all disabled
XF0 node vss vbn vbp vdd vss fine2_load
XF1 node vss vbn vbp vdd vss fine2_load
XF2 node vss vbn vbp vdd vss fine2_load
XF3 node vss vbn vbp vdd vss fine2_load
XF4 node vss vbn vbp vdd vss fine2_load
XF5 node vss vbn vbp vdd vss fine2_load
XF6 node vss vbn vbp vdd vss fine2_load
XF7 node vss vbn vbp vdd vss fine2_load
XF8 node vss vbn vbp vdd vss fine2_load
XF9 node vss vbn vbp vdd vss fine2_load
XF10 node vss vbn vbp vdd vss fine2_load
XF11 node vss vbn vbp vdd vss fine2_load
XF12 node vss vbn vbp vdd vss fine2_load
XF13 node vss vbn vbp vdd vss fine2_load
XF14 node vss vbn vbp vdd vss fine2_load
XF15 node vss vbn vbp vdd vss fine2_load
XF16 node vss vbn vbp vdd vss fine2_load
XF17 node vss vbn vbp vdd vss fine2_load
XF18 node vss vbn vbp vdd vss fine2_load
XF19 node vss vbn vbp vdd vss fine2_load
XF20 node vss vbn vbp vdd vss fine2_load
XF21 node vss vbn vbp vdd vss fine2_load
XF22 node vss vbn vbp vdd vss fine2_load
XF23 node vss vbn vbp vdd vss fine2_load
XF24 node vss vbn vbp vdd vss fine2_load
XF25 node vss vbn vbp vdd vss fine2_load
XF26 node vss vbn vbp vdd vss fine2_load
XF27 node vss vbn vbp vdd vss fine2_load
XF28 node vss vbn vbp vdd vss fine2_load
XF29 node vss vbn vbp vdd vss fine2_load
XF30 node vss vbn vbp vdd vss fine2_load
XF31 node vss vbn vbp vdd vss fine2_load
XF32 node vss vbn vbp vdd vss fine2_load
XF33 node vss vbn vbp vdd vss fine2_load
XF34 node vss vbn vbp vdd vss fine2_load
XF35 node vss vbn vbp vdd vss fine2_load
XF36 node vss vbn vbp vdd vss fine2_load
XF37 node vss vbn vbp vdd vss fine2_load
XF38 node vss vbn vbp vdd vss fine2_load
XF39 node vss vbn vbp vdd vss fine2_load
XF40 node vss vbn vbp vdd vss fine2_load
XF41 node vss vbn vbp vdd vss fine2_load
XF42 node vss vbn vbp vdd vss fine2_load
XF43 node vss vbn vbp vdd vss fine2_load
XF44 node vss vbn vbp vdd vss fine2_load
XF45 node vss vbn vbp vdd vss fine2_load
XF46 node vss vbn vbp vdd vss fine2_load
XF47 node vss vbn vbp vdd vss fine2_load
XF48 node vss vbn vbp vdd vss fine2_load
XF49 node vss vbn vbp vdd vss fine2_load
CNODE node vss 5f $ 25 um of Metal1 and Metal2 along the fine-2 loads

* Broadcast to eight group gates, group 0 selected
XG0 node vdd bus0 vdd vss select_group
XG1 node vss bus1 vdd vss select_group
XG2 node vss bus2 vdd vss select_group
XG3 node vss bus3 vdd vss select_group
XG4 node vss bus4 vdd vss select_group
XG5 node vss bus5 vdd vss select_group
XG6 node vss bus6 vdd vss select_group
XG7 node vss bus7 vdd vss select_group
CBC node vss 2f $ 10 um across the clustered group gates

* Group bus 0 with its eight entry gates, entry 0 selected
XE0 bus0 vdd inj0 vdd vss select_entry
XE1 bus0 vss inj1 vdd vss select_entry
XE2 bus0 vss inj2 vdd vss select_entry
XE3 bus0 vss inj3 vdd vss select_entry
XE4 bus0 vss inj4 vdd vss select_entry
XE5 bus0 vss inj5 vdd vss select_entry
XE6 bus0 vss inj6 vdd vss select_entry
XE7 bus0 vss inj7 vdd vss select_entry
CBUS0 bus0 vss 5.6f $ 28 um, 3 um from the gates to row 0 and 25 um along it

* Entry cell, the last cell of the line, whose line input rests high
CINJ0 inj0 vss 0.5f $ 2.5 um from the entry gate to its cell
XC64 vdd inj0 end vbn vbp vdd vss coarse_cell

* Load the line end with the ring gate and the clk buffer
XGATE end gate vss vss vss vss run vdd vss dco_gate
XCLKB end clk vbn vbp vdd vss clk_buffer
CEND end vss 1f $ 5 um to the ring gate and the clk buffer
CCLK clk vss 15f $ divider and output buffer inputs with 30 um of wire

.csparam vmid={vdd/2}
.option method=trap
* Step at most 2 ps and stop after the second pulse
* The fine-2 loads make each step cost about twenty times more at slow-cold than at slow.
.tran 2p 9n

.control
set num_threads=1
run

* Time each part on the second pulse, node rising and falling
meas tran bc_r trig v(node) val=$&vmid rise=2 targ v(bus0) val=$&vmid rise=2
meas tran bc_f trig v(node) val=$&vmid fall=2 targ v(bus0) val=$&vmid fall=2
meas tran en_r trig v(bus0) val=$&vmid rise=2 targ v(inj0) val=$&vmid fall=2
meas tran en_f trig v(bus0) val=$&vmid fall=2 targ v(inj0) val=$&vmid rise=2
meas tran ce_r trig v(inj0) val=$&vmid fall=2 targ v(end) val=$&vmid fall=2
meas tran ce_f trig v(inj0) val=$&vmid rise=2 targ v(end) val=$&vmid rise=2
meas tran dr_r trig v(s1) val=$&vmid fall=2 targ v(node) val=$&vmid rise=2
meas tran dr_f trig v(s1) val=$&vmid rise=2 targ v(node) val=$&vmid fall=2
meas tran ck_r trig v(end) val=$&vmid fall=2 targ v(clk) val=$&vmid fall=2
meas tran ck_f trig v(end) val=$&vmid rise=2 targ v(clk) val=$&vmid rise=2

* Report in picoseconds, means of the two ring edges
let broadcast_ps = (bc_r + bc_f)*0.5e12
let entry_gate_ps = (en_r + en_f)*0.5e12
let entry_cell_ps = (ce_r + ce_f)*0.5e12
let level_ps = broadcast_ps + entry_gate_ps
let path_ps = level_ps + entry_cell_ps
let driver_ps = (dr_r + dr_f)*0.5e12
let clk_buffer_ps = (ck_r + ck_f)*0.5e12
let path_rise_ps = (bc_r + en_r + ce_r)*1e12
let path_fall_ps = (bc_f + en_f + ce_f)*1e12
echo "inject_broadcast_ps = $&broadcast_ps"
echo "inject_entry_gate_ps = $&entry_gate_ps"
echo "inject_level_ps = $&level_ps"
echo "inject_entry_cell_ps = $&entry_cell_ps"
echo "inject_path_ps = $&path_ps"
echo "inject_path_node_rise_ps = $&path_rise_ps"
echo "inject_path_node_fall_ps = $&path_fall_ps"
echo "clk_buffer_ps = $&clk_buffer_ps"

* Report the node driver too, since the group gates load its node
echo "inject_node_driver_ps = $&driver_ps"

* Report the bias at rest
let vbn_v = v(vbn)[0]
let vbp_v = v(vbp)[0]
echo "bias_vbn_v = $&vbn_v"
echo "bias_vbp_v = $&vbp_v"
.endc
.end
