# Test die: cc_die

Written by `flow/die/die.py` (`make die`, `make die-drc`, `make die-density`, `make die-lvs`) and, for the damaged copies and bad inputs, by `tests/die_damage.py` (run by `make die` and `make die-lvs` after the flow step); every figure below comes from the last run of each step.

## Die

- die 1000.0 x 1000.0 um, core rows 300.00 x 260.82 um (60 kit rows of 3.78 um, a gap of 1 kit row, 4 rows of 7.56 um above)
- pads: sg13g2_Corner 4, sg13g2_Filler1000 20, sg13g2_Filler200 20, sg13g2_Filler400 20, sg13g2_IOPadIOVdd 1, sg13g2_IOPadIOVss 1, sg13g2_IOPadIn 7, sg13g2_IOPadOut4mA 4, sg13g2_IOPadVdd 2, sg13g2_IOPadVss 1
- logic cells: 138 (ours 81, kit 57); taps 28, fill cells (cc_fill_*, sg13g2_fill_*) 206, kit decap cells 5164
- cells by master: bondpad_70x70 16, cc_buf_1 3, cc_fa_cpl_1 13, cc_fa_mirror_1 13, cc_fa_pt10r_1 13, cc_fill_1 10, cc_fill_2 15, cc_fill_4 11, cc_fill_8 79, cc_inv_1 33, cc_tap 28, cc_tiehi 3, cc_tielo 3, sg13g2_Corner 4, sg13g2_Filler1000 20, sg13g2_Filler200 20, sg13g2_Filler400 20, sg13g2_IOPadIOVdd 1, sg13g2_IOPadIOVss 1, sg13g2_IOPadIn 7, sg13g2_IOPadOut4mA 4, sg13g2_IOPadVdd 2, sg13g2_IOPadVss 1, sg13g2_and2_1 1, sg13g2_decap_4 35, sg13g2_decap_8 5129, sg13g2_dfrbp_1 39, sg13g2_fill_1 27, sg13g2_fill_2 64, sg13g2_mux2_1 15, sg13g2_xor2_1 2

## Build (make die)

Run 2026-12-17 10:49:26.

| check | result | detail |
|---|---|---|
| netlist is gen_die.py's | PASS | netlist, pad order and testbench current |
| inputs in LEF, Liberty and GDS | PASS | every netlist cell, pad, tap, fill and bond pad found |
| pads, rows, taps, power grid, placement | PASS | check_placement clean |
| route | PASS | 0 violations after the last iteration |
| merge (routed DEF + our, kit, pad and bond-pad GDS) | PASS | [INFO] merged 31 masters from build/cells/cc_cells.gds /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_io/gds/sg13g2_io.gds /opt/orfs/flow/platforms/ihp-sg13g2/gds/bondpad_70x70.gds into build/flow/die/par/cc_die_merged.gds |
| seal ring (sealring.py) and fill (filler.py) | PASS | build/flow/die/par/cc_die.gds (37196 KiB) |
| PNG written | PASS | build/flow/die/cc_die.png |
| gate-level simulation of the routed netlist | PASS | scan: 8 vectors shifted in, captured and shifted out; counter: a period 40.0 ns over 5 edges; counter: b period 20.0 ns over 10 edges; counter: c period 10.0 ns over 20 edges; ring fa_mirror_1: pad toggles every 256.0 ns (input 2 ns period: / 2^8); ring fa_pt10r_1: pad toggles every 256.0 ns (input 2 ns period: / 2^8); ring fa_cpl_1: pad toggles every 256.0 ns (input 2 ns period: / 2^8) |

| step | seconds |
|---|---|
| pre-check | 0.0 |
| OpenROAD | 58.2 |
|   OpenROAD read | 0.2 |
|   OpenROAD floorplan | 0.0 |
|   OpenROAD pads | 0.0 |
|   OpenROAD taps | 0.0 |
|   OpenROAD pdn | 0.0 |
|   OpenROAD place | 0.7 |
|   OpenROAD groute | 0.1 |
|   OpenROAD droute | 54.9 |
|   OpenROAD fill | 0.1 |
|   OpenROAD write | 0.2 |
| merge | 4.9 |
| seal ring | 9.7 |
| fill (filler.py) | 216.2 |
| PNG | 6.6 |
| simulation | 0.5 |
| total | 296.2 |

## Damaged copies and bad inputs (make die: tests/die_damage.py build)

Run 2026-12-17 10:49:38.

