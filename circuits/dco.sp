* digitally controlled ring oscillator
* Written by scripts/make_dco.py. Edit the script and run it again rather than this file.
.subckt dco ref go acq tc kick kick_weight0 kick_weight1 kick_weight2 kick_weight3 kick_weight4 group0 group1 group2 group3 group4 group5 group6 group7 entry0 entry1 entry2 entry3 entry4 entry5 entry6 entry7 f1_0 f1_1 f1_2 f1_3 f1_4 f1_5 f1_6 f1_7
+ f2_0 f2_1 f2_2 f2_3 f2_4 f2_5 f2_6 f2_7 f2_8 f2_9 f2_10 f2_11 f2_12 f2_13 f2_14 f2_15 f2_16 f2_17 f2_18 f2_19 f2_20 f2_21 f2_22 f2_23 f2_24 f2_25 f2_26 f2_27 f2_28 f2_29 f2_30 f2_31 f2_32 f2_33 f2_34 f2_35 f2_36 f2_37 f2_38 f2_39 f2_40 f2_41 f2_42 f2_43 f2_44 f2_45 f2_46 f2_47
+ vbn vbp clk run vdd vss
+ allowance=0

* Close the ring at the line end
XGATE line64 gate ref go acq tc run vdd vss dco_gate
CGATE gate vss 1f $ 5 um of Metal1 to the first fine-1 stage

* Layout allowance on the fine-stage nodes
* allowance=1 slows the ring gate, each fine-1 stage and the node driver to 0.6 of their schematic speed at slow.
* The same capacitances hold at every corner, and the fine benches carry the same values.
CALLOW_GATE gate vss {allowance*17.6e-15}
CALLOW_F1_0 f1n0 vss {allowance*9.9e-15}
CALLOW_F1_1 f1n1 vss {allowance*9.9e-15}
CALLOW_NODE node vss {allowance*125.0e-15}

* Fine-1 chain
* The thermometer alternates between the two stages and turns off each stage's widest tri-state first.
* Bit 2k + s drives enable k of stage s, so f1_0 and f1_1 take the widest and f1_6 and f1_7 the narrowest.
XF1_0 gate f1n0 f1_0 f1_2 f1_4 f1_6 vbn vbp vdd vss fine1_stage
XF1_1 f1n0 f1n1 f1_1 f1_3 f1_5 f1_7 vbn vbp vdd vss fine1_stage
CF1_0 f1n0 vss 0.6f $ 3 um of Metal1 to the next stage
CF1_1 f1n1 vss 0.6f $ 3 um of Metal1 to the next stage

* Drive the fine-2 node
XDRV f1n1 node vbn vbp vdd vss fine2_driver

