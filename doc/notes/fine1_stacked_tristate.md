# Fine-1 chain too slow with stacked tri-states

With separate heads the fine-1 chain of four stages still took 281 to 287 ps at slow at its minimum delay, against 250 ps, and its range was only 86 to 91 ps (hand runs of the chain on bias_beta, schematic). Each tri-state inverter put a starving head, a data device and an enable device in series. The stack gave about a quarter of the current of a single device of the same width, while its data gates and enable drains loaded the ring at full size.

The tri-state inverters now switch the gates of their own head and foot. A pass gate ties the head gate to vbp when the stage is on, and a small device pulls it to vdd when it is off, and the foot is switched the same way. The ring path then holds only the starved inverter. The chain's minimum fell to 194 ps at slow with a range of 119 ps (fine1 bench, slow, schematic).
