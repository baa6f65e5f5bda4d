# Control logic

The control logic, vertick_ctrl, is synthesisable SystemVerilog clocked by the 50 MHz reference. It powers up the bias, measures the reference period with the TDC, presets the coarse code and searches the DCO codes by successive approximation over aligned period comparisons. It corrects the search's result by a learned bias, makes one aligned start and then tracks phase on fine-2 through the gear. It detects lock from the gear's level and the detector's phase window, drops lock when the phase or the frequency runs away, and carries the tracking word into fine-1 or the coarse code near a fine-2 end. A write of M relocks with the stored TDC count, and `unreachable` rises when the line cannot reach the ratio.

The design is split into one module a file under rtl/.

| Module | Clock edge | Contents |
|---|---|---|
| regs | rising | the register block |
| sequencer | rising | state, cycle counts and every output to the analog blocks but the codes, all registered |
| tdc_decode | falling, for the stored count | edge position from the taps, N, the stored N and the shift-and-average preset |
| search | falling | coarse, fine-1 and fine-2 trials, the code register, the saturation rule and the correction by the bias |
| gear | falling | integral word, gear level, sigma-delta and kick weight |
| lock_detect | falling | lock, loss of lock, the restart request, the decisions that count toward lock and the drift rule's anchor |
| learned_bias | falling | the bias, the mean word over the lock window, and the bias over M and over 2M for the search |
| carry | falling | the carry zones, the fine-1 and coarse offsets since the search, and the learned fine-1 and coarse steps |
| code_map | none | coarse code to one group and one entry, counts to thermometers |
| vertick_ctrl | falling, for the held decision | the top, which also holds a search decision until the ring has stopped |

The sequencer's outputs change on the rising reference edge. The codes (coarse, fine1, fine2, kick_weight) change only on the falling edge, and early, div_late, window_early, window_late and ring_stopped are read there. The search's decisions and the carry change the coarse and fine-1 codes only on a falling edge that reads ring_stopped high, so the line never switches under a running edge. The preset loads them after at least two cycles with go low, and a restart or relock first waits for a falling edge that reads ring_stopped high.

## Ports

The reference port is named ref_clk, because ref is a SystemVerilog keyword.

| Port | Direction | Width | Purpose |
|---|---|---|---|
| ref_clk | in | 1 | 50 MHz reference, the logic's clock |
| rst_n | in | 1 | asynchronous reset, active low |
| en | in | 1 | enable, whose fall returns to power-down |
| reg_we | in | 1 | register write strobe, taken on the rising edge |
| reg_addr | in | 5 | register address |
| reg_wdata | in | 8 | write data |
| reg_rdata | out | 8 | read data of reg_addr, combinational |
| early | in | 1 | retimed detector decision, 1 when div came before the detector's clock (DCO fast) |
| div_late | in | 1 | div sampled by the retime clock about 3 ns after the rising edge, for loss of lock |
| window_early | in | 1 | 1 when the early window sampler found div already high, div more than the window (about 70 ps) ahead of the lock point |
| window_late | in | 1 | 1 when the late window sampler found div still low, div more than the window behind the lock point |
| ring_stopped | in | 1 | the DCO's run latch retimed, 1 while the ring is stopped |
| laps | in | 6 | TDC lap count, held after the TDC step |
| taps | in | 8 | frozen TDC taps, taps[i] is ring tap i+1 |
| tdc_go, tdc_clear | out | 1, 1 | run and clear the TDC |
| coarse_group | out | 8 | one-hot, coarse code div 8 |
| coarse_entry | out | 8 | one-hot, coarse code mod 8 |
| fine1 | out | 8 | thermometer, counted from bit 0 |
| fine2 | out | 48 | thermometer, its count is the fine-2 code including the sigma-delta bit |
| kick_weight | out | 5 | binary kick weight, 0 until the gear loads and after tracking, kept through a carry |
| go, acq, track | out | 1, 1, 1 | arm a start, stop on the terminal count, enable the kick loads |
| m | out | 3 | M - 1 for the divider |
| bias_pd | out | 1 | bias power-down |
| lock, lol, unreachable | out | 1, 1, 1 | status |

## Registers

A write outside a register's range is refused and sets the error bit. Writes to read-only registers and to addresses 19 to 31 are ignored, and addresses 19 to 31 read 0.

| Address | Name | Access | Reset | Range and meaning |
|---|---|---|---|---|
| 0 | M | read, write | 8 | 4 to 8. A valid write once N is known starts a relock. |
| 1 | K | read, write | 12 | 0 to 63, the ring's fixed delay in coarse cells |
| 2 | G | read, write | 6 | 0 to 63, the TDC gate delay in quarter cells |
| 3 | gear floor | read, write | 1 | 0 to 5 |
| 4 | gear ceiling | read, write | 4 | 0 to 5. The ceiling wins where the floor is above it. |
| 5 | kick at the ceiling | read, write | 31 | 0 to 31, 0 disables the kick |
| 6 | learned bias | read | 0 | signed, M times the fine-2 codes from the search's own result to the mean tracked word. It takes minus register 16 on every falling edge while the bias is powered down, and an estimate from the tracked word where a spell before the first learning restarts (see Learned bias). |
| 7 | status | read, write | 0 | {3'b0, error, 1'b0, unreachable, lol, lock}. Writing 1 to bit 4 clears error. |
| 8 | coarse step | read, write | 0 written, reads 110 | 0 to 255. A write gives the coarse step in fine-2 codes for the first coarse carry, and 0 stands for 5.5 fine-1 steps. A read gives the step the carry uses, which is the written value, 5.5 times the carry's fine-1 step (rounded down) where that is 0, or the step that a coarse carry measured. |
| 9 | lock window | read, write | 16 | 4 to 63, decisions at the gear's floor or one level above, with the phase window held, for the floor test of lock |
| 10 | coarse code | read | 0 | 0 to 63, with the carries since the search |
| 11 | fine-1 code | read | 0 | 0 to 8, with the carries since the search |
| 12 | fine-2 code | read | 12 | 0 to 48, the count on the fine2 port |
| 13 | gear level | read | 0 | 0 to 5 |
| 14 | sequencer state | read | 0 | OFF 0, BIAS 1, CLEAR 2, TDC_GO 3, TDC_RUN 4, PRESET 5, TRIAL 6, WAIT 7, ALIGN 8, FIRST 9, TRACK 10, STOP 11, HALT 12, HOLD 13, CARRY 14 |
| 15 | kick units a code | read, write | 4 | 0, 1, 2, 4, 8 or 16 kick units in one fine-2 load, for the kick's mean. 0 turns the compensation off. |
| 16 | lock point | read, write | 0 | signed, the detector's total lock point in fine-2 period steps, lp / (2 t_fine2), from which the bias starts at enable |
| 17 | fine-1 step | read, write | 20 | 1 to 48, one fine-1 step in fine-2 codes, for the borrow or carry of the search's correction, for the learned bias and for the first fine-1 carry |
| 18 | lock drift | read, write | 4 | 1 to 63, fine-2 codes that the tracked word may move within one lock window of decisions before lock drops |

