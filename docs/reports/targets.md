# The mission's targets

Written by `tests/run_tests.py` (group targets) from this run: each target of tests/targets.py, what this project measures against it, and the report that holds the figure. UNMET.md lists those not met.

| check | what | measured | report | target | verdict |
|---|---|---|---|---|---|
| char-10min | every cell x 3 corners characterised on 2 cores | 1123 s wall on 2 cores | docs/reports/char_speed.md | <= 600 s | not met |
| char-20x | characterisation cheaper than the method of commit 1f3b297, per grid point, least over the cells compared | least 1.9x per grid point (cc_inv_1); cc_fa_mirror_1 6.1x | docs/reports/char_speed.md | >= 20x | not met |
| xor-area | XOR2/XNOR2 area against the kit's | cc_xor2_1 2.00x, cc_xnor2_1 2.00x the kit's area (worst cc_xor2_1) | views/cc_cells.lef | <= 1.10x | not met |
| pt10-10t | the 10T pass-transistor adder in 10-transistor form, every transition right after extraction at tt and ss | 10 transistors; 45/56 right at tt, 45/56 right at ss | docs/reports/targets.md | 10 transistors, 56/56 at tt and ss | not met |
| maj16-16t | the 16T majority adder in 16 or fewer devices | 34 devices (31 transistors, 3 MOS capacitors) | cells/cc_fa_maj16_1/cc_fa_maj16_1.cdl | <= 16 devices | not met |
| majn-evaluate-leakage | MAJ-not evaluate-mode static power in the Liberty leakage (cc_majn_1, cc_fa_mxc_1, cc_fa_maj16_1 at tt) | tt evaluate-mode static power, worst state per cell: cc_majn_1 10230 nW (!A&!B&C&!R), cc_fa_mxc_1 9518 nW (A&!B&!CI&!R), cc_fa_maj16_1 11460 nW (!A&B&!CI&!R); Liberty: no leakage_power when !R in any | docs/reports/majn_leak.md | leakage_power of every evaluate state within 10% of the measured | not met |
| liberty-reset-energy | the energy drawn through the reset pin R in the Liberty of every reset cell | pin R has no internal_power in cc_fa_maj16_1 (3 of 3 Liberty files), cc_fa_mxc_1 (3 of 3 Liberty files), cc_majn_1 (3 of 3 Liberty files) | views/ | internal_power on every pin R | not met |
| corners-1v5 | the kit's 1.5 V corners in the Liberty | views hold 1.32 V -40 C, 1.08 V 125 C, 1.20 V 25 C; none at 1.50 V 25 C, 1.35 V 125 C, 1.65 V -40 C | views/ | 1.50 V 25 C, 1.35 V 125 C, 1.65 V -40 C | not met |
| die-lvs | whole-die LVS with the pad cells (make die-lvs) | mismatch, 11 kit pad-library cells not matched; core LVS match | docs/reports/die.md | match | not met |
| die-adders | a ring and array copies of every library full adder on the test die | rings 3/5, array copies 3/5; none of cc_fa_maj16_1, cc_fa_mxc_1 | flow/die/cc_die.v | every cc_fa_* of the library | not met |
| compressor-4-2 | 4:2 compressors from the library's cells (mission, next release) | not built: no flow/compressor | flow/compressor | built and checked | not met |
| carry-select | carry-select slices from the library's cells (mission, next release) | not built: no flow/carry_select | flow/carry_select | built and checked | not met |
| orfs-dropin | the library usable in OpenROAD-flow-scripts from our docs alone (mission) | not built: no flow/orfs | flow/orfs | built and checked | not met |