| check | result | detail |
|---|---|---|
| gate-level simulation catches a damaged netlist | PASS | u_arr_fa_cpl_1_0: S and CO swapped: caught: TB FAIL scan: a b c = 001: adder 4 S 0 CO 1, expected 1 0; TB FAIL scan: a b c = 010: adder 4 S 0 CO 1, expected 1 0; TB FAIL scan: a b c = 011: adder 4 S 1 CO 0, expected 0 1; TB FAIL scan: a b c = 100: adder 4 S 0 CO 1, expected 1 0; TB FAIL scan: a b c  |
| bad input stops the flow: our cell missing from the LEF | PASS | cell cc_fa_pt10r_1 (instances: u_arr_fa_pt10r_1_0, u_arr_fa_pt10r_1_1, u_fa0 ...) is not a MACRO in the LEF build/flow/die/bad/no_fa.lef |
| bad input stops the flow: our cell missing from a Liberty | PASS | cell cc_fa_mirror_1 (instances: u_arr_fa_mirror_1_0, u_arr_fa_mirror_1_1, u_fa0 ...) is not a cell in the Liberty build/flow/die/bad/no_fa.lib |
| bad input stops the flow: our cell missing from the GDS | PASS | cell cc_inv_1 (instances: u_inv0, u_inv1, u_inv2 ...) has no structure in the GDS build/flow/die/bad/no_inv.gds |
| bad input stops the flow: tap missing from the GDS | PASS | cell cc_tap (inserted by the flow) has no structure in the GDS build/flow/die/bad/no_tap.gds |
| bad input stops the flow: kit flip-flop missing from the LEF | PASS | cell sg13g2_dfrbp_1 (instances: u_ro_fa_mirror_1_div0, u_ro_fa_mirror_1_div1, u_ro_fa_mirror_1_div2 ...) is not a MACRO in the LEF build/flow/die/bad/no_dff.lef |
| bad input stops the flow: kit mux missing from the Liberty | PASS | cell sg13g2_mux2_1 (instances: u_mux_c, u_mux_b, u_mux_a ...) is not a cell in the Liberty build/flow/die/bad/no_mux.lib |
| bad input stops the flow: input pad missing from the GDS | PASS | cell sg13g2_IOPadIn (instances: sg13g2_IOPad_clk, sg13g2_IOPad_rst_n, sg13g2_IOPad_se ...) has no structure in the GDS build/flow/die/bad/no_padin.gds |

| step | seconds |
|---|---|
| simulation | 0.4 |
| bad-input cases | 11.4 |

## DRC (make die-drc)

Run 2026-12-17 11:33:24.

| check | result | detail |
|---|---|---|
| DRC main set (run_drc.py --no_density): 0 errors outside recommended rules | PASS | 0 errors |
| DRC main set: recommended-rule hits (reported, not waived) | PASS | Pad.fR_M2 113, Pad.fR_M3 16, Pad.fR_M4 16, Pad.fR_M5 16, Pad.fR_TM1 16, Pad.fR_TM2 25 |
| DRC maximal set (run_drc.py --no_density): 0 errors outside recommended rules | PASS | 0 errors |
| DRC maximal set: recommended-rule hits (reported, not waived) | PASS | Pad.d1R 12, Pad.kR 576 |

Errors by rule and set:

| set / layer | rule | count or value |
|---|---|---|
| maximal | Pad.d1R | 12 |
| main | Pad.fR_M2 | 113 |
| main | Pad.fR_M3 | 16 |
| main | Pad.fR_M4 | 16 |
| main | Pad.fR_M5 | 16 |
| main | Pad.fR_TM1 | 16 |
| main | Pad.fR_TM2 | 25 |
| maximal | Pad.kR | 576 |

| step | seconds |
|---|---|
| DRC | 661.0 |

## Density (make die-density)

Run 2026-12-17 11:33:45.

| check | result | detail |
|---|---|---|
| density rules (run_drc.py --density_only) 0 errors | PASS | 0 errors; Activ 48.56 %, GatPoly 15.41 %, Metal1 51.12 %, Metal2 45.22 %, Metal3 55.95 %, Metal4 56.19 %, Metal5 57.24 %, TopMetal1 55.68 %, TopMetal2 50.45 %, LBE 0.00 % |

Density by layer:

| set / layer | rule | count or value |
|---|---|---|
| Activ | density | 48.56 % (Min = 35.00%,  Max = 55.00%) |
| GatPoly | density | 15.41 % (Min = 15.00%) |
| Metal1 | density | 51.12 % (Min = 35.00%,  Max = 60.00%) |
| Metal2 | density | 45.22 % (Min = 35.00%,  Max = 60.00%) |
| Metal3 | density | 55.95 % (Min = 35.00%,  Max = 60.00%) |
| Metal4 | density | 56.19 % (Min = 35.00%,  Max = 60.00%) |
| Metal5 | density | 57.24 % (Min = 35.00%,  Max = 60.00%) |
| TopMetal1 | density | 55.68 % (Min = 25.00%,  Max = 70.00%) |
| TopMetal2 | density | 50.45 % (Min = 25.00%,  Max = 70.00%) |
| LBE | density | 0.00 % (Max = 20.00%) |