The reset values of K and G come from the tdc and dco_ring benches on the schematic at tt, slow, fast, slow-cold and fast-hot (doc/tdc.md, Preset). The TDC's gate measures 1.43 to 1.62 cells there, so G resets to 6 quarter cells. With K at 12 each ratio's code lies from 1 below to 13 above its preset, at least 6 codes inside the search's window at every one of those conditions.

The reset values of the gear floor, ceiling, kick and kick units are the tracking law that the model chose with the ring's and the detector's budget noise on (floor 1, ceiling 4, kick 31, a kick unit of a quarter of a fine-2 load). At the floor of 1 the integral step is 2/32 code and the kick 3 units, so an early decision moves the phase about 6 to 10 ps more than a late one at M = 8, about the ring's walk in a reference cycle.

The reset values of registers 16 to 18 come from the model's parameter sets (model/parameters). The natural lock point, the aperture less the twin's lead, is 18.4, 29.4 and 16.7 ps at tt, slow and fast, which is 19.2, 25.0 and 10.3 fine-2 period steps of 0.956, 1.176 and 1.616 ps. Register 16 takes 0. The typical set's 19 would leave the first search 82 steps from its bias at -60 ps, and with it the first lock at tt never came in one relock run of the model, so no relock learned a bias (note "Lock point register at the natural lock point"). With register 16 at 0 the logic bench shows the first lock from enable at tt, slow and fast at every M from 4 to 8 and every tenth of a coarse step for total lock points of -60, 0, +60 and +64 ps, and at M = 4 at every twentieth of a coarse step for +45, +50, +55 and +60 ps, with the noise off and at every seed that it runs (notes "First lock from enable at a large lock point" and "First lock from enable near fine-2's low end"). No run stops in HALT. A few runs with the budget noise lose lock again after their first lock, when the ring's jitter carries the phase past the window (note "Logic bench around the model"). No run at other lock points was made on this logic. A search that starts from the wrong bias can end its word out of fine-2's reach, and the restart then takes its bias from the tracked word (see Learned bias).

The fine-1 steps span 9.7 to 29.0 fine-2 codes over the three sets (fast's 7.9 and 9.0 ps against its 0.808 ps fine-2 step, slow's 17.0 and 15.0 ps against 0.588 ps). Register 17 takes 20, near the middle, so a borrow or carry lands within about 10 codes at every corner.

Register 18 takes 4 codes. At M = 8 a move of 4 codes changes M periods by 30 to 52 ps over the three sets, so a frequency step that drifts div by that much a reference cycle moves the word that far. A slow drift that the gear follows moves it much less within one lock window. The smoke bench's drift of 0.01 ps a cycle on the half period moves it about half a code in 16 decisions.

## Parameters

| Parameter | Default | Meaning |
|---|---|---|
| BIAS_WAIT | 32 | reference cycles from bias power-up to the TDC clear, twice the bias bench's settling time at slow (291 ns, schematic) |
| FINE2_LOW | 12 | fine-2 code while the coarse code and fine-1 are searched, before the shift by the bias |

The modules hold a few more constants, which the top leaves at their defaults.

| Module | Parameter | Default | Meaning |
|---|---|---|---|
| sequencer | DECISIONS | 14 | search decisions |
| sequencer | STOP_WAIT | 2 | cycles with go low before a restart or relock may leave STOP |
| sequencer | RESTARTS | 2 | restarts from the TDC step without a lock between, before a loss of lock gives HALT |
| search | FINE2_ROOM | 6 | fine-2 codes of room above 0 for the gear's entry at its ceiling and its first slew, half of which raises the trials where the correction is downward |
| tdc_decode | MIN_LAPS | 8 | fewest TDC laps that a preset accepts |
| tdc_decode | WINDOW_CODES | 32 | codes in the search window, which the refusal of a preset takes with WINDOW_LOW |
| vertick_ctrl | WINDOW_LOW | 12 | coarse codes from the preset down to the search window's bottom, given to search and tdc_decode |
| lock_detect | CEILING_WAIT | 16 | decisions at the ceiling before loss of lock, once a bias is learned |
| lock_detect | FIRST_CEILING_WAIT | 48 | the same before the first learned bias |
| lock_detect | RUN_DROP | 16 | equal decisions at floor + 2 or above that drop lock |
| carry | COARSE_FINE1 | 5 | fine-1 steps that a coarse carry moves, before the rest is split |

## Sequence

Counts are reference cycles from the edge where en is seen high.

| Step | Cycles | Outputs | What happens |
|---|---|---|---|
| Power-down | while en is low | bias_pd, acq | the ring stops on its next terminal count, the bias takes minus the lock point register, and the carry forgets its learned steps |
| Bias | BIAS_WAIT | | the bias settles |
| TDC | 3 | tdc_clear, then tdc_go | the counter clears, the ring runs for the next reference period, then stops |
| Preset | 1 | m | coarse = S(N, 2M) - K clamped to 0 to 63, m takes M - 1, and N is stored |
| Search | 28 | go with acq in every other cycle | 14 decisions, each taken on the falling edge one cycle after the trial. The last one also corrects the codes by the bias over M. |
| Alignment | 1 | go, acq | one last aligned start, with acq still high so a slow last trial stops on its count |
| First | 1 | go | the gear loads its start word |
| Tracking | from then on | go, track | the gear takes one decision a cycle |

