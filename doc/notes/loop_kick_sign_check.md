# Kick sign check against a swapped sign

The transistor run's kick_sign_ok compares the phase change of div after the detector's early decisions with the change after its late ones, read from the retimed decision on the early port. It is 1 only where both decisions occur and div moves later after early ones.

The check was run once against a deliberate test bug. tests/cases/kick_sign_swapped.patch, applied to a copy of scripts/, makes the bench read every decision with its sign swapped, which is how a kick of the wrong sign looks to it. The patched copy judged the waves of the typical transistor run of the note "CPU time of the loop bench" again (`python3 scripts/loop_bench.py --judge FOLDER`, schematic, no new simulation).

| Bench | Decisions read, cycles 1 to 10 | kick_sign_ok | lock_error_ps | count_ok |
|---|---|---|---|---|
| as committed | early 1111000000 | 1 | 60.8 | 1 |
| patched copy | early 0000111111 | 0 | 60.8 | 1 |

A patched copy of the detector, with the kick gate fed from q instead of qb, was not run, because a transistor run takes about 2200 s of CPU at typical. The check is not part of CI.
