* coarse select group gate
.subckt select_group node group bus vdd vss

* Gate the fine-2 node with the group select
* The node input sits next to the output, because the group select is static while the ring runs.
XMPN nb node vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ 0.5u made the select path 35 ps slower at slow and the driver only 10 ps faster
XMPG nb group vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ static and off in the selected group, minimum
XMNN nb node nx vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ as wide as the pmos for the stack of two
XMNG nx group vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ in the stack, so as wide as the node device

* Drive the group bus
* The bus carries eight entry gates and 28 to 63 um of wire, 8 to 15 fF in all.
XMPB bus nb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 5u made the select path 23 ps slower at slow, from the NAND's load
XMNB bus nb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends select_group