track therefore rises on the 66th rising edge after the one that sees en high, when no decision waits for the ring. The sequencer's states are below. acq is high in every state but FIRST and TRACK, so a ring that runs outside tracking stops on its next terminal count.

| State | Code | Outputs | Next |
|---|---|---|---|
| OFF | 0 | bias_pd | BIAS once en is high |
| BIAS | 1 | | CLEAR after BIAS_WAIT cycles |
| CLEAR | 2 | tdc_clear | TDC_GO |
| TDC_GO | 3 | tdc_go | TDC_RUN |
| TDC_RUN | 4 | | PRESET |
| PRESET | 5 | m takes M - 1 | TRIAL, CLEAR for a first refused preset, HALT for a second |
| TRIAL | 6 | go, and the decision of the last trial | WAIT, HOLD where the decision waits for the ring, HALT on saturation |
| WAIT | 7 | | TRIAL, or ALIGN after the 14th trial, HALT on saturation |
| HOLD | 13 | | TRIAL or ALIGN without a decision, once the held decision is taken |
| ALIGN | 8 | go, and the 14th decision | FIRST, or HOLD where the decision waits for the ring |
| FIRST | 9 | go, and the gear's load unless a carry loaded it | TRACK |
| TRACK | 10 | go, track | CARRY on a carry request, STOP on loss of lock, HALT on a loss of lock that follows two restarts with no lock between |
| CARRY | 14 | | ALIGN without a decision, once the carry is applied |
| STOP | 11 | | CLEAR after loss of lock or PRESET for a relock, after at least two cycles and a falling edge that reads ring_stopped high |
| HALT | 12 | unreachable | OFF on en low, STOP on a write of M |

N = floor(laps x (16 + G/4) + pos), with pos the number of zeros when taps[0] is 0, zero when every tap is 1, and otherwise 8 plus the number of ones. S(N, 2M) is N >> 3 for M = 4, N >> 4 for M = 8, and the mean of N >> 3 and N >> 4, rounded down, for M = 5 to 7 (the shift-and-average estimate of Sheng, Chung and Lee, "A Fast-Lock-In ADPLL with High-Resolution and Low-Power DCO for SoC Applications", section III.A).

The preset is clamped to the line, 0 to 63, and the search's window of 32 codes runs from 12 below the clamped preset. The estimate can fall several codes short of the ratio's code (doc/tdc.md, Preset), so a preset a little below 0 still has its ratio on the line, and the search starts from code 0 and lets its saturation rule judge the ratio. A preset is refused only where its own window, from 12 below it to 19 above, holds no code of the line (below -19 or above 75), or where the count has fewer than 8 laps. A refused preset repeats the TDC step once, and a second refusal stops the sequencer in HALT (see Unreachable).

A valid write of M, once N is known, starts a relock at the edge that takes the write, from any state but OFF and STOP. go falls and acq rises for at least two cycles, so the ring stops on its terminal count, and lock falls on the next falling edge. The preset then reuses the stored N with the new M, m changes at the preset while the ring is stopped, and the search follows. No TDC step runs. A write of M before the first TDC step starts no relock, because the preset reads M anyway.

## Search

Each search trial raises go with acq high for one cycle. The next reference edge starts the ring, the divider's terminal count stops it after M periods, and the detector samples div at the following reference edge. early = 1 keeps the trial bit. The code register takes the decision on the falling edge after that sample, when ring_stopped reads 1 there, so a decision costs two cycles while the trial ends within 10 ns of the reference period.

A trial that runs longer still holds early = 0 from its sample, which is the right decision for a slow trial. The top keeps that decision and hands it to the search on the first falling edge that reads ring_stopped high. The trial's go has already armed the next start, so the ring may run once more on the old codes, and the sequencer waits in HOLD with go low until the held decision is taken. It then repeats the trial, or the alignment after the 14th decision, from the new codes without a decision.

An aligned comparison is early when 2MH < T + lp, with lp the detector's total lock point, so the search ends b = lp / (2 M t_fine2) codes long. The search therefore ends on its own biased code, and its last decision then adds the bias over M (negative for a positive lock point) to the whole fine word. The coarse and fine-1 trials run with fine-2 at the trial point FINE2_LOW less half the bias over M, clamped to 0 to 48. That moves the search's own result up by half the shift and the corrected code down by the other half. Where the bias over M is negative the trial point rises by another FINE2_ROOM / 2, 3 codes. The gear enters at its ceiling with the kick's mean, about 4 codes, taken off its word and then slews past the ring's need by about its entry error, so a corrected code near 4 runs the word into fine-2's 0.

| Decisions | Trial | Result |
|---|---|---|
| 1 to 5 | coarse = preset - 12 + u, u from 16 down by bits, fine-1 at 0, fine-2 at the trial point | coarse within -12 to +19 of the preset |
| 6 to 8 | fine-1 from 4 down by bits, fine-2 at the trial point | the fine-1 code below the target, so fine-2 lands between the trial point and the trial point plus one fine-1 step |
| 9 to 14 | fine-2 from 32 down by bits to bit 0 | fine-2 to one code |
| 14, on the same falling edge | the search's own result plus the bias over M | the corrected codes, kept by the code register before the aligned start |

With a fine-1 step of S1 fine-2 codes and a raise r (0, or 3 for a negative b), the search's own fine-2 lies between FINE2_LOW + r + |b|/2 and that plus S1, and the corrected one between FINE2_LOW + r - |b|/2 and that plus S1. For a total lock point of 60 ps at M = 4, |b| is 15.7 codes at tt and 12.8 at slow, so the corrected code starts at 7.2 and 8.6. The search's own code can then reach 49.5 at tt's S1 of 26.6 and 50.4 at slow's 29. It clamps at 48 there, and the corrected code lies up to 2.4 codes under the ring's need, which the gear takes up away from the low end. Where the corrected fine-2 still falls outside 0 to 48, fine-1 lends or takes one step, worth register 17 in fine-2 codes, and fine-2 is then clamped to its range. The corrected fine-1 code changes on the same falling edge as the last decision, while the ring is stopped before the aligned start. The search keeps its own fine-1 and fine-2 result (found_fine1, found_fine2) for the learned bias.

