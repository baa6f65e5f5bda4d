# Fine-1 chain of two stages, first sizes short of range, overlap or speed

The fine-1 chain went from four fine1_cell stages to two fine1_stage stages, each a starved inverter with four switched starved inverters beside it, so that the ring loses two inversions and keeps eight thermometer bits. Each bit turns off one tri-state, and the bits alternate between the two stages, the widest tri-state of each stage first.

Two instances of the old cell in parallel for each stage were not tried. With the same widths a stage's delay at its maximum over its minimum stays as in the old cell, so two stages would give about half the old range, near 55 ps at slow against the 100 ps that a fine range of 1.5 coarse steps needs.

Each trial below ran in a copy of the fine1 bench with the two-stage chain and four coarse cells for the ring gate (build/work/TRIAL/fx.sp, schematic, with the kick bank, 189 to 215 s of CPU each). Widths are those of the main inverter and of tri-states 0 to 3 in um. Every head and foot is 31 and 15 times its switch unless the row says otherwise. The figures are the fine1 bench's, in ps.

| Trial | Widths | Corner | Path at setting 0 | Range | Steps 1 to 8 | Miss |
|---|---|---|---|---|---|---|
| A | 0.456, 0.895, 0.443, 0.25, 0.155 | slow | 722.6 | 76.2 | 11.6, 11.6, 9.4, 9.1, 7.5, 6.8, 10.5, 9.7 | range, 1.22 coarse steps |
| B | 0.40, 0.72, 0.36, 0.20, 0.15 | slow | 715.7 | 78.8 | 10.8, 11.3, 8.6, 8.8, 7.4, 7.1, 12.4, 12.5 | range |
| D | 0.30, 1.16, 0.65, 0.36, 0.15 | slow | 729.9 | 115.5 | 13.4, 13.2, 13.8, 13.0, 14.4, 12.3, 19.0, 16.4 | last steps large |
| C | 0.36, 1.44, 0.784, 0.427, 0.15 | slow | 740.6 | 113.5 | 13.2, 12.5, 15.2, 14.1, 15.5, 12.7, 17.0, 13.4 | last steps large |
| E | 0.385, 1.56, 0.84, 0.455, 0.15 | slow | 745.2 | 112.1 | 13.3, 12.6, 15.5, 14.1, 15.7, 12.7, 16.0, 12.3 | |
| E | same | slow-cold | 710.6 | 134.4 | 14.8, 13.3, 18.1, 15.4, 19.6, 14.2, 22.0, 17.0 | fine-2 range 1.34 of the largest step |
| F | 0.517, 2.06, 0.884, 0.467, 0.15 | slow | 759.4 | 107.2 | 16.3, 15.0, 15.5, 13.4, 14.5, 10.9, 12.6, 9.0 | ring too slow, see below |
| F | same | slow-cold | 724.3 | 121.8 | 17.5, 15.5, 17.7, 14.3, 17.3, 11.7, 16.4, 11.5 | |
| G1 | F's heads, switches 0.26, 1.03, 0.44, 0.233, 0.15 | slow | 717.1 | 66.0 | 9.9, 10.3, 6.6, 6.9, 5.1, 5.4, 10.4, 11.3 | range |
| D2 | 0.336, 1.339, 0.575, 0.304, 0.15, head of tri-state 3 at 31 times 0.0975u | slow | 731.7 | 108.8 | 15.5, 15.4, 13.2, 12.2, 11.2, 9.3, 17.1, 14.9 | |
| D2 | same | slow-cold | 697.5 | 135.1 | 17.5, 16.5, 16.4, 14.1, 14.7, 11.1, 23.7, 20.8 | fine-2 range 1.24 of the largest step |
| D3 | D2 with a main inverter of 0.35u, head of tri-state 3 at 31 times 0.06u | slow | 732.5 | 109.5 | 15.7, 15.6, 13.5, 12.5, 11.6, 9.5, 16.4, 14.7 | |
| D3 | same | slow-cold | 698.4 | 134.8 | 17.9, 16.9, 17.0, 14.4, 15.5, 11.5, 21.8, 19.8 | fine-2 range 1.35 of the largest step |
| D4 | D3 with a main inverter of 0.37u, tri-state 3 0.2u long, its head at 31 times 0.1u | slow-cold | 700.9 | 126.1 | 18.2, 16.9, 17.2, 14.4, 15.5, 11.4, 17.2, 15.2 | |
| D5 | D4 with tri-state 0's switches at 0.95u | slow | 728.3 | 80.9 | 10.4, 10.2, 12.0, 11.6, 9.9, 8.9, 9.1, 8.8 | range |

Three things set the sizes. The first stage drives the second stage's input, while the second drives only the node driver's, so the odd steps run larger than the even ones. The steps late in the thermometer, where few tri-states are left on, grow more from slow to slow-cold than the early ones, 1.37 times for E's last step against 1.11 for its first. And a switch narrower than its head's share (G1, D5) gives far less range than its width suggests, so the heads stay at 31 times the switch, and the narrowest branch is weakened by its length instead, since a minimum width cannot shrink further.

F met every fine target but loaded the ring gate with 4.1u of input. The code 0 run of the ring at slow (build/work/R0 and build/work/R1, 37 and 38 s of CPU) gave 546.5 MHz on the schematic, and 383.7 MHz with trial allowance values, because the gate took 182.3 ps against 110.3 ps with the four-stage chain and ate most of what the chain saved. D4 has 2.7u of input and gave 569.6 MHz and, with the allowance, 396.3 MHz (build/work/RD4 and build/work/RD4b, 39 s each). A ring gate of 1.0u in place of 0.6u brought the allowance figure above 400 MHz (section "Ring" of the DCO page).

D4, with that ring gate, is the drawn stage. Its figures in the fine1 bench with seven coarse cells for the gate are on the DCO page.
