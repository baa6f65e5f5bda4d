Design review
=============

The plan was reviewed before any design work by readers who had only the requirements and the plan. Each finding below came with a failing case worked by arithmetic or by a small edge-by-edge model of the control law. No circuit was simulated for the findings themselves. The table gives the fix that the plan took and the test or run that covers it. Where that test is not built yet, the table says so, and the part stands in signoff/pending under the key given.

A second reading of the plan and the specification added the cases 14 to 19. They were found by reading alone, and each was checked against the design as it stands.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Relock from M = 4 to M = 7 at the fast corner, with a preset 12 coarse codes off. Two cycles a decision and a gear that halves only on reversals need 47 to 70 cycles.
     - Serious
     - Successive approximation over aligned period comparisons (13 decisions, two cycles each). The code register takes the decision on the falling reference edge.
     - The relock row, which the model bench takes from the RTL over all 20 ratio pairs at each corner, and the logic bench's relock cases. The row is not met (80 cycles at offsets of plus and minus 60 ps, pending row ``relock``).
   * - 2
     - Lock at M = 8, slow, proportional gain of one and one cycle of delay. The limit cycle reaches 1 to 2 ns and the gear diverges.
     - Serious
     - A zero-delay proportional kick of one fine-2 step from the detector's latch onto two kick loads, and an integral word between 1/16 step and half the kick.
     - The limit_cycle row, which the model bench takes from the RTL at slow, and the logic bench's limit_cycle case at every corner. The row stands pending, since the model bench runs on committed parameter sets (pending key ``model``). The kick bank is in the DCO and follows the gear in the loop bench's transistor run.
   * - 3
     - Relock to M = 4 at typical with a 20 ps detector offset, or with the go flop's delay outside the detector's replica. Pull-in takes 28 to over 400 cycles.
     - Serious
     - The reference edge starts the ring inside dco_gate, the detector is clocked through a twin of that path, and the logic learns the search bias at each lock.
     - The twin (detector level), the learned bias in the logic, and the logic bench's cases at plus and minus 60 ps of detector offset, which fail at +60 ps (pending row ``logic_bench``). The loop check of the learned sign is not built yet.
   * - 4
     - Any enable. The lap counter cleared when the ring stopped, so the logic read zero laps and raised unreachable every time.
     - Serious
     - Separate tdc_go and tdc_clear, a counter that holds while stopped, and a counter clock gated by run.
     - The tdc bench reads a known period and checks that laps and taps hold after the stop. The power row is measured with the TDC ring stopped.
   * - 5
     - The fine-1 overlap at ff, 1.26 V, -40 C. A beta multiplier's current rises with temperature, so starved cells move against unstarved fine stages.
     - Serious
     - Every ring stage is lightly starved from one bias, and the search window is -12 to +20.
     - The fine overlap rows at every corner (model bench, pending key ``model``) and the crossing runs (pending key ``crossings``).
   * - 6
     - The closed loop at 50 points a DCO period. The ring needs 400 or more, so the loop takes 20 to 50 minutes a corner.
     - Serious
     - Leaf benches characterise the DCO, the closed ring is checked at three codes, sweeps are make targets, and the CPU time of a short loop is measured at each corner first.
     - CI's log gives the CPU time of every bench. The loop bench prints its own CPU time.
   * - 7
     - Lock at M = 4, fast, with the target just below a coarse boundary. The fine word ends at its end and the same search repeats forever.
     - Serious
     - The search ends on the coarse code that centres the fine word, and tracking carries one coarse step while the ring is stopped.
     - The logic bench's temperature-ramp and coarse-boundary cases, which fail because the carry is not built (pending key ``logic-carry``).
   * - 8
     - Power-up with en at edge 0. The TDC runs before the bias has settled, no lap completes and unreachable parks the DCO near 1 GHz.
     - Serious
     - A bias step that waits twice the bias bench's settling time, one TDC retry before unreachable, and the ring stopped while unreachable is up.
     - The bias wait, the TDC retry and unreachable are in the logic, the bias bench measures the settling time, and the logic bench runs a case with the bias still ramping at enable. The ramping-bias case fails at slow on relock time and lock (pending row ``logic_bench``).
   * - 9
     - The TDC decode ignores the ring gate, a scale error that K cannot correct.
     - Minor
     - N = laps x (16 + G) + taps, with G measured.
     - The tdc bench prints the gate delay in cells beside the count.
   * - 10
     - Stopping on the terminal count makes a runt pulse.
     - Minor
     - The run latch clears on the ring's falling edge after the count, and the divider rests in its wrap state.
     - The dco_ring bench counts pulses shorter than half a period when the ring stops.
   * - 11
     - M = 8 at slow with a preset of 4. The first step clamps at code 0 and looks like saturation.
     - Minor
     - Saturation is two decisions past an end while the code is there.
     - The saturation rule in the logic at coarse codes 0 and 63 and the logic bench's unreachable cases. The rule also counts the search window's bottom with both fine codes at zero as saturation (finding 51).
   * - 12
     - Starved cells are fastest when hot, so the range limits lie at the crossings.
     - Minor
     - The range budget, K and the window are taken at both crossings and both supplies.
     - The device tables at the crossings (make tables). The crossing runs of each block's shortest bench are not run yet (pending key ``crossings``).
   * - 13
     - Retiming on the falling reference edge depends on the reference's duty cycle.
     - Minor
     - The retime flop takes the detector's clock delayed a few nanoseconds, and the reference duty cycle is specified as 40 to 60%.
     - The retime delay is in the detector level, and the logic bench runs the reference at 40 and 60% duty.
   * - 14
     - First enable at typical, M = 4, detector offset 60 ps. The search bias drifts the phase by 60 ps a cycle, the gear reaches its ceiling, loss of lock restarts the TDC, and no bias is ever learned. The divider's delay is outside the twin.
     - Serious
     - The twin now holds a copy of the divider's clock-to-output delay. The gear-ceiling restart must wait for the first learned bias, with a longer time-out, and first lock must be run in the model at plus and minus 60 ps.
     - The twin (detector level, detector_sign bench), the learned bias and its longer ceiling time-out in the logic, and the logic bench's first-lock cases at plus and minus 60 ps, which fail at +60 ps (pending row ``logic_bench``).
   * - 15
     - Lock at M = 8 and a supply step that moves the period by 8%. The phase slips 1.6 ns a cycle, decisions alternate in runs of six, the gear sits at its floor, and lock stays high at the wrong frequency.
     - Serious
     - Lock detection must sample div again about 5 ns after each reference edge and require it high in tracking, or clear lock, raise lol and restart from the TDC step.
     - Lock detection in the logic reads div_late on the falling edge and raises lol when it is low. The detector has no retimed div yet (pending key ``logic-lock-detect``).
   * - 16
     - M = 8, T = 2.5 ns. A divider whose hold acts asynchronously on run makes div rise at 18.75 ns, so the search settles at 375 MHz.
     - Serious
     - The divider's hold acts only while the ring's clock is high, so it cannot act between the stop on the falling edge and the M-th rising edge.
     - The divider bench starts and stops the clock and counts early div edges. A transistor bench at each corner with a short and a long aligned comparison is not built yet (pending key ``comparison-bench``).
   * - 17
     - Lock at 400 MHz with a 5% drift. Tracking must carry, the carry stops the ring for a reference cycle and clk_out loses eight pulses while lock stays high.
     - Serious
     - The carry must keep the clock running (mux selects in Gray code with the change retimed to a DCO edge where both taps agree) or lock must fall during it.
     - Not built yet (pending key ``logic-carry``, with a drift run that counts missing pulses).
   * - 18
     - A write of M. The phase error is under 100 ps at about cycle 36, but lock needs 16 cycles at the gear's floor and rises at cycle 47 or later.
     - Serious
     - A valid-clock signal by cycle 40 from a shorter test, and relock_cycles taken at the later of that signal and the 100 ps condition.
     - Lock rises at the first reversal of a relock once a bias has been learned. The smoke bench relocks 8 to 6, 6 to 4 and 4 to 8 with lock by cycle 34, and the logic bench's relock cases count cycles to 100 ps.
   * - 19
     - Slow corner with a fine range of about 1.45 coarse steps. A carry at a quarter of the range lands inside the opposite carry zone, and the coarse code toggles.
     - Serious
     - Carry only within a tenth of the fine range from either end, and check that the landing point lies outside the opposite zone at every corner.
     - Not built yet (pending key ``logic-carry``, with drift cases in both directions).

