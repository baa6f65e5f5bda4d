# Fine-1 steps timed over the chain alone

The first fine-1 sizing runs timed the chain from its input to the output of its fourth stage. The steps of the fourth stage came out about half those of the other stages. A weaker stage also slows the stage after it through its slower edge, and for the fourth stage that stage lay outside the timed window.

The fine1 bench now times the whole path from the ring gate's input to the entry cell's output, through the node driver, the fine-2 node and the broadcast gates, and reports the chain's own delay only for its minimum.
