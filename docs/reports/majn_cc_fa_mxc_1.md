# The MAJ-not carry of cc_fa_mxc_1 (X and its inverter's output COb as Y; C is CI) on its extracted netlist

Written by `char/majnot/extracted.py` (`make majn`) from this run: Magic extraction of the cell between taps, summing node X probed at the reset device's drain; inputs and R through kit sg13g2_buf_1, Y into sg13g2_buf_1. Protocol: R high while A=B=C=0, then R low, then one Euler walk over the 8 input states (all 56 transitions, 2 ns each). Circuit choice and schematic sweeps: char/majnot/ (study.py), with the schematic in cc_majn_1_sch.spice. Here the cell is cc_fa_mxc_1: Y is its inner node COb (the output of the inverter on X), loaded by the cell's own CO inverter besides the bench's buffer; S and CO are left to their parasitics.

## Capacitor sizing rule

Rule: the inverter switching point must sit at least 50 mV above the highest 1-high level and below the lowest 2-high level of X, at every corner and temperature, after extraction. Equivalently the parasitics on X must not swamp the divider: P = Cpar / Ccoupling (effective, from the 0 -> 3-high swing: P = VDD / (X3 - X0) - 1) stays low enough that the 1->2 step clears the switching point by the margin on both sides.

Extracted coupling-and-parasitic capacitance attached to X in the netlist (sum of C elements): 4.79 fF.

| condition | X 0-high | X 1-high | X 2-high | X 3-high | step 0->1 / 1->2 / 2->3 (V) | P | switching point | margin 1 / 2 (mV) | rule | transitions right |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_0C | -0.028..-0.027 | 0.464..0.468 | 0.650..0.653 | 0.807..0.807 | 0.491 / 0.182 / 0.154 | 0.44 | 0.556 | 87 / 95 | met | 57/57 |
| tt_25C | -0.027..-0.027 | 0.466..0.470 | 0.655..0.658 | 0.816..0.816 | 0.493 / 0.185 / 0.158 | 0.42 | 0.557 | 88 / 98 | met | 57/57 |
| tt_125C | -0.027..-0.026 | 0.475..0.479 | 0.679..0.682 | 0.858..0.858 | 0.500 / 0.200 / 0.176 | 0.36 | 0.574 | 95 / 105 | met | 57/57 |
| ss_0C | -0.025..-0.024 | 0.387..0.390 | 0.544..0.552 | 0.692..0.692 | 0.411 / 0.154 / 0.140 | 0.51 | 0.491 | 100 / 54 | met | 57/57 |
| ss_25C | -0.024..-0.024 | 0.389..0.393 | 0.550..0.555 | 0.700..0.700 | 0.413 / 0.157 / 0.145 | 0.49 | 0.491 | 98 / 59 | met | 57/57 |
| ss_125C | -0.024..-0.023 | 0.402..0.406 | 0.578..0.580 | 0.739..0.739 | 0.425 / 0.172 / 0.158 | 0.42 | 0.500 | 95 / 77 | met | 57/57 |
| ff_0C | -0.031..-0.031 | 0.542..0.546 | 0.758..0.761 | 0.935..0.935 | 0.572 / 0.212 / 0.173 | 0.37 | 0.620 | 74 / 138 | met | 57/57 |
| ff_25C | -0.031..-0.030 | 0.543..0.547 | 0.762..0.765 | 0.943..0.943 | 0.573 / 0.216 / 0.178 | 0.36 | 0.624 | 77 / 138 | met | 57/57 |
| ff_125C | -0.034..-0.028 | 0.546..0.551 | 0.780..0.784 | 0.985..0.985 | 0.574 / 0.229 / 0.200 | 0.30 | 0.650 | 99 / 130 | met | 57/57 |
| ff_-40C | -0.032..-0.031 | 0.541..0.545 | 0.753..0.756 | 0.922..0.922 | 0.572 / 0.208 / 0.166 | 0.38 | 0.616 | 71 / 137 | met | 57/57 |

Output levels over the walk: lowest Y high / highest Y low per condition: tt_0C 1.152/0.038 V, tt_25C 1.145/0.042 V, tt_125C 1.121/0.070 V, ss_0C 1.072/0.188 V, ss_25C 1.068/0.095 V, ss_125C 1.044/0.046 V, ff_0C 1.201/0.051 V, ff_25C 1.197/0.058 V, ff_125C 1.195/0.101 V, ff_-40C 1.209/0.042 V.
Worst delay from the last input edge to Y at 50%: tt_0C 467 ps, tt_25C 465 ps, tt_125C 470 ps, ss_0C 1001 ps, ss_25C 939 ps, ss_125C 791 ps, ff_0C 275 ps, ff_25C 281 ps, ff_125C 313 ps, ff_-40C 267 ps.

## Circuit choice

From schematic sweeps (tables written by the runs, in docs/reports/majn_study/): `sweep*.txt` (char/majnot/study.py sweep: capacitor size against sense-inverter sizing over tt/ss/ff x 0/25/125 C) and `wellx_*.txt` (char/majnot/wellx/runall.sh: the other orientation, gate on the inputs and one NWell island as X, with the kit's NWell-substrate diode on X). The chosen orientation keeps junctions off X. In the layout the capacitor's W is limited by the island height (NW.b1 below the NWell band); its L was then raised on the extracted netlist, where the parasitics on X are larger than the study assumed, to balance the slow-cold and fast-hot margins. Sizes: cells/cc_majn_1/cc_majn_1.cdl.

Run wall time 37 s with 4 jobs.

Verdict: sizing rule met at every condition run.