A review of the first transistor loop read its netlists, benches, logic and runs, reran parts of them at typical, slow-cold and fast-hot, and then read the revised plan. Its findings continue the numbering at 20.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - Code 0 at ss, 1.14 V, 125 C. The loop bench's fit gave a fixed half period of 1485 ps (337 MHz), of which the six-level mux tree was 610 ps and the eight fine-1 cells 406 ps.
     - Serious
     - The ring's edge is injected at the selected cell of the coarse line through a two-level gated tree, fine-1 is now two stages of fine1_stage, and the ring gate and the fine-2 node driver were resized for speed.
     - The dco_ring bench and the loop bench's fit (fmax_fit_mhz). Code 0 at slow reaches 400.7 MHz with the layout allowance on the schematic, 0.2% over 400 MHz (doc/dco.md). The range_high row is not met yet: it stands pending, because the model bench does not simulate the blocks at the corner (pending key range_high).
   * - 21
     - Two 8:1 tri-state levels carry 16 drains on each bus node and cost about as much as six 2:1 levels.
     - Serious
     - The tap select was chosen by benches of one level of each candidate at slow and slow-cold.
     - The tap_select benches and the mux_level bench.
   * - 22
     - Slow-cold on the bias block's 20.8 uA instead of the bench's fixed 30 uA. The hard-starved fine-1 tri-state gives a fine-1 overlap of about 0.85.
     - Serious
     - Fine-1 is starved no harder than a coarse cell, and every DCO bench runs on bias_beta.
     - The fine1 and fine2 benches at tt, slow, fast and both crossings. The overlap rows wait for the model bench (pending key ``model``).
   * - 23
     - An aligned start at typical. sa_clk rose 331 ps after ref, but div came 176 to 178 ps later than a perfect start predicts, because the twin's one inverter stood in for the clk buffer and the in-circuit clk-to-div delay.
     - Serious
     - The twin copies the ring gate, the clk buffer loaded like clk, and the divider's output stage.
     - The twin bench and its row ``twin_error`` at tt, slow and fast.
   * - 24
     - The transistor run under uic. The PSP devices drop the .ic values, vbp starts at 1.17 V, the ring stalls, and the divider leaves its wrap state, so div ends 2.7 ns late.
     - Serious
     - The bench holds the bias nodes until they settle, releases them before anything is judged, and checks the bias and the divider's wrap state at the first reference edge.
     - The loop bench's start check and its row ``loop_start``.
   * - 25
     - A kick of one fine-2 step for all M periods at M = 8 with 2 ps of jitter at the detector gives about 16 MHz of bandwidth at tt and 29 MHz at slow.
     - Serious
     - The gear sets the kick's size too, and the finest kick acts for a fraction of the M periods or the fine-2 step becomes finer.
     - The law scales the kick with the gear down to one unit, a quarter of a fine-2 load (doc/model.md), and the kick bank is in the DCO, driven by the logic's kick_weight. The bandwidth row is not met yet: the model bench prints 2.94, 3.11 and 4.73 MHz through the RTL on committed parameter sets, and the row stands pending until the model bench measures its parameters and the noise at the corner (pending key bandwidth).
   * - 26
     - M = 8 with a detector offset of 10 to 20 ps. A gear whose ceiling is half a kick cannot slew the frequency error, and the loop limit-cycles at 649 ps at tt.
     - Serious
     - A 32:1 gear acting on both paths that starts tracking at its ceiling, and the learned bias.
     - The gear of the RTL (16:1 on the integral, 31:1 on the kick, starting at its ceiling) and the learned bias. The limit_cycle row is not met yet: the model bench prints 23.3 ps at slow through the RTL on committed parameters, and the row stands pending with the model's parameter sets (pending key limit_cycle). The logic bench's offset cases pass, and the transistor run enters at the ceiling and reverses within three cycles at every corner.
   * - 27
     - A carry with a fine range of 1.25 coarse steps lands past the end or inside the opposite zone, and a fixed coarse-to-fine ratio is 20 codes off.
     - Serious
     - A fine range of 1.5 coarse steps or more, a carry zone of (R - 1)/2, and the coarse step measured in fine-2 codes by the search.
     - The fine1 and fine2 benches print the fine range over the coarse step at five conditions. The carry is not built yet (pending key ``logic-carry``).
   * - 28
     - The smoke bench still passed with the gear's halving or doubling removed, a zero ceiling or a wrong estimate.
     - Serious
     - The logic's self-checking bench closes its loop around the model at every corner.
     - The logic bench, which the patch tests/faults/gear_no_halving.patch raises from 67 to 193 failed cases. The bench does not pass on the clean logic yet (pending row ``logic_bench`` and key ``fault-logic``).
   * - 29
     - CI ran twelve ngspice processes on eight cores and took about 90 minutes.
     - Serious
     - The settling run starts in tracking, the transistor run takes its codes from the fit and its own calibration so both go at once, and the bench's pool is the cores divided by the corners that run at once.
     - The loop bench prints its pool and the CPU time of each run, and CI's log gives the wall time.
   * - 30
     - Two equal fine-1 tri-states give unequal steps (18.7 and 11.8 ps at slow), because the delay goes as C/I.
     - Minor
     - The second tri-state is weighted about 1.6 times the first, and the logic maps the word by the measured steps.
     - The fine1 bench prints every step.
   * - 31
     - Trial 13 at least 6% slow at M = 8. ALIGN drops acq before the ring has stopped, so no aligned start happens.
     - Minor
     - Code changes and ALIGN wait for run low.
     - The alignment keeps acq high, so a slow last trial stops. The logic cannot see the ring stop in the loop bench, whose analog top has no ring_stopped output yet, and the logic bench catches a coarse change while the ring runs (pending key ``logic-lock-detect``).
   * - 32
     - A write of M. The sequencer restarts only through en, and m follows the register while the ring runs.
     - Minor
     - A write of M stops the ring, goes to the preset and reuses the stored N.
     - A write of M stops the ring, changes m while it is stopped, reuses the stored N and goes to the preset (smoke bench relocks, logic bench).
   * - 33
     - The output buffer's 6 mA edges into 200 fF sit on the ring's supply.
     - Minor
     - The output buffer has its own supply pair, vddo and vsso.
     - The analog top's ports. The loop bench's power figure counts both supplies.