| step | seconds |
|---|---|
| density | 20.4 |

## LVS (make die-lvs)

Run 2026-12-17 11:13:35.

| check | result | detail |
|---|---|---|
| LVS of the whole die (kit run_lvs.py, deep) | FAIL | mismatch; circuits not matched: cc_die CC_DIE Skipped; sg13g2_Clamp_N2N2D SG13G2_CLAMP_N2N2D NoMatch; sg13g2_Clamp_N43N43D4R SG13G2_CLAMP_N43N43D4R NoMatch; sg13g2_Corner - Mismatch; sg13g2_DCNDiode SG13G2_DCNDIODE NoMatch; sg13g2_DCPDiode SG13G2_DCPDIODE NoMatch; sg13g2_Filler1000 - Mismatch; sg13g2_Filler200 - Mismatch; sg13g2_Filler400 - Mismatch; sg13g2_GateLevelUpInv SG13G2_GATELEVELUPINV Skipped; sg13g2_IOPadIOVdd SG13G2_IOPADIOVDD Skipped; sg13g2_IOPadIOVss SG13G2_IOPADIOVSS Skipped; sg13g2_IOPadIn SG13G2_IOPADIN Skipped; sg13g2_IOPadOut4mA SG13G2_IOPADOUT4MA Skipped; sg13g2_IOPadVdd SG13G2_IOPADVDD Skipped; sg13g2_IOPadVss SG13G2_IOPADVSS Skipped; sg13g2_LevelDown SG13G2_LEVELDOWN Skipped; sg13g2_LevelUpInv SG13G2_LEVELUPINV NoMatch; sg13g2_RCClampInverter SG13G2_RCCLAMPINVERTER NoMatch; sg13g2_SecondaryProtection SG13G2_SECONDARYPROTECTION NoMatch |
| kit pad cell sg13g2_IOPadIn alone against the kit's sg13g2_io.cdl | FAIL | mismatch; circuits not matched: sg13g2_DCNDiode SG13G2_DCNDIODE NoMatch; sg13g2_DCPDiode SG13G2_DCPDIODE NoMatch; sg13g2_IOPadIn SG13G2_IOPADIN Skipped; sg13g2_LevelDown SG13G2_LEVELDOWN Skipped; sg13g2_SecondaryProtection SG13G2_SECONDARYPROTECTION NoMatch; kit defects found: rppd: sg13g2_SecondaryProtection: 1 rppd body (1.00 x 2.00 um at 0.94,1.37) without PolyRes 128/0: not extracted, its two ends shorted / global: the CDL declares its substrate net only as the comment `*.GLOBAL sub!`: each subcircuit's sub! is a local net to the deck's reader / ptap1: sg13g2_DCNDiode: CDL XR0 is a subcircuit call (dropped by the reader), A=141.253p Perim=47.54u (a square of that area); the layout's tie: A=141.3p P=221.8u / split: sg13g2_DCNDiode: label(s) cathode on nets not connected inside the cell (pins $2, anode, cathode, cathode; CDL pins anode cathode guard) / split: sg13g2_DCNDiode: CDL pin(s) guard have no label in the layout cell / ptap1: sg13g2_DCPDiode: CDL XR0 is a subcircuit call (dropped by the reader), A=33.524p Perim=23.16u (a square of that area); the layout's tie: none / split: sg13g2_DCPDiode: label(s) anode on nets not connected inside the cell (pins cathode, anode, anode; CDL pins anode cathode guard) / split: sg13g2_DCPDiode: CDL pin(s) guard have no label in the layout cell / ptap1: sg13g2_IOPadIn: CDL XR1 is a subcircuit call (dropped by the reader), A=21.252p Perim=18.44u (a square of that area); the layout's tie: A=24p P=160.6u; A=5416p P=746.3u / ptap1: sg13g2_IOPadIn: CDL XR2 is a subcircuit call (dropped by the reader), A=5.35n Perim=292.58u (a square of that area); the layout's tie: A=24p P=160.6u; A=5416p P=746.3u / split: sg13g2_IOPadIn: label(s) iovss on nets not connected inside the cell (pins pad, iovss, iovss, iovdd, vdd, vss, p2c; CDL pins iovdd iovss p2c pad vdd vss) / ptap1: sg13g2_LevelDown: CDL XR0 is a subcircuit call (dropped by the reader), A=2.016p Perim=5.68u (a square of that area); the layout's tie: none / ptap1: sg13g2_SecondaryProtection: CDL XR1 is a subcircuit call (dropped by the reader), A=9.03p Perim=12.02u (a square of that area); the layout's tie: none |
| LVS of the core (die without the pad library; kit run_lvs.py, deep) | PASS | match (13 ports: pad core pins and VDD/VSS) |

