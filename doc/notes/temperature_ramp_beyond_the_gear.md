# Temperature ramp faster than the gear can follow

The logic bench's six temperature cases move every ring delay by 3% over 300 cycles of lock, which at tt needs the tracking word to move about 0.26 fine-2 codes a cycle (0.21 at slow and 0.15 at fast). The gear's integral step at its floor of 1 is 2/32 code, and it reaches 1/4 code only at level 3, after two raises of eight equal decisions each. In temperature_slower_tt the phase slewed 15 to 20 ps a cycle while the gear climbed, passed the 70 ps window 13 cycles into the ramp and reached 400 ps before the word entered a carry zone. With the lock rules that follow the phase, lock falls and lol rises there, and the carry check, which wants a carry with no lol around it, fails. The tt and fast cases passed in the carry's first run, before the lock rules, because lol then ignored the phase.

| Attempt | Result |
|---|---|
| the carry as built, with the lock rules of the phase window (logic bench, three corners) | all six cases fail with no clean carry. In temperature_slower_tt lol rose at cycle 174 with the phase at 96 ps |
| the gear raised to one below its ceiling whenever a window sample lies outside | the phase peaked at 97 ps in temperature_slower_tt, lock still fell on two samples past 70 ps, and the coarse carry that followed, with its estimated steps, landed five codes off, ran to 186 ps and restarted. The smoke bench's fine-2 end case failed with it, and the change was not kept |
| a carry held until the gear has settled near its floor (kept) | no change to these cases |

The published gear halves its step on each reversal and doubles it after eight steps in one direction (Sheng, Chung and Lee, A Fast-Lock-In ADPLL, section III.B), and the specification takes that rule. A ramp of 0.26 codes a cycle is out of its reach at a floor sized to the ring's walk. The cases stay in the bench as listed misses. Cases with the same 3% over 3000 cycles (temperature_slow_ramp) were added beside them. Their phase stays inside the window, and they fail on the carry's first step (note "First carry with an estimated fine-1 step").
