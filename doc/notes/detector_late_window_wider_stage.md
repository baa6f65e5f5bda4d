# Late window widened by the wider divider output stage

When every device of the divider output stage was doubled a second time, the window bench at slow gave window_late_ps 93.4 against the row's 50 to 90 ps (run fin_window_slow, 81 s of CPU). The late sampler's clock comes from the twin's qb through an rppd, and qb now drives an output inverter of twice the gate, so its edge and the late clock came 22 ps later at slow (late_clock_delay_ps 83.7 against 61.7). At tt and fast the late window was 79.7 and 70.3 ps, within the row.

The late rppd is now 24 um (12.5 kOhm) in place of 30 um, in the detector and in the divider's copy on qb0. The window bench then gave window_late_ps 72.2 at slow and 54.7 at fast (runs win24_slow and win24_fast), and 26 um gave 79.1 at slow (run win26_slow). The early window does not pass through qb and stayed at 60.3 and 50.3 ps.
