# Loop model

The model (model/) is an edge-by-edge time-domain loop of the analog side in Python. It times every clk edge of the ring, every count of the divider, the TDC ring's laps and taps, and the detector's decision on each reference edge, from delays that the block benches measured at each corner. The logic stays outside it. Once a reference cycle the logic hands the model its registered outputs on the rising edge and its codes on the falling edge, and the model hands back what the detector and the TDC give the logic. The model bench's relock, limit cycle and bandwidth come from the RTL driven this way (model/cocotb_loop.py). For the design of the tracking law the model also holds a Python stand-in of the gear (model/law.py), which gives the same fine-2 codes and kick weights as the RTL for the same decisions (tests/logic/test_law_rtl.py).

You import it with the repository root on sys.path. Times are in seconds inside the model, and the parameter files give picoseconds.

```python
import model
parameters = model.Parameters.load("tt")
analog = model.Analog(parameters, ratio=8, lock_point=None, noise=None, seed=1, reference=None)
inputs = analog.posedge(controls)   # just after each rising reference edge
analog.negedge(codes)               # just after each falling reference edge
```

## Interface

| Call | Takes | Returns |
|---|---|---|
| `Parameters.load(corner)` | tt, slow or fast, or SIGNOFF_CORNER when no corner is given | the corner's parameter set |
| `Analog(parameters, ratio, lock_point, noise, seed, reference, bias_on=False)` | ratio M of 4 to 8, the detector's total lock point (s, None for the aperture less the twin's lead), noise as a dict of `detector` and `ring` (s rms) overriding the set's, a seed, and a callable giving reference edge n's offset (s) | the analog side at rest, bias down unless bias_on |
| `analog.posedge(controls)` | go, acq, track, tdc_go, tdc_clear, bias_pd and m as they stood before the edge | early, div_late, window_early, window_late, ring_stopped, laps, taps and phase_error (s, None where div did not rise near the edge) |
| `analog.negedge(codes)` | coarse 0 to 63, fine1 0 to 8, fine2 0 to 48, kick_weight 0 to 31 | nothing, and the codes hold from this falling edge |
| `analog.lock_point` | | the phase error at which the detector's decisions balance |
| `analog.shift(seconds)` | | delays the running ring, a phase step |
| `model.loop.cycle(analog, logic, controls)` | any logic with `negedge(inputs)` returning codes | one reference cycle |

The first posedge call is reference edge 0 at time 0, and edge n lies at n x 20 ns plus the reference's offset. A code outside its range, a missing name or a value that is not an integer raises AnalogError.

## Equations

### Ring

One half period of the ring is the sum of its stage delays at the codes in force when the half period starts:

H = t_fixed + t_top + c t_coarse + f1(n1) + n2 t_fine2 + k t_kick

Here c is the coarse code and n2 the count of fine-2 loads. f1(n1) is min(n1, 4) t_fine1_low + max(n1 - 4, 0) t_fine1_high, since the fine-1 thermometer turns off the larger tri-states first. k is the kick weight while the kick is on and zero otherwise. t_top is the whole top's correction to the ring bench's fit, from the calibration. The period is 2H. With jitter each half period gains a normal draw of sigma_ring sqrt(H / 2.5 ns), white frequency noise.

A start on reference edge t_ref puts the first falling clk edge at t_ref + t_start + H, and clk then toggles every half period. clk rests high.

### Divider

The divider counts rising clk edges from its wrap state. On the M-th it wraps, and div rises t_clk_to_div later. div falls t_clk_to_div after the (M div 2)-th edge of the count. tc is high from edge M - 1 to edge M. A falling clk edge that finds tc high while acq is high clears the run latch, so the ring makes its M-th rising edge and stops with the divider in its wrap state and div high. M is m + 1 as the logic drives it.

### Detector

The twin clocks the sense flop at t_ref + t_start + t_clk_to_div - t_twin, so div from an aligned start of exact periods reaches the flop t_twin after its clock, as in the twin bench. The flop decides early when div is high at

t_sample = t_ref + t_start + t_clk_to_div + lp + sigma_detector x N(0, 1)

which compares div's last rising edge with that instant and wraps as a sampler does. early is what the retiming flop passes on, and div_late is div's level at t_clock + t_retime. The latch's decision holds from t_ref + t_kick_delay to the next reference edge's kick delay, and while track is high and the latch holds early, the ring carries kick_weight units of kick.

Here lp is the detector's total lock point, the phase error at which its decisions balance. It is given whole, and where it is not given it is t_aperture - t_twin, 18.4, 29.4 and 16.7 ps at tt, slow and fast, the twin's clock plus the aperture. The phase error is div's rising edge less t_ref + t_start + t_clk_to_div, so an aligned start of exact periods gives zero. You judge tracking and relock by the error less the lock point.

