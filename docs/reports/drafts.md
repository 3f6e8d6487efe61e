# Adders drawn but not in the library

Written by `char/drafts.py` (`make drafts`) from this run: kit DRC (`--no_density`) and LVS between taps, then Magic extraction and the test bed of `make test` (kit buffers in and out, every input-to-input transition, outputs compared with the cell's Verilog model).

| cell | corner | DRC | LVS | transitions right | output levels at the cell (lowest high / highest low, V) | full swing | worst delay (ps) |
|---|---|---|---|---|---|---|---|
| cc_fa_pt10_1 | tt | 0 | match | 45/56 | CO 0.413 / 0.637, S 0.347 / 0.641 | no | no figure (3 edges never crossed 50%) |
| cc_fa_pt10_1 | ss | 0 | match | 45/56 | CO 0.363 / 0.571, S 0.259 / 0.635 | no | no figure (3 edges never crossed 50%) |

Why each is drawn: `cc_fa_pt10_1`: the bare 10T adder of Design of Low Power Single-Bit Full-Adder Cell Based on Pass-Transistor Logic, section 2: no output is restored; the library holds its restoring variant cc_fa_pt10r_1.

## Wrong transitions

State bits are CI B A (A the lowest); levels in V at the cell's output and after the load buffer.

| cell | corner | step | state | output | want | at cell | after load |
|---|---|---|---|---|---|---|---|
| cc_fa_pt10_1 | tt | 15 | 110 | CO | 1 | 0.413 | -0.000 |
| cc_fa_pt10_1 | tt | 18 | 100 | CO | 0 | 0.637 | 1.200 |
| cc_fa_pt10_1 | tt | 23 | 110 | CO | 1 | 0.501 | -0.000 |
| cc_fa_pt10_1 | tt | 28 | 100 | CO | 0 | 0.627 | 1.200 |
| cc_fa_pt10_1 | tt | 22 | 010 | S | 1 | 0.347 | -0.000 |
| cc_fa_pt10_1 | tt | 32 | 010 | S | 1 | 0.581 | -0.000 |
| cc_fa_pt10_1 | tt | 44 | 000 | S | 0 | 0.641 | 1.200 |
| cc_fa_pt10_1 | tt | 46 | 010 | S | 1 | 0.589 | 0.000 |
| cc_fa_pt10_1 | tt | 51 | 010 | S | 1 | 0.443 | -0.000 |
| cc_fa_pt10_1 | tt | 54 | 000 | S | 0 | 0.627 | 1.200 |
| cc_fa_pt10_1 | tt | 56 | 000 | S | 0 | 0.634 | 1.200 |
| cc_fa_pt10_1 | ss | 15 | 110 | CO | 1 | 0.363 | -0.000 |
| cc_fa_pt10_1 | ss | 18 | 100 | CO | 0 | 0.571 | 1.080 |
| cc_fa_pt10_1 | ss | 23 | 110 | CO | 1 | 0.404 | -0.000 |
| cc_fa_pt10_1 | ss | 28 | 100 | CO | 0 | 0.556 | 1.070 |
| cc_fa_pt10_1 | ss | 22 | 010 | S | 1 | 0.259 | 0.000 |
| cc_fa_pt10_1 | ss | 32 | 010 | S | 1 | 0.505 | -0.000 |
| cc_fa_pt10_1 | ss | 44 | 000 | S | 0 | 0.635 | 1.080 |
| cc_fa_pt10_1 | ss | 46 | 010 | S | 1 | 0.539 | 0.001 |
| cc_fa_pt10_1 | ss | 51 | 010 | S | 1 | 0.408 | -0.000 |
| cc_fa_pt10_1 | ss | 54 | 000 | S | 0 | 0.559 | 1.079 |
| cc_fa_pt10_1 | ss | 56 | 000 | S | 0 | 0.567 | 1.080 |
