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

## Cause on the final circuit, and a mend that was not kept

The diagnosis above, from the fixed clk loads, did not hold on the final circuit. The circuit has since changed, so the pieces were measured again on the final circuit at tt, in the twin bench with probes (build/scratch/twin_probe.sp, 220 s of CPU) and in short runs of the detector bench's circuit at the nominal skew with the same probes (build/scratch/det_probe.sp, about 7 s of CPU each). All are schematic runs. These scratch decks are not kept in the project.

The twin bench showed that the fast counting edge starts at the line end, not at the divider. The ring gate stops on the falling ring edge after the terminal count, about 1 ns before the counting edge, so its output holds high and its input pair no longer pulls against the rising line end. The line end then rises in 102.4 ps (20 to 80%) against 116.9 ps on the running edges and crosses mid-rail 4.0 ps sooner after the last coarse cell's input, and the clk buffer, fed the sharper edge, is 7 to 11 ps faster. The divider's run also falls with the stop, which turns its holds on.

Besides the committed bench, three forms of it were tried at tt.

| Form | line end to clk | clk to div | div after the gate's fall that marks the skew |
|---|---|---|---|
| twin bench, the ring on its counting edge | 214.6 | 124.3 | 214.2 |
| detector bench as committed | 226.9 | 122.6 | 227.9 |
| real div_tspc at M = 8 in its last count, its run falling 100 ps after clk falls | 224.0 | 126.1 | 228.4 |
| the same, the line end loaded by a stopped dco_gate, and the marking gate on a second copy of the last coarse cell | 215.7 | 125.8 | 218.2 |
| the same, the marking gate reading the one line end through an ideal copy | 215.8 | 125.9 | 227.7 |

Times are in ps. In the ring the marking fall is the running gate's fall 120.7 ps after a running edge's line end, which puts the counting edge's line end 124.7 ps before it.

The real divider's clock inputs alone do not move div against the skew's mark, so the fixed gate loads were not the cause. A stopped gate on the line end brings the clk buffer's delay within 1.1 ps of the ring's, but the gate that marks the skew must then see a running edge. On a second coarse cell it brings div within 4.0 ps of the ring's mark, but the two coarse cells' mismatch adds a term the ring does not have, with a sigma of 7.75 ps over 12 samples at tt (run lanes_tt, 76 s of CPU). Through an ideal copy of the one line end, the marking gate sees the sharper edge and falls 6.7 ps sooner after it, which gives back the whole gain. Neither was kept, and the bench is as it was.

A bench that keeps the one coarse cell can let it make two edges, a running edge while the gate runs, which marks the skew, and the counting edge one exact period of 2.5 ns later, after the real divider's tc has stopped the gate, as in the ring. A scratch deck of that form (build/scratch/det_two_edge_probe.sp) feeds its lines from a peak-hold copy of run, a behavioural source that takes the larger of run and its own copy 20 ps earlier, since the stop makes run fall before the counting edge. The divider starts in the count 0001 and its run follows the gate's run after the start. At tt it gave 214.5 ps from the line end to clk and 125.9 ps from clk to div on the counting edge, and div 221.4 ps after the mark, 7.1 ps later than in the ring, because its counting edge's line end came 2.6 ps late where the ring's comes 4.0 ps early. The first edge's shorter low time (1.13 ns against 1.25 ns) may account for that, and it was not tried further. The run took 65 s of CPU for 5.3 ns, against about 7 s for the committed bench's 2.6 ns, so the search's 30 samples would take more than an hour a corner. It was not made a bench.

The twin's clock to sa_clk is 4.8 ps shorter in the detector bench on the final circuit (116.5 against 121.3 ps), which makes the bench's twin lead by as much more, and this was not traced further. The bench's sharper reference edge shortens the ring's ref to run by 6.6 ps and the twin's by 4.2 ps.

So the detector bench's mean offset still reads low. On the final circuit at tt its div comes 13.7 ps late against the skew's mark, and the twin's 4.8 ps shorter clock path adds to the same side. The shift is common to all samples, so it moves the mean and not the sigma.