Two window samplers read div at the same instant less and plus t_window (70 ps, a budget until the samplers are built), each with its own draw of the detector's noise. window_early is 1 when div is already high at the early one, div more than the window ahead of the lock point, and window_late is 1 when div is still low at the late one. ring_stopped is 1 when the run latch has stopped the ring by the falling reference edge, which is what the logic reads there.

### TDC

tdc_go high before an edge starts the TDC ring on it, and the ring stops on the first edge before which tdc_go was low. A lap takes 2 (8 t_cell + t_gate). Within a lap the falling wave leaves the gate after t_gate and clears tap i + 1 after i + 1 more cells, and the rising wave follows a gate delay after the last tap falls. The lap counter adds whole laps and wraps at 64, and tdc_clear high before an edge empties it. N = laps (16 + G) + pos with G = 2 t_gate / t_cell, as the logic decodes it. The model gives N of 285.6, 182.7 and 390.8 against the TDC bench's 284.6, 182.7 and 390.8 (runs in build/preset, doc/tdc.md).

### Bias

Neither ring runs while bias_pd is high or until the bias bench's settling time has passed since bias_pd fell. A ring that loses its bias stops at its next clk edge, and its divider returns to the wrap state.

## Parameters

Each corner has one file in model/parameters/, with the run that made each number beside it. All figures are from the schematic with wire estimates. The ring's delays come from the loop bench's fit and calibration in the CI run of commit 1acceee (build/work/loop/tt_r, slow_r and fast_new), which made the same figures as the runs recorded in the note "CPU time of the loop bench".

| Parameter | tt | slow | fast | Source |
|---|---|---|---|---|
| t_fixed | 646.547 ps | 921.678 ps | 467.433 ps | loop bench fit |
| t_coarse | 59.518 ps | 92.225 ps | 43.902 ps | loop bench fit |
| t_fine1_low, t_fine1_high | 10.649, 12.693 ps | 17.043, 14.962 ps | 8.964, 7.863 ps | loop bench fit |
| t_fine2 | 0.478 ps | 0.588 ps | 0.808 ps | loop bench calibration in the whole top (0.956, 1.176, 1.616 ps a period) |
| t_top | 2.079 ps | 0.284 ps | -14.993 ps | loop bench calibration, code of zero drift against the fit |
| t_start | 338.657 ps | 509.140 ps | 227.416 ps | loop bench fit |
| t_kick | 0.1226 ps | 0.1535 ps | 0.2055 ps | kick bench, the unit over a fine-2 load in its ring (0.256, 0.261, 0.254) times t_fine2 |
| sigma_ring | 2.22 ps a 2.5 ns period | same | same | budget, -95 dBc/Hz at 1 MHz from 400 MHz |
| t_clk_to_div | 105.920 ps | 145.448 ps | 78.963 ps | loop bench fit |
| t_cell, t_gate | 69.8, 53.6 ps | 108.1, 79.7 ps | 51.0, 36.9 ps | TDC bench on the present circuit (doc/tdc.md) |
| t_twin | 11.34 ps | 13.38 ps | 5.52 ps | twin bench in the same CI run |
| t_aperture | 29.69 ps | 42.81 ps | 22.19 ps | detector sign bench |
| t_kick_delay | 890 ps | 1290 ps | 633 ps | detector sign bench, ref to kick |
| t_retime | 3.45 ns | 5.26 ns | 2.47 ns | detector sign bench |
| sigma_detector | 1 ps | 1 ps | 1 ps | budget, no bench yet |
| bias settling | 111 ns | 291 ns | 170 ns | bias bench |

At fast the whole top runs 15 ps a half period faster than the ring bench's fit at the calibrated codes, about a third of a coarse step, and t_top carries that difference. At tt and slow the two agree within 2 ps. The twin's clock lands 433, 641 and 301 ps after the reference edge in the model, against 540, 768 and 385 ps in the detector sign bench, because the model places it by the start path less the twin error, which is what the loop sees. The kick unit is the kick bank's leaf in the DCO, and t_kick takes its ratio to a fine-2 load from the kick bench, since that bench's ring at code 0 does not run at the whole top's 400 MHz.

## Tracking law

The gear holds an integral word W in fine-2 codes with 5 fractional bits and a level g between the floor and the ceiling, starting at the ceiling. Each decision, read on the falling edge, lowers g by one on a reversal and raises it after eight decisions one way. W then moves by 2^g / 32 code, up when early. The fine-2 count is floor(W) plus the carry of a 5-bit accumulator of frac(W), and the kick weight is max(1, KICK_CEILING >> (CEILING - g)). Fine-1 holds the search's code.

