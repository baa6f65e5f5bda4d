# Swapped kick in the transistor run

The transistor run's kick check compares the phase change after early decisions with that after late ones against the kick's weight times its unit times M. It was run once on a patched copy of the design with the kick's sign swapped, to show that the check fails on it.

## Run

tests/faults/kick_swapped.patch is a deliberate test bug. Applied to a copy of the project, it gates the detector's kick with qb in place of q, so the kick loads act after late decisions. The copy's loop bench made its transistor run alone at fast, from the fit, codes (coarse 18, fine-1 7, fine-2 14) and first calibration error (-5.2 ps) of the loop bench's run fast17 on the clean design, at the 10 ps step, in 1189 s of CPU. Schematic, every analog block as transistors, RTL through d_cosim.

## Result

| Figure | Clean design (run fast17) | Swapped kick |
|---|---|---|
| Phase errors, ps | 74.4, 43.3, 5.4, 17.2, 25.3, 32.7, 22.5, 22.0, 22.5, 23.3 | 18.4, -12.7, -38.8, -56.9, -71.6, -82.8, -89.9, -97.6, -98.5, -95.3 |
| Decisions, early as 1 | 0011101111 | 1111111111 |
| entry_error_ps (50 to 80) | 74.4 | 18.4 |
| kick_ratio (0.5 or more) | 1.75 | none, one decision only |
| kick_sign_ok | 1 | 0 |
| lock_error_ps | 74.4 | 98.5 |

The swapped kick stays off through the first cycle, where the latch rests early, so the ring runs the word's 3.875 codes fast and div arrives 18.4 ps late instead of 72 ps. Every decision is then early, the kick never acts, and the phase walks early until the gear's integral turns it near -98 ps. The check fails because no late decision comes, and loop_entry fails as well. lock_error_ps alone would have passed at 98.5 ps, which is why the kick check and the entry row stand beside it.
