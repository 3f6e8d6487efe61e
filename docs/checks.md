# What `make test` checks

`make test` (`tests/run_tests.py`) runs every group below, two at a time (`--lanes`), the longest first,
sharing the cores; `make <group>` runs one (`unit`, `bad`, `drc`, `lvs`, `xor`, `sim`, `method`,
`damage`, `ring`, `gates`, `targets`; `make views` builds the Liberty, `make die-quick` runs group
`die`). Each check prints a PASS or FAIL row (a row of UNMET.md that fails as listed prints MISS); the
run ends with `N passed, N failed`, then prints [UNMET.md](../UNMET.md). Damaged designs and bad inputs
are made by the tests from copies (an edit of a copy or a patch file applied to one); the product
(src/, char/, flow/) has no switch for them.

- C++ unit tests (group `unit`) of the geometry core, technology file, GDS/LEF writers and reader, and
  the cells (`build/cc-unit-tests`).
- Bad input (group `bad`): unknown cell, a rule missing from the technology file, a missing technology
  file, kit or kit Python: each a clear error naming it, a non-zero exit and no output left behind.
  The same group checks that docs/template.md's table equals what the generator derives, and runs the
  house rules over every file of the tree (`tests/house_rules.py`, tracked and new files alike): papers
  cited by title and section, never by file name; `nokit` as the only wrong kit name; no file saying a
  person did the work; no test-only switch in src/, char/ or flow/ (an identifier or option naming a
  damage, a fault, a bad input or an even ring); every patch file under tests/ opening as a deliberate
  test bug; every file a test names under tests/cases/ or tests/fixtures/ in the tree; the README
  opening with the two commands (`make`, `make test`) in its first 15 lines.
- Kit DRC (group `drc`; `run_drc.py --no_density`, main and maximal rule sets) on every cell between two
  taps and on the abutment array (every cell beside every cell, alternate rows mirrored, some rows
  flipped; the DRC, LVS and XOR groups take the bare 10T draft too, `cinder-gen --list-drafts`); the
  error count is read from the lyrdb. The cells between taps share one run (a small run is almost all
  the deck's fixed cost): they sit 200 um apart, beyond the reach of every rule on drawn layers (the
  latch-up rules' 20 um the furthest), and each marker is charged to the cell whose box holds it; a
  marker in no box fails the run. Two damaged copies ride along beside their twins and must be charged
  alone: cc_inv_1 with Metal1 0.1 um from another net (M1.b), and cc_tielo whose taps lost their
  substrate ties (LU.b, caught only if no neighbour's tie is in reach).
- Kit KLayout LVS (group `lvs`) of every cell (between taps) against its CDL in `cells/<cell>/` (written
  from the circuit); the verdict is read from the log (the runner exits 0 on a mismatch). Cells without
  devices (tap, fill) are checked beside an inverter whose wells they must tie or leave alone.
- KLayout XOR (group `xor`) of Activ, GatPoly and Metal1 against every kit cell: same-width cells aligned
  at the origin, and every kit cell with device cores aligned (which finds a kit cell traced into our
  height).
- Verdicts (every group): a check passes only on a verdict its tool reached, and a damage counts as
  caught only when its check ran to a verdict and that verdict is the expected failure
  (`tests/lib/verdict.py`). Kit DRC: the runner's exit code (0 clean, 1 violations), each deck's
  completion line, the verdict line and the merged lyrdb's marker count must agree; kit LVS: exit 0 and
  exactly one of the match and mismatch lines (`tests/lib/kit.py`). A missing tool, file or report
  section, an unparsed line, a crash or a hang guard's expiry (each guard far above its run's time) is
  a FAIL naming the check, cell, corner and file; a group that stops is a FAIL row, not a lost run.
  Group `gates` (`tests/gates_<area>.py`, `make gates`; areas `checks`, `char`, `ring`, `die`, `unmet`,
  `rules`) shows it: for each check a case that removes or garbles its input (fake runners in
  `tests/cases/tools/`, a child process whose PATH lacks the tool, a hang guard of seconds in a child
  process) and must fail, and for each damage check a case in which the check cannot run, so the damage
  must NOT count as caught. Area `unmet` (`tests/gates_unmet.py`) runs the unmet list's judge and
  `make release` on fake checks (each way the list can be wrong must fail the run; the release must
  refuse while a row remains and tag when none does); area `rules` (`tests/gates_rules.py`) plants, in
  a scratch tree, one file that breaks each house rule, which must be found, beside the nearest one that
  keeps it, which must not.
- Damage harness (group `damage`, `tests/damage.py`): damaged copies that must be caught: Metal1 and
  GatPoly spacing cut below M1.b/Gat.b (DRC), the only contact of a gate removed (LVS, two cells), the
  tap's NWell tie removed (LVS), a fill shorting the rails (LVS), a kit cell traced into our template
  (XOR), the buffer's inner node cut (LVS and simulation), a Verilog model with its function altered
  (simulation), the MAJ-not with one input capacitor removed (LVS and simulation), two inputs of an
  asymmetric cell (the MAJ-not's A and R) swapped (LVS and simulation), two inputs of the mirror adder
  (A and CI, which drive different devices) and of the restoring 10T adder (A and B) swapped (LVS), the
  restoring 10T adder's XOR node H cut (LVS and simulation), the CPL adder's XOR node X cut (LVS and
  simulation) and its A and B swapped (LVS), the MAJ-not-carry adder's sum-mux node Sb cut (LVS and
  simulation), its A and B swapped (LVS) and one of its input capacitors removed (LVS and simulation),
  the majority adder's select node Z cut (LVS and simulation), its A and B swapped (LVS: its NOR3/NAND3
  chains are series in a fixed order) and one of its input capacitors removed (LVS and simulation), and
  the mirror adder's inner node COb cut (LVS and simulation; the generator writes each net's Via1
  centres to build/cells/nets/ so the harness can cut a named node). The views' damages (below) run in
  this group too.
