# Swapping blocks for transistors

The behavioural loop (make loop-behavioural) locks at M = 8 at typical with a phase error of 42 ps over its last ten cycles. The blocks were then swapped for their transistor subcircuits with the loop bench's swap option, which has since given way to the two-run form. Each run below is at typical, 1.3 us from reset, with the RTL through d_cosim.

| Blocks as transistors | Result |
|---|---|
| bias and divider, behavioural twin of 32 ps | no lock. The transistor divider's clk-to-div delay of about 96 ps lies outside the behavioural twin, so the search ended fast and the phase drifted by 60 ps a cycle, reaching 650 ps (448 CPU seconds) |
| bias and divider, behavioural twin of 113 ps | the search ended within 20 ps a cycle, and the phase reached 184 ps before it turned. A fine-1 change then made a phase step (note "Phase step at each fine-1 boundary in tracking"), and the error ended at 255 ps |
| bias, TDC and detector, with the ring and divider behavioural and fitted | the settling run of the two-run loop bench |
| every block | the transistor run of the two-run loop bench, started in lock |

The TDC, the detector and the ring were not swapped in one at a time. The first case is the one the design review found as case 14, and the transistor detector's twin now holds a copy of the divider's delay.