* Fine-2 loads
XF2_0 node f2_0 vbn vbp vdd vss fine2_load
XF2_1 node f2_1 vbn vbp vdd vss fine2_load
XF2_2 node f2_2 vbn vbp vdd vss fine2_load
XF2_3 node f2_3 vbn vbp vdd vss fine2_load
XF2_4 node f2_4 vbn vbp vdd vss fine2_load
XF2_5 node f2_5 vbn vbp vdd vss fine2_load
XF2_6 node f2_6 vbn vbp vdd vss fine2_load
XF2_7 node f2_7 vbn vbp vdd vss fine2_load
XF2_8 node f2_8 vbn vbp vdd vss fine2_load
XF2_9 node f2_9 vbn vbp vdd vss fine2_load
XF2_10 node f2_10 vbn vbp vdd vss fine2_load
XF2_11 node f2_11 vbn vbp vdd vss fine2_load
XF2_12 node f2_12 vbn vbp vdd vss fine2_load
XF2_13 node f2_13 vbn vbp vdd vss fine2_load
XF2_14 node f2_14 vbn vbp vdd vss fine2_load
XF2_15 node f2_15 vbn vbp vdd vss fine2_load
XF2_16 node f2_16 vbn vbp vdd vss fine2_load
XF2_17 node f2_17 vbn vbp vdd vss fine2_load
XF2_18 node f2_18 vbn vbp vdd vss fine2_load
XF2_19 node f2_19 vbn vbp vdd vss fine2_load
XF2_20 node f2_20 vbn vbp vdd vss fine2_load
XF2_21 node f2_21 vbn vbp vdd vss fine2_load
XF2_22 node f2_22 vbn vbp vdd vss fine2_load
XF2_23 node f2_23 vbn vbp vdd vss fine2_load
XF2_24 node f2_24 vbn vbp vdd vss fine2_load
XF2_25 node f2_25 vbn vbp vdd vss fine2_load
XF2_26 node f2_26 vbn vbp vdd vss fine2_load
XF2_27 node f2_27 vbn vbp vdd vss fine2_load
XF2_28 node f2_28 vbn vbp vdd vss fine2_load
XF2_29 node f2_29 vbn vbp vdd vss fine2_load
XF2_30 node f2_30 vbn vbp vdd vss fine2_load
XF2_31 node f2_31 vbn vbp vdd vss fine2_load
XF2_32 node f2_32 vbn vbp vdd vss fine2_load
XF2_33 node f2_33 vbn vbp vdd vss fine2_load
XF2_34 node f2_34 vbn vbp vdd vss fine2_load
XF2_35 node f2_35 vbn vbp vdd vss fine2_load
XF2_36 node f2_36 vbn vbp vdd vss fine2_load
XF2_37 node f2_37 vbn vbp vdd vss fine2_load
XF2_38 node f2_38 vbn vbp vdd vss fine2_load
XF2_39 node f2_39 vbn vbp vdd vss fine2_load
XF2_40 node f2_40 vbn vbp vdd vss fine2_load
XF2_41 node f2_41 vbn vbp vdd vss fine2_load
XF2_42 node f2_42 vbn vbp vdd vss fine2_load
XF2_43 node f2_43 vbn vbp vdd vss fine2_load
XF2_44 node f2_44 vbn vbp vdd vss fine2_load
XF2_45 node f2_45 vbn vbp vdd vss fine2_load
XF2_46 node f2_46 vbn vbp vdd vss fine2_load
XF2_47 node f2_47 vbn vbp vdd vss fine2_load
CNODE node vss 7f $ 25 um along the fine-2 loads and 10 um across the group gates, at 0.2 fF/um

