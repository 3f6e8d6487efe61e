# cinder-carry

A standard-cell library of low-power full adders for IHP SG13G2 (130 nm, 1.2 V `sg13_lv_nmos` /
`sg13_lv_pmos`), drawn by our own C++17 generator on Boost.Polygon and checked with the kit's own DRC and
LVS decks.

On a fresh machine with the kit under `$PDK_ROOT` (default `/opt/pdk`) and `../shared` beside the repo:

    make          # builds the generator, every cell's GDS and LEF, and the Liberty at three corners
    make test     # every check; ends with `N passed, N failed`, then the unmet list (UNMET.md)

`make install` (`tools/install.sh`) installs what is missing: cmake, g++, make and the Boost headers
through apt-get, and numpy, klayout, docopt and pyyaml through pip into the kit tools' Python
(`$PYTHON_EXE`, default `/opt/eda/bin/python3`, the one Python the Makefiles call); it stops naming any of
the machine's tools that is missing (klayout, magic, netgen, ngspice, openroad, sta, yosys, iverilog,
vvp). Nothing is read from `$HOME`. CI (`.ci/run`) runs the install, then `make` as its stages and
`make test`, timing each ([docs/reports/ci_time.md](docs/reports/ci_time.md) from a run on 2 cores).

## What the library holds
Every cell sits on the row template of [docs/template.md](docs/template.md); its CDL (written from the
circuit) and Verilog model are in `cells/<cell>/`, its LEF and Liberty (typ, slow, fast) in `views/`.

| cells | what |
|---|---|
| `cc_inv_1`, `cc_inv_2`, `cc_inv_4`, `cc_buf_1`, `cc_buf_2`, `cc_buf_4` | inverters and buffers, drives 1, 2, 4 |
| `cc_tiehi`, `cc_tielo`, `cc_tap` | tie-high, tie-low, well tap |
| `cc_fill_1`, `cc_fill_2`, `cc_fill_4`, `cc_fill_8` | fill, 1, 2, 4 and 8 sites |
| `cc_xor2_1`, `cc_xnor2_1`, `cc_maj3_1` | XOR2, XNOR2, MAJ3 |
| `cc_majn_1` | the capacitive MAJ-not (three MOS capacitors, a reset NMOS on R, a sense inverter) |

The five library full adders:

| cell | follows | transistors |
|---|---|---|
| `cc_fa_mirror_1` | the static CMOS mirror adder (none of the reference papers) | 28 |
| `cc_fa_pt10r_1` | Design of Low Power Single-Bit Full-Adder Cell Based on Pass-Transistor Logic, section 2 (its mux structure, with transmission gates, restoring inverters and buffered A and CI) | 28 |
| `cc_fa_cpl_1` | Two New Low-Power and High-Performance Full Adders, section II (CPL with restoring inverters, dual rail) | 28 |
| `cc_fa_mxc_1` | Two New Low-Power and High-Performance Full Adders, section III (Design2: XOR/XNOR + transmission-gate mux, carry from the MAJ-not) | 29 + 3 MOS capacitors |
| `cc_fa_maj16_1` | A Low Power Area Efficient Design for 1-bit Full Adder Cell, section II.A (majority-based; OR and NAND in static CMOS) | 31 + 3 MOS capacitors |

Drawn but kept out of the library views: `cc_fa_pt10_1`, the bare 10T adder (10 transistors), whose
outputs stay a threshold off the rails; `make cells` builds it for the physical checks and `make drafts`
measures it ([docs/reports/drafts.md](docs/reports/drafts.md)).

More:
- [docs/adders.md](docs/adders.md): how each adder is built, and the measurements behind its choices.
- [docs/checks.md](docs/checks.md): what `make test` checks, group by group.
- [docs/characterisation.md](docs/characterisation.md): how the Liberty is measured; extraction.
- [docs/reports/adders.md](docs/reports/adders.md): transistors, sites and area of each adder against the
  kit-cell full adder; [docs/reports/cells.md](docs/reports/cells.md): every cell's DRC, LVS, XOR and area.
- [UNMET.md](UNMET.md): what the mission asks and is not met yet. It is a gate of `make test` (group
  `targets`), and `make release` refuses while it holds a row.
- The test die (`flow/die/`): a 1 x 1 mm die in `sg13g2_io` pads with a seal ring and fill, an 11-stage
  ring oscillator per library full adder without a reset pin (each divided by 256 to an output pad) and
  a scan chain of kit flip-flops over an array of those adders; its whole-die LVS does not match (kit
  defects in the pad cells' GDS and CDL), its core LVS does. Targets, circuit and measurements:
  [flow/README.md](flow/README.md), which also covers the block and ring flows.

## Other make targets
- `make unit`, `bad`, `drc`, `lvs`, `xor`, `sim`, `method`, `damage`, `ring`, `gates`, `targets`: one
  group of `make test`; `make sim-ff` adds the fast corner to the simulation; `make die-quick` runs
  group `die`.
- `make views` builds the Liberty (skipped when its inputs are unchanged); `make views-update` copies
  regenerated views over the committed ones after a deliberate change.
- `make block`, `make rings`: the block flow and the ring flow alone (PASS/FAIL lines and their reports).
- `make die`, `die-drc`, `die-density`, `die-lvs`, `die-all`: the test die (outside CI; flow/README.md).
- `make majn` (outside CI, about 8 minutes with 4 jobs): the MAJ-not report and the summing-node levels
  of the MAJ-not carry inside `cc_fa_maj16_1` and `cc_fa_mxc_1` (`char/majnot/extracted.py --cell`); it exits 1 when a sizing rule,
  transition or Monte Carlo check is not met.
- `make drafts` (outside CI): the adder kept out of the library (DRC, LVS, every transition at tt and
  ss, measured swing, the wrong transitions); it exits 1 while any check is not met, as the bare 10T's
  are not: that is why it is a draft.
- `make datasheet`: every adder and our XOR2/XNOR2/INV/BUF beside the kit's cells (and the kit-cell full
  adder Yosys/ABC maps) in one bench per corner: worst delay, average power, PDP, area
  ([docs/reports/datasheet.md](docs/reports/datasheet.md)).
- `make unmet-update`: rewrites UNMET.md's measured columns from the last run; `make release
  VERSION=...` tags a release (refused while UNMET.md holds a row or the tree has uncommitted changes).
- `make report` copies the reports of the last runs to [docs/reports/](docs/reports/); `make png`
  renders each cell; `make clean` removes `build/`.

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
- `flow/`: the OpenROAD block (`block.tcl`, `block.py`, `merge.py`, `precheck.py`, `block/`), the ring
  oscillators (`ring/gen_ring.py`, `ring/ring.py`) and the test die (`die/`).
- `views/`: the committed LEF and Liberty (regenerated by `make`, checked equal by `make test`).
- `tests/`: the test run, kit runners, damage harness (the damaged copies and bad inputs of the cells,
  the block, the rings and the die), the targets and the unmet list's judge, report writer.
  `tools/`: install script, PNG render, release.
- `docs/`: the template, the pages above and the reports; `UNMET.md`: what is not met yet. Build outputs
  go to `build/` and are never committed.

## Tools and versions
KLayout 0.30 with the kit's `run_drc.py` / `run_lvs.py` (IHP SG13G2 0.3.0), gcc 12, CMake, Boost.Polygon
(header-only); Magic for extraction ([docs/characterisation.md](docs/characterisation.md#extraction)).
Every package named in the mission is served here; nothing was substituted. References for the adder
circuits are in `../shared/references/` (see INDEX.md there).
