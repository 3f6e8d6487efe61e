# MAJ-not (cc_majn_1) on its extracted netlist

Written by `char/majnot/extracted.py` (`make majn`) from this run: Magic extraction of the cell between taps, summing node X probed at the reset device's drain; inputs and R through kit sg13g2_buf_1, Y into sg13g2_buf_1. Protocol: R high while A=B=C=0, then R low, then one Euler walk over the 8 input states (all 56 transitions, 2 ns each). Circuit choice and schematic sweeps: char/majnot/ (study.py), with the schematic in cc_majn_1_sch.spice.

## Capacitor sizing rule

Rule: the inverter switching point must sit at least 50 mV above the highest 1-high level and below the lowest 2-high level of X, at every corner and temperature, after extraction. Equivalently the parasitics on X must not swamp the divider: P = Cpar / Ccoupling (effective, from the 0 -> 3-high swing: P = VDD / (X3 - X0) - 1) stays low enough that the 1->2 step clears the switching point by the margin on both sides.

Extracted coupling-and-parasitic capacitance attached to X in the netlist (sum of C elements): 4.15 fF.

| condition | X 0-high | X 1-high | X 2-high | X 3-high | step 0->1 / 1->2 / 2->3 (V) | P | switching point | margin 1 / 2 (mV) | rule | transitions right |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_0C | -0.030..-0.027 | 0.481..0.486 | 0.682..0.686 | 0.852..0.852 | 0.508 / 0.196 / 0.166 | 0.36 | 0.578 | 92 / 104 | met | 57/57 |
| tt_25C | -0.030..-0.027 | 0.482..0.488 | 0.687..0.691 | 0.861..0.861 | 0.509 / 0.199 / 0.169 | 0.35 | 0.575 | 87 / 112 | met | 57/57 |
| tt_125C | -0.029..-0.026 | 0.492..0.498 | 0.712..0.716 | 0.905..0.905 | 0.518 / 0.214 / 0.189 | 0.29 | 0.567 | 70 / 145 | met | 57/57 |
| ss_0C | -0.027..-0.025 | 0.398..0.403 | 0.571..0.577 | 0.743..0.744 | 0.422 / 0.168 / 0.166 | 0.41 | 0.526 | 123 / 45 | NOT MET | 56/57 |
| ss_25C | -0.026..-0.024 | 0.401..0.406 | 0.577..0.581 | 0.749..0.749 | 0.425 / 0.171 / 0.168 | 0.40 | 0.524 | 119 / 53 | met | 57/57 |
| ss_125C | -0.025..-0.023 | 0.416..0.420 | 0.606..0.610 | 0.784..0.784 | 0.439 / 0.186 / 0.173 | 0.34 | 0.519 | 98 / 87 | met | 57/57 |
| ff_0C | -0.035..-0.031 | 0.562..0.568 | 0.794..0.799 | 0.980..0.980 | 0.594 / 0.226 / 0.181 | 0.31 | 0.624 | 55 / 171 | met | 57/57 |
| ff_25C | -0.034..-0.031 | 0.564..0.569 | 0.799..0.803 | 0.990..0.990 | 0.594 / 0.230 / 0.187 | 0.29 | 0.621 | 52 / 178 | met | 57/57 |
| ff_125C | -0.037..-0.029 | 0.565..0.573 | 0.816..0.822 | 1.035..1.036 | 0.594 / 0.243 / 0.213 | 0.24 | 0.614 | 41 / 202 | NOT MET | 56/57 |
| ff_-40C | -0.034..-0.032 | 0.563..0.568 | 0.790..0.794 | 0.967..0.967 | 0.594 / 0.221 / 0.173 | 0.32 | 0.630 | 61 / 160 | met | 57/57 |

Output levels over the walk: lowest Y high / highest Y low per condition: tt_0C 1.172/0.016 V, tt_25C 1.162/0.017 V, tt_125C 1.102/0.022 V, ss_0C 1.079/0.225 V, ss_25C 1.078/0.059 V, ss_125C 1.061/0.019 V, ff_0C 1.183/0.018 V, ff_25C 1.159/0.020 V, ff_125C 1.054/0.029 V, ff_-40C 1.215/0.017 V.
Worst delay from the last input edge to Y at 50%: tt_0C 141 ps, tt_25C 135 ps, tt_125C 129 ps, ss_0C 755 ps, ss_25C 572 ps, ss_125C 251 ps, ff_0C 100 ps, ff_25C 102 ps, ff_125C 112 ps, ff_-40C 96 ps.

## Hold time after a reset

Time from entering a static state (after a reset) until Y crosses VDD/2 (and until it leaves the 20/80% band), worst of the 7 non-zero states. X has no DC path: its charge leaks away, so the cell needs a reset (R high with A=B=C=0) more often than this.

| condition | Y crosses VDD/2 | Y leaves 20/80% band |
|---|---|---|
| tt_0C | 429 us | 254 us |
| tt_25C | 486 us | 284 us |
| tt_125C | 27.1 us | 21.5 us |
| ss_0C | 2.18 ms | 1.62 ms |
| ss_25C | 2.01 ms | 1.46 ms |
| ss_125C | 181 us | 121 us |
| ff_0C | 86.2 us | 31.6 us |
| ff_25C | 196 us | 45.8 us |
| ff_125C | 7.61 us | 0.0196 us |
| ff_-40C | 104 us | 46.5 us |

## Mismatch (Monte Carlo)

Kit mismatch models (`mos_tt_mismatch`, tt 25 C, 1.2 V), one seed per sample: **200/200** samples with all transitions right (103 s wall).
X range over all samples per number of high inputs: 0-high -0.030..-0.027 V, 1-high 0.478..0.492 V, 2-high 0.684..0.694 V, 3-high 0.859..0.864 V.

## Reset timing

Shortest reset pulse (at the input of R's driving buffer) after which the whole 56-transition walk is right, with X forced beforehand to the given level; and the delay from the last input edge to a valid Y (20/80%) over the walk.

| condition | X forced to | shortest reset | delay to Y 50% / valid |
|---|---|---|---|
| ss_125C | 1.32 V | 750ps | 251 ps / 536 ps |
| ss_125C | 0.6 V | 300ps | 251 ps / 536 ps |
| ss_125C | -0.4 V | 100ps | 251 ps / 536 ps |
| ss_0C | 1.32 V | none | 755 ps / 1898 ps |
| ss_0C | 0.6 V | none | 755 ps / 1898 ps |
| ss_0C | -0.4 V | none | 755 ps / 1898 ps |
| tt_25C | 1.32 V | 500ps | 135 ps / 344 ps |
| tt_25C | 0.6 V | 200ps | 135 ps / 344 ps |
| tt_25C | -0.4 V | 100ps | 135 ps / 344 ps |

## Circuit choice

From schematic sweeps (tables written by the runs, in docs/reports/majn_study/): `sweep*.txt` (char/majnot/study.py sweep: capacitor size against sense-inverter sizing over tt/ss/ff x 0/25/125 C) and `wellx_*.txt` (char/majnot/wellx/runall.sh: the other orientation, gate on the inputs and one NWell island as X, with the kit's NWell-substrate diode on X). The chosen orientation keeps junctions off X. In the layout the capacitor's W is limited by the island height (NW.b1 below the NWell band); its L was then raised on the extracted netlist, where the parasitics on X are larger than the study assumed, to balance the slow-cold and fast-hot margins. Sizes: cells/cc_majn_1/cc_majn_1.cdl.

Run wall time 183 s with 8 jobs.

Verdict: sizing rule NOT met at some condition (see table).
