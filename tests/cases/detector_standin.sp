* stand-in detector for the offset search
* An ideal comparator with a known offset, for the tests of the detector bench's search. Every
* edge is a ramp of 20 ps at a time set by the parameters. The skew is the shift in ps, early is
* 1 while the skew is below offset_true, and div follows sa_clk by the skew plus the expected
* aperture less offset_true plus lead_error, so lead_error moves the search's first estimate off
* the flip. div_missing holds div low, latch_stuck holds the latch's nodes and q at mid-rail plus
* stuck_split, and qb at stuck_qb, within stuck_band ps of the flip, and q_delay
* holds q and qb in their last state for that long after the clock.
.param vdd = 1.2
.param shift = 0
.param offset_true = 25
.param lead_error = 0
.param div_missing = 0
.param latch_stuck = 0
.param stuck_band = 1e6
.param stuck_split = 0
.param stuck_qb = 1.2
.param q_delay = 0.1n
.param aperture_guess = 48
.param early = {shift*1e12 < offset_true ? 1 : 0}
.param t_clk = 2.2n
.param t_fall2 = {2.0n + shift}
.param t_div = {t_clk + (shift*1e12 + aperture_guess - offset_true + lead_error)*1e-12}
.param t_decide = {t_clk + 0.1n}
.param stuck = {latch_stuck > 0 && abs(shift*1e12 - offset_true) < stuck_band ? 1 : 0}
.param q_end = {stuck > 0 ? 0.5*vdd + stuck_split : early*vdd}
.param qb_end = {stuck > 0 ? stuck_qb : (1 - early)*vdd}
.param div_end = {div_missing > 0 ? 0 : vdd}

* Supply and probes
Vdd vdd 0 {vdd}
Vshift_probe shift_probe 0 {shift*1e12}
Vaperture_probe aperture_probe 0 {aperture_guess}

* Reference and its copy 1.5 ns later
Vref ref 0 pwl(0 0 0.2n 0 0.22n {vdd})
Vref_twin ref_twin 0 pwl(0 0 1.7n 0 1.72n {vdd})

* Ring gate falling at the start and after the stand-in plus the shift
Vgate gate 0 pwl(0 {vdd} 0.5n {vdd} 0.52n 0 0.8n 0 0.82n {vdd} {t_fall2} {vdd} {t_fall2 + 20p} 0)

* div
Vdiv div 0 pwl(0 0 {t_div} 0 {t_div + 20p} {div_end})

* Comparator
* The probed nodes are internal to the instances, as in the detector.
.subckt standin_latch vss params: set_end=0 reset_end=0 t_decide=1n vdd=1.2
Vset setb vss pwl(0 {vdd} {t_decide} {vdd} {t_decide + 20p} {set_end})
Vreset resetb vss pwl(0 {vdd} {t_decide} {vdd} {t_decide + 20p} {reset_end})
.ends standin_latch
.subckt standin_detector vss params: t_clk=1n t_decide=1n t_output=1n q_end=0 qb_end=0 vdd=1.2
Vclk sa_clk vss pwl(0 0 {t_clk} 0 {t_clk + 20p} {vdd})
Vq q vss pwl(0 0 {t_output} 0 {t_output + 20p} {q_end})
Vqb qb vss pwl(0 {vdd} {t_output} {vdd} {t_output + 20p} {qb_end})
Xsense vss standin_latch set_end={qb_end} reset_end={q_end} t_decide={t_decide} vdd={vdd}
.ends standin_detector
XDET 0 standin_detector t_clk={t_clk} t_decide={t_decide} t_output={t_clk + q_delay} q_end={q_end} qb_end={qb_end} vdd={vdd}
