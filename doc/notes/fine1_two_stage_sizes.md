# Fine-1 chain of two stages, first sizes short of range or overlap

The fine-1 chain went from four fine1_cell stages to two fine1_stage stages, each a starved inverter with four switched starved inverters beside it, so that the ring loses two inversions and keeps eight thermometer bits. Each bit turns off one tri-state, and the bits alternate between the two stages, the widest tri-state of each stage first.

Two instances of the old cell in parallel for each stage were not tried. With the same widths a stage's delay at its maximum over its minimum stays as in the old cell, so two stages give about half the old range, about 55 ps at slow against the 100 ps that the fine range of 1.5 coarse steps needs.

Each trial below ran in a copy of the fine1 bench with the two-stage chain (build/work/TRIAL/fx.sp, schematic, with the kick bank and the earlier allowance values, 194 to 215 s of CPU each). Widths are those of the main inverter and of tri-states 0 to 3, in um. The figures are the fine1 bench's, in ps.

| Trial | Widths | Corner | Path at setting 0 | Chain at its minimum | Range | Steps 1 to 8 | Miss |
|---|---|---|---|---|---|---|---|
| A | 0.456, 0.895, 0.443, 0.25, 0.155 | slow | 722.6 | 94.9 | 76.2 | 11.6, 11.6, 9.4, 9.1, 7.5, 6.8, 10.5, 9.7 | range, fine range 1.22 coarse steps |
| B | 0.40, 0.72, 0.36, 0.20, 0.15 | slow | 715.7 | 92.2 | 78.8 | 10.8, 11.3, 8.6, 8.8, 7.4, 7.1, 12.4, 12.5 | range |
| D | 0.30, 1.16, 0.65, 0.36, 0.15 | slow | 729.9 | 97.2 | 115.5 | 13.4, 13.2, 13.8, 13.0, 14.4, 12.3, 19.0, 16.4 | last steps large |
| C | 0.36, 1.44, 0.784, 0.427, 0.15 | slow | 740.6 | 101.0 | 113.5 | 13.2, 12.5, 15.2, 14.1, 15.5, 12.7, 17.0, 13.4 | last steps large |
| E | 0.385, 1.56, 0.84, 0.455, 0.15 | slow | 745.2 | 102.6 | 112.1 | 13.3, 12.6, 15.5, 14.1, 15.7, 12.7, 16.0, 12.3 | |
| E | same | slow-cold | 710.6 | 103.1 | 134.4 | 14.8, 13.3, 18.1, 15.4, 19.6, 14.2, 22.0, 17.0 | fine-2 range 1.34 of the largest step, against 1.6 |
| F | 0.517, 2.06, 0.884, 0.467, 0.15 | slow | 759.4 | 107.5 | 107.2 | 16.3, 15.0, 15.5, 13.4, 14.5, 10.9, 12.6, 9.0 | |
| F | same | slow-cold | 724.3 | 109.1 | 121.8 | 17.5, 15.5, 17.7, 14.3, 17.3, 11.7, 16.4, 11.5 | |

Two things set the sizes. The first stage drives the second stage's input, while the second drives only the node driver's, so the odd steps (first stage) are larger than the even ones. And the steps late in the thermometer, where few tri-states are left on, grow more from slow to slow-cold than the early ones, 1.37 times for E's last step against 1.11 for its first. E's ratios of 1.85 between successive on-widths gave even steps at slow but a last step of 22.0 ps at slow-cold. F takes ratios that fall along the thermometer (2.02, 1.78, 1.70, 1.29), so the early steps lead at slow and the steps at slow-cold come out between 11.5 and 17.7 ps.

F is the drawn stage. Its fine-2 range at slow-cold is 1.67 of its largest fine-1 step, and its fine range at slow is about 1.57 coarse steps. Its wider input costs the ring gate about 14 ps of path at slow against E and 37 ps against A.
