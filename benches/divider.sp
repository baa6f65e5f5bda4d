* divider count and stop bench
.include $ROOT/benches/lib/driver.sp

* Supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* Load a divider output like the detector input and its wire
.subckt div_load node vdd vss
XMP out node vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN out node vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
CWIRE node vss 3f $ 15 um of Metal2 at 0.2 fF/um
.ends div_load

* Free-running clock at 400 MHz, started from rest
VCA casrc 0 pulse({vdd} 0 3.225n 50p 50p 1.2n 2.5n)
VRA rasrc 0 pwl(0 0 1.975n 0 2.025n {vdd})

* Bursts of M + 1 periods from rest, stopped after the counting edge
* The ring gate clears run on the falling edge after the M-th rising edge, since tc is registered
* one clk edge later, and the ring then makes one more rising edge, which the held divider must
* not count. The second burst must count M again.
* M = 4
VCB4 cbsrc4 0 pwl(
+ 0.000n {vdd} 3.225n {vdd} 3.275n 0 4.475n 0 4.525n {vdd} 5.725n {vdd}
+ 5.775n 0 6.975n 0 7.025n {vdd} 8.225n {vdd} 8.275n 0 9.475n 0
+ 9.525n {vdd} 10.725n {vdd} 10.775n 0 11.975n 0 12.025n {vdd} 13.225n {vdd}
+ 13.275n 0 14.475n 0 14.525n {vdd} 41.225n {vdd} 41.275n 0 42.475n 0
+ 42.525n {vdd} 43.725n {vdd} 43.775n 0 44.975n 0 45.025n {vdd} 46.225n {vdd}
+ 46.275n 0 47.475n 0 47.525n {vdd} 48.725n {vdd} 48.775n 0 49.975n 0
+ 50.025n {vdd} 51.225n {vdd} 51.275n 0 52.475n 0 52.525n {vdd})
VRB4 rbsrc4 0 pwl(0 0 1.975n 0 2.025n {vdd} 13.285n {vdd} 13.335n 0 39.975n 0 40.025n {vdd} 51.285n {vdd} 51.335n 0)
* M = 5
VCB5 cbsrc5 0 pwl(
+ 0.000n {vdd} 3.225n {vdd} 3.275n 0 4.475n 0 4.525n {vdd} 5.725n {vdd}
+ 5.775n 0 6.975n 0 7.025n {vdd} 8.225n {vdd} 8.275n 0 9.475n 0
+ 9.525n {vdd} 10.725n {vdd} 10.775n 0 11.975n 0 12.025n {vdd} 13.225n {vdd}
+ 13.275n 0 14.475n 0 14.525n {vdd} 15.725n {vdd} 15.775n 0 16.975n 0
+ 17.025n {vdd} 41.225n {vdd} 41.275n 0 42.475n 0 42.525n {vdd} 43.725n {vdd}
+ 43.775n 0 44.975n 0 45.025n {vdd} 46.225n {vdd} 46.275n 0 47.475n 0
+ 47.525n {vdd} 48.725n {vdd} 48.775n 0 49.975n 0 50.025n {vdd} 51.225n {vdd}
+ 51.275n 0 52.475n 0 52.525n {vdd} 53.725n {vdd} 53.775n 0 54.975n 0
+ 55.025n {vdd})
VRB5 rbsrc5 0 pwl(0 0 1.975n 0 2.025n {vdd} 15.785n {vdd} 15.835n 0 39.975n 0 40.025n {vdd} 53.785n {vdd} 53.835n 0)
* M = 6
VCB6 cbsrc6 0 pwl(
+ 0.000n {vdd} 3.225n {vdd} 3.275n 0 4.475n 0 4.525n {vdd} 5.725n {vdd}
+ 5.775n 0 6.975n 0 7.025n {vdd} 8.225n {vdd} 8.275n 0 9.475n 0
+ 9.525n {vdd} 10.725n {vdd} 10.775n 0 11.975n 0 12.025n {vdd} 13.225n {vdd}
+ 13.275n 0 14.475n 0 14.525n {vdd} 15.725n {vdd} 15.775n 0 16.975n 0
+ 17.025n {vdd} 18.225n {vdd} 18.275n 0 19.475n 0 19.525n {vdd} 41.225n {vdd}
+ 41.275n 0 42.475n 0 42.525n {vdd} 43.725n {vdd} 43.775n 0 44.975n 0
+ 45.025n {vdd} 46.225n {vdd} 46.275n 0 47.475n 0 47.525n {vdd} 48.725n {vdd}
+ 48.775n 0 49.975n 0 50.025n {vdd} 51.225n {vdd} 51.275n 0 52.475n 0
+ 52.525n {vdd} 53.725n {vdd} 53.775n 0 54.975n 0 55.025n {vdd} 56.225n {vdd}
+ 56.275n 0 57.475n 0 57.525n {vdd})
VRB6 rbsrc6 0 pwl(0 0 1.975n 0 2.025n {vdd} 18.285n {vdd} 18.335n 0 39.975n 0 40.025n {vdd} 56.285n {vdd} 56.335n 0)
* M = 7
VCB7 cbsrc7 0 pwl(
+ 0.000n {vdd} 3.225n {vdd} 3.275n 0 4.475n 0 4.525n {vdd} 5.725n {vdd}
+ 5.775n 0 6.975n 0 7.025n {vdd} 8.225n {vdd} 8.275n 0 9.475n 0
+ 9.525n {vdd} 10.725n {vdd} 10.775n 0 11.975n 0 12.025n {vdd} 13.225n {vdd}
+ 13.275n 0 14.475n 0 14.525n {vdd} 15.725n {vdd} 15.775n 0 16.975n 0
+ 17.025n {vdd} 18.225n {vdd} 18.275n 0 19.475n 0 19.525n {vdd} 20.725n {vdd}
+ 20.775n 0 21.975n 0 22.025n {vdd} 41.225n {vdd} 41.275n 0 42.475n 0
+ 42.525n {vdd} 43.725n {vdd} 43.775n 0 44.975n 0 45.025n {vdd} 46.225n {vdd}
+ 46.275n 0 47.475n 0 47.525n {vdd} 48.725n {vdd} 48.775n 0 49.975n 0
+ 50.025n {vdd} 51.225n {vdd} 51.275n 0 52.475n 0 52.525n {vdd} 53.725n {vdd}
+ 53.775n 0 54.975n 0 55.025n {vdd} 56.225n {vdd} 56.275n 0 57.475n 0
+ 57.525n {vdd} 58.725n {vdd} 58.775n 0 59.975n 0 60.025n {vdd})
VRB7 rbsrc7 0 pwl(0 0 1.975n 0 2.025n {vdd} 20.785n {vdd} 20.835n 0 39.975n 0 40.025n {vdd} 58.785n {vdd} 58.835n 0)
* M = 8
VCB8 cbsrc8 0 pwl(
+ 0.000n {vdd} 3.225n {vdd} 3.275n 0 4.475n 0 4.525n {vdd} 5.725n {vdd}
+ 5.775n 0 6.975n 0 7.025n {vdd} 8.225n {vdd} 8.275n 0 9.475n 0
+ 9.525n {vdd} 10.725n {vdd} 10.775n 0 11.975n 0 12.025n {vdd} 13.225n {vdd}
+ 13.275n 0 14.475n 0 14.525n {vdd} 15.725n {vdd} 15.775n 0 16.975n 0
+ 17.025n {vdd} 18.225n {vdd} 18.275n 0 19.475n 0 19.525n {vdd} 20.725n {vdd}
+ 20.775n 0 21.975n 0 22.025n {vdd} 23.225n {vdd} 23.275n 0 24.475n 0
+ 24.525n {vdd} 41.225n {vdd} 41.275n 0 42.475n 0 42.525n {vdd} 43.725n {vdd}
+ 43.775n 0 44.975n 0 45.025n {vdd} 46.225n {vdd} 46.275n 0 47.475n 0
+ 47.525n {vdd} 48.725n {vdd} 48.775n 0 49.975n 0 50.025n {vdd} 51.225n {vdd}
+ 51.275n 0 52.475n 0 52.525n {vdd} 53.725n {vdd} 53.775n 0 54.975n 0
+ 55.025n {vdd} 56.225n {vdd} 56.275n 0 57.475n 0 57.525n {vdd} 58.725n {vdd}
+ 58.775n 0 59.975n 0 60.025n {vdd} 61.225n {vdd} 61.275n 0 62.475n 0
+ 62.525n {vdd})
VRB8 rbsrc8 0 pwl(0 0 1.975n 0 2.025n {vdd} 23.285n {vdd} 23.335n 0 39.975n 0 40.025n {vdd} 61.285n {vdd} 61.335n 0)

