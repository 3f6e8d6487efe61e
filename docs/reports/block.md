# Block flow: cc_mult4s

Written by `flow/block.py` (`make block`): a signed 4 x 4 Baugh-Wooley multiplier in our cells only (`flow/block/cc_mult4s.v`), OpenROAD on `cc_site` (`flow/block.tcl`), merged with `build/cells/cc_cells.gds`, kit DRC and LVS, Icarus gate-level simulation against `flow/block/cc_mult4s_ref.v`.

## Checks

| check | result | detail |
|---|---|---|
| netlist uses every library cell | PASS | 65 cells, 17 masters |
| netlist is gen_mult.py's, which computes a * b | PASS | committed netlist equals the generator's, every a, b evaluated |
| inputs in LEF, Liberty and GDS | PASS | every netlist cell, tap and fill found |
| place | PASS | global + detailed placement, check_placement clean |
| route | PASS | 0 violations after the last iteration |
| merge | PASS | [INFO] merged 22 masters from build/cells/cc_cells.gds into build/flow/block/or/cc_mult4s.gds |
| gate-level simulation equal to the reference | PASS | 256 of 256 vectors equal to the reference (reset before each) |
| PNG written | PASS | build/flow/block/cc_mult4s.png (285 KiB) |
| DRC 0 (kit run_drc.py --no_density) | PASS | 0 errors |
| LVS match (kit run_lvs.py, deep) | PASS | match |

## Size

| quantity | value |
|---|---|
| logic cells | 65 |
| taps / fill cells | 27 / 105 |
| logic cell area | 2826.8 um2 |
| core | 70.08 x 68.04 um (9 rows), 4768.2 um2 |
| die | 79.68 x 83.16 um |
| utilisation (logic / core) | 59.3 % |
| utilisation (logic + taps / core) | 63.4 % |

Cells by master: cc_buf_1 3, cc_buf_2 3, cc_buf_4 3, cc_fa_cpl_1 2, cc_fa_maj16_1 1, cc_fa_mirror_1 2, cc_fa_mxc_1 1, cc_fa_pt10r_1 2, cc_fill_1 25, cc_fill_2 18, cc_fill_4 19, cc_fill_8 43, cc_inv_1 2, cc_inv_2 8, cc_inv_4 8, cc_maj3_1 14, cc_majn_1 6, cc_tap 27, cc_tiehi 1, cc_tielo 3, cc_xnor2_1 5, cc_xor2_1 1.

## Wall time

| step | seconds |
|---|---|
| pre-check | 0.05 |
| OpenROAD | 91.88 |
|   OpenROAD read | 0.10 |
|   OpenROAD floorplan | 0.01 |
|   OpenROAD taps | 0.00 |
|   OpenROAD pdn | 0.01 |
|   OpenROAD place | 0.19 |
|   OpenROAD groute | 0.19 |
|   OpenROAD droute | 90.88 |
|   OpenROAD fill | 0.00 |
|   OpenROAD write | 0.02 |
| merge | 3.33 |
| simulation | 0.07 |
| PNG | 3.63 |
| DRC | 46.95 |
| LVS | 7.82 |
| total | 142.22 |
