# cc_majn_1 (capacitive MAJ-not) schematic study

Files: `cc_majn_1_sch.spice` (schematic subckt `cc_majn_1 A B C R Y VDD VSS`),
`tb_majn.sp.tmpl` (bench template: inputs/R through kit sg13g2_buf_1, Y loaded by sg13g2_buf_1),
`study.py` (stdlib-only driver: `build_deck`, `run`, `parse_wrdata`, `check_walk`, `study_*`).
Any file holding subckt `cc_majn_1` (e.g. an extracted netlist) can be passed with `--cell`;
if X gets another name there, change `xnode` in `build_deck` (default `xdut.x`).
Outputs go to `build/majnot/<study>/`.

    python3 char/majnot/study.py sweep  --sizes 0.5,0.6,0.7,0.8,0.9,1.0,1.2 --inv 1.2/0.45,1.5/0.3,0.8/0.45
    python3 char/majnot/study.py levels [--cell FILE] [--cond tt_25C ...]
    python3 char/majnot/study.py hold   [--cell FILE]
    python3 char/majnot/study.py mc     [--cell FILE] --n 200
    python3 char/majnot/study.py timing [--cell FILE] --cond ss_125C --cond ss_0C --cond tt_25C
    python3 char/majnot/study.py vsw    --inv 0.5/0.6
    python3 char/majnot/invsweep.py [--jobs 4] [--only NAME] [--out FILE]   # sense-inverter variants on the extracted cell (issue 3)

Chosen sense inverter (from `invsweep.py` on the extracted cell, docs/reports/majn_study/invsweep_refine2.txt):
NMOS W 0.6 um L 0.30 um, PMOS W 0.8 um L 0.13 um, in cc_majn_1, cc_fa_maj16_1 and cc_fa_mxc_1 (was
0.6 x 0.13 / 0.5 x 0.13 um). `make majn` with it (docs/reports/majn.md): sizing rule met at all 10
conditions, 57/57 each, smallest margins 65 mV (margin 1, ff -40 C) and 64 mV (margin 2, ss 0 C).
`cc_majn_1_sch.spice` stays the study's starting schematic (1.0 x 1.0 um capacitors, assumed wiring
capacitance); the drawn sizes are in cells/cc_majn_1/cc_majn_1.cdl.
