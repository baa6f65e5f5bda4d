# Ring stopped after the counting edge

With acq high the divider's terminal count used to stop the ring gate on the falling ring edge before the counting edge. That edge's line end then met a gate whose output could not fall, and the clk buffer and divider behind it ran faster, so div came 27 to 37 ps early. The twin copied that stopping form, and in tracking the ring runs free, so the search and tracking balanced at two lock points, 41 ps apart at tt and 69 ps at slow (Design review of the plan, finding 59).

## Fix

The divider registers its last count one clk edge later. A fifth TSPC flop takes last = feed AND NOT div and drives tc, so tc is high from the counting edge to the next clk edge. The ring gate's stop flop, unchanged, clears run on the falling line end after the counting edge. The gate's output has already risen on that edge, so it is left high and no runt leaves the gate, as finding 74 of the same review asks. The counting edge meets a running gate and divider in both forms.

The ring then makes one more rising clk edge, which the divider must not count. Every count bit is now held in either clock phase while run is low (note "Divider hold on run delayed the ring's start"), so the divider rests in its wrap state and the next trial counts M again. The tc register is held only while clk is high, so it clears the stop flop on the extra edge and not before the run latch has latched the stop. The twin's clock-load copy carries the new register's clock gates.

The ring rests about one ring period later than before, after the extra clk edge, with clk high as before.

## Results

All from the schematic. The divider bench now gives each copy bursts of M + 1 clk edges with run falling 60 ps after the falling edge that follows the M-th, and checks the second burst's count, tc after the counting edge and tc low at rest. The dco_ring stop check places its bench tc after the 8th and 9th rising edges and times 18 crossings.

| Figure | tt | slow | fast | Runs |
|---|---|---|---|---|
| divider: early_div_count, div_held, div_failures | 0, 1, 0 | 0, 1, 0 | 0, 1, 0 | a2f_div_tt, a2f_div_slow, a2f_div_fast |
| divider: clk_to_div_ps, worst M | 82.87 | 115.13 | 60.47 | |
| twin bench: counting_edge_shift_ps | -3.85 | -4.58 | -3.46 | a2g_twin_tt, a2g_twin_slow, a2h_twin_fast |
| twin bench before this change: counting_edge_shift_ps | -37.0 at tt in the earlier note | | | note "Twin figure from the calibration runs differs at tt" |
| dco_ring stop check: runt_count, min_pulse_ps against the runt limit | 0, 564.5 against 455.6 | 0, 826.7 against 655.4 | 0, 412.6 against 333.3 | a2f_ring_tt, a2f_ring_slow, a2f_ring_fast |
| dco_ring stop check with the layout allowance | | 0, 1168.6 against 935.9 | | a2f_ring_slow_allow |
