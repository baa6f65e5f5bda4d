# Detector offset above its budget after three matching attempts

The detector's budget asks for an offset sigma of 10 ps or less and a mean offset, the systematic lock point, of 20 ps or less at every corner. With the sizes of Phase detector, section Sizes for matching, the detector bench gave a sigma of 12.5, 18.7 and 8.6 ps and a mean of 28.2, 36.2 and 20.9 ps at tt, slow and fast (runs lean_det_tt, lean2_det_slow and lean_det_fast). Slow is the worst corner for both, so the three attempts ran there, 30 samples each with the same seeds as the baseline, so that each sample can be compared with itself.

| Attempt | Change | Samples | Mean | Sigma | Worst | Flop flip after its clock | CPU | Kept |
|---|---|---|---|---|---|---|---|---|
| baseline | none | 30 | 36.2 | 18.7 | 78.2 | 68.2 | 618 s | |
| 1 | every device of divider_output twice again, four times its first width | 30 | 32.3 | 18.1 | 71.9 | 56.4 | 813 s | yes |
| 2 | the start latch's master feedback (XMPMF, XMPMFE, XMNMF, XMNMFE) from 0.6u to 1.2u | 16, stopped | 36.8 against 36.9 | 21.7 against 22.0 | 78.3 | not taken | 353 s | no |
| 3 | attempt 1 and the start latch's run stage twice wider (XMPSA, XMPSB 2.4u, XMNSA, XMNSB 1.2u) | 14, stopped | 31.3 against 30.2 | 20.4 against 20.9 | 72.5 | not taken | 478 s | no |

Figures are in ps, from the schematic at slow. For the stopped attempts the second figure is the kept circuit's on the same samples.

Attempt 1 sharpens div and the twin's sa_clk alike. The sense flop's flip came 11.8 ps sooner after its clock, the twin's lead shrank by about 8 ps, and the mean fell by 3.9 ps on the same samples. Sigma fell by only 0.6 ps, so the output stage was not the main source of the spread at slow. The stage hangs on clk behind the clk buffer, outside the ring, and the twin bench's ring period moved by 0.1 ps at each corner (runs fin2_twin_tt, fin2_twin_slow and fin2_twin_fast against twin3). The wider stage also slowed the twin's qb and moved the late window to 93.4 ps at slow, so the late rppd is now 24 um (note "Late window widened by the wider divider output stage"). With that the final run at slow gave a mean of 32.0 ps, a sigma of 18.2 ps and a worst offset of 71.9 ps (run fin2_det_slow, 508 s of CPU). The run took 5.5 runs a sample, because the bench's aperture guess still held the old 65 ps.

Attempt 2 moved no sample's figure by more than 3.4 ps, and their mean by 0.1 ps (runs att2_slow). The master's feedback sinks the slave's charge at the reference edge, and its width does not set the run edge's timing. It was stopped after 16 samples and dropped.

Attempt 3 moved the mean by 1.1 ps the wrong way and sigma by 0.5 ps against attempt 1 on the same 14 samples (run att3_slow, where sample 12 failed on a read that the search now counts as a hang). The faster run edge into the twin's clk buffer did not reduce the buffer's share, and it loads sa and ref more. It was dropped.

What is left is the spread of the twin's lead against the ring's start path, about 18 ps at slow, where the flop's own flip moves by about 3 ps. The clk buffer's input stage is held at 0.3u by the line end's load (note "Start path mismatch above the offset budget"), and the ring gate's NAND belongs to the DCO. A cut in sigma would take a clk buffer whose input the ring does not see, or a start path whose mismatch is trimmed.