* M = 4, m = 3
XDCA4 casrc clka4 vdd vss bench_driver
XDRA4 rasrc runa4 vdd vss bench_driver
XDIVA4 clka4 vdd vdd vss runa4 diva4 tca4 vdd vss div_tspc
XLDA4 diva4 vdd vss div_load
XLTA4 tca4 vdd vss div_load
XDCB4 cbsrc4 clkb4 vdd vss bench_driver
XDRB4 rbsrc4 runb4 vdd vss bench_driver
XDIVB4 clkb4 vdd vdd vss runb4 divb4 tcb4 vdd vss div_tspc
XLDB4 divb4 vdd vss div_load
XLTB4 tcb4 vdd vss div_load

* M = 5, m = 4
XDCA5 casrc clka5 vdd vss bench_driver
XDRA5 rasrc runa5 vdd vss bench_driver
XDIVA5 clka5 vss vss vdd runa5 diva5 tca5 vdd vss div_tspc
XLDA5 diva5 vdd vss div_load
XLTA5 tca5 vdd vss div_load
XDCB5 cbsrc5 clkb5 vdd vss bench_driver
XDRB5 rbsrc5 runb5 vdd vss bench_driver
XDIVB5 clkb5 vss vss vdd runb5 divb5 tcb5 vdd vss div_tspc
XLDB5 divb5 vdd vss div_load
XLTB5 tcb5 vdd vss div_load

