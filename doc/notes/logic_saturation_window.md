# Saturation rule and the search window

A smoke case with a DCO too slow at code 0 (about 22 ns for eight periods) and the nominal TDC never raised `unreachable`. The preset was 13, so the search window ran from code 1 to 32, the search ended at code 1 or 2, and the rule (two decisions past code 0 while the code is there) never saw code 0. The same slow DCO with the TDC cells slowed to 75 ps, as a slow corner slows both, gives a preset of 4, a window from -8, and `unreachable` after 44 cycles. The rule is kept as the plan states it, for the line's ends only. A search that ends at the bottom of its window with its last decisions late is not flagged, and the trials that follow can sample a ring that has not stopped, so a DCO more than about twice too slow gives decisions that mean nothing. A rule for the window's ends and for the fine codes is not built yet.