| step | seconds |
|---|---|
| LVS whole die | 899.1 |
| LVS pad cell | 24.4 |
| LVS core | 386.9 |
| total | 1310.4 |

## Damaged core reference (make die-lvs: tests/die_damage.py lvs)

Run 2026-12-17 11:20:25.

| check | result | detail |
|---|---|---|
| core LVS catches a damaged reference | PASS | u_mux_c with A0 (c_n) and A1 (si_c) swapped: caught: mismatch; not matched: cc_die_core CC_DIE_CORE NoMatch |

| step | seconds |
|---|---|
| LVS core against the damaged reference | 409.8 |

## Quick checks (tests group die)

Run 2026-12-17 11:33:30.

| check | result | detail |
|---|---|---|
| netlist is gen_die.py's | PASS | current |
| inputs in LEF, Liberty and GDS | PASS | every cell found |
| gate-level simulation of the generated netlist | PASS | scan: 8 vectors shifted in, captured and shifted out; counter: a period 40.0 ns over 5 edges; counter: b period 20.0 ns over 10 edges; counter: c period 10.0 ns over 20 edges; ring fa_mirror_1: pad toggles every 256.0 ns (input 2 ns period: / 2^8); ring fa_pt10r_1: pad toggles every 256.0 ns (input 2 ns period: / 2^8); ring fa_cpl_1: pad toggles every 256.0 ns (input 2 ns period: / 2^8) |

| step | seconds |
|---|---|
| pre-check | 1.5 |
| simulation | 0.3 |

## Damaged netlists and bad inputs (tests group die: tests/die_damage.py)

Run 2026-12-17 11:33:41.

| check | result | detail |
|---|---|---|
| gate-level simulation catches a damaged netlist | PASS | u_arr_fa_cpl_1_0: S and CO swapped: caught: TB FAIL scan: a b c = 001: adder 4 S 0 CO 1, expected 1 0; TB FAIL scan: a b c = 010: adder 4 S 0 CO 1, expected 1 0; TB FAIL scan: a b c = 011: adder 4 S 1 CO 0, expected 0 1; TB FAIL scan: a b c = 100: adder 4 S 0 CO 1, expected 1 0; TB FAIL scan: a b c  |
| gate-level simulation catches a broken scan chain | PASS | cap[3]'s scan input from cap[1]: caught: TB FAIL scan: counter after 000 is 010, expected 001; TB FAIL scan: a b c = 001: adder 0 S 0 CO 1, expected 1 0; TB FAIL scan: a b c = 001: adder 1 S 0 CO 0, expected 1 0; TB FAIL scan: counter after 001 is 100, expected 010; TB FAIL scan: a b c = 010: adder  |
| bad input stops the flow: our cell missing from the LEF | PASS | cell cc_fa_pt10r_1 (instances: u_arr_fa_pt10r_1_0, u_arr_fa_pt10r_1_1, u_fa0 ...) is not a MACRO in the LEF build/flow/die/bad/no_fa.lef |
| bad input stops the flow: our cell missing from a Liberty | PASS | cell cc_fa_mirror_1 (instances: u_arr_fa_mirror_1_0, u_arr_fa_mirror_1_1, u_fa0 ...) is not a cell in the Liberty build/flow/die/bad/no_fa.lib |
| bad input stops the flow: our cell missing from the GDS | PASS | cell cc_inv_1 (instances: u_inv0, u_inv1, u_inv2 ...) has no structure in the GDS build/flow/die/bad/no_inv.gds |
| bad input stops the flow: tap missing from the GDS | PASS | cell cc_tap (inserted by the flow) has no structure in the GDS build/flow/die/bad/no_tap.gds |
| bad input stops the flow: kit flip-flop missing from the LEF | PASS | cell sg13g2_dfrbp_1 (instances: u_ro_fa_mirror_1_div0, u_ro_fa_mirror_1_div1, u_ro_fa_mirror_1_div2 ...) is not a MACRO in the LEF build/flow/die/bad/no_dff.lef |
| bad input stops the flow: kit mux missing from the Liberty | PASS | cell sg13g2_mux2_1 (instances: u_mux_c, u_mux_b, u_mux_a ...) is not a cell in the Liberty build/flow/die/bad/no_mux.lib |
| bad input stops the flow: input pad missing from the GDS | PASS | cell sg13g2_IOPadIn (instances: sg13g2_IOPad_clk, sg13g2_IOPad_rst_n, sg13g2_IOPad_se ...) has no structure in the GDS build/flow/die/bad/no_padin.gds |

| step | seconds |
|---|---|
| simulation | 0.6 |
| bad-input cases | 9.9 |

