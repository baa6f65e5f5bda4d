# Ring bench could not start at slow-cold

The ring bench had never run at slow-cold (ss, 1.14 V, -40 C). Its first run there spent the whole 30 minutes that signoff allows in gmin stepping for the operating point at code 0, with the default sparse solver, and was stopped (1768 s CPU). With KLU the same bench ran in 587 s, but the operating point at code 0 failed after gmin and source stepping with every node of bias_beta at nan. A hint on the bias block's inner nodes as well as vbn and vbp then let code 0 and code 32 converge, and code 63 failed in the same way (585 s). Each failure began with a singular matrix, and the gmin steps ran the bias resistor's nodes out of range and then to nan. The other codes and the other corners converged each time.

Three runs of only the operating point at code 0 on the KLU bench separated the causes (build/work/fine2/optry, schematic). With vbn and vbp hinted alone it failed (83 s CPU). With the inner nodes hinted too it converged (14 s), and with every node tied to ground through 1 Tohm it converged as well (15 s).

The bench now uses KLU, hints all five bias nodes and ties every node to ground through 1 Tohm (rshunt). It then ran at slow-cold with every operating point converged (819 s CPU). At tt, slow, fast and fast-hot the bench with and without these options, and at fast also the default solver, gave every delay to 0.01 ps and every frequency to 0.002 MHz.