* Kick bank
* Bit i enables 2^i units, placed in a row beside the fine-2 loads.
XKG0 kick kick_weight0 kick_en0 vdd vss kick_gate
XKG1 kick kick_weight1 kick_en1 vdd vss kick_gate
XKG2 kick kick_weight2 kick_en2 vdd vss kick_gate
XKG3 kick kick_weight3 kick_en3 vdd vss kick_gate
XKG4 kick kick_weight4 kick_en4 vdd vss kick_gate
XKICK0_0 node kick_en0 vdd vss kick_load
XKICK1_0 node kick_en1 vdd vss kick_load
XKICK1_1 node kick_en1 vdd vss kick_load
XKICK2_0 node kick_en2 vdd vss kick_load
XKICK2_1 node kick_en2 vdd vss kick_load
XKICK2_2 node kick_en2 vdd vss kick_load
XKICK2_3 node kick_en2 vdd vss kick_load
XKICK3_0 node kick_en3 vdd vss kick_load
XKICK3_1 node kick_en3 vdd vss kick_load
XKICK3_2 node kick_en3 vdd vss kick_load
XKICK3_3 node kick_en3 vdd vss kick_load
XKICK3_4 node kick_en3 vdd vss kick_load
XKICK3_5 node kick_en3 vdd vss kick_load
XKICK3_6 node kick_en3 vdd vss kick_load
XKICK3_7 node kick_en3 vdd vss kick_load
XKICK4_0 node kick_en4 vdd vss kick_load
XKICK4_1 node kick_en4 vdd vss kick_load
XKICK4_2 node kick_en4 vdd vss kick_load
XKICK4_3 node kick_en4 vdd vss kick_load
XKICK4_4 node kick_en4 vdd vss kick_load
XKICK4_5 node kick_en4 vdd vss kick_load
XKICK4_6 node kick_en4 vdd vss kick_load
XKICK4_7 node kick_en4 vdd vss kick_load
XKICK4_8 node kick_en4 vdd vss kick_load
XKICK4_9 node kick_en4 vdd vss kick_load
XKICK4_10 node kick_en4 vdd vss kick_load
XKICK4_11 node kick_en4 vdd vss kick_load
XKICK4_12 node kick_en4 vdd vss kick_load
XKICK4_13 node kick_en4 vdd vss kick_load
XKICK4_14 node kick_en4 vdd vss kick_load
XKICK4_15 node kick_en4 vdd vss kick_load
CKEN0 kick_en0 vss 0.70f $ 3.5 um, 3 um from the gate and 0.5 um a unit
CKEN1 kick_en1 vss 0.80f $ 4 um, 3 um from the gate and 0.5 um a unit
CKEN2 kick_en2 vss 1.00f $ 5 um, 3 um from the gate and 0.5 um a unit
CKEN3 kick_en3 vss 1.40f $ 7 um, 3 um from the gate and 0.5 um a unit
CKEN4 kick_en4 vss 2.20f $ 11 um, 3 um from the gate and 0.5 um a unit
CKNODE node vss 3.1f $ 15.5 um along 31 units at 0.5 um
CKICK kick vss 2f $ 10 um across the five gates

* Broadcast the node to the group buses
* The group gates sit together beside the node, and group 0's row is the nearest, so code 0 has the shortest bus.
XG0 node group0 bus0 vdd vss select_group
XG1 node group1 bus1 vdd vss select_group
XG2 node group2 bus2 vdd vss select_group
XG3 node group3 bus3 vdd vss select_group
XG4 node group4 bus4 vdd vss select_group
XG5 node group5 bus5 vdd vss select_group
XG6 node group6 bus6 vdd vss select_group
XG7 node group7 bus7 vdd vss select_group
CBUS0 bus0 vss 5.6f $ 28 um, 3 um to row 0 and 25 um along it
CBUS1 bus1 vss 6.6f $ 33 um, 8 um to row 1 and 25 um along it
CBUS2 bus2 vss 7.6f $ 38 um, 13 um to row 2 and 25 um along it
CBUS3 bus3 vss 8.6f $ 43 um, 18 um to row 3 and 25 um along it
CBUS4 bus4 vss 9.6f $ 48 um, 23 um to row 4 and 25 um along it
CBUS5 bus5 vss 10.6f $ 53 um, 28 um to row 5 and 25 um along it
CBUS6 bus6 vss 11.6f $ 58 um, 33 um to row 6 and 25 um along it
CBUS7 bus7 vss 12.6f $ 63 um, 38 um to row 7 and 25 um along it

