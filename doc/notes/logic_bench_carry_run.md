# Logic bench with the carry and the ring-stopped wait

The logic bench ran on the logic sources 8eb3051002f7 against the model files 68dcf89cf408 at the tt, slow and fast parameter sets, with two simulations at once (`python3 scripts/logic_bench.py --pool 2`). It judged 198 cases in 60 simulations, took 113.3 s of CPU and 49 s of wall time, and ended with failures = 51. The logic sources of the parent commit, run by the same bench and model (`--rtl` on a copy of their rtl/ folder, sources 9867ddf025e1), ended with failures = 57 of 200 cases in 112.1 s of CPU. All figures are from the model with the RTL in Icarus.

| Change against the parent sources | Cases |
|---|---|
| now pass | temperature_slower_tt, temperature_faster_tt, temperature_slower_fast, temperature_faster_fast, unreachable_fast (flag), unreachable_fast and unreachable_tt (no code change under a running ring) |
| now fail | bias_ramp_tt_first_lock |

No case changed the coarse or fine-1 code while the model's ring ran. unreachable_fast raised unreachable at cycle 110, after one restart.

## Temperature cases

| Case | Carries (cycle: coarse and fine-1 before, after) | Restarts from the TDC step | Phase error at the end | Lock at the end |
|---|---|---|---|---|
| slower, tt | 193: 10, 0 to 9, 5 (coarse) | 1 | 61.2 ps | high |
| faster, tt | 280: 10, 0 to 10, 1 | 2 | 58.4 ps | high |
| slower, slow | 285: 3, 2 to 3, 1 and 411: 3, 1 to 3, 0 | 0 | 42.9 ps | low |
| faster, slow | none | 3 | 46.9 ps | high |
| slower, fast | 254: 4 to 3, 384: 2 to 1, 465: 1 to 0 (coarse 17) | 3 | 26.0 ps | high |
| faster, fast | 320: 17, 4 to 17, 5 | 1 | 36.1 ps | high |

Most restarts follow loss of lock at the gear's ceiling, either as the ramp outruns the gear or after a carry with the estimated fine-1 step (note "First carry with an estimated fine-1 step").

## Failures by cause

| Cause | Where built | Cases |
|---|---|---|
| lock stays low while the phase error passes (note "Lock missed while the phase error stays inside 60 ps") | lock rules | 24: bias_ramp_tt_first_lock, boundary_+0.00_slow_first_lock, boundary_+0.00_tt_8_to_5, boundary_+0.00_tt_first_lock, boundary_+0.25_slow_first_lock, boundary_+0.25_tt_first_lock, boundary_-0.50_slow_first_lock, duty_40_tt_8_to_5, duty_40_tt_first_lock, duty_60_tt_first_lock, fine_ratio_16_slow_8_to_5, fine_ratio_16_slow_first_lock, fine_ratio_16_tt_8_to_5, fine_ratio_16_tt_first_lock, fine_ratio_23_fast_8_to_5, fine_ratio_23_fast_first_lock, fine_ratio_30_fast_5_to_8, fine_ratio_30_fast_8_to_5, fine_ratio_30_fast_first_lock, offset_-60ps_slow_first_lock, relock_fast_first_lock, relock_slow_8_to_4, relock_slow_first_lock, temperature_slower_slow_carry |
| a relock takes 41 to 76 cycles, with lock low at the end in most (notes "Relock at slow takes up to 56 cycles" and "Lock missed while the phase error stays inside 60 ps") | the search's lock point, the bias and the lock rules | 23: bias_ramp_slow 8_to_5 and 5_to_8, boundary_+0.00_slow 8_to_5 and 5_to_8, boundary_+0.00_tt_5_to_8, boundary_+0.25_slow 8_to_5 and 5_to_8, boundary_+0.25_tt 8_to_5 and 5_to_8, boundary_-0.50_slow_8_to_5, duty_40_tt_5_to_8, duty_60_tt_8_to_5, fine_ratio_16_slow_5_to_8, fine_ratio_16_tt_5_to_8, fine_ratio_23_fast_5_to_8, offset_+60ps_tt 8_to_5 and 5_to_8, offset_-60ps_fast 8_to_5 and 5_to_8, offset_-60ps_slow 8_to_5 and 5_to_8, offset_-60ps_tt 8_to_5 and 5_to_8 |
| the first lock holds 128.6 and 134.1 ps at total lock points of -60 and +60 ps | the search's lock point and the bias | 2: offset_-60ps_tt_first_lock, offset_+60ps_tt_first_lock |
| the TDC step during the bias ramp leaves the preset off the line twice, so unreachable rises at cycle 42 | the TDC step and the preset | 1: bias_ramp_slow_first_lock |
| the gear lags the ramp and loses lock at its ceiling before the word reaches a carry zone, three times | the tracking law and the lock rules | 1: temperature_faster_slow_carry |

bias_ramp_tt_first_lock, counted with the lock rules above, is new against the parent sources. Its search ended with fine-2 at 48 while the bias still sped the ring up, so the level word entered the high zone at the first tracking cycle and fine-1 carried from 7 to 8. The word landed about 6.6 codes off with the estimated step (20 against the model's 26.6), the phase error ran to 6.9 ns, the held second carry let the word reach its end, and lock was lost at cycle 101. After the restart, tracking began at cycle 136 and held the phase error within 95 ps from cycle 146 to the first write at cycle 240, and within 41 ps over its last 40 cycles, while lock stayed low under the lock rules. In the parent sources the word reached its end without a carry, and the restart happened to lock.

temperature_slower_slow never raised lock, before or after its two carries. The carries in it and in the other temperature cases each kept track low for four cycles with no TDC step and no loss of lock.
