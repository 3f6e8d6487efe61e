# Unmet figures and rows not built

The one list of what the mission asks and the project does not yet meet or has not built. `make test`
prints it after `N passed, N failed`. No release while it holds a row. Figures come from the reports named.

| id | what | measured | where |
|---|---|---|---|
| char-10min | every cell x 3 corners characterised in at most 10 min on 2 cores (issue 16) | 1123 s | docs/reports/char_speed.md |
| char-20x | characterisation 20x cheaper than the method of 1f3b297 (issue 16) | about 6.5x in wall time (3 corners); 6.1x per grid point on cc_fa_mirror_1 | docs/reports/char_speed.md |
| xor-area | XOR2/XNOR2 area within 1.1x of the kit's (issue 3) | 2.0x (29.03 vs 14.52 um2) | docs/reports/cells.md |
| die-lvs | whole-die LVS match (issue 8) | mismatch in the kit's pad cells; core LVS matches | docs/reports/die.md |
| die-reset-rings | rings of the reset adders (cc_fa_mxc_1, cc_fa_maj16_1) in the test die (issue 8) | not built | flow/README.md |
| liberty-reset-energy | the energy drawn through the reset pin R of cc_majn_1, cc_fa_mxc_1 and cc_fa_maj16_1 in their Liberty (found while making hidden power an error where a pin should have it, issue 28) | in no table: R is pulsed once before each walk and that state is not integrated | char/liberty.py has_hidden_power |
| compressor-4-2 | 4:2 compressors from the library's cells (mission, next release) | not built | - |
| carry-select | carry-select slices from the library's cells (mission, next release) | not built | - |
| orfs-dropin | the library usable in OpenROAD-flow-scripts from our docs alone (mission) | not built | - |
