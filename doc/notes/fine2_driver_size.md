# Fine-2 node driver too strong

The first sized node driver ended in a stage of 7u and 5.5u. It took 215 ps from its input to the node at slow, and the 48 loads moved the path by only 16.7 ps (fine1 bench, slow, schematic). The wide output stage added its own drain charge to the node and loaded the middle stage, so it was slower than a smaller one, and its low resistance shrank the fine-2 range.

A final stage of 5u and 3.8u gave 195 ps and a range of 23 ps in the same bench. The node delay and the fine-2 range now trade against each other through the size of the final stage alone.

The output stage keeps 5u and 3.8u. Its heads were later split into fingers and sized again (note "Wide single-finger heads in the node driver").
