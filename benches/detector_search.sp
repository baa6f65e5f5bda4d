* detector offset search
* The control script of the detector offset bench. The bench includes it after its circuit, and
* the search's tests include it after a stand-in with a known flip. The circuit must provide ref
* from the source vref, whose pwl holds the first edge and eight unplaced edges after 1 us, gate,
* line4 (a node of the chain that the wave passes about 1 ns before the gate's fall), div,
* xdet.sa_clk, xdet.q, xdet.qb, xdet.xsense.setb, xdet.xsense.resetb, and as voltages
* periods_probe (ring periods a reference cycle), flip_probe (first skew in ps), aperture_probe
* (the flop's expected flip in div after its clock, in ps), start_probe and high_probe (the first
* edge and the reference's high time, in ns) and ramp_probe (the source's edge, in ps).
.control
set num_threads=1

* Search settings
* The ring runs free through one transient. Every cycle places the next reference edge from the
* ring's measured period, so that the counting edge lands at the chosen skew, and then reads the
* decision 0.28 ns after the flop clock, or 1 ns after it where the latch has not settled.
* The search ends on an early and a late cycle at most tolerance apart, or with the early cycle
* above the late one. The sense flop keeps its last decision over a band of skew, 0.9 ps wide or
* more at fast sample 9 and up to about 2.6 ps in other samples, so an early cycle may lie above a
* late one inside that band (note "Detector bench's fast sample 9 read early above late"). An
* early cycle more than band above a late one is taken as a misread.
* margin keeps a placed edge inside the bracket it should close, past is how far a cycle goes
* beyond the estimate, and slope is div's lead after the flop clock a ps of skew.
set tolerance = 2
set band = 4
set margin = 0.4
set past = 0.8
set slope = 1.0
set max_cycles = 8
set cycles = 0
set done = 0
set failed = 0
set low_seen = -999
set high_seen = -999
set flip_at = -999
set hangs = 0
set step = 1
set lead_low = 0
set lead_high = 0
set miss = 0
set misses = 0

* Run past the operating point and read the settings
stop when time > 0.1n
tran 10p 120n
let vmid_v = 0.5*v(vdd)[0]
set vmid = $&vmid_v
let periods = v(periods_probe)[0]
let flip_guess = v(flip_probe)[0]
let aperture_guess = v(aperture_probe)[0]
let t_start = v(start_probe)[0]*1e-9
let t_high = v(high_probe)[0]*1e-9
let t_ramp = v(ramp_probe)[0]*1e-12
let pwl = @vref[pwl]
if length(pwl) ne 74
  echo "offset search: the reference source has no room for the cycles"
  echo "offset_failed = 1"
  quit 1
end
set target = $&flip_guess

* Measure the start and the ring's period
* Falls 2 and 3 give the period, because the first period after the start runs a little long.
delete all
let t_stop_v = t_start + 6.5e-9
stop when time > $&t_stop_v
resume
let t_ref0 = -99
let t_fall1 = -99
let t_fall_a = -99
let t_fall_b = -99
meas tran t_ref0 when v(ref)=$vmid rise=1
meas tran t_fall1 when v(gate)=$vmid fall=1
meas tran t_fall_b when v(gate)=$vmid fall=2
meas tran t_fall_a when v(gate)=$vmid fall=3
if t_ref0 lt -90 or t_fall1 lt -90 or t_fall_a lt -90 or t_fall_b lt -90
  echo "offset search: the ring did not start on the first reference edge"
  echo "offset_failed = 1"
  quit 1
end
set index_a = 3
let period_v = t_fall_a - t_fall_b
let start_v = (t_fall1 - t_ref0)*1e12
echo "offset search: ring period $&period_v s, ref to the gate's first fall $&start_v ps"

while $done eq 0

  * Place the next reference edge
  let cycles_v = $cycles + 1
  set cycles = $&cycles_v
  let index_v = $cycles*periods + 1
  set index = $&index_v
  let predicted = t_fall_a + ($index - $index_a)*period_v
  let r_v = t_start + (predicted - t_fall1) - ($target - $miss)*1e-12
  let now_v = time[length(time) - 1]
  if r_v lt now_v + 1.2e-9
    echo "offset search: cycle $cycles cannot place its reference edge in time"
    set failed = 1
    break
  end

  * Predict again from the fall one period before the counting edge
  * The edge is placed again 1 ns before it, from the last fall and the mean of the two periods
  * before it, less the mean miss of the cycles so far. The reference edge itself slows the ring's
  * last period through the shared bias, and a single period also moves by a few ps at the step.
  let t_stop_v = r_v - 1e-9
  delete all
  stop when time > $&t_stop_v
  resume
  let t_near = -99
  let t_near_b = -99
  let index_v = $index - 1
  meas tran t_near when v(gate)=$vmid fall=$&index_v
  let index_v = $index - 3
  meas tran t_near_b when v(gate)=$vmid fall=$&index_v
  if t_near gt -90 and t_near_b gt -90
    let predicted = t_near + (t_near - t_near_b)/2
    let r_v = t_start + (predicted - t_fall1) - ($target - $miss)*1e-12
  end

  * Predict once more from the wave in the chain
  * 0.15 ns before the placed edge the counting edge's wave has passed line4, at least 0.2 ns
  * earlier at every corner, so the edge follows line4's rise by the time that the wave before it
  * took from line4 to the gate's fall. The fall a period before missed by 0.38 ps from cycle to
  * cycle under mismatch (note "Detector bench of real parts over its CPU share").
  let t_stop_v = r_v - 0.15e-9
  delete all
  stop when time > $&t_stop_v
  resume
  let t_line = -99
  let t_line_b = -99
  let index_v = $index - 1
  meas tran t_line when v(line4)=$vmid rise=$&index_v
  let index_v = $index - 2
  meas tran t_line_b when v(line4)=$vmid rise=$&index_v
  if t_line lt -90 or t_line_b lt -90 or t_near lt -90
    echo "offset search: cycle $cycles has no wave in the chain"
    set failed = 1
    break
  end
  let predicted = t_line + (t_near - t_line_b)
  let r_v = t_start + (predicted - t_fall1) - ($target - $miss)*1e-12
  let now_v = time[length(time) - 1]
  if r_v lt now_v + 0.1e-9
    echo "offset search: cycle $cycles cannot place its reference edge in time"
    set failed = 1
    break
  end
  let base_v = 10 + 8*($cycles - 1)
  set base = $&base_v
  let pwl[$base] = r_v
  let base_v = $base + 2
  set base = $&base_v
  let pwl[$base] = r_v + t_ramp
  let base_v = $base + 2
  set base = $&base_v
  let pwl[$base] = r_v + t_high
  let base_v = $base + 2
  set base = $&base_v
  let pwl[$base] = r_v + t_high + t_ramp
  alter @vref[pwl] = pwl
  set r_s = $&r_v

  * Run to the flop clock
  * The stop on sa_clk goes in only after sa_clk has fallen from the last cycle, and a stop 2.5 ns
  * after the edge catches a clock that never comes.
  delete all
  let t_stop_v = $r_s + 0.2e-9
  stop when time > $&t_stop_v
  resume
  delete all
  let t_stop_v = $r_s + 2.5e-9
  stop when time > $&t_stop_v
  stop when v(xdet.sa_clk) > 1.0
  resume
  let clk_now = v(xdet.sa_clk)[length(time) - 1]
  if clk_now lt $vmid
    echo "offset search: cycle $cycles has no flop clock"
    set failed = 1
    break
  end
  let t_clk = -99
  let t_ref = -99
  let edge_v = $cycles + 1
  meas tran t_clk when v(xdet.sa_clk)=$vmid rise=$&edge_v
  meas tran t_ref when v(ref)=$vmid rise=$&edge_v
  if t_clk lt -90 or t_ref lt r_v or t_clk lt t_ref or t_clk gt t_ref + 2e-9
    echo "offset search: cycle $cycles has no flop clock"
    set failed = 1
    break
  end
  set t_clk_s = $&t_clk

  * Continue to 0.3 ns after the clock
  delete all
  let t_stop_v = t_clk + 0.3e-9
  stop when time > $&t_stop_v
  resume

  * Read the decision 0.28 ns after the clock
  * At slow the latch can have resolved while its NAND outputs still hold the last decision, so
  * a read where they disagree, or where either pair has both nodes on one side of mid-rail,
  * counts as unsettled.
  let t_read_v = t_clk + 0.28e-9
  let q_read = -99
  let qb_read = -99
  let set_read = -99
  let reset_read = -99
  meas tran q_read find v(xdet.q) at=$&t_read_v
  meas tran qb_read find v(xdet.qb) at=$&t_read_v
  meas tran set_read find v(xdet.xsense.setb) at=$&t_read_v
  meas tran reset_read find v(xdet.xsense.resetb) at=$&t_read_v
  if q_read lt -90 or qb_read lt -90 or set_read lt -90 or reset_read lt -90
    echo "offset search: cycle $cycles has no latch reading"
    set failed = 1
    break
  end
  let div_now = v(div)[length(time) - 1]
  let latch_apart = (abs(set_read - reset_read) gt $vmid) and ((set_read gt $vmid) ne (reset_read gt $vmid))
  let outputs_apart = (abs(q_read - qb_read) gt $vmid) and ((q_read gt $vmid) ne (qb_read gt $vmid))
  let agree = (q_read gt qb_read) eq (set_read lt reset_read)
  let settled = latch_apart and outputs_apart and agree and (div_now gt $vmid)
  set hung = 0
  if settled eq 0

    * Continue to 1.05 ns and read at 1 ns
    delete all
    let t_stop_v = t_clk + 1.05e-9
    stop when time > $&t_stop_v
    resume
    let t_read_v = t_clk + 1e-9
    let q_read = -99
    let qb_read = -99
    let set_read = -99
    let reset_read = -99
    meas tran q_read find v(xdet.q) at=$&t_read_v
    meas tran qb_read find v(xdet.qb) at=$&t_read_v
    meas tran set_read find v(xdet.xsense.setb) at=$&t_read_v
    meas tran reset_read find v(xdet.xsense.resetb) at=$&t_read_v
    if q_read lt -90 or qb_read lt -90 or set_read lt -90 or reset_read lt -90
      echo "offset search: cycle $cycles has no late latch reading"
      set failed = 1
      break
    end
    * The flop may have precharged by 1 ns at fast, so a latch whose nodes sit apart must agree
    * with q, and one at rest leaves the decision to q.
    let latch_apart = (abs(set_read - reset_read) gt $vmid) and ((set_read gt $vmid) ne (reset_read gt $vmid))
    let agree = (q_read gt qb_read) eq (set_read lt reset_read)
    if latch_apart and not agree
      echo "offset search: cycle $cycles has q against the latch"
      set failed = 1
      break
    end
    * A slow NAND latch may also leave q and qb on the same side of mid-rail.
    let apart = (abs(q_read - qb_read) gt $vmid) and ((q_read gt $vmid) ne (qb_read gt $vmid))
    if apart eq 0
      set hung = 1
    else
      let set_read = qb_read
      let reset_read = q_read
      echo "offset search: cycle $cycles read again 1 ns after the clock"
    end
  end

  * Measure the cycle's skew and div
  * The counting edge is the fall after the cycle's ring periods, and the cycle's div edge must
  * follow it within 1 ns. Edges are counted from the start, because a measure from a given time
  * read an earlier time than the crossing after a resumed run.
  let t_fall = -99
  let t_div = -99
  meas tran t_fall when v(gate)=$vmid fall=$index
  let div_now = v(div)[length(time) - 1]
  if t_fall lt -90
    echo "offset search: cycle $cycles lacks an edge"
    set failed = 1
    break
  end
  if div_now lt $vmid
    echo "offset search: cycle $cycles has no div edge"
    set failed = 1
    break
  end
  meas tran t_div when v(div)=$vmid rise=$cycles
  if t_div lt t_fall or t_div gt t_fall + 1e-9
    echo "offset search: cycle $cycles has no div edge on its counting edge"
    set failed = 1
    break
  end
  let skew_v = ((t_fall - t_fall1) - (t_ref - t_ref0))*1e12
  set skew = $&skew_v
  let lead_v = (t_div - t_clk)*1e12
  set lead = $&lead_v
  * Keep the mean placement error of the cycles so far
  * Each cycle misses by about 0.8 ps at tt, and by 0.4 ps more or less from cycle to cycle, so
  * the mean corrects the next edge better than the last cycle's miss alone.
  let misses_v = $misses + skew_v - ($target - $miss)
  set misses = $&misses_v
  let miss_v = $misses/$cycles
  set miss = $&miss_v

  * Take the newest falls for the period
  let index_v = $index - 1
  meas tran t_fall_b when v(gate)=$vmid fall=$&index_v
  let t_fall_a = t_fall
  set index_a = $index
  let period_v = t_fall_a - t_fall_b

  * Handle a latch still between the rails 1 ns after its clock
  * Inside the bracket it is the flip itself. Outside it the next cycle steps 1.5 ps to the unseen
  * side, since a hang there may also be a broken latch.
  if $hung eq 1
    set inside = 0
    if $low_seen gt -900 and $high_seen gt -900
      if $skew gt $low_seen and $skew lt $high_seen
        set inside = 1
      end
    end
    if $inside eq 1
      echo "offset search: cycle $cycles, skew $skew ps, latch between the rails 1 ns after the clock, taken as the flip"
      set flip_at = $skew
      set done = 1
      break
    end
    let hangs_v = $hangs + 1
    set hangs = $&hangs_v
    if $hangs gt 2 or $cycles ge $max_cycles
      echo "offset search: cycle $cycles left the latch between the rails"
      set failed = 1
      break
    end
    echo "offset search: cycle $cycles, skew $skew ps, latch between the rails 1 ns after the clock"
    let target_v = $skew - 1.5
    if $low_seen gt -900
      let target_v = $skew + 1.5
    end
    set target = $&target_v
    continue
  end

  * Check that the latch and its outputs agree
  let early_v = q_read gt $vmid
  let set_low = set_read lt reset_read
  if early_v ne set_low
    echo "offset search: cycle $cycles has q against the latch"
    set failed = 1
    break
  end
  set early = $&early_v
  echo "offset search: cycle $cycles, skew $skew ps, aimed at $target ps, div after sa_clk $lead ps, early $early"

  * Check the decision against div's lead
  * A flop whose flip lies 40 ps from its expected aperture, far beyond its spread, is taken as a
  * decision of the wrong sense.
  let against = (early_v eq 1 and lead_v gt aperture_guess + 40) or (early_v eq 0 and lead_v lt aperture_guess - 40)
  if against eq 1
    echo "offset search: cycle $cycles has its decision against div's lead"
    set failed = 1
    break
  end

  * Move the bracket's end to this cycle
  if $early eq 1
    if $low_seen lt -900 or $skew gt $low_seen
      set low_seen = $skew
      set lead_low = $lead
    end
  else
    if $high_seen lt -900 or $skew lt $high_seen
      set high_seen = $skew
      set lead_high = $lead
    end
  end
  if $low_seen gt -900 and $high_seen gt -900
    let width_v = $high_seen - $low_seen
    let beyond_v = width_v + $band
    if beyond_v lt 0
      echo "offset search: early at $low_seen ps but late at $high_seen ps"
      set failed = 1
      break
    end
    if width_v lt 0
      echo "offset search: early at $low_seen ps above late at $high_seen ps, within the flop's band"
    end
    if width_v le $tolerance
      set done = 1
      break
    end
  end
  if $cycles ge $max_cycles
    echo "offset search: no flip within $max_cycles cycles"
    set failed = 1
    break
  end

  * Choose the next skew
  * The estimate is where this cycle's lead would meet the expected aperture. With one side seen,
  * the next cycle goes reach past that side's end where the estimate lies within reach, past the
  * estimate by past where it lies further, and steps on by 1, 2, 4 times reach where it lies
  * behind. Within a bracket it bisects where the halves fit reach, and otherwise moves the end
  * nearer the estimate in by reach.
  let estimate = skew_v + (aperture_guess - lead_v)/$slope
  let reach = $tolerance - $margin
  if $low_seen gt -900 and $high_seen gt -900
    if width_v le 2*reach
      let target_v = ($low_seen + $high_seen)/2
    else
      let nearer_low = (estimate - $low_seen) lt ($high_seen - estimate)
      if nearer_low
        let target_v = $low_seen + reach
      else
        let target_v = $high_seen - reach
      end
    end
  else
    if $early eq 1
      let ahead = estimate - $low_seen
      if ahead lt 0
        let target_v = $low_seen + $step*reach
        let step_v = 2*$step
        set step = $&step_v
      else
        if ahead le reach
          let target_v = $low_seen + reach
        else
          let target_v = estimate + $past
        end
      end
    else
      let ahead = $high_seen - estimate
      if ahead lt 0
        let target_v = $high_seen - $step*reach
        let step_v = 2*$step
        set step = $&step_v
      else
        if ahead le reach
          let target_v = $high_seen - reach
        else
          let target_v = estimate - $past
        end
      end
    end
  end
  set target = $&target_v
end

* Report figures
if $failed gt 0
  echo "offset_failed = 1"
  quit 1
end
if $flip_at lt -900
  let offset_signed_ps = ($low_seen + $high_seen)/2
  let flop_flip_ps = ($lead_low + $lead_high)/2
else
  let offset_signed_ps = $flip_at
  let flop_flip_ps = $lead
end
let offset_ps = abs(offset_signed_ps)
let offset_interval_ps = $high_seen - $low_seen
if $flip_at gt -900
  let offset_interval_ps = 0
end
let ring_period_ps = period_v*1e12
echo "offset_signed_ps = $&offset_signed_ps"
echo "offset_ps = $&offset_ps"
echo "offset_interval_ps = $&offset_interval_ps"
echo "offset_cycles = $cycles"
echo "offset_hangs = $hangs"
echo "flop_flip_ps = $&flop_flip_ps"
echo "ring_period_ps = $&ring_period_ps"
echo "start_delay_ps = $&start_v"
.endc