* M = 6, m = 5
XDCA6 casrc clka6 vdd vss bench_driver
XDRA6 rasrc runa6 vdd vss bench_driver
XDIVA6 clka6 vdd vss vdd runa6 diva6 tca6 vdd vss div_tspc
XLDA6 diva6 vdd vss div_load
XLTA6 tca6 vdd vss div_load
XDCB6 cbsrc6 clkb6 vdd vss bench_driver
XDRB6 rbsrc6 runb6 vdd vss bench_driver
XDIVB6 clkb6 vdd vss vdd runb6 divb6 tcb6 vdd vss div_tspc
XLDB6 divb6 vdd vss div_load
XLTB6 tcb6 vdd vss div_load

* M = 7, m = 6
XDCA7 casrc clka7 vdd vss bench_driver
XDRA7 rasrc runa7 vdd vss bench_driver
XDIVA7 clka7 vss vdd vdd runa7 diva7 tca7 vdd vss div_tspc
XLDA7 diva7 vdd vss div_load
XLTA7 tca7 vdd vss div_load
XDCB7 cbsrc7 clkb7 vdd vss bench_driver
XDRB7 rbsrc7 runb7 vdd vss bench_driver
XDIVB7 clkb7 vss vdd vdd runb7 divb7 tcb7 vdd vss div_tspc
XLDB7 divb7 vdd vss div_load
XLTB7 tcb7 vdd vss div_load

* M = 8, m = 7
XDCA8 casrc clka8 vdd vss bench_driver
XDRA8 rasrc runa8 vdd vss bench_driver
XDIVA8 clka8 vdd vdd vdd runa8 diva8 tca8 vdd vss div_tspc
XLDA8 diva8 vdd vss div_load
XLTA8 tca8 vdd vss div_load
XDCB8 cbsrc8 clkb8 vdd vss bench_driver
XDRB8 rbsrc8 runb8 vdd vss bench_driver
XDIVB8 clkb8 vdd vdd vdd runb8 divb8 tcb8 vdd vss div_tspc
XLDB8 divb8 vdd vss div_load
XLTB8 tcb8 vdd vss div_load

.csparam vmid={vdd/2}
.option method=trap
.tran 10p 70n

