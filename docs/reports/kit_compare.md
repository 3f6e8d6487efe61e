# XOR2 / XNOR2 against the kit (tt, 1.2 V, 25 C)

Written by `char/compare_kit.py` from this run: both cells extracted with Magic, the same bench (inputs through kit sg13g2_buf_1, output into sg13g2_buf_1, all 12 transitions). Delay: source edge to the cell output at 50%, worst over the transitions (includes the driving buffer).

| cell | transitions right | worst delay (ps) | area (um2) | delay ratio | area ratio |
|---|---|---|---|---|---|
| cc_xor2_1 | 12/12 | 208 | 29.0304 | 1.08 | 2.00 |
| sg13g2_xor2_1 | 12/12 | 192 | 14.5152 | 1.00 | 1.00 |
| cc_xnor2_1 | 12/12 | 189 | 29.0304 | 1.07 | 2.00 |
| sg13g2_xnor2_1 | 12/12 | 177 | 14.5152 | 1.00 | 1.00 |
