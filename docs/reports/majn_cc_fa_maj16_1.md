# The MAJ-not carry of cc_fa_maj16_1 (X and its inverter's output COb as Y; C is CI) on its extracted netlist

Written by `char/majnot/extracted.py` (`make majn`) from this run: Magic extraction of the cell between taps, summing node X probed at the reset device's drain; inputs and R through kit sg13g2_buf_1, Y into sg13g2_buf_1. Protocol: R high while A=B=C=0, then R low, then one Euler walk over the 8 input states (all 56 transitions, 2 ns each). Circuit choice and schematic sweeps: char/majnot/ (study.py), with the schematic in cc_majn_1_sch.spice. Here the cell is cc_fa_maj16_1: Y is its inner node COb (the output of the inverter on X), loaded by the cell's own CO inverter besides the bench's buffer; S and CO are left to their parasitics.

## Capacitor sizing rule

Rule: the inverter switching point must sit at least 50 mV above the highest 1-high level and below the lowest 2-high level of X, at every corner and temperature, after extraction. Equivalently the parasitics on X must not swamp the divider: P = Cpar / Ccoupling (effective, from the 0 -> 3-high swing: P = VDD / (X3 - X0) - 1) stays low enough that the 1->2 step clears the switching point by the margin on both sides.

Extracted coupling-and-parasitic capacitance attached to X in the netlist (sum of C elements): 5.23 fF.

| condition | X 0-high | X 1-high | X 2-high | X 3-high | step 0->1 / 1->2 / 2->3 (V) | P | switching point | margin 1 / 2 (mV) | rule | transitions right |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_0C | -0.026..-0.025 | 0.461..0.483 | 0.662..0.679 | 0.837..0.837 | 0.486 / 0.179 / 0.157 | 0.39 | 0.556 | 72 / 106 | met | 57/57 |
| tt_25C | -0.025..-0.025 | 0.462..0.485 | 0.667..0.684 | 0.845..0.845 | 0.487 / 0.182 / 0.161 | 0.38 | 0.557 | 73 / 110 | met | 57/57 |
| tt_125C | -0.025..-0.024 | 0.471..0.493 | 0.690..0.707 | 0.886..0.886 | 0.495 / 0.197 / 0.179 | 0.32 | 0.574 | 81 / 116 | met | 57/57 |
| ss_0C | -0.023..-0.022 | 0.383..0.405 | 0.556..0.574 | 0.732..0.732 | 0.405 / 0.152 / 0.157 | 0.43 | 0.491 | 86 / 65 | met | 57/57 |
| ss_25C | -0.023..-0.022 | 0.386..0.407 | 0.562..0.579 | 0.737..0.737 | 0.408 / 0.155 / 0.158 | 0.42 | 0.491 | 84 / 71 | met | 57/57 |
| ss_125C | -0.022..-0.021 | 0.399..0.420 | 0.589..0.606 | 0.769..0.770 | 0.420 / 0.169 / 0.164 | 0.37 | 0.500 | 81 / 89 | met | 57/57 |
| ff_0C | -0.030..-0.028 | 0.538..0.561 | 0.770..0.787 | 0.961..0.961 | 0.566 / 0.209 / 0.174 | 0.33 | 0.620 | 59 / 150 | met | 57/57 |
| ff_25C | -0.029..-0.028 | 0.539..0.562 | 0.773..0.791 | 0.970..0.970 | 0.567 / 0.212 / 0.179 | 0.32 | 0.624 | 62 / 150 | met | 57/57 |
| ff_125C | -0.033..-0.026 | 0.542..0.566 | 0.791..0.809 | 1.011..1.012 | 0.569 / 0.225 / 0.202 | 0.27 | 0.650 | 84 / 140 | met | 57/57 |
| ff_-40C | -0.030..-0.029 | 0.537..0.560 | 0.765..0.783 | 0.949..0.949 | 0.566 / 0.205 / 0.166 | 0.35 | 0.616 | 56 / 149 | met | 57/57 |

Output levels over the walk: lowest Y high / highest Y low per condition: tt_0C 1.137/0.031 V, tt_25C 1.129/0.035 V, tt_125C 1.104/0.061 V, ss_0C 1.030/0.201 V, ss_25C 1.037/0.118 V, ss_125C 1.028/0.041 V, ff_0C 1.170/0.045 V, ff_25C 1.168/0.052 V, ff_125C 1.174/0.092 V, ff_-40C 1.177/0.037 V.
Worst delay from the last input edge to Y at 50%: tt_0C 342 ps, tt_25C 339 ps, tt_125C 343 ps, ss_0C 841 ps, ss_25C 775 ps, ss_125C 624 ps, ff_0C 238 ps, ff_25C 236 ps, ff_125C 224 ps, ff_-40C 237 ps.

## Circuit choice

From schematic sweeps (tables written by the runs, in docs/reports/majn_study/): `sweep*.txt` (char/majnot/study.py sweep: capacitor size against sense-inverter sizing over tt/ss/ff x 0/25/125 C) and `wellx_*.txt` (char/majnot/wellx/runall.sh: the other orientation, gate on the inputs and one NWell island as X, with the kit's NWell-substrate diode on X). The chosen orientation keeps junctions off X. In the layout the capacitor's W is limited by the island height (NW.b1 below the NWell band); its L was then raised on the extracted netlist, where the parasitics on X are larger than the study assumed, to balance the slow-cold and fast-hot margins. Sizes: cells/cc_majn_1/cc_majn_1.cdl.

Run wall time 141 s with 3 jobs.

Verdict: sizing rule met at every condition run.
