# Detector bench's twin leading more than the twin bench's

At tt the detector bench's twin led div by 23.6 ps at no skew (nominal run, build/scratch/parts), where the twin bench, with the whole ring and divider, gave 7.0 ps (run twin3_tt). Over the mismatch samples the gap was 13 to 22 ps at the three corners. Both runs hold the circuit before the divider output stage was widened a second time.

A rerun of the twin bench at tt that wrote the ring gate's output, the line end and the twin's inner nodes (build/scratch/twinprobe, 217 s of CPU) split the two paths into the same pieces.

| Piece | Detector bench | Twin bench | Effect on the lead |
|---|---|---|---|
| ref to run, ring | 128.5 | 132.9 | -4.4 |
| run to the gate's first fall | 104.6 | 101.4 | +3.2 |
| line end to the gate's fall | 121.7 | 120.7 | |
| line end to clk on the counting edge | 215.9 | 203.4 | +12.5 |
| line end to clk on the other edges | | 210.0 to 214.4 | |
| clk to div | 151.0 | 152.2 | -1.2 |
| ref to twin_run | 124.2 | 127.9 | +3.7 |
| twin_run to twin_clk | 189.1 | 189.0 | |
| twin_clk to sa_clk | 141.5 | 145.1 | +3.6 |

Times are in ps at tt, schematic. The gate's periods in the ring were 2583.1 ps, and its first period 6.8 ps longer, which the twin bench's period from the clk edges absorbs within 0.3 ps.

Most of the gap is the clk buffer's delay on the counting edge. In the ring the buffer drives the divider in its last state, and that edge comes 6.6 to 11 ps sooner than the others. The detector bench loads clk with fixed gate loads whose channels sit at the rails, which stands for a heavier clk than the divider presents on that edge, so the bench's div comes about 12.5 ps late and its twin seems to lead by as much. The sharper reference edge of the detector bench, which drives no twin, shortens both starts alike and cancels within 0.7 ps. The twin's clock to sa_clk is 3.6 ps shorter in the detector bench, and this was not traced further.

The bench's clk load was not mended in this round, so its mean offset is optimistic by about 17 ps at tt before the second widening, and by 7 to 19 ps over the corners after it (Phase detector, section Lock point). Its sigma does not depend on it. A mend would take the clk loads from the divider's state on the counting edge, checked against the twin bench at each corner.