| Port | Direction | Width | Purpose |
|---|---|---|---|
| load, decide, early | in | 1 each | the preset's load, a decision on this edge and its value |
| preset | in | 6 | the coarse preset |
| correction | in | 7, signed | the bias over M, rounded |
| trial_shift | in | 6, signed | the bias over 2M, rounded, taken off FINE2_LOW at the load |
| fine1_step | in | 6 | register 17 |
| coarse | out | 6 | the coarse code, clamped to the line |
| fine1_count, fine2_count | out | 4, 6 | the code register, corrected after the last decision |
| found_fine1, found_fine2 | out | 4, 6 | the search's own result before the correction |
| saturated | out | 1 | two decisions past an end, which stops the sequencer in HALT |

Two decisions that point past an end stop the search in HALT with `unreachable` high. A decision points past an end when it is late with the coarse code at 0, or early at 63, while the coarse bits are searched. A trial whose code is clamped at an end counts only when its decision points further out, and one such decision alone is no proof, since the first trials of a low preset clamp at code 0. A decision also points past the end when it is late with the coarse code at the window's bottom (or at code 0), fine-1 at 0 and fine-2 at its trial of 8 or 4 loads with every higher bit cleared. These two fine-2 trials are the last that the sequencer reads before the alignment. At fast the window's bottom is code 1, so the rule at code 0 alone never fires there (note "Saturation rule and the search window"). No rule watches the window's top.

## Tracking

Fine-1 and the coarse code hold their search results in tracking until a carry moves them, and the integral word W acts on fine-2. W is in fine-2 codes with five fractional bits. It starts from the search's corrected fine-2 code less the mean of the ceiling's kick, and the gear level g starts at the ceiling. The kick only adds delay, so its mean is half its weight, which is weight / (2U) codes for U kick units a code (register 15). On each falling edge in tracking the gear does the following, in this order.

1. A reversal (early differs from the last decision) lowers g by one, down to the floor, and restarts the run count at 1. Otherwise the run count rises, and on the eighth decision in one direction g rises by one, up to the ceiling, and the count restarts at 0. The first decision after the gear loads is never a reversal.
2. W moves by 2^g / 32 code with the new g, up when early and down when late. It also moves by the old kick's mean less the new kick's mean, so a change of level does not step the frequency, and it saturates at 0 and 48.
3. A five-bit accumulator adds the new fraction of W, and its carry adds one load for this cycle. The fine-2 count is floor(W) + carry, and the carry is dropped at 48.
4. kick_weight becomes max(1, KICK >> (ceiling - g)) with KICK from register 5, or 0 where KICK is 0. With the reset values the kick is 31, 15, 7 and 3 units at levels 4 to 1.

This is the model's stand-in of the law (model/law.py), and the tracking entry bench checks the gear against its own copy of it, decision by decision.

The detector's latch gates kick_weight units of kick load onto the fine-2 node for the whole next reference period while track is high. kick_weight is KICK from the gear's load until its first decision.

### Lock and loss of lock

lock_detect judges each decision on the falling edge where the gear takes it. The window samplers read div about 70 ps before and after the sense flop's sample, so a window sample outside means div lay more than the window from the lock point.

Lock rises when the gear has stayed at its floor or one level above for the lock window (register 9) of decisions and no window sample lay outside over them. This is the floor test. The rules are written against the floor register, so they hold for any floor. Once a bias has been learned since enable, lock also rises at the first reversal while no window sample has lain outside and lock has not dropped since tracking began, because the gear cannot reach its floor by cycle 40 of a relock. A reversal inside the window is a phase crossing near the lock point. This short lock does not apply after a carry until the next search, because the carried word lands by an estimated step and the gear starts at its ceiling again, so lock then waits for the floor test.

Lock drops on the conditions below. Those that a gear can take back drop lock and raise lol but leave the sequencer in tracking, because a phase step or a frequency step needs no new search. The gear pulls the phase in, and lock rises again when the floor test passes once more. The others also restart the sequencer from the TDC step through two cycles with go low and acq high.

| Condition | Restart | Reason |
|---|---|---|
| two window samples outside in a row | no | a phase step of about 70 ps or more. Lock is low by the second falling edge after div first lands past the window, within the two cycles beyond 100 ps that every bench allows. |
| 16 equal decisions taken two or more levels above the floor | no | a slew that the gear has not turned. Healthy lock shows runs of 16 to 18 at the floor, so the count starts only above floor + 1. |
| the tracked word, W's whole codes plus the kick's mean, more than register 18 from its anchor | no | a frequency step. The anchor is the tracked word at lock, and it moves to the tracked word again after each lock window of decisions while lock is high, so a slow drift that the gear follows keeps lock. The kick's mean is included because the gear moves W against it at each change of level. |
| the gear at its ceiling for 16 decisions, or 48 before the first learned bias | yes | a frequency error the gear cannot hold. The first search is biased, so it gets longer. |
| div_late low when read on a falling edge in tracking | yes | the phase has slipped past the retime clock, several nanoseconds, as a supply step does while the decisions still alternate |
| a decision that would move W past 0 or 48 | yes | a carry could not be made, or was held back |

The three rules that keep tracking act only while lock is high, and each restarts the count toward lock. The rules that restart act whether lock is high or not. lol stays high until lock next rises or the logic is reset, through any restart or relock in between. Two rules first fired in healthy tracking and were changed, as the note "Loss of lock in healthy tracking" describes.

| Port | Direction | Width | Purpose |
|---|---|---|---|
| tracking, deciding | in | 1, 1 | track with the gear loaded, and a decision on this edge |
| reversal, level | in | 1, 3 | the gear's reversal and its level after this decision |
| level_floor, level_ceiling | in | 3, 3 | the gear's bounds |
| pushed_end | in | 1 | a decision that would take W past 0 or 48 |
| div_late, window_early, window_late | in | 1 each | the detector's div check and window samples |
| learned | in | 1 | a bias learned since enable |
| carried | in | 1 | a carry since the last search |
| window, drift_limit | in | 6, 6 | registers 9 and 18 |
| tracked | in | 11 | W's whole codes plus the kick's mean, in 1/32 code |
| lock, lol | out | 1, 1 | status |
| lost | out | 1 | the restart request to the sequencer |
| gave_up | out | 1 | this decision restarts at a fine-2 end or at the ceiling, for the learned bias's estimate |
| counted, held | out | 1, 6 | this decision counts toward lock, and the count before it |
| learn | out | 1 | the floor test passes for the first time in this spell of tracking |