* Entry gates
* Group g, entry e feeds cell 64 - (8g + e), so code c leaves c cells after the entry cell.
XE0_0 bus0 entry0 inj64 vdd vss select_entry
XE0_1 bus0 entry1 inj63 vdd vss select_entry
XE0_2 bus0 entry2 inj62 vdd vss select_entry
XE0_3 bus0 entry3 inj61 vdd vss select_entry
XE0_4 bus0 entry4 inj60 vdd vss select_entry
XE0_5 bus0 entry5 inj59 vdd vss select_entry
XE0_6 bus0 entry6 inj58 vdd vss select_entry
XE0_7 bus0 entry7 inj57 vdd vss select_entry
XE1_0 bus1 entry0 inj56 vdd vss select_entry
XE1_1 bus1 entry1 inj55 vdd vss select_entry
XE1_2 bus1 entry2 inj54 vdd vss select_entry
XE1_3 bus1 entry3 inj53 vdd vss select_entry
XE1_4 bus1 entry4 inj52 vdd vss select_entry
XE1_5 bus1 entry5 inj51 vdd vss select_entry
XE1_6 bus1 entry6 inj50 vdd vss select_entry
XE1_7 bus1 entry7 inj49 vdd vss select_entry
XE2_0 bus2 entry0 inj48 vdd vss select_entry
XE2_1 bus2 entry1 inj47 vdd vss select_entry
XE2_2 bus2 entry2 inj46 vdd vss select_entry
XE2_3 bus2 entry3 inj45 vdd vss select_entry
XE2_4 bus2 entry4 inj44 vdd vss select_entry
XE2_5 bus2 entry5 inj43 vdd vss select_entry
XE2_6 bus2 entry6 inj42 vdd vss select_entry
XE2_7 bus2 entry7 inj41 vdd vss select_entry
XE3_0 bus3 entry0 inj40 vdd vss select_entry
XE3_1 bus3 entry1 inj39 vdd vss select_entry
XE3_2 bus3 entry2 inj38 vdd vss select_entry
XE3_3 bus3 entry3 inj37 vdd vss select_entry
XE3_4 bus3 entry4 inj36 vdd vss select_entry
XE3_5 bus3 entry5 inj35 vdd vss select_entry
XE3_6 bus3 entry6 inj34 vdd vss select_entry
XE3_7 bus3 entry7 inj33 vdd vss select_entry
XE4_0 bus4 entry0 inj32 vdd vss select_entry
XE4_1 bus4 entry1 inj31 vdd vss select_entry
XE4_2 bus4 entry2 inj30 vdd vss select_entry
XE4_3 bus4 entry3 inj29 vdd vss select_entry
XE4_4 bus4 entry4 inj28 vdd vss select_entry
XE4_5 bus4 entry5 inj27 vdd vss select_entry
XE4_6 bus4 entry6 inj26 vdd vss select_entry
XE4_7 bus4 entry7 inj25 vdd vss select_entry
XE5_0 bus5 entry0 inj24 vdd vss select_entry
XE5_1 bus5 entry1 inj23 vdd vss select_entry
XE5_2 bus5 entry2 inj22 vdd vss select_entry
XE5_3 bus5 entry3 inj21 vdd vss select_entry
XE5_4 bus5 entry4 inj20 vdd vss select_entry
XE5_5 bus5 entry5 inj19 vdd vss select_entry
XE5_6 bus5 entry6 inj18 vdd vss select_entry
XE5_7 bus5 entry7 inj17 vdd vss select_entry
XE6_0 bus6 entry0 inj16 vdd vss select_entry
XE6_1 bus6 entry1 inj15 vdd vss select_entry
XE6_2 bus6 entry2 inj14 vdd vss select_entry
XE6_3 bus6 entry3 inj13 vdd vss select_entry
XE6_4 bus6 entry4 inj12 vdd vss select_entry
XE6_5 bus6 entry5 inj11 vdd vss select_entry
XE6_6 bus6 entry6 inj10 vdd vss select_entry
XE6_7 bus6 entry7 inj9 vdd vss select_entry
XE7_0 bus7 entry0 inj8 vdd vss select_entry
XE7_1 bus7 entry1 inj7 vdd vss select_entry
XE7_2 bus7 entry2 inj6 vdd vss select_entry
XE7_3 bus7 entry3 inj5 vdd vss select_entry
XE7_4 bus7 entry4 inj4 vdd vss select_entry
XE7_5 bus7 entry5 inj3 vdd vss select_entry
XE7_6 bus7 entry6 inj2 vdd vss select_entry
XE7_7 bus7 entry7 inj1 vdd vss select_entry
CINJ1 inj1 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ2 inj2 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ3 inj3 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ4 inj4 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ5 inj5 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ6 inj6 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ7 inj7 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ8 inj8 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ9 inj9 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ10 inj10 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ11 inj11 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ12 inj12 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ13 inj13 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ14 inj14 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ15 inj15 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ16 inj16 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ17 inj17 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ18 inj18 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ19 inj19 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ20 inj20 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ21 inj21 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ22 inj22 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ23 inj23 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ24 inj24 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ25 inj25 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ26 inj26 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ27 inj27 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ28 inj28 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ29 inj29 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ30 inj30 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ31 inj31 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ32 inj32 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ33 inj33 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ34 inj34 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ35 inj35 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ36 inj36 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ37 inj37 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ38 inj38 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ39 inj39 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ40 inj40 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ41 inj41 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ42 inj42 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ43 inj43 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ44 inj44 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ45 inj45 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ46 inj46 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ47 inj47 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ48 inj48 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ49 inj49 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ50 inj50 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ51 inj51 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ52 inj52 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ53 inj53 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ54 inj54 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ55 inj55 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ56 inj56 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ57 inj57 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ58 inj58 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ59 inj59 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ60 inj60 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ61 inj61 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ62 inj62 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ63 inj63 vss 0.5f $ 2.5 um from the entry gate to its cell
CINJ64 inj64 vss 0.5f $ 2.5 um from the entry gate to its cell

