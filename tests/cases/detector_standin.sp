* stand-in detector for the offset search
* An ideal ring and comparator with a known flip, for the tests of the detector bench's search.
* The gate falls every ring period from 0.23 ns after the first reference edge, div starts its
* rise d_div after every fourth fall, and sa_clk follows ref by twin_delay. The comparator reads
* early when div crosses mid-rail before sa_clk delayed by the flop's aperture, so early is 1
* while the skew is below offset_true. aperture_guess is the true aperture plus lead_error, which moves the search's
* estimate off the flip. div_missing holds div low, clock_missing holds sa_clk low, swap inverts
* the decision, garble turns q against the latch, q_delay holds q and qb back after the latch,
* and latch_stuck holds the latch and q at mid-rail plus stuck_split, with qb at stuck_qb, where
* div and the delayed clock lie within stuck_band ps. band_ps moves the flip by half its value
* towards the last decision, as a flop that keeps its last decision over a band of skew.
* nudge_ps moves the gate's counting fall of cycle nudge_cycle alone, and div not, so that
* cycle's skew reads nudge_ps off the skew that its decision saw.
.param vdd = 1.2
.param offset_true = 25
.param lead_error = 0
.param flip_guess = 0
.param period = 2.5n
.param d_div = 0.21n
.param twin_delay = 0.3n
.param div_missing = 0
.param clock_missing = 0
.param swap = 0
.param garble = 0
.param q_delay = 0
.param latch_stuck = 0
.param stuck_band = 1e6
.param stuck_split = 0
.param stuck_qb = 1.2
.param band_ps = 0
.param nudge_ps = 0
.param nudge_cycle = 2
.param tstart = 0.2n
.param thigh = 5n
.param ramp = 1n
.param t_fall0 = {tstart + 0.23n}
.param aperture_true = {offset_true + (0.23n + d_div - twin_delay)*1e12}
.param aperture_guess = {aperture_true + lead_error}

* Supply and probes
Vdd vdd 0 {vdd}
Vperiods_probe periods_probe 0 4
Vflip_probe flip_probe 0 {flip_guess}
Vaperture_probe aperture_probe 0 {aperture_guess}
Vstart_probe start_probe 0 {tstart*1e9}
Vhigh_probe high_probe 0 {thigh*1e9}
Vramp_probe ramp_probe 0 {ramp*1e12}

* Reference, with the first edge and eight unplaced edges
Vref ref 0 pwl(0 0 {tstart} 0 {tstart+ramp} {vdd} {tstart+thigh} {vdd} {tstart+thigh+ramp} 0
+ 1.00000u 0 1.00005u {vdd} 1.00500u {vdd} 1.00505u 0 1.01000u 0 1.01005u {vdd} 1.01500u {vdd} 1.01505u 0
+ 1.02000u 0 1.02005u {vdd} 1.02500u {vdd} 1.02505u 0 1.03000u 0 1.03005u {vdd} 1.03500u {vdd} 1.03505u 0
+ 1.04000u 0 1.04005u {vdd} 1.04500u {vdd} 1.04505u 0 1.05000u 0 1.05005u {vdd} 1.05500u {vdd} 1.05505u 0
+ 1.06000u 0 1.06005u {vdd} 1.06500u {vdd} 1.06505u 0 1.07000u 0 1.07005u {vdd} 1.07500u {vdd} 1.07505u 0)

* Ring gate and div
Vgate gate_ring 0 pulse({vdd} 0 {t_fall0} 100p 100p {period/2 - 100p} {period})

* Chain node
* line4 rises 1 ns before every fall of the gate after the first, as the ring's wave passes it.
Vline4 line4 0 pulse(0 {vdd} {t_fall0 + period - 1n} 100p 100p {period/2 - 100p} {period})

