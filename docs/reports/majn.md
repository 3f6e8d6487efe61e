# MAJ-not (cc_majn_1) on its extracted netlist

Written by `char/majnot/extracted.py` (`make majn`) from this run: Magic extraction of the cell between taps, summing node X probed at the reset device's drain; inputs and R through kit sg13g2_buf_1, Y into sg13g2_buf_1. Protocol: R high while A=B=C=0, then R low, then one Euler walk over the 8 input states (all 56 transitions, 2 ns each). Circuit choice and schematic sweeps: char/majnot/ (study.py), with the schematic in cc_majn_1_sch.spice.

## Capacitor sizing rule

Rule: the inverter switching point must sit at least 50 mV above the highest 1-high level and below the lowest 2-high level of X, at every corner and temperature, after extraction. Equivalently the parasitics on X must not swamp the divider: P = Cpar / Ccoupling (effective, from the 0 -> 3-high swing: P = VDD / (X3 - X0) - 1) stays low enough that the 1->2 step clears the switching point by the margin on both sides.

Extracted coupling-and-parasitic capacitance attached to X in the netlist (sum of C elements): 4.15 fF.

| condition | X 0-high | X 1-high | X 2-high | X 3-high | step 0->1 / 1->2 / 2->3 (V) | P | switching point | margin 1 / 2 (mV) | rule | transitions right |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_0C | -0.027..-0.025 | 0.469..0.474 | 0.662..0.665 | 0.819..0.819 | 0.494 / 0.188 / 0.153 | 0.42 | 0.556 | 82 / 106 | met | 57/57 |
| tt_25C | -0.026..-0.025 | 0.471..0.475 | 0.667..0.670 | 0.827..0.828 | 0.496 / 0.191 / 0.157 | 0.41 | 0.557 | 82 / 109 | met | 57/57 |
| tt_125C | -0.028..-0.024 | 0.478..0.484 | 0.690..0.694 | 0.870..0.870 | 0.502 / 0.206 / 0.176 | 0.34 | 0.574 | 90 / 116 | met | 57/57 |
| ss_0C | -0.025..-0.023 | 0.389..0.395 | 0.554..0.558 | 0.705..0.706 | 0.412 / 0.160 / 0.147 | 0.48 | 0.491 | 96 / 64 | met | 57/57 |
| ss_25C | -0.025..-0.022 | 0.392..0.397 | 0.560..0.564 | 0.713..0.713 | 0.414 / 0.163 / 0.148 | 0.47 | 0.491 | 94 / 69 | met | 57/57 |
| ss_125C | -0.023..-0.021 | 0.406..0.410 | 0.588..0.592 | 0.751..0.751 | 0.427 / 0.178 / 0.159 | 0.40 | 0.500 | 90 / 88 | met | 57/57 |
| ff_0C | -0.032..-0.029 | 0.546..0.552 | 0.769..0.774 | 0.945..0.945 | 0.575 / 0.217 / 0.172 | 0.36 | 0.620 | 68 / 150 | met | 57/57 |
| ff_25C | -0.033..-0.028 | 0.547..0.553 | 0.773..0.777 | 0.954..0.954 | 0.575 / 0.220 / 0.177 | 0.34 | 0.624 | 71 / 149 | met | 57/57 |
| ff_125C | -0.034..-0.027 | 0.551..0.558 | 0.791..0.797 | 0.996..0.997 | 0.578 / 0.233 / 0.200 | 0.29 | 0.650 | 92 / 141 | met | 57/57 |
| ff_-40C | -0.032..-0.029 | 0.546..0.552 | 0.765..0.769 | 0.933..0.933 | 0.575 / 0.213 / 0.164 | 0.37 | 0.616 | 65 / 149 | met | 57/57 |

Output levels over the walk: lowest Y high / highest Y low per condition: tt_0C 1.147/0.031 V, tt_25C 1.140/0.035 V, tt_125C 1.115/0.061 V, ss_0C 1.071/0.020 V, ss_25C 1.067/0.022 V, ss_125C 1.040/0.037 V, ff_0C 1.189/0.045 V, ff_25C 1.186/0.052 V, ff_125C 1.186/0.092 V, ff_-40C 1.197/0.037 V.
Worst delay from the last input edge to Y at 50%: tt_0C 113 ps, tt_25C 111 ps, tt_125C 112 ps, ss_0C 313 ps, ss_25C 281 ps, ss_125C 210 ps, ff_0C 61 ps, ff_25C 63 ps, ff_125C 72 ps, ff_-40C 59 ps.

## Hold time after a reset

Time from entering a static state (after a reset) until Y crosses VDD/2 (and until it leaves the 20/80% band), worst of the 7 non-zero states. X has no DC path: its charge leaks away, so the cell needs a reset (R high with A=B=C=0) more often than this.

| condition | Y crosses VDD/2 | Y leaves 20/80% band |
|---|---|---|
| tt_0C | 347 us | 203 us |
| tt_25C | 408 us | 223 us |
| tt_125C | 23.9 us | 16.8 us |
| ss_0C | 1.43 ms | 980 us |
| ss_25C | 1.33 ms | 903 us |
| ss_125C | 214 us | 151 us |
| ff_0C | 110 us | 43.1 us |
| ff_25C | 341 us | 79.2 us |
| ff_125C | 5.42 us | 3.5 us |
| ff_-40C | 107 us | 44.5 us |

## Mismatch (Monte Carlo)

Kit mismatch models (`mos_tt_mismatch`, tt 25 C, 1.2 V), one seed per sample: **200/200** samples with all transitions right (244 s wall).
X range over all samples per number of high inputs: 0-high -0.028..-0.024 V, 1-high 0.466..0.479 V, 2-high 0.663..0.673 V, 3-high 0.825..0.830 V.

## Reset timing

Shortest reset pulse (at the input of R's driving buffer) after which the whole 56-transition walk is right, with X forced beforehand to the given level; and the delay from the last input edge to a valid Y (20/80%) over the walk.

| condition | X forced to | shortest reset | delay to Y 50% / valid |
|---|---|---|---|
| ss_125C | 1.32 V | 750ps | 210 ps / 397 ps |
| ss_125C | 0.6 V | 300ps | 210 ps / 397 ps |
| ss_125C | -0.4 V | 100ps | 210 ps / 397 ps |
| ss_0C | 1.32 V | 750ps | 313 ps / 659 ps |
| ss_0C | 0.6 V | 300ps | 313 ps / 659 ps |
| ss_0C | -0.4 V | 100ps | 313 ps / 659 ps |
| tt_25C | 1.32 V | 500ps | 111 ps / 220 ps |
| tt_25C | 0.6 V | 200ps | 111 ps / 220 ps |
| tt_25C | -0.4 V | 100ps | 111 ps / 220 ps |

## Circuit choice

From schematic sweeps (tables written by the runs, in docs/reports/majn_study/): `sweep*.txt` (char/majnot/study.py sweep: capacitor size against sense-inverter sizing over tt/ss/ff x 0/25/125 C) and `wellx_*.txt` (char/majnot/wellx/runall.sh: the other orientation, gate on the inputs and one NWell island as X, with the kit's NWell-substrate diode on X). The chosen orientation keeps junctions off X. In the layout the capacitor's W is limited by the island height (NW.b1 below the NWell band); its L was then raised on the extracted netlist, where the parasitics on X are larger than the study assumed, to balance the slow-cold and fast-hot margins. Sizes: cells/cc_majn_1/cc_majn_1.cdl.

Run wall time 419 s with 4 jobs.

Verdict: sizing rule met at every condition run.
