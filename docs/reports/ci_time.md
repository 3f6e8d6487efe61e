# CI time

Written by `tests/run_tests.py` from this run on 2 cores (the build stages by `.ci/run`, which times them). Test groups run 2 at a time, the longest first, sharing the cores, so their times overlap.

| stage | seconds | from - to (s into the test run) | checks passed / failed |
|---|---|---|---|
| build: install | 0 | | |
| build: make tools | 41 | | |
| build: make cells | 25 | | |
| build: make views | 845 | | |
| test group: ring | 627 | 0 - 627 | 10 / 0 |
| test group: method | 349 | 0 - 349 | 9 / 0 |
| test group: damage | 213 | 349 - 562 | 41 / 0 |
| test group: sim | 151 | 562 - 713 | 44 / 0 |
| test group: block | 197 | 627 - 824 | 17 / 0 |
| test group: drc | 123 | 713 - 836 | 24 / 0 |
| test group: views | 27 | 824 - 851 | 32 / 0 |
| test group: gates | 83 | 836 - 918 | 175 / 0 |
| test group: lvs | 81 | 851 - 932 | 23 / 0 |
| test group: unit | 51 | 918 - 970 | 1 / 0 |
| test group: die | 11 | 932 - 943 | 12 / 0 |
| test group: xor | 0 | 943 - 943 | 23 / 0 |
| test group: bad | 0 | 943 - 943 | 6 / 0 |
| test run (wall) | 970 | | 417 / 0 |
| build and test (wall) | 1881 | | |
