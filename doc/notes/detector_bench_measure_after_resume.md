# Detector bench's measures from a given time read an earlier edge

The detector bench's search stops its transient several times a cycle, alters the reference source and resumes. Its first form read each cycle's reference edge with `meas tran ... when v(ref)=vmid rise=1 from=T`, T being the time at which the edge was placed. On the stand-in of the search's tests the measure returned 9.649 ns for an edge that the written waves put at 10.225 ns, 576 ps early, and so gave a skew 576 ps off (stand-in run under build/standin). The same measure without from= read the edge correctly as rise=2.

The search now counts every edge from the start of the run: the reference's and sa_clk's rise k + 1 and div's rise k in cycle k, and the gate's fall kM + 1 on its counting edge. It checks that sa_clk follows the cycle's reference edge within 2 ns and that div follows the counting fall within 1 ns, so a missed or extra edge fails the cycle instead of shifting the count.
