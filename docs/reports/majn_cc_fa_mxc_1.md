# The MAJ-not carry of cc_fa_mxc_1 (X and its inverter's output COb as Y; C is CI) on its extracted netlist

Written by `char/majnot/extracted.py` (`make majn`) from this run: Magic extraction of the cell between taps, summing node X probed at the reset device's drain; inputs and R through kit sg13g2_buf_1, Y into sg13g2_buf_1. Protocol: R high while A=B=C=0, then R low, then one Euler walk over the 8 input states (all 56 transitions, 2 ns each). Circuit choice and schematic sweeps: char/majnot/ (study.py), with the schematic in cc_majn_1_sch.spice. Here the cell is cc_fa_mxc_1: Y is its inner node COb (the output of the inverter on X), loaded by the cell's own CO inverter besides the bench's buffer; S and CO are left to their parasitics.

## Capacitor sizing rule

Rule: the inverter switching point must sit at least 50 mV above the highest 1-high level and below the lowest 2-high level of X, at every corner and temperature, after extraction. Equivalently the parasitics on X must not swamp the divider: P = Cpar / Ccoupling (effective, from the 0 -> 3-high swing: P = VDD / (X3 - X0) - 1) stays low enough that the 1->2 step clears the switching point by the margin on both sides.

Extracted coupling-and-parasitic capacitance attached to X in the netlist (sum of C elements): 4.84 fF.

| condition | X 0-high | X 1-high | X 2-high | X 3-high | step 0->1 / 1->2 / 2->3 (V) | P | switching point | margin 1 / 2 (mV) | rule | transitions right |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_0C | -0.031..-0.031 | 0.464..0.466 | 0.652..0.654 | 0.809..0.809 | 0.494 / 0.186 / 0.155 | 0.43 | 0.556 | 90 / 96 | met | 57/57 |
| tt_25C | -0.031..-0.030 | 0.465..0.468 | 0.657..0.659 | 0.818..0.818 | 0.496 / 0.189 / 0.159 | 0.41 | 0.557 | 90 / 100 | met | 57/57 |
| tt_125C | -0.031..-0.029 | 0.474..0.476 | 0.681..0.683 | 0.860..0.860 | 0.503 / 0.204 / 0.177 | 0.35 | 0.574 | 97 / 107 | met | 57/57 |
| ss_0C | -0.028..-0.028 | 0.386..0.388 | 0.546..0.551 | 0.695..0.695 | 0.413 / 0.158 / 0.143 | 0.50 | 0.491 | 103 / 55 | met | 57/57 |
| ss_25C | -0.028..-0.027 | 0.388..0.391 | 0.552..0.554 | 0.702..0.702 | 0.416 / 0.161 / 0.148 | 0.48 | 0.491 | 101 / 61 | met | 57/57 |
| ss_125C | -0.027..-0.026 | 0.401..0.403 | 0.579..0.581 | 0.741..0.741 | 0.427 / 0.176 / 0.160 | 0.41 | 0.500 | 97 / 79 | met | 57/57 |
| ff_0C | -0.035..-0.034 | 0.541..0.543 | 0.760..0.762 | 0.936..0.937 | 0.576 / 0.217 / 0.175 | 0.36 | 0.620 | 76 / 140 | met | 57/57 |
| ff_25C | -0.035..-0.034 | 0.542..0.544 | 0.764..0.766 | 0.945..0.945 | 0.576 / 0.219 / 0.179 | 0.35 | 0.624 | 79 / 140 | met | 57/57 |
| ff_125C | -0.038..-0.032 | 0.545..0.549 | 0.782..0.785 | 0.987..0.987 | 0.577 / 0.233 / 0.202 | 0.30 | 0.650 | 101 / 132 | met | 57/57 |
| ff_-40C | -0.035..-0.035 | 0.541..0.543 | 0.755..0.757 | 0.924..0.924 | 0.575 / 0.212 / 0.167 | 0.38 | 0.616 | 73 / 139 | met | 57/57 |

Output levels over the walk: lowest Y high / highest Y low per condition: tt_0C 1.154/0.036 V, tt_25C 1.147/0.041 V, tt_125C 1.123/0.068 V, ss_0C 1.073/0.204 V, ss_25C 1.069/0.107 V, ss_125C 1.045/0.045 V, ff_0C 1.205/0.050 V, ff_25C 1.201/0.057 V, ff_125C 1.198/0.099 V, ff_-40C 1.213/0.041 V.
Worst delay from the last input edge to Y at 50%: tt_0C 492 ps, tt_25C 491 ps, tt_125C 495 ps, ss_0C 1051 ps, ss_25C 987 ps, ss_125C 833 ps, ff_0C 290 ps, ff_25C 296 ps, ff_125C 328 ps, ff_-40C 282 ps.

## Circuit choice

From schematic sweeps (tables written by the runs, in docs/reports/majn_study/): `sweep*.txt` (char/majnot/study.py sweep: capacitor size against sense-inverter sizing over tt/ss/ff x 0/25/125 C) and `wellx_*.txt` (char/majnot/wellx/runall.sh: the other orientation, gate on the inputs and one NWell island as X, with the kit's NWell-substrate diode on X). The chosen orientation keeps junctions off X. In the layout the capacitor's W is limited by the island height (NW.b1 below the NWell band); its L was then raised on the extracted netlist, where the parasitics on X are larger than the study assumed, to balance the slow-cold and fast-hot margins. Sizes: cells/cc_majn_1/cc_majn_1.cdl.

Run wall time 36 s with 3 jobs.

Verdict: sizing rule met at every condition run.
