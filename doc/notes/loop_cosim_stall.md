# Settling run stalled in d_cosim

The first settling runs with the tracking entry stopped advancing a few picoseconds after the entry, while ngspice kept one core busy. A bench of the logic alone in d_cosim, with no analog block, stalled the same way, and the same logic ran through the entry in Icarus alone. Removing the entry's deposits one at a time showed that the deposit of the gear's integral word alone was enough.

That deposit is the first event that changes the upper bits of the 48-bit fine2 port. ngspice's Icarus shim keeps one 32-bit word a port, and a wider port hangs it or loses its upper bits. The loop bench now compiles benches/rtl/vertick_ctrl_cosim.sv, which splits fine2 into two 24-bit ports, and its runs with the logic pass the entry.

Those first runs had started under uic, and a uic start also stalled at a few picoseconds with the 48-bit image. Every run of the bench now starts from a supply ramp instead (note "Transistor run started with an unsettled bias"), and a uic start was not tried again with the split image.
