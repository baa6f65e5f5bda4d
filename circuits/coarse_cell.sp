* coarse delay cell with inject
.subckt coarse_cell in inject out vbn vbp vdd vss

* Starve both stages through one head and one foot
XMPS vp vbp vdd vdd sg13_lv_pmos w=6.0u l=0.26u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ six times the 1u bias diode; 4u made the step 59 ps at tt
XMNS vn vbn vss vss sg13_lv_nmos w=3.0u l=0.26u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ six times the 0.5u bias diode

* NAND of the line and the inject input
* The line input sits next to the output, because inject rests high in every cell but the entry.
XMPA mid in vp vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ narrow devices carry the most current per um
XMPB mid inject vp vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ smallest load on the entry gate
XMNA mid in nx vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum; the foot limits the current, and 0.3u made the cell 16% slower
XMNB nx inject vn vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Output inverter
XMP out mid vp vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ wider output devices only add charge
XMN out mid vn vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends coarse_cell
