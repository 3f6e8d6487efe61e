# Datasheet: adders and logic cells against the kit, same bench

Written by `char/datasheet.py` (make datasheet) from this run. Bench: inputs through kit sg13g2_buf_1, each output into a kit sg13g2_buf_1, every input-to-input transition (56 for an adder), 2.0 ns per state, one ngspice session per corner. Ours: Magic extraction between taps; kit cells: Magic extraction of the kit GDS. Worst delay: first changing cell input at 50% to the later output at 50%. Power: the cell's own supply averaged over the whole sequence. `kit_fa_yosys`: Yosys/ABC's map of tests/cases/full_adder.v onto the kit (sg13g2_and2_1, sg13g2_xor2_1, sg13g2_a21o_1, sg13g2_xor2_1).

## tt: mos_tt, 1.2 V, 25 C

| cell | transitions right | worst delay (ps) | avg power (uW) | PDP (fJ) | area (um2) |
|---|---|---|---|---|---|
| cc_fa_mirror_1 | 56/56 | 319.0 | 9.959 | 3.177 | 65.32 |
| cc_fa_pt10r_1 | 56/56 | 447.5 | 24.244 | 10.848 | 79.83 |
| cc_fa_cpl_1 | 56/56 | 587.0 | 17.926 | 10.522 | 87.09 |
| cc_fa_mxc_1 | 57/57 | 539.9 | 36.986 | 19.967 | 206.84 |
| cc_fa_maj16_1 | 57/57 | 559.7 | 21.294 | 11.918 | 206.84 |
| cc_xor2_1 | 12/12 | 119.0 | 4.449 | 0.529 | 29.03 |
| sg13g2_xor2_1_pex | 12/12 | 112.3 | 3.733 | 0.419 | 14.52 |
| cc_xnor2_1 | 12/12 | 103.7 | 4.444 | 0.461 | 29.03 |
| sg13g2_xnor2_1_pex | 12/12 | 99.2 | 3.685 | 0.366 | 14.52 |
| cc_inv_1 | 2/2 | 30.1 | 2.070 | 0.062 | 10.89 |
| sg13g2_inv_1_pex | 2/2 | 27.2 | 1.996 | 0.054 | 5.44 |
| cc_buf_1 | 2/2 | 81.2 | 4.470 | 0.363 | 18.14 |
| sg13g2_buf_1_pex | 2/2 | 65.7 | 4.545 | 0.299 | 7.26 |
| kit_fa_yosys | 56/56 | 294.8 | 14.779 | 4.357 | 50.80 |

## ss: mos_ss, 1.08 V, 125 C

| cell | transitions right | worst delay (ps) | avg power (uW) | PDP (fJ) | area (um2) |
|---|---|---|---|---|---|
| cc_fa_mirror_1 | 56/56 | 507.8 | 7.879 | 4.001 | 65.32 |
| cc_fa_pt10r_1 | 56/56 | 721.5 | 19.364 | 13.971 | 79.83 |
| cc_fa_cpl_1 | 56/56 | 982.1 | 14.315 | 14.059 | 87.09 |
| cc_fa_mxc_1 | 57/57 | 925.8 | 26.969 | 24.967 | 206.84 |
| cc_fa_maj16_1 | 57/57 | 980.5 | 14.591 | 14.306 | 206.84 |
| cc_xor2_1 | 12/12 | 189.4 | 3.544 | 0.671 | 29.03 |
| sg13g2_xor2_1_pex | 12/12 | 178.2 | 2.971 | 0.529 | 14.52 |
| cc_xnor2_1 | 12/12 | 167.3 | 3.539 | 0.592 | 29.03 |
| sg13g2_xnor2_1_pex | 12/12 | 160.3 | 2.928 | 0.469 | 14.52 |
| cc_inv_1 | 2/2 | 48.3 | 1.646 | 0.080 | 10.89 |
| sg13g2_inv_1_pex | 2/2 | 43.6 | 1.590 | 0.069 | 5.44 |
| cc_buf_1 | 2/2 | 129.1 | 3.553 | 0.459 | 18.14 |
| sg13g2_buf_1_pex | 2/2 | 104.1 | 3.613 | 0.376 | 7.26 |
| kit_fa_yosys | 56/56 | 469.0 | 11.687 | 5.481 | 50.80 |

## ff: mos_ff, 1.32 V, -40 C

| cell | transitions right | worst delay (ps) | avg power (uW) | PDP (fJ) | area (um2) |
|---|---|---|---|---|---|
| cc_fa_mirror_1 | 56/56 | 206.8 | 12.508 | 2.586 | 65.32 |
| cc_fa_pt10r_1 | 56/56 | 287.5 | 30.126 | 8.662 | 79.83 |
| cc_fa_cpl_1 | 56/56 | 370.3 | 22.297 | 8.256 | 87.09 |
| cc_fa_mxc_1 | 57/57 | 305.7 | 55.705 | 17.026 | 206.84 |
| cc_fa_maj16_1 | 57/57 | 388.5 | 36.031 | 13.996 | 206.84 |
| cc_xor2_1 | 12/12 | 76.5 | 5.538 | 0.424 | 29.03 |
| sg13g2_xor2_1_pex | 12/12 | 72.3 | 4.653 | 0.337 | 14.52 |
| cc_xnor2_1 | 12/12 | 68.5 | 5.528 | 0.379 | 29.03 |
| sg13g2_xnor2_1_pex | 12/12 | 65.8 | 4.595 | 0.302 | 14.52 |
| cc_inv_1 | 2/2 | 19.9 | 2.565 | 0.051 | 10.89 |
| sg13g2_inv_1_pex | 2/2 | 18.1 | 2.475 | 0.045 | 5.44 |
| cc_buf_1 | 2/2 | 52.8 | 5.530 | 0.292 | 18.14 |
| sg13g2_buf_1_pex | 2/2 | 43.1 | 5.625 | 0.243 | 7.26 |
| kit_fa_yosys | 56/56 | 191.8 | 18.530 | 3.553 | 50.80 |

Wall time: 388 s.
