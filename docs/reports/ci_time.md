# CI time

Written by `tests/run_tests.py` from this run on 2 cores (the build stages by `.ci/run`, which times them). Test groups run 2 at a time, the longest first, sharing the cores, so their times overlap.

| stage | seconds | from - to (s into the test run) | checks passed / failed (listed misses) |
|---|---|---|---|
| build: install | 0 | | |
| build: make tools | 43 | | |
| build: make cells | 29 | | |
| build: make views | 970 | | |
| test group: ring | 645 | 0 - 645 | 10 / 0 |
| test group: method | 425 | 0 - 425 | 9 / 0 |
| test group: damage | 215 | 425 - 640 | 41 / 0 |
| test group: sim | 118 | 640 - 758 | 44 / 0 |
| test group: block | 231 | 645 - 876 | 17 / 0 |
| test group: drc | 122 | 758 - 881 | 24 / 0 |
| test group: views | 26 | 876 - 902 | 32 / 0 |
| test group: gates | 103 | 881 - 983 | 264 / 1 |
| test group: lvs | 93 | 902 - 995 | 23 / 0 |
| test group: targets | 30 | 983 - 1013 | 0 / 0 (13) |
| test group: unit | 50 | 995 - 1045 | 1 / 0 |
| test group: die | 12 | 1013 - 1025 | 12 / 0 |
| test group: xor | 0 | 1025 - 1026 | 23 / 0 |
| test group: bad | 1 | 1026 - 1026 | 13 / 0 |
| test run (wall) | 1045 | | 513 / 1 (13) |
| build and test (wall) | 2087 | | |
