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
| gate-level simulation catches an XOR2 made an XNOR2 | PASS | caught: TB FAIL reset: p=00000100 with rst=1, a=b=0; TB FAIL a=0 b=0 p=00000100 want 00000000; TB FAIL reset: p=00000100 with rst=1, a=b=0 |
| PNG written | PASS | build/flow/block/cc_mult4s.png (285 KiB) |
| DRC 0 (kit run_drc.py --no_density) | PASS | 0 errors |
| LVS match (kit run_lvs.py, deep) | PASS | match |
| LVS catches a damaged reference | PASS | caught: Xu_064_inv_4 input moved to pn6_0: mismatch (see build/flow/block/lvs_damaged/run.log) |
| bad input stops the flow: unknown cell in the netlist | PASS | cell cc_xor3_1 (instances: u_035_xor2_1) is not a MACRO in the LEF build/cells/cc_cells.lef |
| bad input stops the flow: cell missing from the LEF | PASS | cell cc_xnor2_1 (instances: u_041_xnor2_1, u_047_xnor2_1, u_048_xnor2_1 ...) is not a MACRO in the LEF build/flow/block/bad/no_xnor.lef |
| bad input stops the flow: cell missing from a Liberty | PASS | cell cc_majn_1 (instances: u_016_majn_1, u_020_majn_1, u_024_majn_1 ...) is not a cell in the Liberty build/flow/block/bad/no_majn.lib |
| bad input stops the flow: cell missing from the GDS | PASS | cell cc_fa_mirror_1 (instances: u_039_fa_mirror_1, u_050_fa_mirror_1) has no structure in the GDS build/flow/block/bad/no_fa.gds |
| bad input stops the flow: tap cell missing from the LEF | PASS | flow cell cc_tap is not a MACRO in the LEF build/flow/block/bad/no_tap.lef |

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
| pre-check | 0.10 |
| OpenROAD | 121.80 |
|   OpenROAD read | 0.07 |
|   OpenROAD floorplan | 0.00 |
|   OpenROAD taps | 0.01 |
|   OpenROAD pdn | 0.00 |
|   OpenROAD place | 0.10 |
|   OpenROAD groute | 0.15 |
|   OpenROAD droute | 120.81 |
|   OpenROAD fill | 0.00 |
|   OpenROAD write | 0.02 |
| merge | 4.27 |
| simulation | 0.27 |
| PNG | 10.37 |
| DRC | 70.93 |
| LVS | 31.22 |
| bad-input cases | 0.14 |
| total | 197.25 |
