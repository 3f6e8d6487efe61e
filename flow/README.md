# flow/: the block flow

`python3 flow/block.py` (or `make block` with `include flow/Makefile.inc`) runs everything below and prints
one PASS/FAIL line per check; `run(work_dir)` returns `[(check, ok, detail)]`. Outputs go to
`build/flow/block/`, the report (checks, size, wall time per step) to `build/reports/block.md`.

| file | what |
|---|---|
| `block/gen_mult.py` | writes `block/cc_mult4s.v` (committed) and checks it against a*b for every a, b |
| `block/cc_mult4s.v` | the block: signed 4 x 4 Baugh-Wooley multiplier, 65 cells, every library cell used |
| `block/cc_mult4s_ref.v` | behavioural reference, `p = $signed(a) * $signed(b)` |
| `block/tb_cc_mult4s.v` | Icarus testbench: 256 vectors, MAJ-not and majority-adder reset (rst high with a = b = 0) before each |
| `precheck.py` | every netlist cell in the LEF, every Liberty in views/ and the GDS; tap and fill in LEF and GDS |
| `block.tcl` | plain OpenROAD: floorplan on `cc_site`, tap columns, PDN, place, route, fill, write DEF/V/ODB/CDL |
| `sg13g2_def.map` | DEF layer -> GDS layer/datatype (kit numbers) for the merge |
| `merge.py` | KLayout: routed DEF + `build/cells/cc_cells.gds`; a placed cell the GDS lacks stops it |
| `block.py` | the driver: pre-check, OpenROAD, merge, kit DRC, kit LVS, simulation, PNG; `run()` returns the rows and the merged GDS, routed CDL and Verilog |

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
  align step flatten the layout cells. The tests (`tests/block_damage.py`) make a damaged copy of that
  reference (one driver moved), which must mismatch, an XOR2 made an XNOR2 in a copy of the routed
  netlist, which the simulation must fail, and view copies without a cell, which must stop the flow.

# flow/ring/: ring oscillators

