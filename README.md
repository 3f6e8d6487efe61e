# cinder-carry

A standard-cell library of low-power full adders for IHP SG13G2 (130 nm, 1.2 V `sg13_lv_nmos` /
`sg13_lv_pmos`), drawn by our own C++17 generator on Boost.Polygon and checked with the kit's own DRC and
LVS decks. This release holds the geometry core, the row template ([docs/template.md](docs/template.md)),
inverters and buffers (drives 1, 2, 4), tie-high, tie-low, a well tap, fill (1, 2, 4, 8 sites), XOR2,
XNOR2, MAJ3, the capacitive MAJ-not, and five full adders: the 28-transistor mirror adder
`cc_fa_mirror_1`; `cc_fa_pt10r_1`, the mux structure of the 10-transistor pass-transistor adder
(Design of Low Power Single-Bit Full-Adder Cell Based on Pass-Transistor Logic, section 2: H = A xor B, S and CO muxed on H) built with transmission gates and
restoring output inverters, with A and CI buffered so that every input drives gates only (28
transistors); `cc_fa_cpl_1`, the CPL adder with restoring inverters (Two New Low-Power and High-Performance Full Adders, section II) in dual
rail: NMOS pass pairs give X = A xor B and XN, Sb and St, COb and COt, each pair restored to VDD by a
cross-coupled 0.3 um PMOS pair, and inverters give S and CO (28 transistors); `cc_fa_mxc_1`, Design2
of Two New Low-Power and High-Performance Full Adders, section III (XOR/XNOR + transmission-gate mux, carry from the MAJ-not); and
`cc_fa_maj16_1`, the majority-based adder of A Low Power Area Efficient Design for 1-bit Full Adder Cell, section II.A
([docs/reports/adders.md](docs/reports/adders.md)). The bare 10T adder `cc_fa_pt10_1` is drawn and
passes the physical checks, but stays out of the library views (below).

`cc_fa_mxc_1` (pins A B CI R CO S): A, B and CI each go through two inverters (An/Ar, Bn/Br, Cn/Cr),
so every input pin drives gates only; a full-swing XOR H = Ar ? Bn : Br through transmission gates
and its inverter Hn; a transmission-gate mux Sb = H ? Cr : Cn and an inverter for S; CO from the
MAJ-not of Ar, Br, Cr drawn as `cc_majn_1` (same capacitors, guard ring, reset NMOS and sense
inverter) and an inverter (29 transistors and 3 MOS capacitors, 57 sites). It keeps the MAJ-not's
reset protocol (R high while A = B = CI = 0 arms it; its Verilog model says so). Levels of its
MAJ-not carry: [docs/reports/majn_cc_fa_mxc_1.md](docs/reports/majn_cc_fa_mxc_1.md). An earlier
version drove the capacitors from the CI pin directly: in its ring, driven by a real cell, CI->CO
was 17% slower than the ideal-ramp Liberty arc (ring 11.6% over its prediction), hence the buffers.

