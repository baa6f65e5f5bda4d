# Start path mismatch above the offset budget

The detector bench (benches/detector.sp) at tt with the kit's mismatch models gave an offset sigma of 18.8 ps over 18 samples (mean 34.7 ps, range -2.0 to 67.9 ps, run build/runs/det30_tt, stopped after 18 of 30 samples), against the 10 ps of sigma that the detector's budget allows. The ring's start path and the twin are separate copies of minimum-size leaves, and their difference carries the mismatch of both.

A diagnostic outside signoff reran sample runs with the kit's mismatch left on in one leaf at a time (the instance parameter mm_ok set to 0 everywhere else, five seeds each, run build/diag). With the leaves as they stood after a first, smaller resizing, dco_gate gave 8.8 ps, divider_output 8.2 ps, clk_buffer 6.9 ps and sa_flop 5.7 ps, and the rest of the detector and the bench 0.9 ps. The start latch's minimum pass gate, ref inverter and run stage, the clk buffer's input stage (to 0.6u) and heads, the divider's output stage and the flop's latch were each resized further. Sigma then came to 8.2 ps over 14 samples and 9.1 ps over 10 samples at tt (runs det30c_tt and det10d_tt, the latter 259 s of CPU).

Two resizings were undone. A clk buffer input stage of 0.6u loads the line end and lengthened the ring's period at coarse code 10 from 2562 to 2634 ps at tt (twin bench). Back at 0.15u the sigma rose to about 25 ps at tt over six samples, because the input devices limit the starved stage's current, while heads and feet four and sixteen times larger changed no sample by more than 0.2 ps. The input is now 0.3u, which costs the ring 21.5, 32.7 and 15.8 ps of period at tt, slow and fast (twin bench at coarse codes 10, 3 and 18). A divider output stack three times wider raced its own precharge node (note "Divider output stage raced its own precharge node"). The ring gate's NAND, which the twin does not copy, was not resized, because it belongs to the DCO.

With the final sizes the detector bench gave a sigma of 12.6, 17.2 and 8.8 ps at tt, slow and fast over 30 samples (29 at slow), with worst offsets of 57.9, 64.3 and 42.9 ps (runs final_det_tt, final_det_slow and final_det_fast). The twin's lead carries nearly all of it, and the sense flop's flip point moves by 1.2 to 2.8 ps. The sigma is still above the budget's 10 ps at tt and slow. What is left is the clk buffer's input stage, held at 0.3u by the line end's load, and the start latch, and a further cut would take a clk buffer whose input the ring does not see, or a larger latch.
