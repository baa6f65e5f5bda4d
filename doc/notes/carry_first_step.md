# First carry with an estimated fine-1 step

A fine-1 carry moves fine-1 by one and the tracking word by the fine-1 step the other way. The search does not measure that step, so the first carry takes it from the fine-1 step register (register 17, reset 20), and the model's parameter sets give 9.7 to 11.1 codes at fast, 22.3 to 26.6 at tt and 25.4 to 29.0 at slow. In the logic bench's temperature_slower_fast case (logic sources 8eb3051002f7, model at the fast parameter set) the first carry took fine-1 from 4 to 3 at cycle 254 and moved the word from 6 to 26 where about 17 was right. After the aligned restart the ring ran about 5 codes slow, the decisions were all late, so the ceiling's kick, which only adds delay, stayed off, and the word came down by half a code a cycle against the ramp. The phase error grew from 81 to 968 ps in 15 cycles, lock was lost at the ceiling rule at cycle 272, and the sequence restarted from the TDC step. The same happened after the next two carries of that run, and after the carry at the first tracking cycle of bias_ramp_tt, where the word landed about 6.6 codes off while the bias still sped the ring up. In the first build of the carry a carry could follow before the last one had settled, and in bias_ramp_fast three carries followed one another within 80 cycles while the phase error ran to 6.6 ns.

Two changes came from this. The logic holds back a carry until the last one has settled, so a step that the ceiling cannot take up ends in loss of lock and a restart instead of a chain of carries. Each carry also measures the step it used from where the word settles, and later carries use the measured step. In the smoke bench's loop the first carry with 20 against a true 26.7 settled and learned 27, and the coarse carry learned 169 against 166.7.

The first carry at fast still loses lock with a step of 20. The fix is a step measured before the first carry, by the search or by a calibration written to register 17, and neither is built.
