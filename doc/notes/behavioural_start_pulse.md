# Behavioural ring that never started

The settling run at typical, with the behavioural ring at FIXED 644.776 ps, FINE1 11.3083 ps, FINE2 0.50503 ps and START 1.32952 ns, raised run on the first reference edge but clk never fell, so div never rose and the bench stopped with "no feedback edge".

## Cause

The ring's start pulse was 20 ps wide (the reference AND its own copy 20 ps late, AND go), and it reached the run latch through the START delay of 1.33 ns. Short runs of 60 ns of the same deck started the ring when any one of the four delays or START took its earlier value, and failed with all four new values together. A pulse of 20 ps after a 1.33 ns XSPICE delay was lost at that one set of values, and the cause inside XSPICE's event queue was not found.

## Fix

The start pulse is now 100 ps wide, which the same 60 ns run started with the failing values. It starts on the reference edge as before, so the start timing does not move, and it ends long before the ring's first falling edge, so it cannot hold the latch against a stop.