`cc_fa_maj16_1` (pins A B CI R CO S): CO from the capacitive majority, drawn with the MAJ-not's own
capacitor block (three `sg13_lv_pmos` MOS capacitors onto X in their NWell islands and P+ guard ring,
the reset NMOS on R, the sense inverter, same sizes as `cc_majn_1`: NMOS 0.6 x 0.30 um, PMOS
0.8 x 0.13 um) giving COb, and an inverter for CO;
S from a 2:1 mux between CO and COb whose select is OR(A,B,CI) AND NAND(A,B,CI) as the paper
describes (Sb = sel ? CO : COb through two transmission gates, then an inverter: S and CO are both
restoring). The paper forms OR and NAND as capacitive majorities with threshold-shifted inverters; our
measured X levels (docs/reports/majn.md: 0 V and 0.40 V for no and one input high at ss) leave no
room for a 1.2 V lv inverter switching between them, so OR and NAND are static CMOS gates (NOR3 plus
inverter, NAND3, NAND2, inverter). That makes 31 transistors and the 3 capacitors (34 devices in the
CDL), not 16. It keeps cc_majn_1's reset protocol (R high while A = B = CI = 0 arms it; its Verilog
model says so) and X's hold time (docs/reports/majn.md). Whether S needs its own restoring stage was
measured (with the earlier 0.6 x 0.13 / 0.5 x 0.13 um sense inverter, not yet re-measured with the
present one): probing X and COb on the extracted cell in the logic bench (all 56 transitions after a
reset), X settles at -0.03/0.47/0.67/0.85 V (tt) and -0.02/0.41/0.59/0.77 V (ss 1.08 V 125 C) for
0/1/2/3 inputs high, and COb, the sense inverter's output on that divider, swings 0.025..1.166 V at tt
but only 0.166..1.028 V at ss (its low 15% of VDD off the rail, a 2-high X at 0.59 V leaving the
inverter's PMOS on). A mux passing COb straight to S would fail the bench's 10%-of-rail rule at ss,
so the mux forms Sb and an inverter restores S (CO is already an inverter's output).

`cc_fa_cpl_1` (pins A B CI CO S): measured in the runs of this branch, DRC 0, LVS match, every
transition right at tt and ss (56/56, outputs rail to rail after extraction), its ring 7.672 ns simulated
against 7.134 ns predicted from the typ Liberty (ratio 1.075), and in the 4-bit multiplier block (2
instances) DRC 0, LVS match and 256/256 vectors. An earlier single-rail draft (feeble PMOS from the
outputs) was 55/56 at ss. OpenROAD first found no access point on its pin B (another net's Metal2 ran
over the pin's Via1 spot); the in-cell router keeps that spot clear for this cell only
(`RouteOptions::free_spots`). Its route is the longest of any cell's; `cinder-gen` builds the cells on
every core (`make cells`: 25 s on 2 cores in the run of docs/reports/ci_time.md). The committed views/ (LEF, Liberty) hold it; the die netlist has
its ring and two array copies, but `make die`, `die-drc` and `die-lvs` were not re-run with it (the die
report is from the die without the CPL).

Drawn but not in the library views (`make drafts` measures it: DRC, LVS, every transition at tt and ss:
[docs/reports/drafts.md](docs/reports/drafts.md); see src/cells/src/library.cpp `drafts()`):
- `cc_fa_pt10_1`, the bare 10T adder: its pass devices leave H and the outputs a threshold off the
  rails, and some transitions are wrong at tt, so it has no Liberty or LEF; the library holds its
  restoring variant `cc_fa_pt10r_1`. `make cells` still builds it for the physical checks of
  `make test`: kit DRC between taps and in the abutment array beside every cell, LVS against its
  CDL written from the circuit, the XOR against kit cells, and its XOR node H cut caught by LVS.

## Two commands
On a fresh machine with the kit under `$PDK_ROOT` (default `/opt/pdk`) and `../shared` beside the repo:

    make          # builds the generator, every cell's GDS and LEF, and the Liberty at three corners
    make test     # every check; ends with `N passed, N failed`

`make install` (also run by `.ci/run`, `tools/install.sh`) installs what is missing: cmake, g++, make
and the Boost headers through apt-get (each package named in the script), and numpy, klayout, docopt and
pyyaml into the kit tools' Python (`$PYTHON_EXE`, default `/opt/eda/bin/python3`, the one Python the
Makefiles call) through pip; it stops naming any of the machine's tools that is missing (klayout, magic,
netgen, ngspice, openroad, sta, yosys, iverilog, vvp). Nothing is read from `$HOME`. CI (`.ci/run`) runs
the install, then `make` as its stages and `make test`, timing each into build/reports/ci_time.md
([docs/reports/ci_time.md](docs/reports/ci_time.md) from a run on 2 cores). `make test` runs its groups
two at a time (`--lanes`), the longest first, sharing the cores.

## What `make test` checks
- C++ unit tests of the geometry core, technology file, GDS/LEF writers and reader, and the cells
  (`build/cc-unit-tests`).
- Bad input: unknown cell, a rule missing from the technology file, a missing technology file, kit or
  kit Python: each a clear error naming it, a non-zero exit and no output left behind.
- Kit DRC (`run_drc.py --no_density`, main and maximal rule sets) on every cell between two taps and on
  the abutment array (every cell beside every cell, alternate rows mirrored, some rows flipped; the
  DRC, LVS and XOR groups take the bare 10T draft too, `cinder-gen --list-drafts`); the
  error count is read from the lyrdb. The cells between taps share one run (a small run is almost all
  the deck's fixed cost): they sit 200 um apart, beyond the reach of every rule on drawn layers (the
  latch-up rules' 20 um the furthest), and each marker is charged to the cell whose box holds it; a
  marker in no box fails the run. Two damaged copies ride along beside their twins and must be charged
  alone: cc_inv_1 with Metal1 0.1 um from another net (M1.b), and cc_tielo whose taps lost their
  substrate ties (LU.b, caught only if no neighbour's tie is in reach).
- Kit KLayout LVS of every cell (between taps) against its CDL in `cells/<cell>/` (written from the circuit); the
  verdict is read from the log (the runner exits 0 on a mismatch). Cells without devices (tap, fill) are
  checked beside an inverter whose wells they must tie or leave alone.
- KLayout XOR of Activ, GatPoly and Metal1 against every kit cell: same-width cells aligned at the
  origin, and every kit cell with device cores aligned (which finds a kit cell traced into our height).
- Verdicts (every group): a check passes only on a verdict its tool reached, and a damage counts as
  caught only when its check ran to a verdict and that verdict is the expected failure
  (`tests/lib/verdict.py`). Kit DRC: the runner's exit code (0 clean, 1 violations), each deck's
  completion line, the verdict line and the merged lyrdb's marker count must agree; kit LVS: exit 0 and
  exactly one of the match and mismatch lines (`tests/lib/kit.py`). A missing tool, file or report
  section, an unparsed line, a crash or a hang guard's expiry (each guard far above its run's time) is
  a FAIL naming the check, cell, corner and file; a group that stops is a FAIL row, not a lost run.
  Group `gates` (`tests/gates_<area>.py`, `make gates`) shows it: for each check a case that removes or
  garbles its input (fake runners in `tests/cases/tools/`, a child process whose PATH lacks the tool,
  a hang guard of seconds in a child process) and must fail, and for each damage check a case in which
  the check cannot run, so the damage must NOT count as caught.
- Damage harness (`tests/damage.py`): damaged copies that must be caught: Metal1 and GatPoly spacing cut
  below M1.b/Gat.b (DRC), the only contact of a gate removed (LVS, two cells), the tap's NWell tie removed
  (LVS), a fill shorting the rails (LVS), a kit cell traced into our template (XOR), the buffer's
  inner node cut (LVS and simulation), a Verilog model with its function altered (simulation), the
  MAJ-not with one input capacitor removed (LVS and simulation), two inputs of an asymmetric cell
  (the MAJ-not's A and R) swapped (LVS and simulation), two inputs of the mirror adder (A and CI, which
  drive different devices) and of the restoring 10T adder (A and B) swapped (LVS), the restoring 10T
  adder's XOR node H cut (LVS and simulation), the CPL adder's XOR node X cut (LVS and simulation) and
  its A and B swapped (LVS), the MAJ-not-carry adder's sum-mux node Sb cut (LVS and simulation),
  its A and B swapped (LVS) and one of its input capacitors removed (LVS and simulation), the majority adder's select node Z cut (LVS and
  simulation), its A and B swapped (LVS: its NOR3/NAND3 chains are series in a fixed order) and one of
  its input capacitors removed (LVS and simulation), and the mirror
  adder's inner node COb cut (LVS and simulation;
  the generator writes each net's Via1 centres to build/cells/nets/ so the harness can cut a named node).
- Simulation after extraction (group `sim`, typical tt 1.20 V 25 C and slow ss 1.08 V 125 C; `make sim-ff`
  adds fast ff 1.32 V -40 C): every cell between taps is extracted with Magic, and one ngspice session
  per cell and corner (so that one cell's edges do not set every other cell's time steps; the datasheet
  keeps one session per corner for every adder) drives the cell's inputs through kit `sg13g2_buf_1`
  cells and loads each output
  with one, applies every input-to-input transition (an Euler walk over the input states), samples the
  outputs and compares them with the cell's Verilog model run in Icarus. A cell with a reset input R
  gets one reset first, then every transition of its other inputs. Restoring outputs must reach
  within 10% of the rails. Tie cells: output level with 10 uA drawn against it. Tap and fill: supply
  current beside an inverter must be leakage only (below 1 uA); a short makes the extraction fail.
- Views (group `views`): the committed `views/cc_cells.lef` equals the regenerated one byte for byte;
  every LEF pin rectangle lies on the GDS Metal1 of the net that carries the pin's label; each committed
  Liberty (`views/cc_cells_{typ_1p20V_25C,slow_1p08V_125C,fast_1p32V_m40C}.lib`) equals the regenerated
  one field for field (numbers to the five printed digits, one unit in the last allowed for rounding on
  another CPU); OpenSTA reads each with no warning and times `tests/cases/sta_every_cell.v`, one path
  through every cell; one arc per cell (the first table's middle point) re-simulated by an independent
  one-transition bench (`char/resim.py`) lands within 10% of the typ table; every output's
  max_capacitance and every input's max_transition are where its tables end (each limit with a case
  just past and just inside it that must fail). Damages: a LEF pin moved off
  its shape, a Liberty delay halved (caught by the re-simulation and by the equality), a Liberty missing
  a cell (OpenSTA).
- Method (group `method`): the characterisation against the method it replaced and against 1 ps runs
  (see Characterisation below), with the gate's cases just past and inside 2% on each side.
- Block (group `block`, `flow/`, see flow/README.md): a signed 4 x 4 Baugh-Wooley multiplier written in
  our cells only (65 cells, every library cell used, netlist generated and checked against a*b by
  `flow/block/gen_mult.py`), placed and routed by plain OpenROAD on `cc_site` with our taps in columns
  and our fill, Metal1 rails plus Metal4 straps; merged with our generated GDS; kit DRC (`--no_density`)
  zero; kit KLayout LVS (deep mode) against a reference built from the routed Verilog and our
  CDLs (written from the circuit) matches, and a rewired reference must mismatch; Icarus gate-level simulation of the
  routed netlist equals the behavioural reference on all 256 vectors; a PNG is written; a cell missing
  from the LEF, a Liberty or the GDS stops the flow naming it. Report: [docs/reports/block.md](docs/reports/block.md).
- Rings (group `ring`, `flow/ring/`, see flow/README.md): one ring oscillator per library full adder
  (11 stages of the adder's carry path CI->CO and a `cc_inv_1`; for an adder with the MAJ-not
  reset R, `cc_fa_mxc_1` and `cc_fa_maj16_1`, a `cc_xnor2_1` with B = the ring reset R, so that every CI is 0 during the reset), placed and
  routed by the block's OpenROAD script, merged with our GDS, extracted flat by Magic (coupling caps),
  simulated in ngspice at tt with EN rising after a rest (reset rings: R high, R low, then EN high); it
  must oscillate rail to rail with a period within 10% of the one predicted from the typ Liberty
  (CI->CO under `when "A&!B"` and the inverter's A->Y or the xnor's A->Y under `when "!B"`, at each stage's
  iterated slew and its load: Liberty pin capacitance plus extracted wire capacitance). Damage: a
  10-stage ring through the same flow must be refused by a static loop-parity check on the routed
  netlist and show no oscillation. Bad input (a cell missing from the LEF or the GDS, ngspice missing)
  stops the flow naming it. Report: [docs/reports/rings.md](docs/reports/rings.md). The rings once moved
  two adders to the drafts and shaped three: the `cc_fa_mxc_1` ring ran 11.6% slower than its Liberty
  predicts while its CI drove the MAJ-not capacitor (slower from a real driver than from the ideal
  ramp of the NLDM characterisation; now every input is buffered); the `cc_fa_cpl_1` and `cc_fa_mxc_1`
  rings did not route (OpenROAD found no access point on pin B, another net's Metal2 over the pin's
  spot: the in-cell router now keeps the spots of those cells' pins clear, `RouteOptions::free_spots`,
  and for `cc_fa_mxc_1` also keeps horizontal Metal1 M1.e away from the rails,
  `RouteOptions::rail_space`, as a wire beside the VSS rail appeared once the spots were kept); the
  `cc_fa_pt10r_1` ring ran 11.2% slow while its CI fed a transmission gate, which A and CI buffers fixed.
- Test die (group `die`, fast part only): `flow/die/cc_die.v` equals `flow/die/gen_die.py`'s output; every
  cell (ours, kit, pads, bond pad, taps, fill) is in its LEF, Liberty and GDS; the Icarus testbench on the
  generated netlist passes (scan of all 8 vectors, counter periods, ring dividers) and fails on two damaged
  netlists (an adder's S and CO swapped, the scan chain cut short); a cell dropped from a LEF, a Liberty or a
  GDS stops the flow naming it (7 cases).
- docs/template.md's table equals what the generator derives.
- Full adders: a committed table (docs/reports/adders.md) of transistor count, sites and area per adder,
  against the kit-cell full adder that Yosys/ABC maps from `tests/cases/full_adder.v`.
`make drc`, `make lvs`, `make xor`, `make sim`, `make method`, `make damage`, `make unit`, `make ring` run one group (`make views` builds the Liberty);
`make block` and `make rings` run the block flow and the ring flow alone (PASS/FAIL lines and their reports);
`make majn` (outside CI, about 8 minutes with 4 jobs) writes the MAJ-not report and the summing-node
levels of the MAJ-not carry inside `cc_fa_maj16_1` and `cc_fa_mxc_1` (`char/majnot/extracted.py --cell`); `make drafts` (outside CI) measures the adder kept out of the library (DRC, LVS, every transition at tt and
ss, measured swing, the wrong transitions; it writes its report and exits 1 while any check is not met, as the
bare 10T's are not: that is why it is a draft); `make majn` likewise exits 1 when a sizing rule, transition
or Monte Carlo check is not met. `make datasheet` runs every
adder and our XOR2/XNOR2/INV/BUF beside the kit's cells (and the kit-cell full adder Yosys/ABC maps) in one
bench per corner: worst delay, average power, PDP, area ([docs/reports/datasheet.md](docs/reports/datasheet.md)).
`make report` copies the reports of the last runs to [docs/reports/](docs/reports/). `make png` renders
each cell.

## The test die (issue 8, `flow/die/`, see flow/README.md)
A 1 x 1 mm die in `sg13g2_io` pads with a seal ring and fill: one 11-stage ring oscillator per library
full adder (each enabled from a pad, divided by 256 in kit flip-flops to an output pad) and a scan chain of
kit flip-flops whose 3-bit counter mode drives an array of our adders with the exhaustive a/b/c pattern
(40/20/10 ns at a 5 ns clock) and captures their sums and carries. Each run writes build/reports/die.md; it
is copied to docs/reports/ after a run. The whole-die LVS does not match: the kit's pad cells do not match the
kit's own CDL in the kit's LVS (kit defects in the pad GDS and CDL, listed in flow/README.md and measured by
the single-pad check); the core LVS, the die without the pad library, matches.
- `make die`: OpenROAD (pads, mixed kit/our rows, PDN, place, route), merge, seal ring, fill, PNG, Icarus
  simulation of the routed netlist (about 5 minutes).
- `make die-drc` (kit DRC, main and maximal sets, about 20 minutes), `make die-density`, `make die-lvs`
  (kit LVS of the whole die, of one pad cell and of the core, 14 to 35 minutes measured): outside CI.
- `make die-quick` (also group `die` of `make test`): netlist current, every cell in its views, simulation
  of the generated netlist and two damaged ones, missing cells stopping the flow.

## Characterisation (Liberty)
`make views` runs `char/characterise.py`: every library cell is extracted (Magic, between taps), then per
corner (typ mos_tt 1.20 V 25 C, slow mos_ss 1.08 V 125 C, fast mos_ff 1.32 V -40 C, the kit's Liberty
corners) its tables are measured on a 7 x 7 grid over the kit's own index (input slew 0.0186..2.5074 ns;
output load 0.001..0.3 pF for drive 1, x2 and x4 for drives 2 and 4), so a block never extrapolates.
`char/nldm.py` pays only for what the Liberty holds:
- One ngspice run per (cell, corner, load), ONE instance of the cell, ideal ramps in and a capacitor on
  each output; the seven slews are applied one after another in that run. Runs are separate processes,
  one thread each (`set num_threads=1`), each in its own folder, as many at once as cores (`--jobs`).
- The walk: at the smallest load, the Euler walk of the input cube (every single-input flip: the arcs,
  and the flips that toggle no output, for hidden power and input capacitance); at the other loads an
  Euler circuit of the arc flips alone (every `when` state of every arc, both ways), joined by the
  fewest connecting flips where needed. A lead-in flip puts the first walk in the same history as the
  later ones; a cell with a reset R is reset before each walk.
- The time step is left to ngspice's error control (`char/bench.py` `TRAN_OPTIONS`, the one place the
  tolerances live: reltol 3e-4, trtol 1 and chgtol 0.1 fC, since the defaults let an output edge inside a slow input
  ramp pass in one or two steps). Each state lasts its slew's ramp plus a settle time set by the load
  index; the stop time is the number of states times that. Crossings are read on a monotone cubic
  through the time points; a source corner ends every state, so the energy and charge integrals end on
  time points.
- Reduced: delay (50%), transition (20-80%), internal energy (supply energy less the load's CV^2 and
  the state's leakage from an operating point, half a full output cycle per edge as the kit's tables),
  hidden pin power, input capacitance; leakage per state is a DC operating point. The walk's outputs are
  compared with the Verilog model on the way; a wrong or unsettled output stops the run naming the cell.
Limits: every input's `max_transition` is its tables' largest slew (2.5074 ns) and every output's
`max_capacitance` its tables' largest load, at every corner (group `views` checks each Liberty so, with a
case just past and just inside each limit). As in the kit's own slow Liberty (its xor2_1 reaches 3.88 ns),
an output may take longer than 2.5074 ns at the largest load of the slow corner. `cc_majn_1` cannot drive
the kit's range (its inverter sits on a divider node that never reaches the rails): its loads are the kit's x 0.08 (max_capacitance 0.024 pF), the largest range over
which its transitions stay within 2.5074 ns at every corner (the run refuses it otherwise), and each run
also measures it at 1.25 x that load ([docs/reports/char_limits.md](docs/reports/char_limits.md)).
Its R pin has capacitance but no arc (reset timing: docs/reports/majn.md), and its leakage is taken with
R high. The same holds for an adder with a reset (`cc_fa_mxc_1`, `cc_fa_maj16_1`): what R high does to each
output is read from the Verilog model, so a CO function is `(!R)*(...)`, `cc_fa_mxc_1`'s S keeps its
function and `cc_fa_maj16_1`'s S under R high is the OR.NAND of the inputs. The LEF (written by the
generator) gives each pin its net's Metal1 and the Metal2 reached through the pin's own Via1 cuts; all
other metal and every Via1 cut are OBS, so a router lands beside them legally. `make views` skips the
run when a hash of its inputs is unchanged; `make views-update` copies regenerated views over the
committed ones after a deliberate change.

