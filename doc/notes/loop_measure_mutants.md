# Measurement tests against planted mutants

The design review's finding 49 names four faults in the loop bench's measurements that every test let through. Each fault below was planted in a copy of the project, and pytest ran tests/test_loop_measure.py, tests/test_loop_bench.py, tests/test_loop_kick.py and tests/test_loop_judges.py on that copy. The product was never changed. The column "Before" is the same run on the tests as they stood before the new ones, which hold no test_loop_judges.py.

| Planted fault | Before | With the new tests |
|---|---|---|
| count_ok returns True whatever its input | 1 of 61 failed | 8 of 92 failed |
| count_ok's spacing tolerance doubled to period / M | 0 of 61 failed | 6 of 92 failed |
| count_ok's spacing tolerance halved to period / (4M) | 0 of 61 failed | 4 of 92 failed |
| start_state returns the first bias error in place of the worst | 0 of 61 failed | 2 of 92 failed |
| judge_locked reads the detector clock as div and div as the detector clock | 0 of 61 failed | 5 of 92 failed |
| judge_settle reads the detector clock as div and div as the detector clock | 0 of 61 failed | 3 of 92 failed |

The one test that caught count_ok returning True before is the wrong count of div edges. The review's statement that this fault passed every test is older than that test.

The new tests of count_ok give one div edge a cycle at a wrong spacing, and spacings of 0.96 and 1.04 of the tolerance either way at M = 4 and 8. Those of start_state put the bias error on vbp alone, and the larger error first and then second. The judges read wave files that the tests write (tests/loop_waves.py) with ten judged phase errors of unequal size and both signs, and the decisions that a working kick would give. With the detector clock and div swapped, judge_locked returns every error with the wrong sign and kick_sign_ok as 0, and judge_settle returns the errors with the wrong sign and fails on a detector clock that stops, since the stopped clock then stands where div should be.