The law adds one term to this structure. The kick only adds delay, so in lock, with half the decisions early, its mean is half its weight, and every change of gear would step the ring's frequency by half the change of weight. When the weight changes by dw units, W moves by dw x 32 / (2 x 4) in 1/32 code the other way (4 units make one fine-2 load), and the entry loads the search's code less the ceiling's mean. Without this term no law of 168 tried tracked from the search's residual within 7 cycles (note "Tracking law design").

The floor is set by the ring's and the detector's noise. The ring's budget jitter walks the phase 6.3 ps rms a reference cycle at M = 8, and the floor must correct about that much. You measure the floor by the phase that an early decision moves less that moved by a late one in one reference cycle, 2 M k t_kick for a kick of k units plus the integral's share. A floor of 1 gives 3 units and 6.2, 7.6 and 10.5 ps at tt, slow and fast. A floor of 0 (one unit, 2.2 to 3.6 ps) let the phase wander in runs of up to 24 decisions, and a floor of 2 (7 units) took the bandwidth to 7 MHz and more (note "Tracking law with the ring's and the detector's noise").

| Register | Value |
|---|---|
| FLOOR | 1 (2/32 code, a kick of 3 units) |
| CEILING | 4 (1/2 code, a kick of 31 units) |
| KICK_CEILING | 31 units (one unit a quarter of a fine-2 load, so 7.75 loads) |
| Kick units a fine-2 code | 4 |

The kick unit must be a quarter of a fine-2 load within 5%. The built bank's unit of 0.154 to 0.173 of a load left every kick at two thirds of its design, and the rms phase error rose to 15 to 21 ps with a quarter of the entries missing 7 cycles, whether the logic took the kick's mean at 4 units a code or at the measured ratio. A unit 5% off either way kept the figures of a quarter load.

## Methods

Every figure of the law is taken with the ring's and the detector's budget noise on, at total lock points of -60, 0 and +60 ps. The lock point is given whole to the model, and every phase error is taken less it. A bang-bang detector has no gain of its own. Its gain is set by the jitter at its input, so a loop measured without the noise shows a bandwidth and a limit cycle that it does not have in use.

| Figure | Noise | Window |
|---|---|---|
| Lock (rms, peak to peak, longest run, gear levels) | ring 2.22 ps and detector 1 ps | 2000 cycles after 300 of settling, one seed |
| Limit cycle | ring silent, detector 1 ps | the same window, peak to peak |
| Bandwidth | ring 2.22 ps and detector 1 ps | 2000 cycles a frequency after 300 of settling, four seeds |
| Tracking from the search's residual | ring 2.22 ps and detector 1 ps | 60 cycles from the aligned start, 9 entry cases |

The limit cycle is deterministic jitter, which the specification's random jitter row excludes. It is the peak-to-peak phase error with the ring silent and the detector's noise on. The detector's 1 ps keeps the gear from falling into a repeating pattern that a real sense flop would break. The bench also prints the peak to peak with both noises on (law_noise_pp_ps), which is random jitter and no limit cycle.

The effective bandwidth comes from the jitter transfer. The reference's edges carry a sinusoidal phase of 5 ps amplitude from the 300th cycle on, at 0.5, 1, 2, 3.125, 4, 5, 6.25, 8, 10 and 12.5 MHz, one run a frequency and seed. Over the next 2000 cycles, a whole number of modulation periods at each frequency, the output phase is div's edge against the unmodulated reference edge. The mean and a straight-line drift are removed, and a lock-in at the modulation frequency gives the complex gain. The gain at each frequency is the magnitude of the mean of four seeds' complex gains, because one seed's bandwidth scatters by about 15% with the noise on. The bandwidth is where the gain last falls through 1/sqrt(2), by interpolation on log frequency.

The bandwidth rises as the noise falls. At half the budget the chosen law gave 4.87, 6.33 and 8.53 MHz at tt, slow and fast (four seeds), so the law must be checked again once the corners' noise estimate replaces the budget. A smaller tone also sees a higher gain, as it does in any bang-bang loop, and a 2.5 ps tone gave 4.8 to 9.0 MHz at fast over four seeds.

## Results

The model bench (`python3 -m model.run`, run by signoff at each corner and by `make model CORNER=...`) prints the rows' figures from the shipped RTL, which cocotb runs in Icarus around the model with the corner's committed parameter set, by the methods above. Relock is the worst of the 20 ratio pairs from the write of M until the phase error, less the lock point, stays under 100 ps, in one ratio tour at each total lock point of -60, 0 and +60 ps with the noise on, each pair held for 80 cycles, so every relock starts from the bias that the lock before it learned. A pair that never settles within its hold counts as its hold. The limit cycle and the bandwidth are taken at M = 8, worst of the three lock points.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| relock_cycles | 79 | 33 | 58 | 40 |
| limit_cycle_ps | 16.8 | 23.3 | 20.7 | 60 at slow |
| bandwidth_mhz | 2.94 | 3.11 | 4.73 | 5 |
| CPU time of the model bench, the stand-in's figures included | 145 s | 145 s | 154 s | |

