* kick load unit
* One MOS capacitor on the ring node whose back plate a local inverter drives.
* A high enable gives the capacitor a channel and lengthens the delay.
.subckt kick_load node en vdd vss

* Drive the back plate
* The local inverter returns each edge's channel charge to the rails, so every unit sees the same plate whatever its weight.
XMPI plate en vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static, minimum
XMNI plate en vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ returns the channel charge of a 0.02 um2 gate, so minimum is enough

* Capacitor on the node
* Enabled, the plate sits at vss and the channel inverts while the node is high.
* Disabled, the plate sits at vdd and the channel cannot invert.
* A pmos capacitor of the same size gave no consistent step, so the unit has none.
XMC plate node plate vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ smallest device, about a seventh of a fine-2 load

* Inner wire
CWP plate vss 0.2f $ 1 um of Metal1 to the plate
.ends kick_load
