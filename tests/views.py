"""Checks of the LEF and Liberty views: committed equals regenerated, LEF pins sit on the GDS pin
shapes, OpenSTA reads every Liberty without warnings and times a netlist of every cell, and one arc
per cell re-simulates within 10% of its table value. Each check takes its inputs as arguments, so
the damage harness can hand it a damaged copy."""
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db

from lib import liberty as L
from lib.tech import ROOT, Tech

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import verdict  # noqa: E402  tests/lib/verdict.py

sys.path.insert(0, str(ROOT))
from char import pex, resim  # noqa: E402

VIEWS = ROOT / "views"             # committed LEF and Liberty
STA_NETLIST = ROOT / "tests" / "cases" / "sta_every_cell.v"
RESIM_TOL = 0.10                   # the issue's bound for a re-simulated arc
PHYSICAL = ("cc_tap", "cc_fill_")  # cells with no logic view to time


def lef_equal(committed, built):
    a, b = Path(committed), Path(built)
    if not a.is_file():
        return False, f"{a} missing (copy {b} there with `make views-update`)"
    if a.read_bytes() == b.read_bytes():
        return True, f"{a.name} equals {b}"
    diff = [i for i, (x, y) in enumerate(zip(a.read_text().splitlines(), b.read_text().splitlines())) if x != y]
    return False, f"{a} differs from {b} from line {diff[0] + 1 if diff else 'end'}"


def _last_digit(x):
    """One unit in the fifth significant digit (the writer prints five)."""
    return 10 ** (math.floor(math.log10(abs(x))) - 4) if x else 1e-12


def liberty_equal(committed, built):
    """Field for field: same groups, attributes and strings; numbers equal to the printed five
    significant digits, within one unit of the last (ngspice on another CPU may round the other way)."""
    a, b = Path(committed), Path(built)
    if not a.is_file():
        return False, f"{a} missing (run `make views-update`)"
    fa, fb = list(L.fields(L.parse(a.read_text()))), list(L.fields(L.parse(b.read_text())))
    if [k for k, _ in fa] != [k for k, _ in fb]:
        ka, kb = [k for k, _ in fa], [k for k, _ in fb]
        first = next((x for x, y in zip(ka, kb) if x != y), f"{len(ka)} vs {len(kb)} fields")
        return False, f"{a.name}: fields differ from {b} at {first}"
    for (k, va), (_, vb) in zip(fa, fb):
        # A NaN or infinity is equal to nothing, itself included (a NaN compares false with every
        # bound, so the tolerance test below alone would pass it; the same text on both sides too).
        for side, v in (("committed", va), ("regenerated", vb)):
            odd = re.search(r"(?<![\w.])[-+]?(nan|inf(inity)?)(?![\w.])", " ".join(v) if isinstance(v, list) else v, re.I)
            if odd:
                return False, f"{a.name}: {k}: a value that is not a finite number ({odd.group(0)}) in the {side} file"
        if va == vb:
            continue
        ta = re.split(r"[,\s]+", " ".join(va) if isinstance(va, list) else va)
        tb = re.split(r"[,\s]+", " ".join(vb) if isinstance(vb, list) else vb)
        try:
            na, nb = [float(x) for x in ta if x], [float(x) for x in tb if x]
        except ValueError:
            return False, f"{a.name}: {k} is {va!r}, regenerated {vb!r}"
        if len(na) != len(nb) or any(abs(x - y) > 1.01 * _last_digit(y) for x, y in zip(na, nb)):
            bad = next(((x, y) for x, y in zip(na, nb) if abs(x - y) > 1.01 * _last_digit(y)), (len(na), len(nb)))
            return False, f"{a.name}: {k}: committed {bad[0]}, regenerated {bad[1]}"
    return True, f"{a.name}: {len(fa)} fields equal to {b}"


TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def liberty_limits(text):
    """The limits a Liberty states agree with its tables: every output's max_capacitance is the
    largest load of each of its tables (inside them, and no table entry beyond it), and every input's
    max_transition the largest input slew of the tables of its arcs."""
    lib = L.parse(text)
    bad, n = [], 0
    for c in lib.find("cell"):
        name = c.args[0]
        slews_of = {}
        for pin in c.find("pin"):
            tables = [(t.attr("related_pin"), tab) for t in pin.find("timing") for k in TABLES for tab in t.find(k)]
            if not tables:
                continue
            cap = pin.attr("max_capacitance")
            if cap is None:
                bad.append(f"{name}/{pin.args[0]}: no max_capacitance")
                continue
            for rel, tab in tables:
                n += 1
                i1, i2 = L.numbers(tab.attr("index_1"))[0], L.numbers(tab.attr("index_2"))[0]
                slews_of.setdefault(rel, set()).add(max(i1))
                if max(i2) != float(cap):
                    bad.append(f"{name}/{pin.args[0]}: max_capacitance {cap} but its {tab.kind} ends at {max(i2)}")
        for pin in c.find("pin"):
            if pin.args[0] in slews_of:
                mt = pin.attr("max_transition")
                if mt is None or {float(mt)} != slews_of[pin.args[0]]:
                    bad.append(f"{name}/{pin.args[0]}: max_transition {mt}, its tables end at "
                               f"{sorted(slews_of[pin.args[0]])}")
    return not bad and n > 0, (f"{n} tables end at their pins' stated limits" if not bad
                               else f"{len(bad)} off: {bad[0]}")


def limits_gates():
    """Each limit has a case just past it and one just inside, on each side, that must fail, beside
    the limits as the tables state them, which must pass."""
    def lib(cap="0.3", mt="2.5074"):
        tab = lambda k, v: (f'{k} (t) {{ index_1 ("0.0186, 2.5074"); index_2 ("0.001, 0.3"); '  # noqa: E731
                            f'values ("{v}, {v}", "{v}, {v}"); }}')
        return (f"library (x) {{ cell (c) {{ pin (Y) {{ direction : output; max_capacitance : {cap}; "
                f"timing () {{ related_pin : \"A\"; {tab('cell_rise', '0.1')} {tab('rise_transition', '0.2')} }} }} "
                f"pin (A) {{ direction : input; max_transition : {mt}; }} }} }}")
    cases = [("limits as the tables state them", lib(), True),
             ("max_capacitance just past the largest load of the tables", lib(cap="0.3001"), False),
             ("max_capacitance just inside the largest load (a table entry beyond it)", lib(cap="0.2999"), False),
             ("an input's max_transition just past its tables' largest slew", lib(mt="2.5075"), False),
             ("an input's max_transition just inside its tables' largest slew", lib(mt="2.5073"), False)]
    return [(f"limits gate: {what}: {'passes' if want else 'fails'}", liberty_limits(text)[0] == want)
            for what, text, want in cases]