- Simulation after extraction (group `sim`, typical tt 1.20 V 25 C and slow ss 1.08 V 125 C; `make sim-ff`
  adds fast ff 1.32 V -40 C): every cell between taps is extracted with Magic, and one ngspice session
  per cell and corner (so that one cell's edges do not set every other cell's time steps; the datasheet
  keeps one session per corner for every adder) drives the cell's inputs through kit `sg13g2_buf_1`
  cells and loads each output with one, applies every input-to-input transition (an Euler walk over the
  input states), samples the outputs and compares them with the cell's Verilog model run in Icarus. A
  cell with a reset input R gets one reset first, then every transition of its other inputs. Restoring
  outputs must reach within 10% of the rails. Tie cells: output level with 10 uA drawn against it. Tap
  and fill: supply current beside an inverter must be leakage only (below 1 uA); a short makes the
  extraction fail.
- Views (group `views`): the committed `views/cc_cells.lef` equals the regenerated one byte for byte;
  every LEF pin rectangle lies on the GDS Metal1 of the net that carries the pin's label; each committed
  Liberty (`views/cc_cells_{typ_1p20V_25C,slow_1p08V_125C,fast_1p32V_m40C}.lib`) equals the regenerated
  one field for field (numbers to the five printed digits, one unit in the last allowed for rounding on
  another CPU); OpenSTA reads each with no warning and times `tests/cases/sta_every_cell.v`, one path
  through every cell; one arc per cell (the first table's middle point) re-simulated by an independent
  one-transition bench (`char/resim.py`) lands within 10% of the typ table; every output's
  max_capacitance and every input's max_transition are where its tables end (each limit with a case
  just past and just inside it that must fail). Damages: a LEF pin moved off its shape, a Liberty delay
  halved (caught by the re-simulation and by the equality), a Liberty missing a cell (OpenSTA).
- Method (group `method`): the characterisation against the method it replaced and against 1 ps runs
  (see [characterisation.md](characterisation.md)), with the gate's cases just past and inside 2% on
  each side.
- Block (group `block`; the flow `flow/block.py`, see flow/README.md): a signed 4 x 4 Baugh-Wooley
  multiplier written in our cells only (65 cells, every library cell used, netlist generated and checked
  against a*b by `flow/block/gen_mult.py`), placed and routed by plain OpenROAD on `cc_site` with our
  taps in columns and our fill, Metal1 rails plus Metal4 straps; merged with our generated GDS; kit DRC
  (`--no_density`) zero; kit KLayout LVS (deep mode) against a reference built from the routed Verilog
  and our CDLs (written from the circuit) matches; Icarus gate-level simulation of the routed netlist
  equals the behavioural reference on all 256 vectors; a PNG is written. Damaged copies and bad inputs,
  made by the tests (`tests/block_damage.py`) and read by the flow through its ordinary inputs: a copy of
  the LVS reference with one output driver's input moved to its neighbour's net must mismatch; a copy of
  the routed netlist with its first XOR2 made an XNOR2 must fail the gate-level simulation; a netlist
  with an unknown cell, a LEF, a Liberty or the GDS without one cell, and the LEF without the tap must
  each stop the flow before OpenROAD naming the cell. Report:
  [reports/block.md](reports/block.md).
