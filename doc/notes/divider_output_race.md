# Divider output stage raced its own precharge node

To bring the twin's and the divider's clock-to-div paths closer in mismatch, the qb stack of divider_output (XMN4 and XMN5) was made three times wider, 1.8 um, with the y stack left at 0.4 um. The twin bench at tt then failed with "div rose -7753.5 ps after clk edge 8" (run build/runs/twin_tt, first attempt). div fell on the fourth clock edge as it should, but rose for about 110 ps on every later rising clk edge. While bit 0 holds a zero, x0 is high and y must fall on the rising clock before qb can be pulled low, and the wide qb stack pulled qb low before y had fallen.

Every device of the leaf is now twice its first width (y stack 0.8 um, qb stack 1.2 um, qb pull-up 1.2 um, output inverter 2.4 um and 1.2 um), which keeps the ratio of the two stacks that the divider was designed with. The divider bench at tt checks the count again with the new leaf.
