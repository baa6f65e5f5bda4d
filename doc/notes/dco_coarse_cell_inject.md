# Wider devices made the coarse cell slower

The first cut of the coarse cell with an inject input used a NAND2 with 0.3u nmos for the stack of two and the old head of 4u and foot of 2u. The coarse_cell bench at tt gave 68.6 ps against a target near 55 ps, and at slow 106 ps.

The starving head and foot limit the current, so a wider switching device adds charge without adding drive. With every switching device at 0.15u the cell gave 59.1 ps, and a wider output inverter (0.25u or 0.3u) made it 65.9 and 70.9 ps. A head of 6u and a foot of 3u then gave 56.4 ps at tt, 88.9 ps at slow and 39.9 ps at fast (hand runs in build/work/dco, confirmed by `signoff sim` runs of coarse_cell). A head of 8u gained only 1.2 ps more, so the cell keeps 6u for light starving.

The spread from fast to slow stays at 2.2 for any head from 4u to 8u, so the cell cannot give 40 ps at fast and 80 ps at slow at once. That remains open.