- Rings (group `ring`; the flow `flow/ring/`, see flow/README.md): one ring oscillator per library full
  adder (11 stages of the adder's carry path CI->CO and a `cc_inv_1`; for an adder with the MAJ-not
  reset R, `cc_fa_mxc_1` and `cc_fa_maj16_1`, a `cc_xnor2_1` with B = the ring reset R, so that every CI
  is 0 during the reset), placed and routed by the block's OpenROAD script, merged with our GDS,
  extracted flat by Magic (coupling caps), simulated in ngspice at tt with EN rising after a rest (reset
  rings: R high, R low, then EN high); it must oscillate rail to rail with a period within 10% of the one
  predicted from the typ Liberty (CI->CO under `when "A&!B"` and the inverter's A->Y or the xnor's A->Y
  under `when "!B"`, at each stage's iterated slew and its load: Liberty pin capacitance plus extracted
  wire capacitance). Damage, made by the tests (`tests/ring_damage.py`): a copy of the generated
  11-stage `cc_fa_mirror_1` ring with its last stage taken out (10 stages), built through the same flow,
  must be refused by the static loop-parity check on the routed netlist and show no oscillation in
  simulation (each on its own verdict). Bad input, from copies: a LEF without `cc_inv_1` and a GDS
  without the adder must stop the flow before OpenROAD naming the cell and the file; ngspice left off
  PATH must stop it naming ngspice. Report: [reports/rings.md](reports/rings.md); what the rings taught
  about the adders: [adders.md](adders.md#what-the-rings-taught).
- Test die (group `die`, the fast part; `make die-quick`): `flow/die/cc_die.v` equals
  `flow/die/gen_die.py`'s output; every cell (ours, kit, pads, bond pad, taps, fill) is in its LEF,
  Liberty and GDS; the Icarus testbench on the generated netlist passes (scan of all 8 vectors, counter
  periods, ring dividers). Damaged copies and bad inputs, made by the tests (`tests/die_damage.py`): the
  testbench must fail on two damaged copies of the netlist (an adder's S and CO swapped, the scan chain
  cut short), and a cell dropped from a copy of a LEF, a Liberty or a GDS must stop the flow naming it
  (7 cases). The die's OpenROAD, DRC and LVS run under `make die*` (flow/README.md).
- Targets (group `targets`, `tests/targets.py`): every figure and row of the mission (the
  characterisation's time and cost, the XOR2/XNOR2 area, the 10T and 16T adders in their papers' device
  counts, the MAJ-not's evaluate-mode leakage and the reset energy in the Liberty, the kit's 1.5 V
  corners, the whole-die LVS, every library adder on the die, the 4:2 compressors and carry-select slices
  of the next release, the OpenROAD-flow-scripts drop-in) measured against
  its target, each target kept once in `tests/targets.py`, and judged with [UNMET.md](../UNMET.md)
  (`tests/lib/unmet.py`): a listed check that fails is a listed miss (a MISS row, not counted as a
  failure); a listed check that passes, a failing check that is not listed, a row naming no check, a
  check that reaches no verdict and a stale row (its what, measured, report or target columns differ
  from the run) fail the run. The run writes build/reports/targets.md and targets.json; `make
  unmet-update` rewrites the measured columns (what, measured, report, target) from the last run, and
  rows are added or removed only by an edit; `make release` refuses while a row remains.
- Reports: the DRC, LVS and XOR groups write [reports/cells.md](reports/cells.md) and the full adders'
  table [reports/adders.md](reports/adders.md) (transistor count, sites and area per adder, against the
  kit-cell full adder that Yosys/ABC maps from `tests/cases/full_adder.v`); group `sim` writes
  [reports/sim.md](reports/sim.md); every run writes [reports/ci_time.md](reports/ci_time.md)'s times.
  `make report` copies the last run's reports into docs/reports/.