Accuracy (group `method`): the method of commit 1f3b297 (`tests/lib/old_nldm.py`: the 5 x 5 grid as 25
copies in one deck under `tran 5p`) and this one run side by side on `cc_inv_1` and `cc_fa_mirror_1` at
tt; every delay, transition, internal energy, hidden power and input capacitance on their shared points
must agree within 2%, and where one differs the new method's deck is rerun with a 1 ps ceiling on the step,
which must agree with the new value within 2%.

Speed: `python3 -m char.bench_speed` (a benchmark, not a test) pins one run to 2 cores and writes
[docs/reports/char_speed.md](docs/reports/char_speed.md): wall time, ngspice CPU seconds per cell and
corner, and the old method on the same two cells as a ratio. CI's own times per stage and test group are
in [docs/reports/ci_time.md](docs/reports/ci_time.md).

## Layout of the repository
- `tech/sg13g2.tech`: every layer number, rule value (kit deck names) and template parameter; read by the
  generator and the checks alike.
- `src/`: the C++ core, one folder per part with `include/`, `src/`, `test/`: `geom` (points, boxes,
  transforms, regions as sets), `tech` (the technology file), `io` (GDSII writer and reader, LEF writer),
  `cells` (template, drawing helpers, cell descriptions, abutment array), `gen` (`cinder-gen`).
  The MAJ-not's capacitor array with its guard ring is `cells/src/cap_array.{h,cpp}`, shared by
  `cc_majn_1` (majn.cpp) and the adder with the MAJ-not carry (adders_majn.cpp, its logic a column plan).
  Larger cells are described as column plans (`cells/src/plan.h`: the NMOS and PMOS bands as strings of
  diffusion and gate nets) and wired by the in-cell router (`cells/include/router.h`: shortest paths on
  Metal1/Metal2 over device columns, site lines and half tracks, every spacing checked as the kit deck
  measures; a net that finds no path is tried first, then orders are shuffled with a fixed seed). A
  plan may ask the router for a turn cost, joins only inside strips and pads, and a larger rip-up
  budget (`RouteOptions`; the CPL adder, whose 14 nets found no route with the defaults, uses them).
