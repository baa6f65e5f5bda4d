# Tap select chosen by one-level benches

The first loop's six-level 2:1 tri-state tree took 610 ps of the ring's half period at slow. Three candidates were benched one level each, loaded as the ring would load them, at slow and at slow-cold (schematic with wire estimates, `signoff sim` runs named in doc/dco.md).

| Candidate | Path for 64 codes at slow | At slow-cold |
|---|---|---|
| Six 2:1 tri-state levels | 713.5 ps | 649.1 ps |
| Three 4:1 tri-state levels | 637.9 ps | 569.8 ps |
| Edge injection, broadcast, entry gate and entry cell | 344.3 ps | 352.4 ps |

A 4:1 level (212.6 ps at slow) costs nearly two 2:1 levels, because its output carries eight data drains and a longer wire. Edge injection leaves three unstarved gates and one coarse cell in the fixed path, and is the fastest at both corners, so the DCO uses it. It still misses the 330 ps that the budget gives this part at slow by 14 ps on its bench, and by 22 ps at slow-cold.