### Learned bias

The bias is M times the distance, in fine-2 codes, from the search's own result to the tracked word. A search with a positive lock point ends long, so the bias is then negative. At enable, and while the bias is powered down, it takes minus register 16.

The first search from enable starts from that register, not from the part's lock point, and at M = 4 it can end 16 codes long for a lock point of 60 ps. Its word may then run into an end of fine-2 while the gear is high, or stay at the ceiling, and either restarts the sequence. A word that ran into an end only bounds the bias, so the estimate can fall short by several codes, and the sequencer allows a second restart for a second estimate (see Unreachable). A restart with the same bias would repeat the same search. So where a spell gives up at a fine-2 end or at the ceiling before the first learning since enable, with no carry since its search, the bias takes M times the tracked word of that decision less the search's own result, by step 3 below with that word in place of the mean. This estimate is not a learning. The next spell keeps the ceiling's longer wait and the floor test, and its first learning replaces the estimate. Each spell of tracking learns it once, when the floor test of lock first passes, from the mean over the lock window as below. The first bias learned after enable replaces the register's, and each later one is averaged with the bias before it, which halves the weight of any one search's noise. The short lock comes before the word has settled, so it learns nothing. No bias is learned after a carry until the next search, because the carried word holds the step's error as well as the search's. Relocks use the last bias learned, or the lock point register's where none has been.

