# Fixed half period still over budget after edge injection

With edge injection the ring's half period at code 0 fell from 1485 ps to 923.1 ps at slow, and code 0 gives 542.1 MHz against 560 MHz (dco_ring at slow, schematic with wire estimates).

| Stage at slow | Measured | Budget |
|---|---|---|
| Ring gate | 144.4 ps | about 70 ps |
| Fine-1 chain | 224.3 ps | 250 ps or less |
| Fine-2 driver to the node | 205.7 ps | 170 ps or less |
| Select path and entry cell | 348.7 ps | 330 ps or less |

The ring gate is unchanged, but it now drives a fine-1 stage whose input carries the main inverter and both tri-states, about 1.4u of gate against 0.6u before. The fine-2 driver carries the eight group gates (19u of gate) on top of its 50 loads. The entry cell, a minimum starved cell, drives the ring gate's 1.5u of input and the clk buffer, which costs it 60 ps over a cell in the line.

This is not fixed yet. The largest gains lie in the ring gate's load and in the fine-2 driver. In the select path, doubling the last cell saved 18 ps on its bench but breaks the uniform line, so it was not taken.