- `cells/<cell>/`: each cell's CDL (written from the circuit, never from the layout) and Verilog model.
- `char/`: extraction (`pex.py`), stimulus and Verilog expectations (`stimulus.py`), the ngspice test bed
  (`bench.py`) and its driver (`simulate.py`); characterisation (`characterise.py` driving `nldm.py`
  measurements, `raw.py` waveform reader, `boolfn.py` functions, `liberty.py` writer), `resim.py`
  (independent arc bench), `datasheet.py`, `bench_speed.py`.
- `flow/`: the OpenROAD block (`block.tcl`, `block.py`, `merge.py`, `precheck.py`, `block/`) and the ring
  oscillators (`ring/gen_ring.py`, `ring/ring.py`).
- `views/`: the committed LEF and Liberty (regenerated by `make`, checked equal by `make test`).
- `tests/`: the test run, kit runners, damage harness, report writer. `tools/`: install script, PNG render.
- `docs/`: the template and the reports. Build outputs go to `build/` and are never committed.

## Extraction
Magic 8.3.629 with the kit's magicrc (`extract all`, `ext2spice lvs`, `cthresh 0`): under a second a cell,
device geometry (w, l, as, ad, ps, pd) from the layout, coupling capacitance to every net, and no extra
install. Each cell is extracted as the generator places it between taps and flattened, so its NWell and
substrate are tied as in a row (`char/pex.py`). Known limit: klayout-pex notes that Magic older than
8.3.679 double-counts sidewall capacitance, so our parasitics err on the high (slow) side.
klayout-pex (Python 3.12 venv) is the alternative once characterisation needs the accuracy.

## Tools and versions
KLayout 0.30 with the kit's `run_drc.py` / `run_lvs.py` (IHP SG13G2 0.3.0), gcc 12, CMake, Boost.Polygon
(header-only). Every package named in the mission is served here; nothing was substituted.
References for the adder circuits are in `../shared/references/` (see INDEX.md there).