A fault-hunting reading of the rebuilt DCO, by a reader who had no part in it, worked the inversion count, the rest state, a code change while stopped, the code map and the stop through the netlists, and found them as designed. It showed the cases below, 34 by one ngspice run of 20 coarse cells and the rest by arithmetic on the project's own figures.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 34
     - 400 MHz at ff, 1.26 V, -40 C, about 20 cells after the entry. The coarse cell's output rises through the NAND's stacked nmos and falls through one pmos, and the line does not invert, so the skews add up. A pulse through 20 cells lost 166 ps of high time, 46.7% duty from the line alone.
     - Serious
     - Give both edges of the cell one stacked and one single pull (a second NAND2 with a tied input in place of the inverter), or size the cell until rise and fall agree within about 1 ps, and print rise less fall in the coarse_cell bench.
     - Not built yet (pending key ``dco-line-duty``). The duty bench is not built yet either (pending key ``vertick:spec:duty_cycle``).
   * - 35
     - The tap-select comparison at slow-cold held placeholders when the choice was written.
     - Minor
     - The injection bench was run at slow-cold and the table filled in (352.4 ps against 569.8 and 649.1 ps for the tri-state trees).
     - The tap_select benches.
   * - 36
     - The fine-1 stage is drawn with tri-states of weight 1 and 3.5, not 1 and 1.6, so its two steps differ by about 1.4 to 1.
     - Minor
     - The weights follow the measured steps. The fine1 bench prints all eight steps in the chain (largest over smallest 1.27 to 1.53 at the five conditions), and the logic maps its word by the measured steps.
     - The fine1 bench at five conditions.

