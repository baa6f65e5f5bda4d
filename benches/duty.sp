* clk_out duty bench
.include $ROOT/benches/lib/driver.sp
.include $ROOT/circuits/dco.sp

* Supplies and the ring's own bias block
VDD vdd 0 {vdd}
VSS vss 0 0
XBIAS vdd vss vss vbn vbp bias_beta

* Ring codes
* The coarse code is one-hot in a group of eight and an entry within it.
* The corner's 400 MHz code comes in through --at code=N.
.param code=0 fine1=0 fine2=0
VG0 group0 0 {vdd*(floor(code/8)==0)}
VG1 group1 0 {vdd*(floor(code/8)==1)}
VG2 group2 0 {vdd*(floor(code/8)==2)}
VG3 group3 0 {vdd*(floor(code/8)==3)}
VG4 group4 0 {vdd*(floor(code/8)==4)}
VG5 group5 0 {vdd*(floor(code/8)==5)}
VG6 group6 0 {vdd*(floor(code/8)==6)}
VG7 group7 0 {vdd*(floor(code/8)==7)}
VE0 entry0 0 {vdd*((code-8*floor(code/8))==0)}
VE1 entry1 0 {vdd*((code-8*floor(code/8))==1)}
VE2 entry2 0 {vdd*((code-8*floor(code/8))==2)}
VE3 entry3 0 {vdd*((code-8*floor(code/8))==3)}
VE4 entry4 0 {vdd*((code-8*floor(code/8))==4)}
VE5 entry5 0 {vdd*((code-8*floor(code/8))==5)}
VE6 entry6 0 {vdd*((code-8*floor(code/8))==6)}
VE7 entry7 0 {vdd*((code-8*floor(code/8))==7)}
VF1_0 f1_0 0 {vdd*(fine1>0)}
VF1_1 f1_1 0 {vdd*(fine1>1)}
VF1_2 f1_2 0 {vdd*(fine1>2)}
VF1_3 f1_3 0 {vdd*(fine1>3)}
VF1_4 f1_4 0 {vdd*(fine1>4)}
VF1_5 f1_5 0 {vdd*(fine1>5)}
VF1_6 f1_6 0 {vdd*(fine1>6)}
VF1_7 f1_7 0 {vdd*(fine1>7)}
VF2_0 f2_0 0 {vdd*(fine2>0)}
VF2_1 f2_1 0 {vdd*(fine2>1)}
VF2_2 f2_2 0 {vdd*(fine2>2)}
VF2_3 f2_3 0 {vdd*(fine2>3)}
VF2_4 f2_4 0 {vdd*(fine2>4)}
VF2_5 f2_5 0 {vdd*(fine2>5)}
VF2_6 f2_6 0 {vdd*(fine2>6)}
VF2_7 f2_7 0 {vdd*(fine2>7)}
VF2_8 f2_8 0 {vdd*(fine2>8)}
VF2_9 f2_9 0 {vdd*(fine2>9)}
VF2_10 f2_10 0 {vdd*(fine2>10)}
VF2_11 f2_11 0 {vdd*(fine2>11)}
VF2_12 f2_12 0 {vdd*(fine2>12)}
VF2_13 f2_13 0 {vdd*(fine2>13)}
VF2_14 f2_14 0 {vdd*(fine2>14)}
VF2_15 f2_15 0 {vdd*(fine2>15)}
VF2_16 f2_16 0 {vdd*(fine2>16)}
VF2_17 f2_17 0 {vdd*(fine2>17)}
VF2_18 f2_18 0 {vdd*(fine2>18)}
VF2_19 f2_19 0 {vdd*(fine2>19)}
VF2_20 f2_20 0 {vdd*(fine2>20)}
VF2_21 f2_21 0 {vdd*(fine2>21)}
VF2_22 f2_22 0 {vdd*(fine2>22)}
VF2_23 f2_23 0 {vdd*(fine2>23)}
VF2_24 f2_24 0 {vdd*(fine2>24)}
VF2_25 f2_25 0 {vdd*(fine2>25)}
VF2_26 f2_26 0 {vdd*(fine2>26)}
VF2_27 f2_27 0 {vdd*(fine2>27)}
VF2_28 f2_28 0 {vdd*(fine2>28)}
VF2_29 f2_29 0 {vdd*(fine2>29)}
VF2_30 f2_30 0 {vdd*(fine2>30)}
VF2_31 f2_31 0 {vdd*(fine2>31)}
VF2_32 f2_32 0 {vdd*(fine2>32)}
VF2_33 f2_33 0 {vdd*(fine2>33)}
VF2_34 f2_34 0 {vdd*(fine2>34)}
VF2_35 f2_35 0 {vdd*(fine2>35)}
VF2_36 f2_36 0 {vdd*(fine2>36)}
VF2_37 f2_37 0 {vdd*(fine2>37)}
VF2_38 f2_38 0 {vdd*(fine2>38)}
VF2_39 f2_39 0 {vdd*(fine2>39)}
VF2_40 f2_40 0 {vdd*(fine2>40)}
VF2_41 f2_41 0 {vdd*(fine2>41)}
VF2_42 f2_42 0 {vdd*(fine2>42)}
VF2_43 f2_43 0 {vdd*(fine2>43)}
VF2_44 f2_44 0 {vdd*(fine2>44)}
VF2_45 f2_45 0 {vdd*(fine2>45)}
VF2_46 f2_46 0 {vdd*(fine2>46)}
VF2_47 f2_47 0 {vdd*(fine2>47)}
VKICK kick 0 0