* Nudge one counting fall
* A step of nudge_ps times the fall's slope, held over that fall alone, moves its crossing.
.param t_nudge = {t_fall0 + 4*nudge_cycle*period}
Vnudge gate gate_ring pwl(0 0 {t_nudge - 60p} 0 {t_nudge - 50p} {nudge_ps*vdd/100} {t_nudge + 150p} {nudge_ps*vdd/100}
+ {t_nudge + 160p} 0)
Vdiv div 0 pulse(0 {vdd*(1 - div_missing)} {t_fall0 + 4*period + d_div} {ramp} {ramp} {2*period - ramp} {4*period})

* Comparator
* div and the delayed clock rise at the same slope, on ramps of 1 ns that keep every crossing
* exact at the search's 10 ps time step, so the sign of their difference at any time
* point of the clock's edge tells which crossed mid-rail first, whatever the time step. The hold
* keeps that difference from the time point at which the clock passes mid-rail.
* The probed nodes are internal to the instances, as in the detector.
.subckt standin_latch hold vdd vss params: vmid=0.6 ramp=2000 band=1e6 stuck_on=0 split=0 swap=0
Bstuck stuck vss V = {stuck_on}*(abs(v(hold)) < {band*2*vmid/ramp} ? 1 : 0)
Bdecision decision vss V = (v(hold) > 0 ? 1 : 0)*(1 - {swap}) + (v(hold) > 0 ? 0 : 1)*{swap}
Bset setb vss V = v(stuck) > 0.5 ? {vmid + split} : {2*vmid}*(1 - v(decision))
Breset resetb vss V = v(stuck) > 0.5 ? {vmid + split} : {2*vmid}*v(decision)
.ends standin_latch

.subckt standin_detector ref div vdd vss params: vmid=0.6 ramp=2000 twin=0.3n aperture=40 clock_off=0
+ band=1e6 stuck_on=0 split=0 qb_stuck=1.2 swap=0 garble=0 q_delay=0 memory=0
Rtwin_source ref twin_in 50
Ttwin twin_in vss twin_out vss Z0=50 TD={twin}
Rtwin twin_out vss 50
Bclk sa_clk vss V = 2*v(twin_out)*(1 - {clock_off})
Rsample_source sa_clk sample_in 50
Tsample sample_in vss sample_out vss Z0=50 TD={aperture*1e-12}
Rsample sample_out vss 50
Bsample sample vss V = 2*v(sample_out)
* Shift the difference towards the last decision, which q still holds at the clock
Bdifference difference vss V = v(div) - v(sample) + {memory*vmid/ramp}*(v(q) > {vmid} ? 1 : -1)
Strack difference hold vss sample track_switch
.model track_switch sw vt={-vmid} vh=0 ron=500 roff=1e15
Chold hold vss 10f $ 5 ps through the closed switch, which the trapezoidal rule damps at a 10 ps step
Xsense hold vdd vss standin_latch vmid={vmid} ramp={ramp} band={band} stuck_on={stuck_on} split={split} swap={swap}
Bstuck stuck vss V = {stuck_on}*(abs(v(hold)) < {band*2*vmid/ramp} ? 1 : 0)
Bdecision decision vss V = (v(hold) > 0 ? 1 : 0)*(1 - {swap}) + (v(hold) > 0 ? 0 : 1)*{swap}
Bshown shown_in vss V = {2*vmid}*(v(decision)*(1 - {garble}) + (1 - v(decision))*{garble})
Rq_source shown_in q_line 50
Tq q_line vss q_out vss Z0=50 TD={q_delay + 1p}
Rq q_out vss 50
Bq q vss V = v(stuck) > 0.5 ? {vmid + split} : 2*v(q_out)
Bqb qb vss V = v(stuck) > 0.5 ? {qb_stuck} : {2*vmid} - 2*v(q_out)
.ends standin_detector
XDET ref div vdd 0 standin_detector vmid={vdd/2} ramp={ramp*1e12} twin={twin_delay} aperture={aperture_true}
+ clock_off={clock_missing} band={stuck_band} stuck_on={latch_stuck} split={stuck_split}
+ qb_stuck={stuck_qb} swap={swap} garble={garble} q_delay={q_delay} memory={band_ps}
