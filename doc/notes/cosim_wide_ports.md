# d_cosim with the one-hot coarse ports and 48 fine-2 loads

Three faults met the behavioural loop once the logic had the one-hot coarse ports and 48 fine-2 loads. Each made the run hang or fed the analog blocks wrong levels without an error in the log.

| What failed | Cause | Fix |
|---|---|---|
| ngspice stopped advancing at the first change of the fine codes (780 ns in the loop, 190 ns at a tracking entry) and ran until killed | ngspice's Icarus shim keeps one 32-bit word a port and builds its bit mask with a 32-bit shift, so a 48-bit port never clears its changed bits. A d_cosim bench of one toggling port hung at widths 33, 48, 58 and 63 and ran at 8, 31, 32, 64, 96 and 128. By the shim's source, a port of 64 bits or more passes only its lowest 32 | the d_cosim images are built under benches/rtl/vertick_ctrl_cosim.sv, which splits fine2 into two 24-bit ports in the same bit order, and a test checks that no image port is wider than 32 bits |
| every logic output and the M, K and G levels stayed near 0 V | on an instance line, ngspice braces a node name from the hundredth node on when it matches a .param name, and ctrl_cosim's supply is now its 100th and 101st node. A bench of one subcircuit kept vdd at 99 nodes and lost it at 100 | the loop deck feeds ctrl_cosim from its own source vdd_logic, and ctrl_cosim's header says so |
| the search and gear registers stayed unknown until their first load | d_cosim passes no input edge at time zero, so a reset held low from time zero never triggers the asynchronous reset | the loop deck holds rst_n high for 1 ns before the reset pulse, and ctrl_cosim's header says so |

The fixes were checked by make loop-behavioural and make loop-behavioural-tracking, which ran to the end with lock_error_ps of 39.4 and 29.1 ps (187 and 237 s of CPU), and by a short run of the tracking image that read every code node at its expected level.
