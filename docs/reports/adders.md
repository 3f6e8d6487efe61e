# Full adder cells

Written by `tests/run_tests.py` (make test): transistors counted in each CDL written from the circuit, sizes from our generated LEF, DRC/LVS from this run. Reference: a behavioural full adder (tests/cases/full_adder.v) mapped by Yosys/ABC onto the kit's typ Liberty.

| cell | transistors | sites | width um | area um2 | vs kit-cell adder | DRC | LVS |
|---|---|---|---|---|---|---|---|
| cc_fa_mirror_1 | 28 | 18 | 8.64 | 65.32 | 1.29x | 0 | match |
| cc_fa_pt10r_1 | 28 | 22 | 10.56 | 79.83 | 1.57x | 0 | match |
| cc_fa_cpl_1 | 28 | 24 | 11.52 | 87.09 | 1.71x | 0 | match |
| cc_fa_mxc_1 | 29 + 3 MOS capacitors | 57 | 27.36 | 206.84 | 4.07x | 0 | match |
| cc_fa_maj16_1 | 31 + 3 MOS capacitors | 57 | 27.36 | 206.84 | 4.07x | 0 | match |
| cc_fa_pt10_1 (draft) | 10 | 9 | 4.32 | 32.66 | 0.64x | 0 | match |

Kit-cell full adder (Yosys/ABC, typ 1.20 V Liberty): 50.80 um2 (1x sg13g2_a21o_1, 1x sg13g2_and2_1, 2x sg13g2_xor2_1).
(draft): drawn and checked (DRC, LVS, XOR, abutment), not in the library views; its measured swing and wrong transitions: docs/reports/drafts.md.
