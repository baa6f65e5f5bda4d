# First lock from enable near fine-2's low end

With M = 4 written before enable and every other register at reset, the sequencer could stop in HALT with `unreachable` high at total lock points of +45 to +60 ps. It happened at some positions of the target within a coarse step, and the part then never gave 200 MHz.

## What failed

The logic bench's enable_near cases run M = 4 at +45, +50, +55 and +60 ps, with the ring's fixed half period moved by -0.50 to +0.50 of a coarse step in steps of 0.05. Each point runs once with the noise off and at three fresh seeds with the parameter set's budget noise. Shares of -0.10 and +0.10 also rerun seeds 100 to 109 at tt and 100 to 105 at slow and fast, and +45 ps at -0.10 reruns seed 9038 at tt. That is 1,185 runs of 300 cycles.

On the logic before the fix (sources 9cd39973964f, runs before_tt, before_slow and before_fast, model with the RTL) 30 runs halted, and 11 more reached their first lock and then lost it to the noise.

| Lock point | tt | slow | fast |
|---|---|---|---|
| +60 ps | 13 halts: both quiet halts (-0.10 and +0.15), 7 of the 20 reruns, 4 fresh | 3 halts | none |
| +55 ps | 7 halts | 1 halt | none |
| +50 ps | 4 halts | none | none |
| +45 ps | 2 halts (reruns 109 and 9038) | none | none |

At -0.10 and +60 ps, 6 of the 10 reruns at tt halted, and 2 of 6 at slow.

## Cause

At tt, +60 ps and -0.10 with the noise off, the first search ends at coarse 31, fine-1 1 and fine-2 19, and tracking enters at fine-2 15. The ring needs about 4 codes there, since the bias over M is 15.7 codes. The word slews down at the ceiling, overshoots, and runs into fine-2's 0 at cycle 103, where the restart takes the bias's estimate as designed. The second search again ends at coarse 31 and fine-1 1. Its correction leaves fine-2 at 4, which is the ceiling's kick mean, so the gear enters with its word at 0. The level falls once and rises back to the ceiling after eight late decisions, and the kick's mean taken off the word then pushes it below 0 at cycle 151. The second loss of lock stops the sequencer in HALT.

There are two causes.

1. **Trial point.** The trial point FINE2_LOW less half the bias over M puts the corrected fine-2 anywhere from FINE2_LOW - b/2, which is 4.2 codes at tt for 60 ps at M = 4. The gear enters at its ceiling with about 4 codes of kick mean taken off the word and then slews past the ring's need by about its entry error. So a corrected code near 4 runs the word into 0 even with the right bias.
2. **Estimate from a stopped word.** With the budget noise, a first spell whose word ran into 0 only bounds the bias. At +60 ps, +0.15 and seed 100, the first search ended at fine-1 0 and fine-2 13, where the ring needed about -3 codes. The estimate gave a correction of -8 codes against 15.7, and the second spell ran into 0 as well. A second loss of lock with no lock between was HALT.

## Fix

The fix is in rtl/search.sv and rtl/sequencer.sv.

- A correction downward now moves the coarse and fine-1 trials up by half of FINE2_ROOM, 3 more codes. The corrected fine-2 then starts at 7.2 codes at tt for 60 ps at M = 4. The search's own fine-2 can reach 49.5 at tt and 50.4 at slow, where it clamps at 48, and the corrected code then lies up to 2.4 codes under the ring's need. The gear takes that up in its first decisions, away from the low end.
- The sequencer now makes up to two restarts without a lock between before HALT, where it made one. Each restart before the first learning takes a new estimate from where the word gave up, and a second estimate from a word that stopped near its target is close.

The two-cycle TDC preset, the bang-bang tracking and the gear are unchanged.

## Runs after the fix

On the fixed logic (sources 0752780c3f06, which differ from the committed sources only in the wording of one comment in rtl/search.sv, runs after_tt, after_slow and after_fast) no enable_near run halted and every run reached its first lock. The table gives the runs whose lock then dropped on the noise.

| Corner | Lock dropped after the first lock | Where |
|---|---|---|
| tt | 1 | +45 ps, -0.10, seed 103, at cycle 254 with the phase at -69 ps |
| slow | 4 | +45 and +50 ps, +0.10, seeds 101 and 102, at cycles 282 and 293 with the phase at +70 to -78 ps |
| fast | 3 | +45, +55 and +60 ps, -0.10, seed 103, at cycle 253 with the phase at -75 to -78 ps |

Each drop is two window samples outside in a row as the ring's budget jitter carries the phase past the 70 ps window, as in the drops of the enable cases at a lock point. They stay in as listed misses. The first lock came at 169, 154 and 133 cycles after enable at the median at tt, slow and fast, and at 264, 238 and 168 at worst. 317, 170 and 157 of the 417, 384 and 384 runs took one restart first, and 3 runs at tt took two.

The bench's other cases on the fixed logic, one corner at a time (runs lbF_tt, lbF_slow and lbF_fast), gave the same failures as the logic before, less enable_m4_+64ps_-0.1_tt and enable_m5_+64ps_-0.5_tt, which now lock. The model's relock, limit cycle and bandwidth are unchanged at every corner (runs model_tt, model_slow and model_fast).

## Attempts not kept

Each was run by hand on the same lock points and shares at tt, with the noise off and at seeds 100 to 105 (runs rD, rA2, rE and rH, model with the RTL), and not kept. The logic before the fix halted in 12 of 336 such runs at seeds up to 102 (run rB).

1. **Trial point raised by the whole correction**, so that a search with a downward correction placed its corrected code as an unbiased search does. 18 of 588 runs halted at tt, because an estimate taken in mid-slew overstated the bias and the search's own fine-2 then clamped far above 48.
2. **Fixed extra on an estimate from a stopped word**, 4 codes beyond the end. 4 of 588 halted at tt. Where the word had stopped on an overshoot, not on a target beyond the end, the extra sent the second spell's word up for 48 decisions at the ceiling.
3. **Borrow from fine-1 below a corrected fine-2 of 8**, with the raised trial point. 2 of 588 halted at tt, and enable_m4_+64ps_-0.5_slow halted, since the borrow takes register 17's 20 codes where the step at slow is 29.
4. **Two restarts alone**, without the raised trial point. 5 of 420 halted at tt and none of 420 at slow, because the third search repeated the second.
