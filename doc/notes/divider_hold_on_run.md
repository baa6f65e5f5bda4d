# Divider hold on run delayed the ring's start

The ring now stops on the falling edge after the counting edge, so the divider sees one more rising clk edge with run low and must hold every count bit (note "Ring stopped after the counting edge"). The first form of that hold put a pmos of 0.4u on each of qb1, qb2 and qb3, gated by run, beside the clock-gated pull-down of each bit's y node.

## Failure

The divider bench passed at tt, slow and fast (runs a2_div_tt, a2_div_slow and a2_div_fast), but the twin bench put div 39.95, 58.01 and 23.94 ps after the detector's clock at tt, slow and fast (runs a2_twin_tt, a2_twin_slow and a2_twin_fast, schematic), where the same circuit with the hold below gives 24.62, 37.79 and 13.02 ps.

## Cause

The three pull-ups add 1.2u of pmos gate to run. run's rising edge starts the ring, since the ring gate's output falls a gate delay after it, so the heavier run started the ring 11 to 20 ps later. The twin's run carries no copy of that load, and its clock copy kept its place, so div moved that much later against the detector's clock.

## Fix

Each count bit's y node is now pulled to ground in either clock phase by a 0.6u nmos gated by runb, the divider's own inverted run, which already drives bit 0's hold. With y low, the bit's qb pull-up is on and its clocked stack is off, so the bit reads zero in either phase. While clk is low the nmos holds y near ground against the 0.4u precharge pmos, which lasts only the half period between the stop and the extra clk edge, since the ring rests with clk high. run's load is as before.

The tc register keeps its hold through the clock-gated foot, because a hold in the clk-low phase would clear the stop flop as soon as run falls, before the run latch has latched the stop.

## Check of the bench

A scratch copy of the tt divider bench with the three count-bit holds taken out (div_nohold_tt, plain ngspice, 247 s of CPU) gave early_div_count 10 and div_failures 15, where the divider as built gives 0 and 0 (run a2f_div_tt). Without the holds the power-up state is not the wrap state and the extra clk edge advances the count, so div comes early in every burst and the bench fails it.
