# Ring period depends on the largest time step

The dco level at coarse 12, fine-1 4 and fine-2 16, with the bench bias mirror, was run for 13 ns at typical with four largest steps (ngspice trap, KLU).

| Largest step | Period | Time points | CPU |
|---|---|---|---|
| 50 ps | 3.221 ns | 280 | 35 s |
| 20 ps | 3.075 ns | 667 | 40 s |
| 10 ps | 3.052 ns | 1317 | 65 s |
| 5 ps | 3.047 ns | 2616 | 102 s |

At 50 ps the period is 6% long, far more than a fine-2 step of 0.6 ps. Adding one adc_bridge to the same deck moved the 50 ps period by 32 ps, because its breakpoints moved the steps.

The loop bench therefore runs every transistor ring that fits, calibrates or judges the loop at one step a corner, so the calibrated codes hold in the judged run. The 20 ps step that it first took made the whole top 1.1% long at tt and 4.0% long at fast against a converged 5 ps step, and it hid the fine-2 step at fast. The steps are now 10 ps at tt and fast and 12.5 ps at slow (note "Time step and tolerances of the whole top at each corner"), where 10 ps still runs 0.85% long at fast.

To cut CPU time the whole top's calibration deck at typical (coarse 9, fine-1 5, fine-2 31, 84 ns, schematic) was run again with larger steps. The period after the start moved from 2498.0 ps at 20 ps to 2520.8 ps at 25 ps and 2564.2 ps at 30 ps, while the CPU time fell from 512 s to 399 s and 359 s. A 25 ps step would move the period by 23 ps, far more than the fine-2 step, so the bench keeps 20 ps.
