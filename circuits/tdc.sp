* recirculating TDC
.subckt tdc ref tdc_go tdc_clear vbn vbp l0 l1 l2 l3 l4 l5 t0 t1 t2 t3 t4 t5 t6 t7 vdd vss

* Ring gate, open for one reference period
xgate r8 r0 ref tdc_go run vdd vss tdc_gate

* Ring of eight coarse cells
xcell1 r0 vdd r1 vbn vbp vdd vss coarse_cell
xcell2 r1 vdd r2 vbn vbp vdd vss coarse_cell
xcell3 r2 vdd r3 vbn vbp vdd vss coarse_cell
xcell4 r3 vdd r4 vbn vbp vdd vss coarse_cell
xcell5 r4 vdd r5 vbn vbp vdd vss coarse_cell
xcell6 r5 vdd r6 vbn vbp vdd vss coarse_cell
xcell7 r6 vdd r7 vbn vbp vdd vss coarse_cell
xcell8 r7 vdd r8 vbn vbp vdd vss coarse_cell

* Tap captures, closed when run falls
xcap1 r1 run t0 vdd vss tdc_capture
xcap2 r2 run t1 vdd vss tdc_capture
xcap3 r3 run t2 vdd vss tdc_capture
xcap4 r4 run t3 vdd vss tdc_capture
xcap5 r5 run t4 vdd vss tdc_capture
xcap6 r6 run t5 vdd vss tdc_capture
xcap7 r7 run t6 vdd vss tdc_capture
xcap8 r8 run t7 vdd vss tdc_capture

* Lap counter on the captured last tap
* The count and the frozen taps then come from one sample, so they agree at the lap boundary.
xlaps t7 run tdc_clear l0 l1 l2 l3 l4 l5 vdd vss lap_counter

* Wire loads
* Each is Metal1 to Metal2 at about 0.2 fF/um.
cw0 r0 vss 0.5f $ 2.5 um between abutted cells, as on the DCO line
cw1 r1 vss 0.5f $ 2.5 um
cw2 r2 vss 0.5f $ 2.5 um
cw3 r3 vss 0.5f $ 2.5 um
cw4 r4 vss 0.5f $ 2.5 um
cw5 r5 vss 0.5f $ 2.5 um
cw6 r6 vss 0.5f $ 2.5 um
cw7 r7 vss 0.5f $ 2.5 um
cw8 r8 vss 2f $ 10 um back across the folded row to the gate
cwrun run vss 8f $ 40 um along the eight captures to the counter
.ends tdc
