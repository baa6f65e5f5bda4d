# Code 0 below 400 MHz with the layout allowance

With the layout allowance on the ring gate's output, the four fine-1 nodes and the fine-2 node, each sized so its stage runs at 0.6 of its schematic speed at slow, code 0 gives 389.9 MHz at slow against the 400 MHz that the architecture asks for (dco_ring bench, slow, schematic with the kick stand-in, 291 s of CPU, build/work/dco/final/ring_slow_on). The half period is 1283.0 ps against 1250 ps. The allowance turns the 527.3 ps of gate, fine-1 chain and node driver into 880.4 ps, and the slower edge of the fine-2 node adds 48.2 ps to the select path, which carries no allowance of its own.

The schematic half period at code 0 went from 925.8 ps to 881.4 ps, with the 8 fF stand-in for the kick bank included. That is 44 ps, or about 56 ps without the stand-in's 11 ps, of the planned 130 ps. The node driver's output stage gave back about 7 ps of it for the fine-2 range (note "Fine-2 range short of 1.6 fine-1 steps"). The trials below ran in a copy of the ring bench cut to its code 0 run (build/work/dco/iter/ring0.sp, slow, schematic, 40 to 84 s of CPU each). Each change is given against the leaves before it.

| Change | Gate | Fine-1 chain | Node driver | Select path | Line end | Kept |
|---|---|---|---|---|---|---|
| ring gate 0.6u on the line end, 1.2u run nmos | -40.2 | -23.8 | 0 | 0 | +16.1 | yes |
| ring gate 1.0u | -50.1 | -28.1 | 0 | 0 | +38.1 | no |
| fine-1 heads and feet 1.6 times wider | 0 | -6.3 | -1.1 | 0 | 0 | no, the fine-1 range fell |
| node driver's first two heads 1.6 times wider | 0 | 0 | -5.4 | 0 | 0 | yes, later 2.5 times |
| entry gates twice as wide | 0 | 0 | 0 | +2.2 | -3.7 | no |
| group bus driver 3u and 1.5u in place of 5u and 2.5u | 0 | 0 | -0.1 | -19.1 | 0 | yes, then 2u and 1u for 4.4 ps more |
| group gates' node inputs 0.8u | 0 | 0 | -8.0 | +15.2 | 0 | no |
| fine-1 pmos 1.4 times wider | +5.5 | -4.3 | -2.5 | 0 | 0 | no |
| node driver's input stage 0.8u and 0.65u | 0 | -3.1 | +15.8 | 0 | 0 | no |
| node driver's first two stages 1.4 and 1.2 times wider | 0 | +4.0 | -8.2 | -0.3 | 0 | no, 5.3 ps less with the allowance |

Each stage now runs near its self-loaded speed. Wider heads speed a fine-1 stage by 3% while shrinking its steps, and a wider gate or entry gate loads the coarse cell at the line end, which cannot change. The node driver's output stage must stay weak for the fine-2 range (note "Fine-2 range short of 1.6 fine-1 steps"), so its node delay stays near 200 ps.

No fix is in place. About 20 ps more must leave the gate, fine-1 chain and node driver on the schematic, or 33 ps the select path and line end. One way is a fine-1 chain of two stages, each two fine1_cell instances in parallel, which drops two inversions, about 100 ps, and keeps the ring's parity and rest state. It needs unequal tri-states in the two cells of a stage to keep the steps even, and the ring copies in the kick and loop benches would have to follow.

## Fix

The fine-1 chain of two stages, with sizes found in the fine1 bench (note "Fine-1 chain of two stages, first sizes short of range, overlap or speed"), and a ring gate NAND of 1.0u in place of 0.6u brought code 0 at slow to 407.4 MHz with the allowance resized for the new nodes, and to 578.1 MHz on the schematic (dco_ring, slow, build/runs/ring_slow_a1 and ring_slow_a0, 371 and 359 s of CPU). The kick bank and the clk buffer's wider input had taken the earlier ring down to 377.0 MHz with the allowance before that change.
With the run nmos then brought back to 1.0u for the twin (note "Wide run nmos in the ring gate moved the twin out of its row"), code 0 at slow gives 400.7 MHz with the allowance (dco_ring, slow, allowance, 360 s of CPU).
