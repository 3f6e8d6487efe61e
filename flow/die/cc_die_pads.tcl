# Pad order of the test die (written by flow/die/gen_die.py; do not edit): ICeWall rows,
# south and north left to right, east and west bottom to top.
set pads(IO_SOUTH) {sg13g2_IOPad_clk sg13g2_IOPad_vdd0 sg13g2_IOPad_rst_n sg13g2_IOPad_se}
set pads(IO_EAST) {sg13g2_IOPad_si sg13g2_IOPad_vss0 sg13g2_IOPad_en_fa_mirror_1 sg13g2_IOPad_en_fa_pt10r_1}
set pads(IO_NORTH) {sg13g2_IOPad_en_fa_cpl_1 sg13g2_IOPad_iovdd0 sg13g2_IOPad_so sg13g2_IOPad_ro_fa_mirror_1}
set pads(IO_WEST) {sg13g2_IOPad_ro_fa_pt10r_1 sg13g2_IOPad_iovss0 sg13g2_IOPad_ro_fa_cpl_1 sg13g2_IOPad_vdd1}