1. Each decision counted toward lock adds the fine-2 count of its cycle and the kick's mean, in 1/32 code, to a sum. The sum covers the last 2^k decisions of the lock window, with 2^k the largest power of two not above register 9 (16 at reset), and restarts 2^k decisions before the floor test passes.
2. The mean is the sum shifted down by k. The sigma-delta's carry makes the fine-2 count's mean follow W's fraction.
3. The new bias is M x (mean + (the search's corrected fine-1 - its own fine-1) x register 17 - the search's own fine-2), rounded and clamped to -128 to 127.
4. Register 6 takes the new bias at the first learning after enable, and the mean of the new bias and its own value, rounded up, after that.

The search takes round(bias / M) and round(bias / 2M) through 256 / M, rounded. A borrow or carry leaves the learned bias off by M times the error of register 17, and the next relock carries that error unless it borrows again.

| Port | Direction | Width | Purpose |
|---|---|---|---|
| clear | in | 1 | bias_pd, which loads minus lock_point |
| lock_point | in | 8, signed | register 16 |
| ratio | in | 4 | M in force, m + 1 |
| window, counted, held, learn | in | 6, 1, 6, 1 | the lock window and lock_detect's count, with learn held low after a carry |
| guess, tracked | in | 1, 11 | lock_detect's gave_up, held low after a carry, and the tracked word in 1/32 code |
| fine1_count, fine2_count, kick_mean | in | 4, 6, 11 | the search's corrected fine-1, the gear's fine-2 count and the kick's mean in 1/32 code |
| found_fine1, found_fine2, fine1_step | in | 4, 6, 6 | the search's own result and register 17 |
| bias, learned | out | 8 signed, 1 | register 6, and a bias learned since enable |
| correction, trial_shift | out | 7 signed, 6 signed | round(bias / M) and round(bias / 2M) |

### Carry

The carry keeps W inside fine-2 as the ring drifts. You can read the level word, W plus the kick's mean in whole codes, as the fine-2 code that sets the frequency. With S the fine-1 step in fine-2 codes, the carry zone reaches (48 - S) / 4 codes in from each end of fine-2, and at most 4 codes. That is at most half of the (R - 1)/2 fine-1 steps of the architecture, with R = 48 / S, so a word carried from the zone's edge lands at least (48 - S) / 2 codes short of the opposite zone, and a step still off by less than that does not carry straight back. The zone stops at 4 codes because a relock's corrected word can lie 8 codes off the middle of fine-2 (half the correction of a lock point of 60 ps at M = 4), and at fast, where S is about 10 codes, a zone of (48 - S) / 4 made a carry right after such relocks (relock runs of the model over six seeds, note "Relock and the search's last code").

The carry raises its request when the level word lies in a zone in tracking, no earlier carry is still settling, and either the gear's level is at its floor or one above or W itself is below 2 or above 46. The end is judged on W, which saturates, because the level word holds up to four codes of kick mean above it at the gear's upper levels. A search can leave the word inside a zone while the gear still slews from its ceiling, and a carry then would land by an estimated step on a word that has not settled. On a request the sequencer goes to CARRY on the next rising edge and the following happens.

| Cycle | State | What happens |
|---|---|---|
| 1 | CARRY | go and track fall and acq rises, so the ring stops on its next terminal count, near the next reference edge in lock |
| 2 | CARRY | on the first falling edge that reads ring_stopped high, the carry moves the codes and reloads the gear at its ceiling with the carried word |
| 3 | ALIGN | go with acq, with no decision, arms an aligned start |
| 4 | FIRST | the ring starts on this cycle's rising edge, and the gear, already loaded, waits |
| 5 | TRACK | the gear takes its first decision from the aligned start |

track is low for four cycles when the ring stops within a cycle. Lock falls while track is low and returns by the floor test. lol stays low, no TDC step runs and the learned bias is kept.

| Level word | Codes | Move |
|---|---|---|
| in the high zone, fine-1 below 8 | fine-1 up by one | W down by S |
| in the low zone, fine-1 above 0 | fine-1 down by one | W up by S |
| in the high zone, fine-1 at 8, coarse below 63 | coarse up by one, fine-1 down by Q | W down by C - Q S |
| in the low zone, fine-1 at 0, coarse above 0 | coarse down by one, fine-1 up by Q | W up by C - Q S |

C is the coarse step in fine-2 codes (register 8). Q is 5 where C - 5S lies from 0 to S, and 4 or 6 where it falls below 0 or reaches S, so the rest stays under one fine-1 step. Where fine-1 and the coarse code are both at an end, no carry is made, the word runs into its end and loss of lock follows. The gear reloads at its ceiling after every carry because the step S is only an estimate until measured, and a word that lands several codes off needs the ceiling's slew.

With the reset kick and kick units the kick's mean is 2 codes or more at level 3 and above (4 at the ceiling), so the level word cannot fall below 2 while W stays at 0 or above. The exception for the ends therefore acts only at the high end at those levels. A word that falls through the low zone while the gear is still high runs into 0 and restarts the sequence instead of carrying. Before the first learned bias that restart also estimates the bias from the word, so the next search ends where the ring needs it.

S starts at the fine-1 step register (register 17) and C at register 8, or at 5.5 S where register 8 is 0, the middle of the coarse to fine-1 ratios of 5.1 to 5.8 in the model's parameter sets. Each carry measures the step it used. When the gear first reaches its floor in tracking after a carry, the level word has settled where the ring needs it, and the distance from where the carry put it is the step's error. The logic adds that error to S after a fine-1 carry, or to C after a coarse carry, and uses the learned value from then on. Once a step is learned, a write of register 17 or 8 reaches the carry only after en falls, which clears the learned steps. The search's correction and the learned bias always take register 17 as written. The settled word also moves with any drift during the settling, so a fast ramp leaves the learned step a few codes off.

A carry requested before the last one has settled is not made. The step is then off by more than the ceiling's slew can take up, and the word runs into its end, which drops lock and restarts the sequence (note "First carry with an estimated fine-1 step").

### Unreachable

The sequencer stops in HALT on any of the three conditions below. In HALT `unreachable` is high, go is low and acq high, so the ring stops on its next count and lock stays low. HALT is left by a write of M, which relocks with the stored N, or by en low.

| Condition | Where it is caught |
|---|---|
| a preset whose window holds no code of the line (below -19 or above 75), or fewer than 8 laps, after one TDC retry | PRESET |
| two search decisions that point past an end of the line, or below the window's bottom with both fine codes at zero (see Search) | TRIAL or WAIT |
| a loss of lock that follows two restarts with no lock between | TRACK |

The sequencer counts restarts until lock next rises, and a write of M or en low clears the count. A third loss of lock with no lock since the first means the ratio cannot be held. This catches a ratio that the search reaches only at the window's edge, where tracking then runs the word into its end.

## Results

Every figure below comes from the RTL in Icarus 13 against behavioural models in SystemVerilog, from ngspice's d_cosim running the logic alone, or from Yosys. None of them comes from a transistor run. Each CPU time comes from one run on an 8-core machine at a load of about 1 to 2.

| Run | Figure | CPU time |
|---|---|---|
| make rtl-test, TDC decode bench | 30 passed, 0 failed | 9.4 s for the whole of make rtl-test, builds included |
| make rtl-test, smoke bench, seed 1 | 174 passed, 0 failed | in the row above |
| make rtl-test, tracking entry bench | 22 passed, 0 failed | in the row above |
| make rtl-test, d_cosim top bench | 14 passed, 0 failed | in the row above |
| vvp -n build/rtl/vertick_ctrl_tb.vvp +seed=N, N = 2 to 10 | 174 passed, 0 failed at every seed | 82.6 s for the nine |
| make logic-reset | unknown_outputs = 0, 175 reference edges checked, lock 85 cycles after enable | 0.1 s |
| make rtl-synth (Yosys read_slang, synth -top vertick_ctrl) | passes, 4,755 cells, 288 flip-flops (187 on the falling edge, 101 on the rising), no latches | 4.6 s |
| python3 -m pytest tests/rtl | 16 passed | 3.2 s |

The TDC decode bench, tests/rtl/tdc_decode_tb.sv, drives tdc_decode alone. It checks N at every edge position within a lap, G in quarter cells, the estimate at M = 4, 5, 7 and 8, a preset clamped to code 0 from -1 and from -19 and refused at -20, a preset clamped to code 63 from 74 and 75 and refused at 76, the refusal of 7 laps, and the stored N at a new M.

The smoke bench, tests/rtl/vertick_ctrl_tb.sv, runs the loop model in tests/rtl/vertick_loop_model.svh at M = 8 unless a case writes another. Its DCO has a fixed half period (600 ps nominal), a coarse step of 50 ps, fine-1 and fine-2 steps of 8 and 0.3 ps and a kick unit of 0.075 ps (a quarter of a fine-2 load), all of half period. Its detector samples div 150 ps after the reference edge with 2 ps rms of seeded noise, its window samplers sample 70 ps either side with their own seeded noise, its TDC cell is 50 ps, and ring_stopped follows the model's ring. The bench first drives every coarse code onto the decoder and reads it back from the one-hot ports, checks that the outputs are known and the ring disarmed in reset, and checks the reset values of registers 0 to 5, 7, 9 and 15 to 18. Its runs from enable (nominal, fast and slow DCOs, reference duty cycles of 40 and 60%, a detector offset of -20 ps and a DCO whose search leaves fine-1 at 0) each check the order of clear and TDC run, the 14 trials, that M periods at the search's own codes lie within two fine-2 steps of the reference period with fine-2 inside 8 to 40, that the codes are that result plus the bias over M with no borrow, tracking within 40 cycles of the bias wait's end, the first lock with the bias learned (within 60 cycles, 200 at -20 ps), a phase error under 100 ps with lock held, known outputs, the coarse ports against the code register at every edge, and codes that change only while the reference is low. The fast and slow DCOs must move the coarse code up and down from the preset. Relocks from 8 to 6, 6 to 4 and 4 to 8 check that the ring stops with go low, that m changes only while the ring is stopped, that no TDC step runs, and that lock is high by cycle 40 (cycle 35 at seed 1, 35 to 37 over seeds 1 to 10). Writes of M = 9 and 3, of a ceiling of 6 and of a K of 64 must be refused with the error bit, which a write to bit 4 clears. Phase steps of +150 and -150 ps in lock must drop lock within two falling edges of the error passing 100 ps, with lol high, and the gear must take the step back without a restart (lock stayed high on one falling edge past 100 ps and rose again 47 to 61 cycles later over seeds 1 to 10). A drift of the fixed half period by 0.01 ps a cycle over 400 cycles, 13 codes in all, must keep lock on every cycle with no window sample outside and no restart. A step of 1.5 ps, five fine-2 codes, must drop lock within a lock window with lol high and no restart, and lock must return (lock fell 5 or 6 cycles after the step over seeds 1 to 10). Early decisions forced in lock, with the window, the div check and a drift limit of 63 held, must drop lock on the 16th decision at floor + 2 or above without a restart. div_late low in tracking, and a word pushed past fine-2's end with the carry's request forced low, must each raise lol and restart from the TDC step, and lock must return. A ramp of -0.01 ps a cycle in lock must carry fine-1 up by one with the coarse code kept, at most four cycles out of tracking, no TDC step, no lol and no coarse or fine-1 change while the ring runs, and then learn the fine-1 step within 4 codes of the loop model's 26.7 with lock back (it learns 26 or 27). The DCO whose search leaves fine-1 at 0, ramped by +0.01 ps a cycle with registers 17 and 8 at 27 and 167, must carry the coarse code down by one and fine-1 up by six under the same rules and learn the coarse step within 8 codes of 166.7 (it learns 169). At -20 ps of detector offset a positive bias must be learned, the relock to M = 5 must start the gear at the search's result plus the bias over M, and the relock must learn the bias again. A run with register 16 at 127, M = 4 and the detector's noise off checks that the bias starts at -127, that the trials run at fine-2 31, that a search ending at fine-2 31 borrows one fine-1 step of 20 codes to fine-2 19, and that the gear starts from that code less the ceiling's kick mean. At +60 ps of detector offset from enable, with register 16 at 0, the first spell must give up before 300 falling edges with the bias at M times the tracked word less the search's own result, rounded, and not learned, and lock must then come after one TDC step with the bias learned and unreachable low (the spell gave up after 86 to 90 falling edges with estimates of -57 to -73, and lock came 69 to 85 cycles later, over seeds 1 to 10). Each way into HALT is a case of its own. A TDC too slow for 8 laps must give one retry and then unreachable. A DCO too slow at code 0 with TDC cells of 75 ps, which brings code 0 into the window, must raise unreachable at code 0 by the line-end rule. A DCO too slow at the window's bottom of code 1 with the nominal TDC must raise it there by the window-bottom rule, and the same DCO slower still must reach it through that rule with its trials over 10 ns slow held in HOLD and no coarse or fine-1 change while the ring runs. div_late held low from lock must give two restarts and then unreachable on the next loss of lock, with the ring stopped.

The tracking entry bench compares the gear with a reference model of the law from the entry on and over 400 random decisions, with the compensation at 4 and 8 units a code and off, checks that 3 units a code are refused, and checks loss of lock after 16 decisions at the ceiling with the restart from the TDC step. The d_cosim top bench checks that the image's top writes M, K and G from its constant inputs and enters tracking at M = 6 with fine-2 at FINE2 less the kick's mean, that an image built with KICK_UNITS at 0 enters at FINE2, and that an image built with HOLD keeps fine-2, the kick and track over 20 toggled decisions. It also checks entries at cycle 0 with KICK_UNITS 0, 4 and 8 (note "Tracking entry at cycle 0 took the reset registers"), and that an M of 9 there is not loaded and sets the error bit. tests/rtl/test_entry_cosim.py runs the same entry at cycle 0 in ngspice's d_cosim with the logic alone.

The gear's structure alone, without the compensation of the kick's mean, hunted between levels 1 and 4 in this loop and seldom locked (note "Gear hunting in the smoke bench's loop"). A detector offset of +60 ps is 100 of the loop's fine-2 period steps of 0.6 ps, 12.5 codes at M = 8. With register 16 at its reset value of 0, the first spell from enable gives up with its word at fine-2's 0 and the gear at its ceiling, and the bias takes the word's estimate. The smoke bench's case at +60 ps checks that estimate against the learning's formula and the lock after one restart (note "First lock from enable at a large lock point"). The cause before the carry was built is in the note "First lock at a detector offset of +60 ps".

The logic bench around the model, with its failures by name and cause, is in the note "Logic bench around the model". The search's correction at total lock points of -60, 0 and +60 ps at each corner, run on an earlier build of this logic, is in the note "Search correction at total lock points of -60, 0 and +60 ps".

These parts are not built yet, or stay open.

| Item | What is missing |
|---|---|
| a measured fine-1 and coarse step | the search measures neither, so the first fine-1 carry takes register 17 and the first coarse carry register 8, or 5.5 fine-1 steps. The first carry of a slow temperature ramp then loses lock and restarts at five of the six corners and directions (notes "First carry with an estimated fine-1 step", "Fine-1 step measured after the search" and "Logic bench around the model"). The search's correction and the learned bias take register 17 too. |
| saturation at the top of the window | the saturation rule watches the line's ends and the window's bottom with the fine codes at zero, but not the window's top with the fine codes at their ends |
| window samplers and a retimed run latch in the analog top | the d_cosim top ties window_early and window_late low and ring_stopped high, so in the loop bench's runs the phase-window rules and the wait for the ring do nothing. The detector has no retimed copy of div either, and the ctrl_cosim wrapper holds div_late high. |
| the behavioural loop | make loop-behavioural and make loop-behavioural-tracking were not run on this logic with its window and ring_stopped ports |

## Tracking entry for benches

benches/rtl/vertick_ctrl_tracking.sv is a bench-only stand-in for vertick_ctrl with the same ports in the same order. It holds the sequencer in its bias wait, so no TDC step or trial runs. It waits for a rise of rst_n that follows a fall, then for ENTRY_CYCLE rising reference edges, and 1 ps later it enters tracking. An ENTRY_CYCLE of 0 enters at the release of reset. It sets the search's code register to COARSE, FINE1 and FINE2, sets m from M, loads the gear at its ceiling with W at FINE2 less the ceiling's kick mean (FINE2 with a zero fraction where the kick or its compensation is off) and the kick at KICK, and leaves the sequencer in TRACK with go and track high and acq low, as the sequencer leaves it after ALIGN and FIRST. The ring starts on the next reference edge, which is the first where ENTRY_CYCLE is 0. The gear's first decision takes the detector's sample one more edge on, after the ring has run one reference period, as in the sequence. The kick can act one cycle earlier than in the sequence, because track is already high at the ring's first edge. It uses hierarchical assignments and forces from the wrapper, and the product RTL has no switch or port for it. en must be high by the entry cycle, and the entry cycle must leave the bias its settling time. Lock detection runs as in the product, so a word pushed past a fine-2 end restarts the sequencer. With HOLD set the gear stays unloaded and track and the gear's update are forced low, so fine-2 stays at FINE2 and kick_weight at 0. A calibration run uses this to measure the drift at given codes in the same deck as the transistor run.

| Parameter | Default | Meaning |
|---|---|---|
| ENTRY_CYCLE | 40 | rising reference edges after rst_n rises |
| COARSE | 12 | coarse code, 0 to 63 |
| FINE1 | 4 | fine-1 cells on, 0 to 8 |
| FINE2 | 24 | integral word, fine-2 loads on, 0 to 48 |
| HOLD | 0 | 1 holds the codes with track low, so the ring free-runs at them with no kick and no gear move |
| BIAS_WAIT | 32 | passed to vertick_ctrl |

d_cosim cannot load vertick_ctrl or the wrapper directly. ngspice's Icarus shim keeps one 32-bit word a port, and the 48-bit fine2 port hangs it. Both images are therefore built under benches/rtl/vertick_ctrl_cosim.sv, which splits fine2 into fine2_high and fine2_low in the same bit order and runs the wrapper when TRACKING is 1. That top keeps the register port inside. It takes M, K and G as constant inputs (m_ratio, k_offset and g_quarter) and writes them into registers 0 to 2 on the first three rising edges after reset, and its parameter KICK_UNITS (default 4) into register 15 on the fourth. These edges fall in the bias wait, or in a tracking entry's TRACK, where a write of M before the first TDC step starts no relock. It ties window_early and window_late low and ring_stopped high, because the analog top has no window samplers and no retimed run latch yet.

In the tracking image the top also loads M, K, G and the kick units into the register block at the release of reset, 1 ps before an entry at cycle 0 reads them, so that entry takes the bench's values and not the reset values (note "Tracking entry at cycle 0 took the reset registers"). Only a rise of rst_n that follows a fall counts, because in a d_cosim run rst_n first rises with the logic supply while the levels of M, K and G may still be coming up. Only values that the register would take are loaded. A refused M keeps its reset value, the log gets an error line, and the write on the first edge sets the error bit.

A DCO whose kick loads do not follow kick_weight needs KICK_UNITS at 0, so the word enters at FINE2 with a zero fraction and no change of level moves it by a kick mean that the ring does not have. ctrl_cosim loads either image with the same vectors. Build a tracking image with

```
make rtl-tracking TRACKING_IMAGE=path/ctrl_tracking.vvp TRACKING_CYCLE=40 TRACKING_COARSE=12 TRACKING_FINE1=4 TRACKING_FINE2=24
```

or with Icarus directly, from the project root:

```
iverilog -g2012 -s vertick_ctrl_cosim -P vertick_ctrl_cosim.TRACKING=1 \
  -P vertick_ctrl_cosim.ENTRY_CYCLE=40 -P vertick_ctrl_cosim.COARSE=12 \
  -P vertick_ctrl_cosim.FINE1=4 -P vertick_ctrl_cosim.FINE2=24 -o path/ctrl_tracking.vvp \
  benches/rtl/vertick_ctrl_cosim.sv benches/rtl/vertick_ctrl_tracking.sv rtl/*.sv
```

The cosim top comes first, so its 1 ps time unit holds for every file. Point ctrl_cosim at the image with `python3 benches/lib/ctrl_cosim.py --image ctrl_tracking.vvp --output RUN/ctrl_cosim.sp`, which writes a copy whose sim_args names the image relative to the folder where ngspice runs. Fill in $ROOT in that copy as in the committed file. d_cosim lower-cases the path, so the generator refuses capitals outside $ROOT.

## Running

| Target | What it does |
|---|---|
| make rtl | compiles build/rtl/vertick_ctrl.vvp for d_cosim under vertick_ctrl_cosim, with a 1 ps time unit |
| make rtl-tracking | compiles a tracking image, TRACKING_IMAGE, at the entry cycle and codes given |
| make rtl-test | runs the smoke bench, the tracking entry bench and the d_cosim top bench in tests/rtl/, and builds a tracking image |
| make logic-reset | runs the reset test and prints unknown_outputs |
| make logic | runs the reset test and then the logic bench around the model at every corner's parameter set |
| make rtl-synth | runs Yosys synthesis, with its log in build/rtl/synth.log |
| make loop-behavioural | runs benches/loop_behavioural.sp in build/loop_behavioural/ and prints lock_error_ps |
| make loop-behavioural-tracking | runs the same deck with a tracking image in build/loop_behavioural_tracking/ |

You can give the smoke bench's loop model another noise seed with +seed=N on the vvp command line, for example `vvp -n build/rtl/vertick_ctrl_tb.vvp +seed=3` after make rtl-test has built it.

The reset test, tests/rtl/vertick_ctrl_reset_tb.sv, holds the reference low until reset has fallen, so no clock edge defines a flop before the reset does. From the fall of reset through the first lock in the loop model, it tests every output bit on both reference edges and counts the edges where any bit is x or z. It fails when it cannot build or run, or when lock is not reached within 400 cycles.

The wrapper benches/lib/ctrl_cosim.sp (subcircuit ctrl_cosim, parameters M, K and G) loads $ROOT/build/rtl/vertick_ctrl.vvp. It is written by benches/lib/ctrl_cosim.py, and tests/rtl/test_ctrl_cosim.py checks that the committed file is the script's output and that its vectors match the image's ports. It holds div_late high through 100 kOhm, so a bench that leaves the node open keeps the lock detector's div check idle, because the detector has no retimed copy of div yet. ngspice does not expand $ROOT or $PDK_ROOT, so make loop-behavioural copies the decks into the run folder with both filled in. Both loop targets fail when the log holds "aborted", "too small", "error" or "Unable to open input file".

A bench that instances ctrl_cosim must keep two things in mind. Its supply pair comes after the hundredth node on the instance line, where ngspice braces a node name that matches a .param (such as vdd), so connect the supply under another name (the loop deck uses vdd_logic). And d_cosim passes no input edge at time zero, so rst_n must fall after time zero for the logic's asynchronous reset to act.
