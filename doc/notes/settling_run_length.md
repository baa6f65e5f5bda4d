# Settling run's length and tolerance

The settling run enters tracking four fine-2 codes long with its start 200 ps late, and the row loop_settling judges its last ten cycles. It ran 40 tracking cycles before them, 1.00 us, at about 2.8 units of CI's CPU a corner. It now runs 15 tracking cycles before them, 502 ns, with ngspice's truncation tolerance for XSPICE decks at the default, and costs about 1.1 to 1.3 units a corner.

## Length

The runs of the loop bench at 15 tracking cycles (build/loopruns/tt_a, slow_a and fast_a, fitted behavioural ring and divider, schematic bias, TDC and detector, RTL) gave these phase errors after the detector clock's edge, in ps, one for each reference cycle from the entry.

| Corner | Cycles 1 to 12 | Cycles 13 to 24 |
|---|---|---|
| tt | 239 243 233 231 219 210 186 161 136 106 69 30 | 48 28 27 23 26 18 14 10 8 15 19 20 |
| slow | 208 192 182 162 145 116 83 34 78 62 53 39 | 46 46 61 60 52 54 43 51 55 45 51 55 |
| fast | 225 227 220 205 202 187 164 142 115 85 50 19 | 29 8 3 2 -7 -9 -25 -26 -27 -34 -36 -27 |

The error falls under 100 ps 11 cycles in at tt, 7 at slow and 10 at fast, so the ten judged cycles, 15 to 24, leave four cycles of margin at tt. A run of 8 tracking cycles, which 1.3 units at the default tolerance would allow, would judge cycles 8 to 17, three of them over 100 ps at tt.

## Time step and tolerance

The settling run's largest step is 100 ps, and its time points come at about one every 40 ps all through the run, from the behavioural ring's clk edges through their bridges and from the detector's transistors. ngspice cuts the truncation tolerance to 1 for any deck with an XSPICE instance, and the option xtrtol sets the tolerance that such a deck takes. The same decks as the bench's settling runs were run again with one change each (build/loopruns/settle_check, schematic as above).

| Run | Change | Time points | CPU | Worst of the judged ten |
|---|---|---|---|---|
| tt_a/settle | the bench's deck before this change | 12364 | 189 s | 27.0 ps |
| settle_check/tt_step50 | largest step 50 ps | 16217 | 178 s | 24.2 ps |
| settle_check/tt_xtrtol7 | xtrtol=7 | 8598 | 119 s | 21.5 ps |
| slow_a/settle | the bench's deck before this change | 11803 | 184 s | 60.6 ps |
| settle_check/slow_xtrtol7 | xtrtol=7 | 8422 | 130 s | 66.2 ps |
| fast_a/settle | the bench's deck before this change | 12629 | 188 s | 35.7 ps |
| settle_check/fast_xtrtol7 | xtrtol=7 | 8867 | 139 s | 31.4 ps |

The CPU times were taken while up to eight ngspice processes shared the 8 cores, so compare the time points. A 50 ps step takes 31% more points and moves the worst error by 2.8 ps, and xtrtol=7 takes 30% fewer and moves it by 4.3 to 5.6 ps, against the row's 100 ps. The trajectories with xtrtol=7 stay within 14, 17 and 15 ps of the default's in every cycle at tt, slow and fast, and the 50 ps step's within 7 ps at tt. The ring and divider are behavioural, so their edges come from events and no tolerance moves the ring's period. The settling run therefore takes xtrtol=7 and keeps its 100 ps step. The transistor runs keep the cut tolerance, because there it moves the ring's period (note "Calibration deck ran slower than the transistor run at the same codes").
