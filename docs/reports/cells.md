# Cell report

Written by `tests/run_tests.py` (make test) from this run's DRC, LVS and XOR results; areas from our generated LEF and the kit's sg13g2_stdcell.lef.

| cell | sites | width um | area um2 | DRC errors (between taps) | LVS vs CDL from the circuit | min XOR vs kit um2 (device core) | nearest kit cell | kit area um2 | area ratio |
|---|---|---|---|---|---|---|---|---|---|
| cc_inv_1 | 3 | 1.44 | 10.8864 | 0 | match | 2.684 (sg13g2_fill_1) | sg13g2_inv_1 | 5.4432 | 2.00 |
| cc_inv_2 | 4 | 1.92 | 14.5152 | 0 | match | 4.519 (sg13g2_fill_1) | sg13g2_inv_2 | 7.2576 | 2.00 |
| cc_inv_4 | 6 | 2.88 | 21.7728 | 0 | match | 8.189 (sg13g2_fill_1) | sg13g2_inv_4 | 10.8864 | 2.00 |
| cc_buf_1 | 5 | 2.40 | 18.1440 | 0 | match | 4.543 (sg13g2_fill_1) | sg13g2_buf_1 | 7.2576 | 2.50 |
| cc_buf_2 | 6 | 2.88 | 21.7728 | 0 | match | 6.513 (sg13g2_fill_1) | sg13g2_buf_2 | 9.0720 | 2.40 |
| cc_buf_4 | 8 | 3.84 | 29.0304 | 0 | match | 10.879 (sg13g2_fill_1) | sg13g2_buf_4 | 14.5152 | 2.00 |
| cc_xor2_1 | 8 | 3.84 | 29.0304 | 0 | match | 11.717 (sg13g2_fill_1) | sg13g2_xor2_1 | 14.5152 | 2.00 |
| cc_xnor2_1 | 8 | 3.84 | 29.0304 | 0 | match | 11.717 (sg13g2_fill_1) | sg13g2_xnor2_1 | 14.5152 | 2.00 |
| cc_maj3_1 | 8 | 3.84 | 29.0304 | 0 | match | 11.818 (sg13g2_fill_1) | none in the kit | - | - |
| cc_majn_1 | 37 | 17.76 | 134.2656 | 0 | match | 29.975 (sg13g2_fill_1) | none in the kit | - | - |
| cc_fa_mirror_1 | 18 | 8.64 | 65.3184 | 0 | match | 26.156 (sg13g2_fill_1) | none in the kit | - | - |
| cc_fa_pt10r_1 | 22 | 10.56 | 79.8336 | 0 | match | 28.181 (sg13g2_fill_1) | none in the kit | - | - |
| cc_fa_cpl_1 | 24 | 11.52 | 87.0912 | 0 | match | 23.225 (sg13g2_fill_1) | none in the kit | - | - |
| cc_fa_mxc_1 | 57 | 27.36 | 206.8416 | 0 | match | 59.248 (sg13g2_fill_1) | none in the kit | - | - |
| cc_fa_maj16_1 | 57 | 27.36 | 206.8416 | 0 | match | 60.540 (sg13g2_fill_1) | none in the kit | - | - |
| cc_tiehi | 3 | 1.44 | 10.8864 | 0 | match | 2.059 (sg13g2_fill_1) | sg13g2_tiehi | 7.2576 | 1.50 |
| cc_tielo | 3 | 1.44 | 10.8864 | 0 | match | 2.155 (sg13g2_fill_1) | sg13g2_tielo | 7.2576 | 1.50 |
| cc_tap | 2 | 0.96 | 7.2576 | 0 | match | 0.672 (sg13g2_fill_1) | none in the kit | - | - |
| cc_fill_1 | 1 | 0.48 | 3.6288 | 0 | match | 0.672 (sg13g2_fill_1) | sg13g2_fill_1 | 1.8144 | 2.00 |
| cc_fill_2 | 2 | 0.96 | 7.2576 | 0 | match | 0.672 (sg13g2_fill_1) | sg13g2_fill_2 | 3.6288 | 2.00 |
| cc_fill_4 | 4 | 1.92 | 14.5152 | 0 | match | 0.672 (sg13g2_fill_1) | sg13g2_fill_4 | 7.2576 | 2.00 |
| cc_fill_8 | 8 | 3.84 | 29.0304 | 0 | match | 0.672 (sg13g2_fill_1) | sg13g2_fill_8 | 14.5152 | 2.00 |
| cc_fa_pt10_1 (draft) | 9 | 4.32 | 32.6592 | 0 | match | 10.677 (sg13g2_fill_1) | none in the kit | - | - |

Abutment array (every cell beside every other, drafts included, alternate rows mirrored, some rows flipped left-right): 0 DRC errors.
(draft): drawn and checked, but not in the library views (docs/reports/drafts.md says why).
Check run wall time: 970 s.
