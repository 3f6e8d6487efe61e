# MAJ-not cells: evaluate-mode static power against their Liberty leakage (tt)

Written by `tests/target_majn_leak.py` from this run. Cells: every one with the MAJ-not capacitor block (cc_majn_1, cc_fa_mxc_1, cc_fa_maj16_1). Bench: each cell extracted by Magic between taps (char/pex.py), ideal sources on its three inputs and R, its own supply; one ngspice session per cell at tt (mos_tt, 1.2 V, 25 C). Each state: R high with the inputs falling to 0, R low, the inputs set to the state, 200 steps of 10 ps to settle, then the supply current averaged over 200 steps; the cell's outputs at the window's end agree with its Verilog model in every state. X is the summing node (the reset NMOS's drain); Y the output of the sense inverter on X (cc_majn_1's pin Y, the adders' inner node COb). Liberty: views/cc_cells_typ_1p20V_25C.lib (leakage_power_unit converted to pW), the leakage_power group whose `when` covers the state with R low. Bound: 10% of the measurement, at least 10 pW.

## cc_majn_1 (inputs A, B, C)

| state | inputs high | X (V) | Y (V) | measured (nW) | Liberty (nW) | off | verdict |
|---|---|---|---|---|---|---|---|
| !A&!B&!C&!R | 0 | -0.024 | 1.200 | 0.05677 | none | - | NOT MET |
| A&!B&!C&!R | 1 | 0.472 | 1.143 | 9821 | none | - | NOT MET |
| !A&B&!C&!R | 1 | 0.475 | 1.140 | 10130 | none | - | NOT MET |
| A&B&!C&!R | 2 | 0.668 | 0.034 | 7965 | none | - | NOT MET |
| !A&!B&C&!R | 1 | 0.476 | 1.139 | 10230 | none | - | NOT MET |
| A&!B&C&!R | 2 | 0.668 | 0.034 | 7896 | none | - | NOT MET |
| !A&B&C&!R | 2 | 0.671 | 0.033 | 7690 | none | - | NOT MET |
| A&B&C&!R | 3 | 0.828 | 0.001 | 546.7 | none | - | NOT MET |

Liberty groups of the cell: 8 leakage_power; values covering a state with R high: 0.1036 nW; cell_leakage_power 0.1036 nW (what a tool takes for a state no group covers).

Files: extracted netlist build/checks/targets/majn-evaluate-leakage/cc_majn_1/pex/cc_majn_1.spice; ngspice log build/checks/targets/majn-evaluate-leakage/cc_majn_1/ngspice/ngspice.log.

cc_majn_1: NOT MET: 8 of 8 evaluate states off; worst !A&!B&C&!R: no leakage_power covers it (measured 10230 nW); !A&!B&!C&!R: no leakage_power covers it (measured 0.05677 nW); A&!B&!C&!R: no leakage_power covers it (measured 9821 nW); !A&B&!C&!R: no leakage_power covers it (measured 10130 nW); A&B&!C&!R: no leakage_power covers it (measured 7965 nW); A&!B&C&!R: no leakage_power covers it (measured 7896 nW); !A&B&C&!R: no leakage_power covers it (measured 7690 nW); A&B&C&!R: no leakage_power covers it (measured 546.7 nW).

## cc_fa_mxc_1 (inputs A, B, CI)

| state | inputs high | X (V) | Y (V) | measured (nW) | Liberty (nW) | off | verdict |
|---|---|---|---|---|---|---|---|
| !A&!B&!CI&!R | 0 | -0.028 | 1.200 | 0.7001 | none | - | NOT MET |
| A&!B&!CI&!R | 1 | 0.469 | 1.146 | 9518 | none | - | NOT MET |
| !A&B&!CI&!R | 1 | 0.466 | 1.149 | 9232 | none | - | NOT MET |
| A&B&!CI&!R | 2 | 0.657 | 0.041 | 8906 | none | - | NOT MET |
| !A&!B&CI&!R | 1 | 0.465 | 1.149 | 9207 | none | - | NOT MET |
| A&!B&CI&!R | 2 | 0.658 | 0.040 | 8804 | none | - | NOT MET |
| !A&B&CI&!R | 2 | 0.656 | 0.041 | 8988 | none | - | NOT MET |
| A&B&CI&!R | 3 | 0.816 | 0.002 | 722.1 | none | - | NOT MET |

Liberty groups of the cell: 8 leakage_power; values covering a state with R high: 0.7524 nW, 0.8258 nW, 0.8584 nW, 0.9644 nW, 0.9970 nW, 1.038 nW; cell_leakage_power 0.9114 nW (what a tool takes for a state no group covers).

Files: extracted netlist build/checks/targets/majn-evaluate-leakage/cc_fa_mxc_1/pex/cc_fa_mxc_1.spice; ngspice log build/checks/targets/majn-evaluate-leakage/cc_fa_mxc_1/ngspice/ngspice.log.

cc_fa_mxc_1: NOT MET: 8 of 8 evaluate states off; worst A&!B&!CI&!R: no leakage_power covers it (measured 9518 nW); !A&!B&!CI&!R: no leakage_power covers it (measured 0.7001 nW); !A&B&!CI&!R: no leakage_power covers it (measured 9232 nW); A&B&!CI&!R: no leakage_power covers it (measured 8906 nW); !A&!B&CI&!R: no leakage_power covers it (measured 9207 nW); A&!B&CI&!R: no leakage_power covers it (measured 8804 nW); !A&B&CI&!R: no leakage_power covers it (measured 8988 nW); A&B&CI&!R: no leakage_power covers it (measured 722.1 nW).

## cc_fa_maj16_1 (inputs A, B, CI)

| state | inputs high | X (V) | Y (V) | measured (nW) | Liberty (nW) | off | verdict |
|---|---|---|---|---|---|---|---|
| !A&!B&!CI&!R | 0 | -0.024 | 1.200 | 0.6285 | none | - | NOT MET |
| A&!B&!CI&!R | 1 | 0.478 | 1.137 | 10460 | none | - | NOT MET |
| !A&B&!CI&!R | 1 | 0.488 | 1.125 | 11460 | none | - | NOT MET |
| A&B&!CI&!R | 2 | 0.687 | 0.025 | 6371 | none | - | NOT MET |
| !A&!B&CI&!R | 1 | 0.467 | 1.148 | 9338 | none | - | NOT MET |
| A&!B&CI&!R | 2 | 0.670 | 0.033 | 7737 | none | - | NOT MET |
| !A&B&CI&!R | 2 | 0.676 | 0.030 | 7287 | none | - | NOT MET |
| A&B&CI&!R | 3 | 0.850 | 0.001 | 334.0 | none | - | NOT MET |

Liberty groups of the cell: 8 leakage_power; values covering a state with R high: 0.5436 nW, 0.5459 nW, 0.5598 nW, 0.5767 nW, 0.5922 nW, 0.6102 nW, 0.6207 nW, 0.6748 nW; cell_leakage_power 0.5905 nW (what a tool takes for a state no group covers).

Files: extracted netlist build/checks/targets/majn-evaluate-leakage/cc_fa_maj16_1/pex/cc_fa_maj16_1.spice; ngspice log build/checks/targets/majn-evaluate-leakage/cc_fa_maj16_1/ngspice/ngspice.log.

cc_fa_maj16_1: NOT MET: 8 of 8 evaluate states off; worst !A&B&!CI&!R: no leakage_power covers it (measured 11460 nW); !A&!B&!CI&!R: no leakage_power covers it (measured 0.6285 nW); A&!B&!CI&!R: no leakage_power covers it (measured 10460 nW); A&B&!CI&!R: no leakage_power covers it (measured 6371 nW); !A&!B&CI&!R: no leakage_power covers it (measured 9338 nW); A&!B&CI&!R: no leakage_power covers it (measured 7737 nW); !A&B&CI&!R: no leakage_power covers it (measured 7287 nW); A&B&CI&!R: no leakage_power covers it (measured 334.0 nW).

Run time 11.6 s.

Verdict: NOT MET: cells off: cc_majn_1, cc_fa_mxc_1, cc_fa_maj16_1; cc_majn_1: 8 of 8 evaluate states off; worst !A&!B&C&!R: no leakage_power covers it (measured 10230 nW); !A&!B&!C&!R: no leakage_power covers it (measured 0.05677 nW); A&!B&!C&!R: no leakage_power covers it (measured 9821 nW); !A&B&!C&!R: no leakage_power covers it (measured 10130 nW); A&B&!C&!R: no leakage_power covers it (measured 7965 nW); A&!B&C&!R: no leakage_power covers it (measured 7896 nW); !A&B&C&!R: no leakage_power covers it (measured 7690 nW); A&B&C&!R: no leakage_power covers it (measured 546.7 nW); cc_fa_mxc_1: 8 of 8 evaluate states off; worst A&!B&!CI&!R: no leakage_power covers it (measured 9518 nW); !A&!B&!CI&!R: no leakage_power covers it (measured 0.7001 nW); !A&B&!CI&!R: no leakage_power covers it (measured 9232 nW); A&B&!CI&!R: no leakage_power covers it (measured 8906 nW); !A&!B&CI&!R: no leakage_power covers it (measured 9207 nW); A&!B&CI&!R: no leakage_power covers it (measured 8804 nW); !A&B&CI&!R: no leakage_power covers it (measured 8988 nW); A&B&CI&!R: no leakage_power covers it (measured 722.1 nW); cc_fa_maj16_1: 8 of 8 evaluate states off; worst !A&B&!CI&!R: no leakage_power covers it (measured 11460 nW); !A&!B&!CI&!R: no leakage_power covers it (measured 0.6285 nW); A&!B&!CI&!R: no leakage_power covers it (measured 10460 nW); A&B&!CI&!R: no leakage_power covers it (measured 6371 nW); !A&!B&CI&!R: no leakage_power covers it (measured 9338 nW); A&!B&CI&!R: no leakage_power covers it (measured 7737 nW); !A&B&CI&!R: no leakage_power covers it (measured 7287 nW); A&B&CI&!R: no leakage_power covers it (measured 334.0 nW).