The loop bench's runs with the repaired fine-2 load showed the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 37
     - The ring fit's fine-2 step at fast. Two calibration runs of the whole top at fine-2 codes 28 and 35 drifted by -50.3 and +42.4 ps a cycle, a step of 1.66 ps a period, 1.7 times the ring fit's 0.96 ps, so a correction by the fit's step left the codes about three steps off.
     - Serious
     - The calibration runs two fine-2 codes at once in the whole top and takes the step and the code of zero drift from their drifts.
     - The loop bench's calibration, which prints fine2_step_ps at every corner, and known-answer tests of the step and the zero crossing.
   * - 38
     - The settling run at fast. The detector's twin started on the reference edge at 430 ns and never stopped, so the detector's clock stopped and the loop ran open.
     - Serious
     - The cause is the stuck state of finding 46, and its fix is the same: the twin's squaring stage is gated by ref.
     - The twin_stuck bench at tt, slow and fast (rows twin_recover and twin_restart), and the loop bench, which still judges a run whose detector clock stops against the reference and prints settle_clock_stop_ns.

A review of the repaired DCO, the model and the complete logic, with a review of the plan's second revision, showed the cases below. They cover the tracking law, the search, the lock rules and the loop bench. The table keeps the review's numbering.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 39
     - The loop bench's tracking entry at cycle 0 loaded the word 3.875 fine-2 codes low, because the entry took the register's reset kick units before the bench's value was written on the fourth reference edge.
     - Serious
     - The d_cosim top loads M, K, G and the kick units into the register block at the release of reset in the tracking image, so the entry takes the bench's values.
     - The d_cosim top bench in Icarus at cycle 0 with kick units of 0, 4 and 8 and M = 6, and a d_cosim run of the logic alone (note "Tracking entry at cycle 0 took the reset registers"). The loop bench's transistor run at tt then showed early and late decisions, kick_sign_ok of 1 and 46.3 ps.
   * - 40
     - A 20 ps largest step hid the fine-2 step and the kick at fast. The period read 3.2% long, 8-period means spread by 1.5 to 2 ps, and the kick read the wrong sign. The calibration's chosen code was never run, and it drifted -13.0 ps a cycle.
     - Serious
     - A study of step and tolerances in the whole top at each corner (note "Time step and tolerances of the whole top at each corner"). Every corner's fit, calibration and transistor run take the step that the study chose. The calibration's two runs measure the ring's period in the transistor run's own deck, and it fails where the fine-2 steps that their single periods give spread by more than a third of the step.
     - The note of the study, the row loop_calibration at tt, slow and fast, and the loop bench's calibration, which hands the transistor run the pair's coarse and fine-1 codes, or a second run's codes where fine-1 or coarse must move (tests in tests/test_loop_bench.py). At 20 ps the spread of the step reads 0.672, 0.566 and 13.1 at tt, slow and fast, against 0.020 to 0.092 at 10, 12.5 and 10 ps (note "Calibration from the ring's clk periods in one round").
   * - 41
     - No transistor run showed lock or a correction. All 30 judged decisions of the three runs were early, and the phase traced the parabola of a word entered low.
     - Serious
     - The transistor run enters as the loop does after alignment, with the gear at its ceiling, the word at a measured code and div about 72 ps late at the first sample. The bench moves the first reference edge, which starts the ring, from the calibration's first error at the same codes. The kick check compares the phase change after early decisions with that after late ones against the kick's weight times its unit times M, from the kick and weight vectors that the run saves, and needs half of it with the right sign.
     - The rows lock_typical, lock, loop_kick_sign and loop_entry at tt, slow and fast. CI gives early and late decisions at every corner, kick ratios of 1.05, 1.52 and 1.75 at tt, slow and fast, and 72.1, 75.1 and 74.4 ps, the entry's own error (notes "Transistor run entered 58 ps later than aimed" and "Swapped kick in the transistor run", where a copy with the kick's sign swapped gave kick_sign_ok 0).
   * - 42
     - The settling run's overshoot was the law's. Entered at +933 ps, the phase crossed zero with the ring about 10 codes fast and peaked at -1069.6 ps at tt, and the behavioural kick was one fine-2 step where the ring has two loads.
     - Serious
     - The settling run enters with 200 ps of phase error and four fine-2 codes off. Its behavioural ring carries the kick bank, each unit the kick bench's share of a fine-2 load times the calibrated step, and its logic compensates the kick's mean as the transistor run's does.
     - The row loop_settling at tt, slow and fast (note "Settling run from 200 ps with the fitted kick bank"). CI gives 39.2, 59.5 and 30.2 ps at tt, slow and fast.
   * - 43
     - The gear's floor corrected 0.6 to 1.6 ps a cycle against the ring's walk of 6.3 ps rms, so runs of 16 to 27 equal decisions came in lock and lock was seldom declared.
     - Serious
     - The law was designed with the ring's and the detector's noise on. The floor is level 1, whose kick of 3 units moves an early decision about 6 to 10 ps more than a late one at M = 8, and lock rests on the gear's level (floor or one above) with the phase window held.
     - The model's law sweep (note "Tracking law with the ring's and the detector's noise"), the bandwidth and limit-cycle rows through the RTL, and the logic bench. Runs of up to 17 equal decisions remain in healthy lock, and the note shows why a law with runs of 8 or fewer passes 6 MHz.
   * - 44
     - The search turned the detector's lock point into a frequency error of lp / (2M t_fine2) codes, up to 13 codes at slow and M = 4 for +60 ps.
     - Serious
     - The search ends on its biased code and its last decision adds the bias over M, with the trials run half a correction the other way so both codes stay in range. The bias starts at enable from the lock point register and is learned from the mean tracked word. The search resolves fine-2 to one code.
     - The logic bench's lock_point cases at -60 and +60 ps and the model's relock over 20 pairs at three total lock points (note "Search correction at total lock points of -60, 0 and +60 ps"). The relock row stays pending at 79 and 58 cycles at tt and fast (note "Relock and the search's last code").
   * - 45
     - Lock stayed high while the phase error reached 469 to 686 ps in the temperature cases, and the logic bench judged lock only at the end of a hold.
     - Serious
     - Lock drops on two window samples outside, on a long run above the floor, on a word drift within one lock window and on the div check. The bench fails any case with lock high more than two cycles after the phase error, less the lock point, first passes 100 ps.
     - The lock rule in every case of the logic bench, and its phase-step and frequency-step cases, which must raise lol.
   * - 46
     - The detector's twin can stop for good. From twin_in low with the stop flop's master cleared, each reference edge only sets run again, so the sense flop is never clocked and the loop runs open. This was the stall of the fast settling run, and the benches hid it with .ic twin_run=0.
     - Serious
     - The twin's squaring stage is gated by ref, so the twin arms while ref is high and stops on ref's falling edge, and every reference cycle restarts its stop flop.
     - The twin_stuck bench, which starts the twin in that state, at tt, slow and fast. It recovers within 12.2, 13.4 and 11.5 ns in CI (row twin_recover, 20 ns), and sa_clk rises after the second reference edge at each corner (note "Detector twin stuck running").
   * - 47
     - Mismatch between the ring's start path and the twin's gave the offset a sigma of about 17 ps, and with the systematic lock point the worst of 30 samples was about 53 ps at tt and 64 ps at slow.
     - Serious
     - The start latch, the clk buffer's input stage, the divider's output stage and the sense flop's pair were sized for matching, with the reason beside each device. Three recorded attempts did not reach the sigma of 10 ps and the systematic lock point of 20 ps at tt and slow (note "Detector offset above its budget after three matching attempts").
     - The detector bench, 30 fixed-seed samples at tt, slow and fast in CI, which prints offset_ps. CI gives worst samples of 25.9, 32.8 and 22.7 ps (rows static_phase_error and static_phase_error_corners), with a sigma still over 10 ps at tt and slow (pending key detector-aperture). The bench reads the mean low by about 9 to 21 ps, and the note "Detector bench's twin leading more than the twin bench's" gives the cause and the two-edge form that would mend it.
   * - 48
     - The DCO had no room for layout. With the drawn fine stages at 0.58 of their schematic speed code 0 at slow falls to 400 MHz, and fine-2 over the largest fine-1 step (1.26 at slow-cold) falls below 1.0.
     - Serious
     - A layout allowance on the fine-stage nodes in the fine and ring benches, a fine-1 chain of two stages in place of four, a wider ring gate, a weaker fine-2 node driver and narrower group bus drivers. Code 0 at slow gives 400.7 MHz with the allowance, and fine-2 spans 1.60 of the largest fine-1 step at slow-cold (doc/dco.md, schematic, notes "Code 0 below 400 MHz with the layout allowance" and "Fine-1 chain of two stages, first sizes short of range, overlap or speed").
     - The dco_ring and fine1 benches with and without the allowance, until range_high and fine2_overlap are judged on the extracted fine stages. Neither target has margin (0.2% above 400 MHz, and 1.60 against 1.6), and the note "Wide run nmos in the ring gate moved the twin out of its row" gives the ring gate's last change.
   * - 49
     - The measurement tests missed planted bugs. count_ok returning true, a factor of 2 in its spacing tolerance, start_state returning the first error, and judge_locked with the detector clock and div swapped each passed every test.
     - Minor
     - Tests with a right count at a wrong spacing, spacings just inside and outside the tolerance, a bias error on vbp alone and in either order, and synthetic wave files with known errors, signs and decisions for judge_locked and judge_settle.
     - tests/test_loop_measure.py and tests/test_loop_judges.py. Each of the six mutants, planted in a copy, fails at least two tests (note "Measurement tests against planted mutants").
   * - 50
     - The built kick unit is 0.154 to 0.173 of a fine-2 load where the law assumes a quarter.
     - Minor
     - The kick load is to be drawn as a quarter of a fine-2 load within 5%. The law holds with the unit 5% off either way, and with the built unit it misses, whatever the logic assumes.
     - The model's kick-unit runs (note "Tracking law with the ring's and the detector's noise"). The unit is now drawn as the difference of two capacitor pairs and the kick bench gives 0.256, 0.261 and 0.254 of a fine-2 load at tt, slow and fast (doc/kick.md, schematic). The bank is in the DCO, driven by the logic's kick_weight in the loop bench's transistor run.
   * - 51
     - At fast the search window's bottom is code 1, so the saturation rule at code 0 never fired and the logic looped through loss of lock.
     - Minor
     - Saturation also at the window's bottom with the fine codes at zero, and unreachable on a loss of lock that follows the restarts allowed with no lock between.
     - The logic bench's unreachable cases at every corner and two smoke-bench cases, one for each rule.
   * - 52
     - Records disagreed with the run. Pending rows and documents carried figures of earlier runs, the review table called the bandwidth row met while it stood pending, notes were cited by file name, and Icarus was called by a fixed path.
     - Minor
     - Figures from the run that the text names, rows stated plainly, notes cited by title, and every tool called from PATH.
     - signoff/pending and the README's results, written from the CI run named there, and the rows 20, 25 and 26 of this table.
   * - 53
     - CI took 161.5 CPU minutes before the corners' samples, the model's block runs and a finer step at fast, where a 2-core machine must still finish in 120 minutes.
     - Minor
     - A budget of 200 CPU minutes for the whole of CI, with a share for each bench (architecture, "Simulation time"), and the CPU time of each run printed in CI's log.
     - The loop bench's cpu figures at each corner, and the note "CPU time of the loop bench", which records each CI run against the budget.
   * - 54
     - After a 150 ps phase step or a 30 ps-a-cycle frequency step no rule of the gear could drop lock before 7 to 13 cycles beyond 100 ps.
     - Serious
     - Two window samplers of div about 70 ps either side of the lock point, which the model provides, and lock dropped on two consecutive samples outside. The gear then pulls the phase back with lol high and no restart.
     - The logic bench's phase-step and frequency-step cases at every corner, and the window bench at tt, slow and fast, whose rows window_early and window_late hold each edge 50 to 90 ps from the lock point. The samplers are in the detector and reach the logic in the loop bench's transistor run.
   * - 55
     - Shifting the fine-2 trial point by the whole bias needs 53.7 of 48 loads at slow, M = 4 and +60 ps.
     - Serious
     - The trials shift by half the correction, and the whole correction is added to the search's result, with a borrow or carry into fine-1 as the fallback.
     - The logic bench's lock_point cases, and a smoke-bench case that borrows at a lock point of 127 steps.
   * - 56
     - A floor of plus and minus the ring's walk, 12.6 ps early less late, gave a bandwidth near 7 MHz.
     - Serious
     - The floor is defined by the early-less-late difference and swept at the noise budget and at half of it.
     - The model's floor sweep and the bandwidth row through the RTL, 2.94, 3.11 and 4.73 MHz at tt, slow and fast with the noise on, under the 5 MHz limit and over the 4 MHz aim at fast. The row stands pending, since those figures come from committed parameter sets (pending key bandwidth).
   * - 57
     - The CPU budget could not hold once fast needed a finer step, which roughly doubles the transistor run.
     - Minor
     - A converged step first, tolerances tried before a smaller step, and the excess over the budget recorded with what was cut.
     - The note "Time step and tolerances of the whole top at each corner" (tolerances cost 1.8 to 2.4 times the 20 ps run at fast and missed, 10 ps cost 1.3 times) and the note "CPU time of the loop bench", where CI at the converged steps took 190.0 CPU minutes and 37.8 minutes of wall time.

