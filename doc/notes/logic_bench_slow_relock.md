# Relock at slow takes up to 56 cycles

In the logic bench run on the logic sources 0654637cd286, 13 of the 20 ordered pairs of ratios at slow relocked to 100 ps in 41 to 56 cycles against the specification's 40, and the other 7 in 31. At tt and fast every pair took 31 cycles (model, slow parameter set with its noise, RTL).

A relock spends 31 cycles before tracking (the stop, the preset, 13 decisions of two cycles each, the alignment and the gear's load), so tracking has 9 cycles left. In the slow pairs that missed, the search left fine-2 6 to 10 codes above the code that tracking settled on. The phase error then grew for about 15 cycles to 240 to 300 ps before the gear turned it. The gear enters at level 4, half a code a decision, and the first late decision after the entry's early one is a reversal that drops it to level 3 until eight decisions one way raise it again.

The cause is the search's residual error at slow, not the bench. The learned bias, a search that ends nearer the tracked code, or a gear that holds its entry level for the first reversal would each shorten these relocks. None is tried here.
