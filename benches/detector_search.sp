* detector offset search
* The control script of the detector offset bench. The bench includes it after its circuit, and
* the search's tests include it after a stand-in with a known offset. The circuit must provide
* ref, ref_twin, gate, div, xdet.sa_clk, xdet.q, xdet.qb, xdet.xsense.setb, xdet.xsense.resetb,
* shift_probe (the shift in ps as a voltage) and aperture_probe (the flop's expected aperture in ps
* as a voltage), and its .param shift starts the search.
.control
set num_threads=1

* Search settings
* Each run stops 0.3 ns after the flop clock and reads the decision at 0.28 ns. A latch still
* between the rails then runs on to 1.05 ns and is read at 1 ns, because near the flip at slow it
* sat there 0.35 ns after its clock. The skew is the time from the gate's fall at the start to its
* fall after the line end rises, less the twin's reference delay, so it counts the exact periods'
* error as the twin sees it.
set tolerance = 3
set step = 3
set max_runs = 10
set t_long = 3.8e-9
set runs = 0
set done = 0
set failed = 0
set low_seen = -999
set high_seen = -999
set offset_base = 0
set shift_next = 0
set target = 0
set flip_at = -999
set hung_at = -999
set hangs = 0

while $done eq 0

  * Run the next skew to the flop clock
  if $runs gt 0
    alterparam shift=$shift_next
    reset
  end
  * Stop at 1.0 V on sa_clk, above mid-rail and below the supply at every corner
  delete all
  stop when v(xdet.sa_clk) > 1.0
  tran 10p $t_long
  let runs_v = $runs + 1
  set runs = $&runs_v
  let vmid_v = 0.5*v(vdd)[0]
  set vmid = $&vmid_v
  let t_clk = -99
  meas tran t_clk when v(xdet.sa_clk)=$vmid rise=1
  if t_clk lt -90
    echo "offset search: run $runs has no flop clock"
    set failed = 1
    break
  end
  set t_clk_s = $&t_clk

  * Continue to 0.3 ns after the clock
  let t_check_v = t_clk + 0.3e-9
  delete all
  stop when time > $&t_check_v
  resume

  * Read the decision 0.28 ns after the clock
  * At slow the latch can have resolved while its NAND outputs still hold the last decision, so
  * a read where they disagree, or where either pair has both nodes on one side of mid-rail,
  * counts as unsettled.
  let t_read_v = $t_clk_s + 0.28e-9
  let q_read = -99
  let qb_read = -99
  let set_read = -99
  let reset_read = -99
  let t_div = -99
  meas tran q_read find v(xdet.q) at=$&t_read_v
  meas tran qb_read find v(xdet.qb) at=$&t_read_v
  meas tran set_read find v(xdet.xsense.setb) at=$&t_read_v
  meas tran reset_read find v(xdet.xsense.resetb) at=$&t_read_v
  meas tran t_div when v(div)=$vmid rise=1
  let t_ref1 = -99
  let t_ref2 = -99
  let t_fall1 = -99
  let t_fall2 = -99
  meas tran t_ref1 when v(ref)=$vmid rise=1
  meas tran t_ref2 when v(ref_twin)=$vmid rise=1
  meas tran t_fall1 when v(gate)=$vmid fall=1
  meas tran t_fall2 when v(gate)=$vmid fall=2
  if t_ref1 lt -90 or t_ref2 lt -90 or t_fall1 lt -90 or t_fall2 lt -90
    echo "offset search: run $runs lacks an edge"
    set failed = 1
    break
  end
  let skew_v = ((t_fall2 - t_fall1) - (t_ref2 - t_ref1))*1e12
  set skew_s = $&skew_v
  let base_v = skew_v - v(shift_probe)[0]
  set offset_base = $&base_v
  let t_long_v = $t_clk_s + 1.05e-9
  set t_long = $&t_long_v
  if q_read lt -90 or qb_read lt -90 or set_read lt -90 or reset_read lt -90
    echo "offset search: run $runs has no latch reading"
    set failed = 1
    break
  end
  let latch_apart = (abs(set_read - reset_read) gt $vmid) and ((set_read gt $vmid) ne (reset_read gt $vmid))
  let outputs_apart = (abs(q_read - qb_read) gt $vmid) and ((q_read gt $vmid) ne (qb_read gt $vmid))
  let agree = (q_read gt qb_read) eq (set_read lt reset_read)
  let settled = latch_apart and outputs_apart and agree and t_div gt -90
  if settled eq 0

    * Continue to 1.05 ns and read at 1 ns
    delete all
    resume
    let t_read_v = $t_clk_s + 1e-9
    let q_read = -99
    let qb_read = -99
    let t_div = -99
    meas tran q_read find v(xdet.q) at=$&t_read_v
    meas tran qb_read find v(xdet.qb) at=$&t_read_v
    meas tran t_div when v(div)=$vmid rise=1
    if q_read lt -90 or qb_read lt -90
      echo "offset search: run $runs has no late latch reading"
      set failed = 1
      break
    end
    * Take a latch still between the rails inside the bracket as the flip itself
    * A slow NAND latch may also leave q and qb on the same side of mid-rail.
    let apart = (abs(q_read - qb_read) gt $vmid) and ((q_read gt $vmid) ne (qb_read gt $vmid))
    if apart eq 0
      set inside = 0
      if $low_seen gt -900 and $high_seen gt -900
        if $skew_s gt $low_seen and $skew_s lt $high_seen
          set inside = 1
        end
      end
      if $inside eq 0

        * Step 1.5 ps to a side, since a hang outside a bracket may also be a broken latch
        let hangs_v = $hangs + 1
        set hangs = $&hangs_v
        if $hangs gt 2 or $runs ge $max_runs
          echo "offset search: run $runs left the latch between the rails"
          set failed = 1
          break
        end
        echo "offset search: run $runs, skew $skew_s ps, latch between the rails 1 ns after the clock"
        set hung_at = $skew_s
        let target_v = $skew_s - 1.5
        if $low_seen gt -900
          let target_v = $skew_s + 1.5
        end
        set target = $&target_v
        let shift_next_v = ($target - $offset_base)*1e-12
        set shift_next = $&shift_next_v
        continue
      end
      echo "offset search: run $runs, skew $skew_s ps, latch between the rails 1 ns after the clock, taken as the flip"
      set flip_at = $skew_s
      set done = 1
      break
    end
    let set_read = qb_read
    let reset_read = q_read
    echo "offset search: run $runs read again 1 ns after the clock"
  end

  * Measure div
  if t_div lt -90
    echo "offset search: run $runs has no div edge"
    set failed = 1
    break
  end
  let lead_v = (t_div - $t_clk_s)*1e12
  set skew = $&skew_v

  * Check that the latch and its outputs agree
  let early_v = q_read gt $vmid
  let set_low = set_read lt reset_read
  if early_v ne set_low
    echo "offset search: run $runs has q against the latch"
    set failed = 1
    break
  end
  echo "offset search: run $runs, skew $skew ps, div after sa_clk $&lead_v ps, early $&early_v"

  * Report the first run's paths
  if $runs eq 1
    let path_ps = (t_div - t_fall2)*1e12
    let twin_ps = ($t_clk_s - t_ref2)*1e12
    echo "skew $skew ps: line end's fall to div $&path_ps ps, ref to sa_clk $&twin_ps ps, div after sa_clk $&lead_v ps"
  end

  * Move the bracket's end to this run
  if early_v eq 1
    if $low_seen lt -900 or $skew gt $low_seen
      set low_seen = $skew
    end
  else
    if $high_seen lt -900 or $skew lt $high_seen
      set high_seen = $skew
    end
  end
  if $low_seen gt -900 and $high_seen gt -900
    if $low_seen ge $high_seen
      echo "offset search: early at $low_seen ps but late at $high_seen ps"
      set failed = 1
      break
    end
  end

  * Choose the next skew
  * The second run goes where the first run's lead meets the expected aperture, unless the first
  * run has already ruled that side out. The lead moved 1.0 to 1.2 ps for each ps of skew in the
  * first 30-sample runs of this search at the three corners. Later runs step from the last run
  * towards the flip, doubling the step, and bisect once the bracket is narrow. After a hang they
  * go 1.5 ps to the hang's unseen side.
  if $runs eq 1
    let target_v = skew_v + (v(aperture_probe)[0] - lead_v)/1.1
  else
    if early_v eq 1
      let target_v = $skew + $step
    else
      let target_v = $skew - $step
    end
    let step_v = 2*$step
    set step = $&step_v
  end
  if $hung_at gt -900
    if $low_seen gt -900 and $high_seen lt -900
      let target_v = $hung_at + 1.5
    end
    if $high_seen gt -900 and $low_seen lt -900
      let target_v = $hung_at - 1.5
    end
  end
  if $low_seen gt -900 and $high_seen lt -900
    if target_v le $low_seen
      let target_v = $low_seen + $step
    end
  end
  if $high_seen gt -900 and $low_seen lt -900
    if target_v ge $high_seen
      let target_v = $high_seen - $step
    end
  end
  if $low_seen gt -900 and $high_seen gt -900
    let width_v = $high_seen - $low_seen
    if width_v le $tolerance
      set done = 1
    end
    if width_v le 2*$step or target_v le $low_seen or target_v ge $high_seen
      let target_v = ($low_seen + $high_seen)/2
    end
  end
  if $done eq 0
    if $runs ge $max_runs
      echo "offset search: no flip within $max_runs runs"
      set failed = 1
      break
    end
    set target = $&target_v
    let shift_next_v = ($target - $offset_base)*1e-12
    set shift_next = $&shift_next_v
  end
end

* Report figures
if $failed gt 0
  echo "offset_failed = 1"
  quit 1
end
if $flip_at lt -900
  let offset_signed_ps = ($low_seen + $high_seen)/2
else
  let offset_signed_ps = $flip_at
end
let offset_ps = abs(offset_signed_ps)
let offset_interval_ps = $high_seen - $low_seen
echo "offset_signed_ps = $&offset_signed_ps"
echo "offset_ps = $&offset_ps"
echo "offset_interval_ps = $&offset_interval_ps"
echo "offset_runs = $runs"
.endc
