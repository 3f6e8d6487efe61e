# Characterisation speed (benchmark, not a test)

Written by `char/bench_speed.py`: every library cell characterised at one corner (extraction, 5x5 NLDM grid per arc, leakage), the process pinned with taskset to the cores shown, with 1..N cells' ngspice runs at once. Other work on the machine during the run is not controlled: the machine's 1-minute load average at the start and end of each row says how busy it was (8 CPUs).

| corner | cores | concurrent ngspice runs | wall time (s) | load at start / end | result |
|---|---|---|---|---|---|
| tt | 2 | 2 | 2450 | 12.1 / 8.0 | ok |
| tt | 2 | 4 | 2615 | 8.0 / 16.6 | ok |