.control
set num_threads=1
run
let early_total = 0
let failures = 0
let worst_c2d = 0

foreach mm 4 5 6 7 8
  let nedge = $mm

  * Time the M-th rising clock edge and the first div rise after the start
  let t_edge = -1
  let t_div = -1
  let t_div2 = -1
  let t_div3 = -1
  meas tran t_edge when v(clka$mm)=$&vmid rise=$&nedge
  meas tran t_div when v(diva$mm)=$&vmid rise=1
  meas tran t_div2 when v(diva$mm)=$&vmid rise=2
  meas tran t_div3 when v(diva$mm)=$&vmid rise=3
  if t_edge < 0 or t_div < 0 or t_div2 < 0 or t_div3 < 0
    echo "measure failed for M = $mm"
    let failures = failures + 1
  else
    let c2d = (t_div - t_edge)*1e12
    let period = (t_div3 - t_div2)*1e9
    let count = period/2.5
    echo "div_period_ns_m$mm = $&period"
    echo "div_count_m$mm = $&count"
    echo "clk_to_div_ps_m$mm = $&c2d"
    if c2d > worst_c2d
      let worst_c2d = c2d
    end
    if c2d < 0 or abs(count - nedge) > 0.01
      let failures = failures + 1
    end

    * Check tc high from the M-th clock edge to the next only
    let tc_last = -1
    let tc_before = -1
    let tc_after = -1
    let t_last = t_edge + 1.25e-9
    let t_before = t_edge - 1.25e-9
    let t_after = t_edge + 3.75e-9
    meas tran tc_last find v(tca$mm) at=$&t_last
    meas tran tc_before find v(tca$mm) at=$&t_before
    meas tran tc_after find v(tca$mm) at=$&t_after
    if tc_last < 1.8*vmid or tc_before > 0.2*vmid or tc_after > 0.2*vmid
      echo "tc wrong for M = $mm"
      let failures = failures + 1
    end
  end

  * Check that div in the bursts rises only on the M-th edge of each
  let t_bedge = -1
  let t_bdiv = -1
  let t_bedge2 = -1
  let t_bdiv2 = -1
  let nedge2 = 2*nedge + 1
  meas tran t_bedge when v(clkb$mm)=$&vmid rise=$&nedge
  meas tran t_bdiv when v(divb$mm)=$&vmid rise=1
  meas tran t_bedge2 when v(clkb$mm)=$&vmid rise=$&nedge2
  meas tran t_bdiv2 when v(divb$mm)=$&vmid rise=2
  if t_bedge < 0 or t_bdiv < 0 or t_bedge2 < 0 or t_bdiv2 < 0
    echo "burst measure failed for M = $mm"
    let failures = failures + 1
  else
    let early = 0
    if t_bdiv < t_bedge
      let early = early + 1
    end
    if t_bdiv2 < t_bedge2
      let early = early + 1
    end
    let late = (t_bdiv2 - t_bedge2)*1e12
    echo "burst_clk_to_div_ps_m$mm = $&late"
    let early_total = early_total + early

    * Check that the second burst's div comes on its M-th edge, not one edge later
    if late > 1e3
      echo "second burst of M = $mm counted more than M edges"
      let failures = failures + 1
    end

    * Check tc high after the M-th edge of the first burst, when the ring gate clears run
    let tc_stop = -1
    let t_stop = t_bedge + 1.0e-9
    meas tran tc_stop find v(tcb$mm) at=$&t_stop
    if tc_stop < 1.8*vmid
      echo "tc low after the counting edge of the burst for M = $mm"
      let failures = failures + 1
    end
  end
end

* Check that div holds high and tc low between the bursts, after the extra edge
let held = 1
foreach mm 4 5 6 7 8
  let v_hold = -1
  let tc_hold = -1
  meas tran v_hold find v(divb$mm) at=39n
  meas tran tc_hold find v(tcb$mm) at=39n
  if v_hold < 1.8*vmid or tc_hold > 0.2*vmid
    let held = 0
  end
end

echo "clk_to_div_ps = $&worst_c2d"
echo "early_div_count = $&early_total"
echo "div_held = $&held"
echo "div_failures = $&failures"
rusage totaltime
.endc
.end