`python3 flow/ring/ring.py` (`make rings`; test group `ring` of `make test`, alone `make ring`) builds one
ring per library full adder (`FULL_ADDERS` in `block/gen_mult.py`), prints one PASS/FAIL line per ring
and writes `build/reports/rings.md`
(per ring: stages, predicted and simulated period, ratio, OUT swing, die size, wall time per step, the
prediction stage by stage against the delays measured in the ring's waveforms, and the stage bench below).
Outputs go to `build/flow/ring/`. About 7.5 minutes with 3 rings at once (at most 3: `MAX_JOBS`).

| file | what |
|---|---|
| `ring/gen_ring.py` | `cc_ro_<adder>_<N>(EN, OUT)`: N stages of the adder's CI->CO (B = tie-low; stage 0 A = EN, the others A = tie-high) and a `cc_inv_1`; for a reset adder (`RESET_ADDERS`) `cc_ro_<adder>_<N>(EN, R, OUT)`: CI->CO with the adder's R = R and a `cc_xnor2_1` (A = CO, B = R), the other stages' A = ~R (one `cc_inv_1`); an even N is refused. `RING_ADDERS` (no reset pin) is the die's list, `ALL_RING_ADDERS` the ring flow's |
| `ring/ring.py` | the driver: netlist, OpenROAD, merge, static loop check, Magic, prediction, ngspice, stage bench; `build_ring_from` builds a ring from a given netlist |

Steps, all through the block's own code: `block.place_and_route` runs `block.tcl` with a smaller floorplan
(`FLOW_CORE_ROWS=3`, 2 tap spans: 3 rows of 146 sites, 3 tap columns, the same PDN), so the pre-check
stops on a cell missing from the LEF, a Liberty or the GDS with the cell and the file named;
`block.merge(..., net_labels=True)` merges with `build/cells/cc_cells.gds` and puts each routed net's name
on one of its wires (X/25), so that the flat Magic extraction (`pex.magic_flat`: kit magicrc, coupling
caps, cthresh 0, the same commands as the cells') names the ring's nets; ngspice at tt (1.20 V, 25 C,
`mos_tt`, the kit `.spiceinit`) with EN low for 1 ns (the DC operating point is the rest state), then
rising; the period is the mean of 6 cycles of OUT (rising VDD/2 crossings) after 3; an oscillator swings
within 10% of both rails.

- Reset adders (`RESET_ADDERS` in gen_mult.py: `cc_fa_mxc_1`, `cc_fa_maj16_1`): the MAJ-not carry adds right only after R was high
  while A = B = CI = 0, and R forces CO = 0, so a `cc_inv_1` stage would hold every CI at 1 during the
  reset. Their stage is a `cc_xnor2_1` (A = CO, B = R): R high gives CO = 0 on every CI, R low gives ~CO.
  Stage 0's A = EN, the others' A = ~R, so only stage 0 starts the ring. Bench: R high and EN low for
  1 ns (DC operating point in the reset), R falls (the ring settles to alternate levels from stage 0,
  held by EN = 0), EN rises one predicted period later. Static check with R = 0 and EN = 1 (the xnor is
  then an inverter); prediction with the xnor's A->Y `when "!B"`. These rings are larger: 5 rows of 3 tap
  spans (`RESET_SETTINGS`). The stage bench runs with the same reset
  protocol, driven and loaded by the xnor. Tried and dropped: a `cc_xor2_1` with B = ~R (CI released
  only after the adders' R has fallen): the mxc ring ratio was 1.124 against 1.116 with the xnor (single-ring runs), so the release race
  is not what slows the ring.
- Enable: only stage 0 takes EN. With EN low it holds its CO low and the ring settles to alternating
  levels; EN rising sends one edge round, so the ring starts in its fundamental mode. The first version
  (A = EN on every stage) rested with every stage at 1 and EN flipped all of them at once: the ring
  then toggled every stage together (a 0.55 ns "period") for many cycles before settling, and an even
  ring would toggle the same way.
- Static check: on the routed Verilog (`write_verilog`), constants (ties, EN = 1) are carried through
  the Liberty `function`s, then the loop through OUT is followed back driver by driver; each cell must
  have one switching input and be sensitised; the inversions are counted. Odd: an oscillator; even, or
  a loop that does not close: not.
- Prediction (`predict`): per stage the adder's CI->CO arc with `when "A&!B"` (the ring's side state)
  and the inverter's A->Y arc, rise and fall, bilinear in `views/cc_cells_typ_1p20V_25C.lib`
  (`tests/lib/liberty.py lookup`), at the stage's input slew (the previous arc's transition, iterated
  8 laps; it repeats after 2) and its load: the fanout pin's rise or fall capacitance from the Liberty
  plus the net's wire capacitance. Wire capacitance = the net's total extracted capacitance in the ring
  (ground and coupling, coupling counted as to a quiet neighbour) less the capacitance that the
  standalone extraction of the same cells puts on the same pins (already inside the Liberty numbers);
  0.1 to 3.6 fF a net here. The check: simulated / predicted within 10%.
- Stage bench (`stage_bench`, diagnosis only, no check): the adder's CI->CO on the standalone
  extracted cells, (a) driven and loaded by an extracted `cc_inv_1`, (b) driven by an ideal ramp of the
  same 20-80 slew into a capacitor (the characterisation's condition), (c) the Liberty there.
- Damage (made by the tests, `tests/ring_damage.py`): a copy of the 11-stage mirror ring with its last
  stage taken out, 10 stages, through the whole flow (`build_ring_from`). It counts as caught only on
  verdicts (`tests/lib/verdict.py`): the static check followed the loop through every stage and counted
  an even number of inversions, and the simulation ran to its end, its raw file was read and agrees
  with ngspice's measurements, and OUT settled to a DC state at a rail (it moves under 5% of VDD over at
  least two predicted periods, with no rising crossing). A route, merge, extraction or ngspice run that
  failed, a measurement that is missing, an unreadable raw file or a level between the rails is no
  verdict: the damage is NOT caught (group `gates`, `tests/gates_ring.py`, shows each).

Results: `docs/reports/rings.md` (written by the run). Before the adders now in the drafts left the
library, runs gave (simulated / predicted at tt): `cc_fa_mxc_1` 14.739 / 13.202 ns (1.116, FAIL), a draft then
(README), and `cc_fa_cpl_1` no ring (OpenROAD stopped: TritonRoute found no access point for the CPL
adder's pin B). With pin B's spot kept clear (`RouteOptions::free_spots`) the CPL ring routes and runs
7.672 / 7.134 ns (1.075, PASS; same run: mirror 1.071, pt10r 1.053, maj16 1.097), and the CPL adder is
back in the library.
The even ring is refused by both checks. In the mxc ring the xnor stages land within 1.3% of their
arcs and the adders are 17% slower than theirs (maj16: 4.3% and 11.6%). The stage bench (after a reset,
driven by a real `cc_xnor2_1`) shows why: with an ideal ramp the mxc CI->CO is within 3.4% of its table,
driven by the xnor it is 18% (CI rising) and 5% (falling) slower than with the ramp (maj16: 7.5% and
0%). The MAJ-not adders' CI drives a MOS capacitor onto the floating summing node (and the sum gates),
whose charge a real driver supplies more slowly than an ideal ramp; the NLDM table, made with an ideal
ramp, cannot hold that (as the earlier pt10r result, whose CI feeds a transmission gate). The fix is
a buffered CI (as in `cc_fa_pt10r_1`, whose ring went from 1.112 to 1.053 with A and CI buffered) or a
characterisation that drives inputs through a real cell; the tolerance stayed at 10%. `cc_fa_mxc_1` now
buffers A, B and CI (two inverters each) and is back in the library; its ring first stopped in
OpenROAD (no access point on pin B), so its pins' spots are kept clear like the CPL's
(`free_spots`, with `rail_space` keeping horizontal Metal1 M1.e off the rails); its ring ratio is in
`docs/reports/rings.md`. The die keeps `RING_ADDERS` (adders without a reset pin): the reset adders'
rings and array copies need the reset protocol wired through pads, not done yet.

# flow/die/: the test die

Make targets (in `flow/Makefile.inc`), each writing its part of `build/reports/die.md` (all figures from
the run; `build/flow/die/results.json` keeps the last result of each step). The flow (`flow/die/`) makes
and checks the die; the damaged copies its checks must catch (netlists, the core LVS reference, views
without a cell) are made by the tests, `tests/die_damage.py`, from copies: `make die` and `make die-lvs`
run it after the flow step (even when that step failed; the target fails when either does), and its
rows follow the step's own in the report:

| target | what | wall time (measured, shared machine) |
|---|---|---|
| `make die` | `die.py build`: empties `build/flow/die/par/` (a run stopped by the pre-check leaves no earlier layout or netlist), pre-check, OpenROAD (`die.tcl`), merge, seal ring, fill, PNG (`build/flow/die/cc_die.png`), gate-level simulation of the routed netlist; then `tests/die_damage.py build`: the routed netlist with one adder's S and CO swapped (the simulation must fail), the bad-input cases (a cell missing from a copy of a LEF, Liberty or GDS: the pre-check must stop naming it) | 5 min |
| `make die-drc` | kit `run_drc.py --no_density --mp=3` (main tables and the maximal deck, the kit runner's default) on `build/flow/die/par/cc_die.gds`; counts per rule from the lyrdb, split into sets by the deck's rule tables | 11 min |
| `make die-density` | kit `run_drc.py --density_only`; density per layer from its log | 16 s |
| `make die-lvs` | `die.py lvs`: kit `run_lvs.py --run_mode=deep`: the whole die, the kit's input pad alone, the core; then `tests/die_damage.py lvs`: the core against a copy of its reference with the scan mux's data inputs swapped (must mismatch) | 14 min (2026-12-16, 15:04), 34 min in an earlier run |
| `make die-all` | `make die`, then `die-drc`, `die-density`, `die-lvs` (each run even when an earlier one fails; any failure fails the target) | the four above |
| `make die-quick` | tests group `die` (also in `make test`): `die.py quick`'s rows (generator current, pre-check, simulation of the generated netlist), then `tests/die_damage.py`'s (the generated netlist with S and CO swapped and with the scan chain cut, the bad inputs) | under a minute |

| file | what |
|---|---|
| `gen_die.py` | writes `cc_die.v`, `cc_die_pads.tcl`, `tb_cc_die.v` (committed); `--check` compares |
| `cc_die.v` | the die: pads, rings (modules from `flow/ring/gen_ring.py`), dividers, scan chain, adder array |
| `cc_die_pads.tcl` | pad order per side (ICeWall rows) |
| `tb_cc_die.v` | Icarus testbench (scan, counter mode, rings) for the generated (hierarchical) and the routed (flat, `-DFLAT`) netlist |
| `die.tcl` | plain OpenROAD: floorplan, rows, pads, taps, PDN, place, route, fill, write DEF/V/CDL/ODB and stats |
| `die.py` | the command line: `build`, `drc`, `density`, `lvs`, `quick` |
| `die_views.py` | the top, the work folder, each cell family's views, the cells the flow inserts, the netlist reader, the pre-check |
| `die_par.py` | OpenROAD, the merge, seal ring and fill, the PNG, the die's figures |
| `die_sim.py` | Icarus on the generated or routed netlist with the testbench, and its verdict |
| `die_build.py` | the `build` and `quick` steps: which checks, in which order |
| `die_drc.py` | the `drc` and `density` steps (kit `run_drc.py`) |
| `die_lvs.py` | the `lvs` step: the reference from `write_cdl`, the whole die, the pad cell, the core |
| `die_results.py` | `results.json` and `build/reports/die.md` |
| `core_gds.py`, `extract_cell.py`, `pad_defects.py` | KLayout scripts of the LVS step: the core's layout, one pad cell from the kit GDS, the kit defects behind the pad cell's mismatch |
| `die_def.map` | `flow/sg13g2_def.map` plus TopVia1/TopMetal1/TopVia2/TopMetal2 |
| `assemble.py` | puts the seal ring under the die's top cell |
| `lvs_summary.py` | per-circuit match status from the lvsdb |

## The circuit (gen_die.py)
- Since the CPL adder returned to the library (`RING_ADDERS`: mirror, pt10r, CPL), the die holds its ring,
  divider, pads `en_fa_cpl_1`/`ro_fa_cpl_1` and 2 array copies; `cc_die.v`, `cc_die_pads.tcl` and
  `tb_cc_die.v` were regenerated by gen_die.py and `make die-quick` passes (12/12, with Liberty that
  holds the CPL; against the committed views/ until they are regenerated, the pre-check stops on it).
  `make die`, `die-drc` and `die-lvs` have not been re-run with it: the die reports describe the die
  before it.
- One 11-stage ring per library full adder (`FULL_ADDERS` in `flow/block/gen_mult.py`, the list the ring
  generator uses), enable `en_<adder>` from its own input pad; `OUT` through `cc_buf_1` into 8 kit
  `sg13g2_dfrbp_1` toggle flops (D = Q_N, each clocked by the previous Q): the pad `ro_<adder>` gives
  OUT / 256. The rings' period is measured by the ring-oscillator work (flow/ring), not here.
- Scan chain of kit `sg13g2_dfrbp_1`, each D through `sg13g2_mux2_1` (S = `se`): `si -> c -> b -> a ->
  cap[0..7] -> so`. With `se = 0` the flops c, b, a count (c' = ~c, b' = b ^ c, a' = a ^ (b & c)): at a 5 ns
  clock c has a 10 ns, b a 20 ns and a a 40 ns period, the exhaustive pattern of the reference
  (Design of Low Power Single-Bit Full-Adder Cell Based on Pass-Transistor Logic, section 3, Table 2); edges are the kit flop's output edges. The capture flops take S and CO
  of 6 adders (2 of each library adder without reset: mirror, pt10r, CPL) on (a, b, c). Protocol: shift a state in, one clock with
  `se = 0` (capture + count), shift out.
- Pads: 7 `sg13g2_IOPadIn`, 4 `sg13g2_IOPadOut4mA`, 2 `sg13g2_IOPadVdd`, 1 `sg13g2_IOPadVss`, one
  `IOPadIOVdd` and one `IOPadIOVss` (4 per side), corners, `sg13g2_Filler*`, ORFS's `bondpad_70x70`.

## Floorplan and choices (die.tcl)
- Die 1000 x 1000 um: pads 180 um deep placed 140 um in from the edge (bond pad 70 + seal-ring band 70,
  the ORFS platform's numbers), `make_io_sites` / `place_pads` / `place_corners` / `place_io_fill` /
  `connect_by_abutment` / `place_bondpad` as the platform's `pad.tcl`. Supply nets are made before
  `connect_by_abutment` so that the pad ring joins VDD/VSS/IOVDD/IOVSS.
- Rows, built with odb (`initialize_floorplan` with one site, rows destroyed and re-made): 12 kit rows
  (CoreSite, R0/MX, even count so the block ends on VSS), an empty band one kit row high, then 6 of our
  rows (cc_site, R0 first), 434 sites wide, centred. Our row and the kit's cannot share a band of rows:
  our cell has VSS at 0 and VDD at 7.56, the kit pair VSS at 0, VDD at 3.78 and VSS at 7.56. The first die
  put our first row straight on the kit block's top VSS rail: 14 Cnt.b (our tap's tie contacts 0.08 um from
  the kit cells' tie contacts on the same rail) and 3 M1.e (our 0.48 rail 0.20 um from kit Metal1); the
  empty band removed them.
- Taps `cc_tap` only in our rows, in columns every 72 sites as in the block; DPL puts kit cells on kit
  rows and ours on ours (no improve_placement).
- PDN: Metal1 followpins 0.44 um (the kit's rail width, inside our 0.48 rails), Metal4 straps on the tap
  columns, a core ring on Metal5/TopMetal1 with `-connect_to_pads`.
- No CTS, no repair: the netlist is placed as written (11 scan flops on one clock net from the pad).
- Seal ring: kit `sealring.py` at the die size, placed under the top cell; fill: kit `filler.py`
  (Activ/GatPoly, Metal1-5, TopMetal1-2) on the sealed die.
- Fill and density: the kit's `filler.py` fills between cells; our fill cells and the pad ring carry no
  GatPoly, and with 12 kit rows as wide as ours the die measured GatPoly 14.76 % (GFil.g: 15 % minimum).
  The kit rows are now 300 um wide and 60 high, their spare room filled with kit `sg13g2_decap_8/4`
  (35 % GatPoly against the filler's 23 %): 15.64 %.
- LVS reference: `write_cdl` of the routed die; our cells are flattened into the transistors of their
  `cells/<cell>/<cell>.cdl` (written from the circuit) (tapless, as in the block); kit cells and pads stay subcircuit
  calls, with the kit's `sg13g2_stdcell.cdl` and `sg13g2_io.cdl` appended. The io CDL's resistors name
  their model `$[res_rppd]`, which the kit LVS reader does not know (its resistor list has `rppd`): the
  flow writes a copy with that one name changed (`build/flow/die/par/sg13g2_io_lvs.cdl`).
- Four LVS runs (`make die-lvs`), three by the flow: (1) the whole die against the full reference; (2) the kit's
  `sg13g2_IOPadIn` alone (from the kit GDS) against the kit's `sg13g2_io.cdl`; (3) the core: the die
  without the pad library, bond pads and seal ring (`core_gds.py`), with labels where the routing meets each
  removed pad's core pin (`p2c`/`c2p`, from the pin boxes `die.tcl` writes) and on one VDD and one VSS
  strap, against the reference without the pad-library calls, whose ports are those nets; and (4),
  made by the tests (`tests/die_damage.py lvs`), the core against a copy of that reference with the
  first scan mux's A0 and A1 swapped, which must mismatch.
  (2) is a real check (PASS only on a match). Measured: it mismatches, and no deck option or
  legitimate way of passing the CDL makes it match (measured in deep and flat mode, each with
  `--no_simplify`, with `--combine_devices --purge --purge_nets --top_lvl_pins`, with
  `--implicit_nets=*` and with `--ignore_top_ports_mismatch`: all mismatch; these options act on the
  extracted netlists and cannot make the missing resistor). The kit defects, found by
  `pad_defects.py` from the pad GDS, the CDL and the lvsdb and written into the report:
  * GDS: `sg13g2_SecondaryProtection`'s rppd body (GatPoly, SalBlock, pSD, EXTBlock, 1 x 2 um) has no
    PolyRes 128/0 over it. The deck makes an rppd only under PolyRes (`res_derivations.lvs`:
    `polyres_mk = polyres_drw.and(extblock_drw)...`; the kit's own rppd pcell, `rppd_code.py`, draws
    PolyRes on the body), so no resistor is extracted and the GatPoly joins `pad` and `core`. No CDL
    can match that without hiding the resistor: this one is in the layout. The same holds for the
    26 rppd bodies of `sg13g2_RCClampResistor` (in `sg13g2_IOPadVdd` and `sg13g2_IOPadIOVdd`): the kit
    GDS has PolyRes only in `sg13g2_Clamp_N20N0D` and `sg13g2_Clamp_P20N0D`.
  * CDL: every substrate tie is a subcircuit call `XR0 a sub! / ptap1 r=.. A=.. Perim=..` (64 of them);
    the deck's reader makes devices only of element lines (`R0 a sub! ptap1 A= P=`, the form of the
    kit's xschem ptap1 symbol), so the calls of the undefined `ptap1` are flattened away while the
    layout has the ties. Their A/Perim describe a square of the tie's area (Perim = 4 sqrt(A)), not the
    drawn tie (e.g. `sg13g2_DCNDiode`: CDL Perim 47.54 um, extracted 221.76 um), and the deck compares
    A and P. `*.GLOBAL sub!` is a comment to the reader. The rppd's `ps=180n` (stripe spacing) is
    extracted as 0 for a single stripe and compared.
    Alone (deep), `sg13g2_Clamp_N2N2D`, `sg13g2_RCClampInverter` and `sg13g2_LevelUpInv` differ from
    the CDL only in their one ptap1 (layout-only device, its substrate net unmatched).
  * Leaf cells: `sg13g2_DCNDiode` labels `cathode`, `sg13g2_DCPDiode` labels `anode` on two pieces
    joined only in the parent, and neither has a label for its `guard` pin: in deep mode the leaves
    cannot match cell by cell (IHP-Open-PDK issue 1130 reports the same).
  A diagnostic run (build/ only, never used by the flow) with PolyRes drawn on that body, the ties as R
  lines with the extracted A/P and ps=0 matched `sg13g2_SecondaryProtection` alone, which confirms the
  list for that cell. So (1) cannot match either (every kit logic cell matches; the pad circuits do
  not). (3) matches (run of 2026-12-16 15:04): every kit cell, our flattened cells and the routing
  between them and the pads' core pins; (4) mismatches, as it must.
- Recommended rules: the pad ring shows Pad.kR (TopVia2 under the passivation opening of the bond pad:
  the ORFS `bondpad_70x70` and the kit's own `bondpad.py` both draw TopVia2 there), Pad.d1R (the pad
  cell's Activ 8 um from the bond pad's opening, 11.2 recommended) and Pad.fR_* (metal exit length
  from the opening under 7 um: the markers lie in the pad cells' metal 3 to 7 um inside their outer edge). They come from the kit pad and the bond pad
  abutting it as the ORFS platform places it; not waived, listed in the report; not fixed.
