# Icarus crash on a function's initialised variable

The tracking entry bench crashed vvp 13 with a segmentation fault before it printed anything. An automatic function declared a local variable initialised by a call to another function (`int group = one_hot_index(coarse_group);`). A module of ten lines with the same construct crashes too, and the same variable declared first and assigned in the body runs. The benches declare function variables without initialisers and assign them in the body.