A review of the loop on transistors at every corner, and of the plan's third revision, showed the cases below. The table keeps the review's numbering and gives the cases of CI's cost, the lock point, the detector bench and the records. The review's other cases (58, 61 to 66, 68 and 71 to 73) belong to the window, the layout room, the calibration at enable and the relock, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 59
     - With acq high the ring gate stops before the counting edge, so div comes 27 to 37 ps early, and the search and tracking balance 41 ps (tt) and 69 ps (slow) apart while the model gives both one lock point.
     - Serious
     - The divider registers its terminal count one clk edge later in a fifth TSPC flop, so the run latch clears on the falling edge after the counting edge and the counting edge meets a running gate and divider in both forms. The twin's clock-load copy holds the same register, and an rppd of 1.8 um on its clk buffer copy trims it so the twin row holds at slow (note "Ring stopped after the counting edge").
     - The twin bench and scripts/calibration_twin.py, one calibration run of the whole top. The counting edge now comes 3.9, 4.6 and 3.5 ps early in the twin bench and 4.2, 4.9 and 3.3 ps in a free ring at tt, slow and fast, where it came 27 to 37 ps early. Two parts stay open after two of three attempts (signoff/pending, tracking-lock-point and detector-aperture). The twin bench and the whole top still differ by 22.2 and 25.1 ps at tt and slow, through the ring's first period after a start from the supply ramp (note "Twin bench and the whole top still differ at tt and slow"), and the lock point is 35.5, 33.6 and 30.7 ps, since a trim that brings it within 20 ps at slow breaks the twin row (note "Twin trim cannot hold the twin row and the lock point at slow"). The twin bench therefore stays in CI.
   * - 60
     - The detector bench gave the twin an ideally delayed copy of ref, and let an ideal delay and a behavioural source stand for the line, its M periods and the divider's first stage.
     - Serious
     - One ref net from one bench driver into the ring gate and the detector, the ring gate running free through a chain of coarse cells into the real clk buffer, divider and detector, and each reference edge placed in the same run (note "Detector bench of real parts").
     - The rows static_phase_error (30 samples at tt) and static_phase_error_corners (10 at slow and fast) on the repaired bench in CI. The search now counts an early cycle up to 4 ps above a late one as a bracket, because the sense flop keeps its last decision over a band of skew (note "Detector bench's fast sample 9 read early above late", and signoff/pending, detector-flop-band).
   * - 67
     - A clean clone's CI took 77.1 minutes of wall time and 392.8 CPU minutes on 8 cores, on a machine that ran each deck about twice as slowly as the one the project's CPU figures came from, with the model's block runs, the duty samples, the noise estimate and the layout still to come.
     - Serious
     - CI's CPU counted in units of a reference run that CI makes first (the loop bench's ring fit at coarse 4 at tt), a budget of 55 units, a loop bench with one calibration round and a shorter settling run, and a detector bench of fewer cycles a sample.
     - The reference run and the units that CI prints at its end (scripts/reference_run.py and scripts/ci_units.py, with tests), and the loop bench's cpu figures. The loop bench took 46.7 units at three corners in runs tt_b, slow_b and fast_b against about 67 before (note "CPU time of the loop bench"), and the detector bench about 25. CI stands over its 55 units (signoff/pending, ci-cpu).
   * - 69
     - Records described earlier circuits: twin errors and offsets "on the final circuit" that CI did not give, ring frequencies from the 2.0u run nmos, a behavioural loop figure with no recorded run, and pending reasons that named built parts as missing.
     - Minor
     - Every figure rewritten from the run that the text names.
     - The README's results, doc/detector.md and signoff/pending, with the runs named beside each figure. The behavioural loop's figure had no run, and its target no longer reaches tracking, so the figure is withdrawn (note "Behavioural loop no longer reaches tracking", signoff/pending, loop-behavioural).
   * - 70
     - Planted copies that took calibration_scatter_steps from the first or the last run, and bias_start_mv from the first run, passed every test, since every test run had the same value.
     - Minor
     - Tests with unequal values in both orders for both worst-of figures.
     - calibration_scatter_steps is gone with the one-round calibration, and its replacement calibration_step_spread has tests that move one period in either run at either place (tests/test_loop_measure.py, tests/test_loop_bench.py). bias_start_mv has a test that takes the worst run whichever run holds it.
   * - 74
     - Clearing the run latch one ring edge later leaves the gate's output to the 0.15u hold pmos, a slow runt at slow, and clearing two edges later clocks the divider once more, which holds only bit 0, so the next trial counts M - 1 periods.
     - Serious
     - The stop comes on the falling edge after the counting edge, when the gate's output is already high, so no hold device pulls against the fine-1 input. Count bits 1 to 3 are held low in either clock phase by a 0.6u nmos on the complement of run, and the tc register is held while clk is high only, since a hold in the other phase cut the stop pulse short (note "Divider hold on run delayed the ring's start").
     - The dco_ring stop check gives no pulse shorter than its limit at tt, slow and fast and at slow with the layout allowance, the shortest 564.5, 826.7 and 412.6 ps against 455.6, 655.4 and 333.3 ps (runs a2f_ring_tt, a2f_ring_slow and a2f_ring_fast), and the divider bench gives no early div, the bits held and no failure at three corners (runs a2f_div_tt, a2f_div_slow and a2f_div_fast). A scratch divider bench with the bit holds removed gave 10 early div edges and 15 failures.
   * - 75
     - The CPU table's shares could not hold: the leaf benches that the model bench would run cost about 16 units at three corners against 5, and without a calibration round the fast fit misses the whole top by 18.6 fine-2 codes, more than the ceiling's kick turns in ten cycles.
     - Minor
     - One calibration round of two short whole-top runs, which measures the ring's period from its own clk edges in the deck that is judged, and short block decks of their own for the model bench.
     - The row loop_calibration and the loop bench at three corners, where no corner needed a second round. The second round has unit tests only (signoff/pending, loop-second-round). The model bench's block runs are not built yet (signoff/pending, model).
   * - 76
     - Enable at M = 8, slow: preset -1 refused, unreachable raised, though code 4 gives 400 MHz.
     - Serious
     - Clamp the preset, refusing only windows off the line. G resets to 6.
     - Logic bench enable cases, M 4 to 8, corners and crossings.
   * - 77
     - Enable at M = 4, lock point +60 ps: the word hits fine-2's end, the restart repeats the search, HALT.
     - Serious
     - The restart takes the bias from the tracked word.
     - Logic bench cases at lock points, smoke bench case.
   * - 78
     - Enable at M = 4, +45 to +60 ps: the corrected fine-2 lands near the kick's mean, the word hits 0 again, HALT.
     - Serious
     - Trials raised 3 codes for a downward correction, and a second restart.
     - Logic bench enable_near cases.
