# Lock missed while the phase error stays inside 60 ps

In the logic bench run on the logic sources 0654637cd286 (RTL in Icarus closed around the model at each corner's parameter set), 12 runs reached tracking from enable and held the phase error within 59 ps over the 40 cycles before their first write of M, yet lock was still low about 90 cycles after tracking began. Every relock of those runs then failed on lock as well, while most of their phase errors passed.

The logic raises lock after 16 decisions at the gear's floor with no run of equal decisions longer than 4. At the floor the integral step is 1/32 of a fine-2 code and the kick weight is 1, so the phase drifts slowly across the detector's threshold, and the decisions came in runs of 9 to 19 in those cycles. Runs of the same lengths appear in the runs that did lock, so whether lock rises depends on where one short stretch of runs falls.

The fix belongs to the lock test (reversals counted over a longer window, or the gear's level alone) or to the law's floor, and it is not made here. The cases stay in the bench as failures.
