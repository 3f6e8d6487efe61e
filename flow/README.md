# flow/: the block flow (issue 7)

`python3 flow/block.py` (or `make block` with `include flow/Makefile.inc`) runs everything below and prints
one PASS/FAIL line per check; `run(work_dir)` returns `[(check, ok, detail)]`. Outputs go to
`build/flow/block/`, the report (checks, size, wall time per step) to `build/reports/block.md`.

| file | what |
|---|---|
| `block/gen_mult.py` | writes `block/cc_mult4s.v` (committed) and checks it against a*b for every a, b |
| `block/cc_mult4s.v` | the block: signed 4 x 4 Baugh-Wooley multiplier, 66 cells, every library cell used |
| `block/cc_mult4s_ref.v` | behavioural reference, `p = $signed(a) * $signed(b)` |
| `block/tb_cc_mult4s.v` | Icarus testbench: 256 vectors, MAJ-not and majority-adder reset (rst high with a = b = 0) before each |
| `precheck.py` | every netlist cell in the LEF, every Liberty in views/ and the GDS; tap and fill in LEF and GDS |
| `block.tcl` | plain OpenROAD: floorplan on `cc_site`, tap columns, PDN, place, route, fill, write DEF/V/ODB/CDL |
| `sg13g2_def.map` | DEF layer -> GDS layer/datatype (kit numbers) for the merge |
| `merge.py` | KLayout: routed DEF + `build/cells/cc_cells.gds`; a placed cell the GDS lacks stops it |
| `block.py` | the driver: pre-check, OpenROAD, merge, kit DRC, kit LVS, simulation, PNG, bad-input cases |

## Choices
- Inputs: `build/cells/cc_cells.lef` and `.gds` (one generator run), `views/cc_cells_typ_1p20V_25C.lib` for
  OpenROAD (all `views/cc_cells_*.lib` in the pre-check), the kit's `sg13g2_tech.lef`. No kit cell LEF or
  Liberty is read, so no step can pick a kit cell; no repair_design, no CTS (combinational).
- Floorplan: 9 rows, core width = 2 spans of 72 sites + one tap. Tracks every 0.42 (y) and 0.48 (x) from
  the die origin on Metal1..Metal5 (the template's pin landings); the core's lower left is on that grid.
- Taps: `cc_tap` in columns (same x in every row) at both row ends and every 72 sites (34.56 um centre
  to centre, template limit 36 um). OpenROAD's `tapcell` puts taps in a checkerboard, which left 36 um
  from a row end to its first tap (LU.a/LU.b) and put no cell at the row ends (NW.c); fixed columns also
  give the power straps a place to land.
- PDN: Metal1 followpins on the cells' rails, Metal4 straps 0.6 um wide centred on the tap columns
  (VDD, VSS, VDD). A via stack beside a logic cell violates M2.b against the adder's Metal2, which runs
  0.11 um from its rails; inside the 0.96 um tap it touches nothing.
- Merge: DEF pin shapes go to drawing and pin datatypes (Pin.f_Mx wants drawing metal around pins),
  pin names to X/25 (the LVS deck's label layers).
- LVS: the reference is the routed netlist (`write_cdl`) flattened with `cells/<cell>/<cell>.cdl`, run in
  deep mode. `tests/lib/kit.lvs` runs flat, where each top net also takes the flattened cell pin labels
  (`Y,p[0]`) and the strict top-port check fails; in deep mode the tapless cells carry their well and
  substrate as extra pins, so cell-by-cell matching cannot work, and the flat reference lets KLayout's
  align step flatten the layout cells. A damaged reference (one driver moved) must mismatch.
