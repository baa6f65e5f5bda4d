# Pool given by hand capped at a third of the cores

On four cores, `--pool 2` still gave a pool of one run, so the fit's two runs, the calibration's two runs and the transistor and settling runs would have taken turns. The bench divides the cores it may use by the three corners that signoff runs at once, which gives one run on four cores, and `--pool` could only lower that figure. The slip showed before any run was made.

`--pool N` now sets N runs at once up to every core the bench may use, since you then share the cores yourself. signoff passes no pool, so its corners still take a third of the cores each. The runs build/loopruns/tt_a, slow_a, fast_a and the three runs ending in _b used `taskset -c 0-3` and `--pool 2`, and printed pool_runs = 2.
