# Fine-2 loads with floating inner nodes

The fine-2 load was for a while a tri-state inverter with its enables at the rails and its node devices at the output. A disabled load then left its output and the nodes beside its enables floating, held only by leakage and by the charge that the switching node pushed through its channels.

Two faults followed. At slow-cold the fine2 bench's operating point failed at one count after gmin and source stepping, and the default solver took seven times as long to factor the matrix as at slow. A fit of the whole ring at fast (ff, 1.26 V, -40 C) found a fine-2 step of 0.07 ps a period against 1.07 ps at typical, while the fine2 bench, which starts from an operating point, gave about 0.6 ps a period at fast and kept it over twelve pulses (14.9 and 15.0 ps for 48 loads). The charge that a disabled load shows thus depended on where its floating nodes started, and at -40 C leakage does not move them within a run.

The load is now a pair of MOS capacitors on the node whose back plates the enable and a local inverter drive to the rails. Enabled, the nmos plate sits at vss and the pmos plate at vdd, so each capacitor inverts on its half of the swing. Disabled, the plates swap rails and neither can invert. No node floats.

A hand deck of the fine2 bench that starts from a supply ramp with the bias held, as the loop bench starts, timed twelve pulses at counts 0, 24 and 48 (build/work/fine2/ramp_fast and ramp_slowcold, schematic). The 48 loads moved the path by 17.92 ps at fast and 24.87 ps at slow-cold, the same as the fine2 bench from its operating point, and no count's path changed by more than 0.002 ps at fast or 0.013 ps at slow-cold from the second pulse to the twelfth. A hand run of the whole ring from a supply ramp at fast, at the loop bench's codes (coarse 17, fine-1 4), gave 2429.08 ps with 24 loads and 2447.35 ps with 48 over eleven periods, so 24 more loads now lengthen the period by 18.3 ps (build/work/fine2/ringramp_fast_24 and _48, schematic).
