# CI time

Written by `tests/run_tests.py` from this run on 2 cores (the build stages by `.ci/run`, which times them). Test groups run 2 at a time, the longest first, sharing the cores, so their times overlap.

| stage | seconds | from - to (s into the test run) | checks passed / failed (listed misses) |
|---|---|---|---|
| build: install | 0 | | |
| build: make tools | 39 | | |
| build: make cells | 28 | | |
| build: make views | 923 | | |
| test group: ring | 734 | 0 - 734 | 10 / 0 |
| test group: method | 397 | 0 - 397 | 9 / 0 |
| test group: damage | 233 | 397 - 630 | 41 / 0 |
| test group: sim | 120 | 630 - 750 | 44 / 0 |
| test group: block | 187 | 734 - 921 | 17 / 0 |
| test group: drc | 132 | 750 - 882 | 24 / 0 |
| test group: views | 20 | 882 - 902 | 32 / 0 |
| test group: gates | 78 | 902 - 980 | 265 / 0 |
| test group: lvs | 78 | 921 - 999 | 23 / 0 |
| test group: targets | 35 | 980 - 1015 | 0 / 0 (13) |
| test group: unit | 45 | 999 - 1044 | 1 / 0 |
| test group: die | 10 | 1015 - 1025 | 12 / 0 |
| test group: xor | 0 | 1025 - 1026 | 23 / 0 |
| test group: bad | 1 | 1026 - 1026 | 13 / 0 |
| test run (wall) | 1044 | | 514 / 0 (13) |
| build and test (wall) | 2034 | | |