* Start on the ref edge at 2 ns and let the ring run
VREF refs 0 pulse(0 {vdd} 2n 50p 50p 100n 200n)
XDREF refs ref vdd vss bench_driver
VGO gos 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
XDGO gos go vdd vss bench_driver
VACQ acq 0 0
VTC tc 0 0

* Ring under test, with the layout allowance on by default
.param allowance=1
XDCO ref go acq tc kick vss vss vss vss vss group0 group1 group2 group3 group4 group5 group6 group7 entry0 entry1 entry2 entry3 entry4 entry5 entry6 entry7 f1_0 f1_1 f1_2 f1_3 f1_4 f1_5 f1_6 f1_7
+ f2_0 f2_1 f2_2 f2_3 f2_4 f2_5 f2_6 f2_7 f2_8 f2_9 f2_10 f2_11 f2_12 f2_13 f2_14 f2_15 f2_16 f2_17 f2_18 f2_19 f2_20 f2_21 f2_22 f2_23 f2_24 f2_25 f2_26 f2_27 f2_28 f2_29 f2_30 f2_31 f2_32 f2_33 f2_34 f2_35 f2_36 f2_37 f2_38 f2_39 f2_40 f2_41 f2_42 f2_43 f2_44 f2_45 f2_46 f2_47
+ vbn vbp clk run vdd vss dco allowance={allowance}

* Load clk with the output buffer into 200 fF and the divider
XBUF clk clk_out vdd vss out_buffer
CLOAD clk_out vss 200f
XDIV clk vdd vdd vdd run div div_tc vdd vss div_tspc

* Start from rest, as the ring bench does
.nodeset v(vbn)=0.7 v(vbp)=0.35 v(xbias.src)=0.1 v(xbias.stup)=0.02 v(xbias.pdb)={vdd}
.ic v(run)=0 v(clk)={vdd}

.option method=trap klu rshunt=1e12
.tran 10p 40n
.save v(vdd) v(xdco.line64) v(clk) v(clk_out)

.control
set num_threads=1
echo "duty: ring at the given code from the ref edge at 2 ns to 40 ns"
run
echo "duty: run done"

* Write the waves for benches/duty.py, which judges them
set wr_vecnames
set wr_singlescale
option numdgt=9
wrdata duty.dat v(vdd) v(xdco.line64) v(clk) v(clk_out)
echo "duty_waves_written = 1"
.endc
.end
