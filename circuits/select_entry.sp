* coarse select entry gate
.subckt select_entry bus entry inject vdd vss

* Inject the group bus into one coarse cell
* The output rests high unless both the bus and the entry select are high.
XMPB inject bus vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, eight share the bus; the load is one cell input and 2.5 um
XMPE inject entry vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static select, smallest
XMNB inject bus nx vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ bus input next to the output, the select is static
XMNE nx entry vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ wider static device keeps the stack short of the bus device
.ends select_entry