* Coarse line, first input tied high
* The rows of eight run back and forth, so a row end turns in about 5 um.
XC1 vdd inj1 line1 vbn vbp vdd vss coarse_cell
XC2 line1 inj2 line2 vbn vbp vdd vss coarse_cell
XC3 line2 inj3 line3 vbn vbp vdd vss coarse_cell
XC4 line3 inj4 line4 vbn vbp vdd vss coarse_cell
XC5 line4 inj5 line5 vbn vbp vdd vss coarse_cell
XC6 line5 inj6 line6 vbn vbp vdd vss coarse_cell
XC7 line6 inj7 line7 vbn vbp vdd vss coarse_cell
XC8 line7 inj8 line8 vbn vbp vdd vss coarse_cell
XC9 line8 inj9 line9 vbn vbp vdd vss coarse_cell
XC10 line9 inj10 line10 vbn vbp vdd vss coarse_cell
XC11 line10 inj11 line11 vbn vbp vdd vss coarse_cell
XC12 line11 inj12 line12 vbn vbp vdd vss coarse_cell
XC13 line12 inj13 line13 vbn vbp vdd vss coarse_cell
XC14 line13 inj14 line14 vbn vbp vdd vss coarse_cell
XC15 line14 inj15 line15 vbn vbp vdd vss coarse_cell
XC16 line15 inj16 line16 vbn vbp vdd vss coarse_cell
XC17 line16 inj17 line17 vbn vbp vdd vss coarse_cell
XC18 line17 inj18 line18 vbn vbp vdd vss coarse_cell
XC19 line18 inj19 line19 vbn vbp vdd vss coarse_cell
XC20 line19 inj20 line20 vbn vbp vdd vss coarse_cell
XC21 line20 inj21 line21 vbn vbp vdd vss coarse_cell
XC22 line21 inj22 line22 vbn vbp vdd vss coarse_cell
XC23 line22 inj23 line23 vbn vbp vdd vss coarse_cell
XC24 line23 inj24 line24 vbn vbp vdd vss coarse_cell
XC25 line24 inj25 line25 vbn vbp vdd vss coarse_cell
XC26 line25 inj26 line26 vbn vbp vdd vss coarse_cell
XC27 line26 inj27 line27 vbn vbp vdd vss coarse_cell
XC28 line27 inj28 line28 vbn vbp vdd vss coarse_cell
XC29 line28 inj29 line29 vbn vbp vdd vss coarse_cell
XC30 line29 inj30 line30 vbn vbp vdd vss coarse_cell
XC31 line30 inj31 line31 vbn vbp vdd vss coarse_cell
XC32 line31 inj32 line32 vbn vbp vdd vss coarse_cell
XC33 line32 inj33 line33 vbn vbp vdd vss coarse_cell
XC34 line33 inj34 line34 vbn vbp vdd vss coarse_cell
XC35 line34 inj35 line35 vbn vbp vdd vss coarse_cell
XC36 line35 inj36 line36 vbn vbp vdd vss coarse_cell
XC37 line36 inj37 line37 vbn vbp vdd vss coarse_cell
XC38 line37 inj38 line38 vbn vbp vdd vss coarse_cell
XC39 line38 inj39 line39 vbn vbp vdd vss coarse_cell
XC40 line39 inj40 line40 vbn vbp vdd vss coarse_cell
XC41 line40 inj41 line41 vbn vbp vdd vss coarse_cell
XC42 line41 inj42 line42 vbn vbp vdd vss coarse_cell
XC43 line42 inj43 line43 vbn vbp vdd vss coarse_cell
XC44 line43 inj44 line44 vbn vbp vdd vss coarse_cell
XC45 line44 inj45 line45 vbn vbp vdd vss coarse_cell
XC46 line45 inj46 line46 vbn vbp vdd vss coarse_cell
XC47 line46 inj47 line47 vbn vbp vdd vss coarse_cell
XC48 line47 inj48 line48 vbn vbp vdd vss coarse_cell
XC49 line48 inj49 line49 vbn vbp vdd vss coarse_cell
XC50 line49 inj50 line50 vbn vbp vdd vss coarse_cell
XC51 line50 inj51 line51 vbn vbp vdd vss coarse_cell
XC52 line51 inj52 line52 vbn vbp vdd vss coarse_cell
XC53 line52 inj53 line53 vbn vbp vdd vss coarse_cell
XC54 line53 inj54 line54 vbn vbp vdd vss coarse_cell
XC55 line54 inj55 line55 vbn vbp vdd vss coarse_cell
XC56 line55 inj56 line56 vbn vbp vdd vss coarse_cell
XC57 line56 inj57 line57 vbn vbp vdd vss coarse_cell
XC58 line57 inj58 line58 vbn vbp vdd vss coarse_cell
XC59 line58 inj59 line59 vbn vbp vdd vss coarse_cell
XC60 line59 inj60 line60 vbn vbp vdd vss coarse_cell
XC61 line60 inj61 line61 vbn vbp vdd vss coarse_cell
XC62 line61 inj62 line62 vbn vbp vdd vss coarse_cell
XC63 line62 inj63 line63 vbn vbp vdd vss coarse_cell
XC64 line63 inj64 line64 vbn vbp vdd vss coarse_cell
CLINE1 line1 vss 0.5f $ 2.5 um to the next cell
CLINE2 line2 vss 0.5f $ 2.5 um to the next cell
CLINE3 line3 vss 0.5f $ 2.5 um to the next cell
CLINE4 line4 vss 0.5f $ 2.5 um to the next cell
CLINE5 line5 vss 0.5f $ 2.5 um to the next cell
CLINE6 line6 vss 0.5f $ 2.5 um to the next cell
CLINE7 line7 vss 0.5f $ 2.5 um to the next cell
CLINE8 line8 vss 1f $ 5 um around the row end
CLINE9 line9 vss 0.5f $ 2.5 um to the next cell
CLINE10 line10 vss 0.5f $ 2.5 um to the next cell
CLINE11 line11 vss 0.5f $ 2.5 um to the next cell
CLINE12 line12 vss 0.5f $ 2.5 um to the next cell
CLINE13 line13 vss 0.5f $ 2.5 um to the next cell
CLINE14 line14 vss 0.5f $ 2.5 um to the next cell
CLINE15 line15 vss 0.5f $ 2.5 um to the next cell
CLINE16 line16 vss 1f $ 5 um around the row end
CLINE17 line17 vss 0.5f $ 2.5 um to the next cell
CLINE18 line18 vss 0.5f $ 2.5 um to the next cell
CLINE19 line19 vss 0.5f $ 2.5 um to the next cell
CLINE20 line20 vss 0.5f $ 2.5 um to the next cell
CLINE21 line21 vss 0.5f $ 2.5 um to the next cell
CLINE22 line22 vss 0.5f $ 2.5 um to the next cell
CLINE23 line23 vss 0.5f $ 2.5 um to the next cell
CLINE24 line24 vss 1f $ 5 um around the row end
CLINE25 line25 vss 0.5f $ 2.5 um to the next cell
CLINE26 line26 vss 0.5f $ 2.5 um to the next cell
CLINE27 line27 vss 0.5f $ 2.5 um to the next cell
CLINE28 line28 vss 0.5f $ 2.5 um to the next cell
CLINE29 line29 vss 0.5f $ 2.5 um to the next cell
CLINE30 line30 vss 0.5f $ 2.5 um to the next cell
CLINE31 line31 vss 0.5f $ 2.5 um to the next cell
CLINE32 line32 vss 1f $ 5 um around the row end
CLINE33 line33 vss 0.5f $ 2.5 um to the next cell
CLINE34 line34 vss 0.5f $ 2.5 um to the next cell
CLINE35 line35 vss 0.5f $ 2.5 um to the next cell
CLINE36 line36 vss 0.5f $ 2.5 um to the next cell
CLINE37 line37 vss 0.5f $ 2.5 um to the next cell
CLINE38 line38 vss 0.5f $ 2.5 um to the next cell
CLINE39 line39 vss 0.5f $ 2.5 um to the next cell
CLINE40 line40 vss 1f $ 5 um around the row end
CLINE41 line41 vss 0.5f $ 2.5 um to the next cell
CLINE42 line42 vss 0.5f $ 2.5 um to the next cell
CLINE43 line43 vss 0.5f $ 2.5 um to the next cell
CLINE44 line44 vss 0.5f $ 2.5 um to the next cell
CLINE45 line45 vss 0.5f $ 2.5 um to the next cell
CLINE46 line46 vss 0.5f $ 2.5 um to the next cell
CLINE47 line47 vss 0.5f $ 2.5 um to the next cell
CLINE48 line48 vss 1f $ 5 um around the row end
CLINE49 line49 vss 0.5f $ 2.5 um to the next cell
CLINE50 line50 vss 0.5f $ 2.5 um to the next cell
CLINE51 line51 vss 0.5f $ 2.5 um to the next cell
CLINE52 line52 vss 0.5f $ 2.5 um to the next cell
CLINE53 line53 vss 0.5f $ 2.5 um to the next cell
CLINE54 line54 vss 0.5f $ 2.5 um to the next cell
CLINE55 line55 vss 0.5f $ 2.5 um to the next cell
CLINE56 line56 vss 1f $ 5 um around the row end
CLINE57 line57 vss 0.5f $ 2.5 um to the next cell
CLINE58 line58 vss 0.5f $ 2.5 um to the next cell
CLINE59 line59 vss 0.5f $ 2.5 um to the next cell
CLINE60 line60 vss 0.5f $ 2.5 um to the next cell
CLINE61 line61 vss 0.5f $ 2.5 um to the next cell
CLINE62 line62 vss 0.5f $ 2.5 um to the next cell
CLINE63 line63 vss 0.5f $ 2.5 um to the next cell
CLINE64 line64 vss 1f $ 5 um to the ring gate and the clk buffer

* Buffer clk
XCLK line64 clk vbn vbp vdd vss clk_buffer
CCLK clk vss 6f $ 30 um of Metal2 to the output buffer and the divider
.ends dco
