# The MAJ-not carry of cc_fa_mxc_1 (X and its inverter's output COb as Y; C is CI) on its extracted netlist

Written by `char/majnot/extracted.py` (`make majn`) from this run: Magic extraction of the cell between taps, summing node X probed at the reset device's drain; inputs and R through kit sg13g2_buf_1, Y into sg13g2_buf_1. Protocol: R high while A=B=C=0, then R low, then one Euler walk over the 8 input states (all 56 transitions, 2 ns each). Circuit choice and schematic sweeps: char/majnot/ (study.py), with the schematic in cc_majn_1_sch.spice. Here the cell is cc_fa_mxc_1: Y is its inner node COb (the output of the inverter on X), loaded by the cell's own CO inverter besides the bench's buffer; S and CO are left to their parasitics.

## Capacitor sizing rule

Rule: the inverter switching point must sit at least 50 mV above the highest 1-high level and below the lowest 2-high level of X, at every corner and temperature, after extraction. Equivalently the parasitics on X must not swamp the divider: P = Cpar / Ccoupling (effective, from the 0 -> 3-high swing: P = VDD / (X3 - X0) - 1) stays low enough that the 1->2 step clears the switching point by the margin on both sides.

Extracted coupling-and-parasitic capacitance attached to X in the netlist (sum of C elements): 4.93 fF.

| condition | X 0-high | X 1-high | X 2-high | X 3-high | step 0->1 / 1->2 / 2->3 (V) | P | switching point | margin 1 / 2 (mV) | rule | transitions right |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_0C | -0.031..-0.029 | 0.477..0.490 | 0.678..0.687 | 0.859..0.859 | 0.507 / 0.188 / 0.172 | 0.35 | 0.578 | 88 / 100 | met | 57/57 |
| tt_25C | -0.030..-0.029 | 0.479..0.491 | 0.683..0.692 | 0.868..0.868 | 0.508 / 0.191 / 0.175 | 0.34 | 0.575 | 84 / 108 | met | 57/57 |
| tt_125C | -0.030..-0.028 | 0.488..0.500 | 0.707..0.717 | 0.910..0.910 | 0.516 / 0.207 / 0.193 | 0.28 | 0.567 | 67 / 140 | met | 57/57 |
| ss_0C | -0.027..-0.027 | 0.393..0.407 | 0.568..0.586 | 0.754..0.754 | 0.420 / 0.161 / 0.168 | 0.38 | 0.526 | 119 / 42 | NOT MET | 42/57 |
| ss_25C | -0.027..-0.026 | 0.397..0.410 | 0.574..0.592 | 0.759..0.759 | 0.424 / 0.164 / 0.167 | 0.38 | 0.524 | 115 / 49 | NOT MET | 45/57 |
| ss_125C | -0.026..-0.025 | 0.413..0.424 | 0.602..0.611 | 0.790..0.791 | 0.438 / 0.178 / 0.179 | 0.32 | 0.519 | 95 / 83 | met | 57/57 |
| ff_0C | -0.034..-0.033 | 0.559..0.571 | 0.790..0.799 | 0.985..0.986 | 0.592 / 0.219 / 0.186 | 0.30 | 0.624 | 53 / 166 | met | 57/57 |
| ff_25C | -0.035..-0.033 | 0.559..0.571 | 0.793..0.803 | 0.995..0.995 | 0.592 / 0.222 / 0.192 | 0.28 | 0.621 | 49 / 173 | NOT MET | 57/57 |
| ff_125C | -0.038..-0.031 | 0.561..0.574 | 0.811..0.822 | 1.039..1.040 | 0.592 / 0.237 / 0.217 | 0.23 | 0.614 | 40 / 197 | NOT MET | 54/57 |
| ff_-40C | -0.035..-0.034 | 0.558..0.571 | 0.785..0.795 | 0.972..0.972 | 0.592 / 0.214 / 0.177 | 0.31 | 0.630 | 59 / 155 | met | 57/57 |

Output levels over the walk: lowest Y high / highest Y low per condition: tt_0C 1.169/0.018 V, tt_25C 1.159/0.018 V, tt_125C 1.097/0.023 V, ss_0C 0.944/0.539 V, ss_25C 0.993/0.500 V, ss_125C 1.052/0.041 V, ff_0C 1.175/0.019 V, ff_25C 1.151/0.021 V, ff_125C 1.045/0.030 V, ff_-40C 1.210/0.018 V.
Worst delay from the last input edge to Y at 50%: tt_0C 433 ps, tt_25C 403 ps, tt_125C 307 ps, ss_0C 1828 ps, ss_25C 1437 ps, ss_125C 725 ps, ff_0C 239 ps, ff_25C 248 ps, ff_125C 287 ps, ff_-40C 225 ps.

## Circuit choice

From schematic sweeps (tables written by the runs, in docs/reports/majn_study/): `sweep*.txt` (char/majnot/study.py sweep: capacitor size against sense-inverter sizing over tt/ss/ff x 0/25/125 C) and `wellx_*.txt` (char/majnot/wellx/runall.sh: the other orientation, gate on the inputs and one NWell island as X, with the kit's NWell-substrate diode on X). The chosen orientation keeps junctions off X. In the layout the capacitor's W is limited by the island height (NW.b1 below the NWell band); its L was then raised on the extracted netlist, where the parasitics on X are larger than the study assumed, to balance the slow-cold and fast-hot margins. Sizes: cells/cc_majn_1/cc_majn_1.cdl.

Run wall time 47 s with 3 jobs.

Verdict: sizing rule NOT met at some condition (see table).