These are the output of `python3 -m model.run --corner C` on the logic of the note "Logic bench around the model" (runs build/runs/model_tt, model_slow and model_fast). The relock misses at tt and fast come from one pair each, the first relock after enable from M = 8 to M = 4 at -60 ps at tt and 4 to 5 at +60 ps at fast. Every other pair at tt took 34 cycles or less, and at fast 33. Over six noise seeds, 5, 2 and 2 of 360 relocks at tt, slow and fast took more than 40 cycles (note "Relock and the search's last code"). The transfer peaks at 1.4 to 1.6 at 2 MHz at every corner. The rows stay in the pending list, because the model runs on committed parameter sets and reads no netlist of the corner.

The bench also prints the Python stand-in's figures under the prefix law_, by the methods above, worst of the three lock points at M = 8 with the stand-in entered at the search's code. `python3 -m model.run --corner C --law-only` prints them alone. The figures below are from that command with `--ratios 8,7,6,5,4`, whose M = 8 lines give the same values.

| Figure | tt | slow | fast | Aim |
|---|---|---|---|---|
| law_limit_cycle_ps (ring silent) | 17.6 | 17.5 | 19.8 | 40 or less |
| law_noise_pp_ps | 124.9 | 110.2 | 97.2 | |
| law_noise_rms_ps | 13.4 | 12.6 | 10.8 | 15 (random jitter row) |
| law_longest_run | 17 | 16 | 11 | 8 or less |
| law_floor_share | 0.870 | 0.915 | 0.972 | |
| law_near_floor_share | 0.998 | 1.000 | 1.000 | 1 |
| law_bandwidth_mhz | 2.98 | 3.47 | 4.63 | 4 or less |
| law_tracking_cycles | 20 | 1 | 7 | 7 or less |
| CPU time of the stand-in's run at ratios 4 to 8 (user and sys) | 21.6 s | 24.9 s | 35.6 s | |

The law meets the limit cycle and, at M = 8, the random jitter row's 15 ps, although the rms here is taken over the whole 2000 cycles at the reference rate rather than over 10 kHz to 25 MHz. It misses the aim of no run longer than 8 at every corner, which no loop under about 8 MHz can meet against the ring's walk, the bandwidth aim at fast (within the specification's 5 MHz), and tracking within 7 cycles at tt in this seed. Over five seeds 2 to 7% of the entries at each corner and ratio took longer than 7 cycles, the worst 26. At ratios 4 and 5 the rms reaches 15.0 to 17.7 ps at tt and slow, and at M = 4 the gear leaves the floor or one above in up to 6.5% of the cycles. The note "Tracking law with the ring's and the detector's noise" holds every law tried and the sweeps (`python3 -m model.sweep`).

## Check against the loop bench

The loop bench's settling run at tt (build/work/loop/tt_r, CI run of commit 1acceee) ran the first RTL gear around the behavioural ring and divider fitted at tt, with the schematic bias, TDC and detector. It entered tracking at fine-2 code 26 with the ring's start 1 ns late. The model ran the same case with the fit's ring (t_top of zero), a kick of one fine-2 step and a stand-in of that gear. Its fine-2 code matched the run's, read 5 ns after each reference edge, at every one of the 50 cycles, falling from 26 to 15 and climbing back to 26. The worst phase error of the ten judged cycles was 1106 ps in the model against 1179 ps in the run, 6% less. The test test_model_repeats_the_loop_bench_settling_run keeps this case. It checks the model against a behavioural run, not against transistors.

## What was run and what was not

The model's tests (tests/model) check the analog side against known answers and the figures against known signals. The law was designed in the Python stand-in with the ring's and the detector's budget noise on. The RTL ran in the model through cocotb for the relock between every pair of ratios, the limit cycle, the bandwidth and the logic bench's cases, with the floor of 1, the carry and the lock rules. The model was compared with the behavioural settling run above, but not with a transistor loop on a phase step. The ring's jitter is a budget, not a simulated noise, and the detector's noise and the window samplers' 70 ps are budgets too. The crossings (slow and cold, fast and hot) have no parameter set. The logic bench's enable cases there take the TDC's delays and the ring's code 0 half period and coarse step of the crossing's block runs onto the slow or fast set.
