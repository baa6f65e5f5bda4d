# Detector: twin shorter than the start path

The first twin of the ring's start path held a copy of the ring gate and one inverter. After an aligned start at typical the sense flop's clock rose 331 ps after ref, and div came 176 to 178 ps later than a perfect start of M exact periods predicts, because the real path adds the clk buffer (86 ps) and the divider's in-circuit clock-to-div delay (146 ps) where the twin had one inverter of 56 ps. The search therefore ended about 22 ps a DCO period fast.

The twin now copies the whole path to div: the ring gate, the clk buffer loaded like clk, and the divider's output stage, which is now its own leaf (divider_output) so that the divider and the twin hold the same devices. The edge that makes div rise is the line end's rising edge after M periods, which comes a gate delay before the gate's output falls, so the twin's clk buffer takes the gate's run node, whose rising edge starts the ring, and not the gate's output. A chain from the gate's output through an inverter into the clk buffer would come late by the gate's fall from its ring input (53 ps at typical on a test ring of 22 coarse cells) and by the inverter's own delay.

With the twin's run loaded like the real run (the divider's run input replicated beside the clk buffer copy's input) the twin came 37 ps late on that test ring, because run rises more slowly than the line end and the starved clk buffer lengthens with a slow input. The clk buffer copy's input now stands in for the divider's hold pull-up, and the divider's run inverter is copied a little smaller as a trim, so that sa_clk leads div by part of the sense flop's aperture. The twin bench measures the result at every corner (Phase detector, section Results).

The detector sign bench took its zero point from the twin's gate output plus a bench divider's clock-to-div delay. With the new twin that point no longer stands for the real path, and the bench read sign_ok = 0 at tt (the flop clock 20 ps after the zero point, a lag of 20 ps still read as early). The bench now counts skews from the flop clock itself and bisects the flop's aperture.