def _net_shapes(cell, lay, tech):
    """{label: {"Metal1": Region, "Metal2": Region}}: the metal connected to each pin label."""
    li = {n: lay.layer(*tech.layer(n)) for n in ("Metal1", "Via1", "Metal2", "Metal1.text")}
    m1 = [db.Region(p) for p in db.Region(cell.begin_shapes_rec(li["Metal1"])).merged().each()]
    m2 = [db.Region(p) for p in db.Region(cell.begin_shapes_rec(li["Metal2"])).merged().each()]
    v1 = db.Region(cell.begin_shapes_rec(li["Via1"]))
    parent = list(range(len(m1) + len(m2)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i
    for i, a in enumerate(m1):
        va = v1 & a
        if va.is_empty():
            continue
        for j, b in enumerate(m2):
            if not (va & b).is_empty():
                parent[find(i)] = find(len(m1) + j)
    out = {}
    for s in cell.shapes(li["Metal1.text"]).each():
        if not s.is_text():
            continue
        p = s.text.trans.disp
        probe = db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
        roots = {find(i) for i, a in enumerate(m1) if not (a & probe).is_empty()}
        reg = out.setdefault(s.text_string, {"Metal1": db.Region(), "Metal2": db.Region()})
        for i, a in enumerate(m1):
            if find(i) in roots:
                reg["Metal1"] += a
        for j, a in enumerate(m2):
            if find(len(m1) + j) in roots:
                reg["Metal2"] += a
    return out


def lef_pins_on_shapes(lef, gds, tech):
    """Every LEF pin rectangle lies on the GDS metal (same layer) of the net that carries the pin's
    label: a pin moved off its metal, or onto another net's, is caught."""
    lay = db.Layout()
    lay.read(str(gds))
    dbu = lay.dbu
    bad, count, macro, pin, nets, layer = [], 0, None, None, None, None
    for line in Path(lef).read_text().splitlines():
        m = re.match(r"\s*MACRO\s+(\S+)", line)
        if m:
            macro = m.group(1)
            cell = lay.cell(macro)
            nets = _net_shapes(cell, lay, tech) if cell is not None else None
            if nets is None:
                bad.append(f"{macro}: no GDS cell")
        m = re.match(r"\s*PIN\s+(\S+)", line)
        if m:
            pin = m.group(1)
        m = re.match(r"\s*LAYER\s+(\S+)", line)
        if m:
            layer = m.group(1)
        if re.match(r"\s*(END\s+\S+|OBS)", line) and pin and (line.split()[-1] == pin or "OBS" in line):
            pin = None
        m = re.match(r"\s*RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)", line)
        if m and pin and nets is not None:
            count += 1
            x1, y1, x2, y2 = (round(float(v) / dbu) for v in m.groups())
            metal = nets.get(pin, {}).get(layer, db.Region())
            if not (db.Region(db.Box(x1, y1, x2, y2)) - metal).is_empty():
                bad.append(f"{macro}/{pin} {layer} RECT {' '.join(m.groups())} is not on the {layer} of net {pin}")
    return not bad and count > 0, (f"{count} pin rectangles on their nets' metal" if not bad
                                   else f"{len(bad)} off: {bad[0]}")


def warn_lines(out):
    return [l for l in out.splitlines() if re.search(r"\b(Warning|Error)\b", l)]


def sta_reads(lib_path, netlist=STA_NETLIST, work=None):
    """OpenSTA: the Liberty reads with no warning, the netlist of every cell links, and the one
    path through the chain passes through every instance."""
    if shutil.which("sta") is None:
        raise verdict.NoVerdict(f"{Path(lib_path).name}: sta (OpenSTA) not on PATH")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    script = work / "sta.tcl"
    script.write_text(f"read_liberty {Path(lib_path).resolve()}\nread_verilog {Path(netlist).resolve()}\nlink_design sta_every_cell\n"
                      "set_input_transition 0.05 [all_inputs]\nset_load 0.005 [all_outputs]\n"
                      "report_checks -unconstrained -fields {input_pin} -digits 4\n"
                      "puts \"instances [llength [get_cells *]]\"\nexit\n")
    try:  # a hang guard only: reading a Liberty takes a second
        r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                           cwd=work, timeout=pex.HANG_S)
    except subprocess.TimeoutExpired as e:
        raise verdict.NoVerdict(f"{Path(lib_path).name}: sta still running after {pex.HANG_S} s, stopped "
                                f"(hang guard; {work})") from e
    out = r.stdout + r.stderr
    (work / "sta.log").write_text(out)
    warn = warn_lines(out)
    if warn:  # OpenSTA's own verdict on the Liberty and the netlist
        return False, f"{Path(lib_path).name}: {warn[0]} (log {work}/sta.log)"
    if r.returncode != 0 or not re.search(r"^instances \d+$", out, re.M):
        raise verdict.NoVerdict(f"{Path(lib_path).name}: sta exit {r.returncode} without its closing line "
                                f"or an error (log {work}/sta.log)")
    insts = [i for c, i in re.findall(r"\b(\w+)\s+(u\w+)\s*\(", Path(netlist).read_text())
             if not c.startswith("cc_tie")]  # constants start no path
    missing = [i for i in insts if not re.search(rf"\b{i}/", out)]
    m = re.search(r"([\d.]+)\s+data arrival time", out)
    if missing or not m:
        return False, f"{Path(lib_path).name}: path misses {missing[:5]} (log {work}/sta.log)"
    return True, f"{Path(lib_path).name}: {len(insts)} instances on one path, arrival {m.group(1)} ns"


def resim_arc(cell, lib_path, corner_name, pex_dir, work):
    """One arc of the cell from the Liberty table, re-simulated on the extracted netlist."""
    lib = L.parse(Path(lib_path).read_text())
    arc = resim.pick_arc(lib, cell, L.numbers)
    if arc is None:
        raise verdict.NoVerdict(f"{cell}: no timing arc in {lib_path} to re-simulate")
    cdl = ROOT / "cells" / cell / f"{cell}.cdl"
    ports = pex.pins_of(cdl.read_text(), cell, cdl)[0]
    corner = dict(Tech().corners[corner_name], name=corner_name)
    d = resim.measure(cell, Path(pex_dir) / f"{cell}.spice", ports, arc, corner, work)
    if not (math.isfinite(d) and math.isfinite(arc[6]) and arc[6] > 0):
        raise verdict.NoVerdict(f"{cell}: re-simulated {d} ns against a table value {arc[6]} ns ({lib_path}, {work})")
    err = d / arc[6] - 1
    return abs(err) <= RESIM_TOL, (f"{arc[0]}->{arc[1]} rise at slew {arc[4]} ns, load {arc[5]} pF: table "
                                   f"{arc[6]:.4g} ns, re-simulated {d:.4g} ns ({err * 100:+.1f}%)")


CORNER_OF = {"typ": "tt", "slow": "ss", "fast": "ff"}


def committed_libs():
    return sorted(VIEWS.glob("cc_cells_*.lib"))


def corner_of(lib_path):
    return CORNER_OF[Path(lib_path).name.split("_")[2]]


def run_checks(res, names, tech, built_dir, cells_dir, pex_dir, work, pool):
    """The `views` group of tests/run_tests.py. Every check runs through verdict.check: one that cannot
    run is a FAIL with its reason."""
    work = Path(work)
    check = verdict.check
    res.add("views", "committed LEF equals the regenerated one",
            *check(lef_equal, VIEWS / "cc_cells.lef", Path(cells_dir) / "cc_cells.lef"))
    res.add("views", "LEF pins lie on their nets' GDS metal",
            *check(lef_pins_on_shapes, Path(cells_dir) / "cc_cells.lef", Path(cells_dir) / "cc_cells.gds", tech))
    libs = committed_libs()
    res.add("views", "committed Liberty at three corners", len(libs) == 3, ", ".join(p.name for p in libs))
    for lib in libs:
        res.add("views", f"committed {lib.name} equals the regenerated one",
                *check(liberty_equal, lib, Path(built_dir) / lib.name))
        res.add("views", f"OpenSTA reads {lib.name} and times every cell",
                *check(sta_reads, lib, work=work / "sta" / lib.stem))
        res.add("views", f"{lib.name}: max_transition and max_capacitance agree with its tables",
                *check(liberty_limits, lib.read_text()))
    for name, ok in limits_gates():
        res.add("views", name, ok)
    typ = next((p for p in libs if corner_of(p) == "tt"), None)
    timed = [n for n in names if not n.startswith(PHYSICAL) and not n.startswith("cc_tie")]
    jobs = {n: pool.submit(check, resim_arc, n, typ, "tt", pex_dir, work / "resim" / n) for n in timed}
    for n, j in jobs.items():
        res.add("views", f"{n}: one arc re-simulated within {RESIM_TOL:.0%} of the typ table", *j.result())


def run_damages(res, tech, cells_dir, pex_dir, work):
    """Damaged copies of the views; each must be caught by the check named: the check runs to a
    verdict, and it fails on the damage (verdict.damage). One that cannot run catches nothing."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    damage = verdict.damage
    # A LEF pin moved off its shape: the full adder's A rectangles shifted 0.6 um right.
    bad = work / "moved_pin.lef"
    try:
        move_lef_pin(Path(cells_dir) / "cc_cells.lef", bad, "cc_fa_mirror_1", "A", 0.6)
    except Exception as e:  # noqa: BLE001  a damage that cannot be made catches nothing
        bad = work / "moved_pin_not_made.lef"
        res.add("damage", "LEF pin moved: the damaged LEF was made", False, str(e))
    res.add("damage", "LEF pin A of cc_fa_mirror_1 moved off its shape is caught",
            *damage(lef_pins_on_shapes, bad, Path(cells_dir) / "cc_cells.gds", tech,
                    expect=lambda d: "cc_fa_mirror_1/A " in d))
    res.add("damage", "LEF pin moved: committed-equals-regenerated check fails",
            *damage(lef_equal, bad, Path(cells_dir) / "cc_cells.lef", expect=lambda d: " differs from " in d))

    # A Liberty delay halved: the full adder's re-simulated arc table, every value halved.
    typ = next(p for p in committed_libs() if corner_of(p) == "tt")
    text = typ.read_text()
    bad = work / typ.name
    halve_first_table(typ, bad, "cc_fa_mirror_1", "cell_rise")
    res.add("damage", "Liberty delay halved (cc_fa_mirror_1) is caught by the arc re-simulation",
            *damage(resim_arc, "cc_fa_mirror_1", bad, "tt", pex_dir, work / "resim_halved"))
    res.add("damage", "Liberty delay halved: committed-equals-regenerated check fails",
            *damage(liberty_equal, bad, typ, expect=lambda d: "committed" in d and "regenerated" in d))

    # A Liberty that lost a cell: OpenSTA cannot link the netlist of every cell.
    s = text.index("  cell (cc_majn_1)")
    e = text.index("  cell (", s + 10)
    bad = work / "no_majn.lib"
    bad.write_text(text[:s] + text[e:])
    res.add("damage", "Liberty without cc_majn_1 fails the OpenSTA check",
            *damage(sta_reads, bad, work=work / "sta_no_majn", expect=lambda d: "cc_majn_1" in d))


def move_lef_pin(src, dst, macro, pin, dx):
    """A copy of a LEF with every RECT of one macro's pin moved dx um to the right."""
    lef = Path(src).read_text()
    start = lef.index(f"MACRO {macro}\n")
    a = lef.index(f"  PIN {pin}\n", start)
    b = lef.index(f"  END {pin}\n", a)
    moved, n = re.subn(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)",
                       lambda m: f"RECT {float(m.group(1)) + dx:g} {m.group(2)} {float(m.group(3)) + dx:g} {m.group(4)}",
                       lef[a:b])
    if not n:
        raise verdict.NoVerdict(f"{src}: pin {macro}/{pin} has no RECT to move")
    Path(dst).write_text(lef[:a] + moved + lef[b:])


def halve_first_table(src, dst, cell, table):
    """A copy of a Liberty with every value of the cell's first `table` halved."""
    text = Path(src).read_text()
    c0 = text.index(f"cell ({cell})")
    t0 = text.index(table, c0)
    v0 = text.index("values", t0)
    v1 = text.index(");", v0)
    halved = re.sub(r"[-\d.]+(?:e[-+]?\d+)?", lambda m: f"{float(m.group(0)) / 2:.5g}", text[v0 + 6:v1])
    Path(dst).write_text(text[:v0 + 6] + halved + text[v1:])
