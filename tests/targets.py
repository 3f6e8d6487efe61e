"""The mission's figures and rows, each as a check (group `targets`): what it asks, its target, and a
function that measures this project against it. UNMET.md lists the ones not met yet (tests/lib/unmet.py
judges the two together). A check returns (ok, measured, report): `measured` one line that says the
figure, `report` the file that holds it. A check that cannot measure raises: no verdict, never a miss.

Targets are numbers of the mission (../shared/notes/mission.md), kept here once; UNMET.md's target
column is checked against them.
"""
import functools
import json
import re
from collections import namedtuple
from pathlib import Path

import sys
sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import kit  # noqa: E402
from lib import cdl  # noqa: E402
import liberty  # noqa: E402
import unmet  # noqa: E402
from verdict import NoVerdict  # noqa: E402
import target_majn_leak  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
Target = namedtuple("Target", "what target fn")

CHAR_WALL_S = 600            # every cell x 3 corners on 2 cores, in seconds
CHAR_CHEAPER = 20            # times cheaper than the characterisation method of commit 1f3b297
XOR_AREA = 1.10              # XOR2/XNOR2 area against the kit's cell of the same function
MAJ16_DEVICES = 16           # the majority adder's devices (transistors and MOS capacitors)
CORNERS_1V5 = ((1.50, 25), (1.35, 125), (1.65, -40))   # the kit's 1.5 V Liberty corners (V, C)
REPORT = "docs/reports/targets.md"   # where `make report` puts this group's report


def _rel(p):
    return str(Path(p).resolve().relative_to(ROOT)) if str(Path(p).resolve()).startswith(str(ROOT)) else str(p)


def _read(ctx, path, what):
    path = ctx.root / path
    if not path.is_file():
        raise NoVerdict(f"{what}: report {_rel(path)} missing")
    return path.read_text()


# ---------------------------------------------------------------- characterisation speed
def char_speed_report(text, where="docs/reports/char_speed.md"):
    """(wall s, cores, [(cell, ratio per grid point)]) from char/bench_speed.py's report."""
    wall = re.search(r"\*\*Every cell x 3 corners: (\d+(?:\.\d+)?) s wall\*\*", text)
    cores = re.search(r"pinned with taskset to (\d+) cores", text)
    if not wall or not cores:
        raise NoVerdict(f"{where}: no line 'Every cell x 3 corners: N s wall' or no core count")
    ratios = []
    for m in re.finditer(r"^\| (cc_\w+) \| [\d.]+ \| [\d.]+ \| [\d.]+ \| ([\d.]+) \|$", text, re.M):
        ratios.append((m.group(1), float(m.group(2))))
    if not ratios:
        raise NoVerdict(f"{where}: no row of the old-against-new table (cell | old | new | ratio | per point)")
    return float(wall.group(1)), int(cores.group(1)), ratios


def char_10min(ctx):
    wall, cores, _ = char_speed_report(_read(ctx, "docs/reports/char_speed.md", "char-10min"))
    if cores != 2:
        raise NoVerdict(f"docs/reports/char_speed.md: run on {cores} cores, the target is for 2")
    return wall <= CHAR_WALL_S, f"{wall:g} s wall on 2 cores", "docs/reports/char_speed.md"


def least_ratio(ratios):
    """The cell whose ratio is least: the characterisation is as much cheaper as its worst cell."""
    return min(ratios, key=lambda r: r[1])


def char_20x(ctx):
    _, _, ratios = char_speed_report(_read(ctx, "docs/reports/char_speed.md", "char-20x"))
    cell, r = least_ratio(ratios)
    rest = ", ".join(f"{c} {x:g}x" for c, x in ratios if c != cell)
    return (r >= CHAR_CHEAPER, f"least {r:g}x per grid point ({cell}); {rest}",
            "docs/reports/char_speed.md")


# ---------------------------------------------------------------- cells
def area_ratios(ours, kits, pairs):
    """[(our cell, ratio)] of our LEF area over the kit cell's, for each (ours, kit) pair."""
    out = []
    for a, k in pairs:
        if a not in ours or k not in kits:
            raise NoVerdict(f"xor-area: {a if a not in ours else k} has no SIZE in its LEF")
        out.append((a, ours[a][0] * ours[a][1] / (kits[k][0] * kits[k][1])))
    return out


def greatest_ratio(ratios):
    """The cell whose area ratio is greatest: the pair is as close to the kit as its worst cell."""
    return max(ratios, key=lambda r: r[1])


def xor_area(ctx):
    ours = kit.lef_sizes(ctx.views / "cc_cells.lef")
    ratios = area_ratios(ours, kit.lef_sizes(ctx.kit_lef), (("cc_xor2_1", "sg13g2_xor2_1"), ("cc_xnor2_1", "sg13g2_xnor2_1")))
    cell, worst = greatest_ratio(ratios)
    return (worst <= XOR_AREA, ", ".join(f"{c} {r:.2f}x" for c, r in ratios) + f" the kit's area (worst {cell})",
            _rel(ctx.views / "cc_cells.lef"))


def cdl_devices(text, cell, where):
    """(transistors, MOS capacitors) of one cell's CDL (lib/cdl.py); a CDL without it is no verdict."""
    try:
        return cdl.devices(text, cell, where)
    except ValueError as e:
        raise NoVerdict(str(e)) from None


def maj16_16t(ctx):
    cdl = ctx.root / "cells" / "cc_fa_maj16_1" / "cc_fa_maj16_1.cdl"
    if not cdl.is_file():
        raise NoVerdict(f"maj16-16t: {_rel(cdl)} missing")
    t, c = cdl_devices(cdl.read_text(), "cc_fa_maj16_1", _rel(cdl))
    return t + c <= MAJ16_DEVICES, f"{t + c} devices ({t} transistors, {c} MOS capacitors)", _rel(cdl)


PT10 = "cc_fa_pt10_1"


def pt10_10t(ctx):
    """The bare 10-transistor adder (drawn, kept out of the library) on its extracted netlist in the
    test bed of group sim, at tt and ss: every transition must be right."""
    import sys
    sys.path.insert(0, str(ROOT))
    from char import simulate
    kind, b = simulate.prepare(PT10, ctx.cells, ctx.work / "pt10")
    t, _ = cdl_devices((ctx.root / "cells" / PT10 / f"{PT10}.cdl").read_text(), PT10, f"cells/{PT10}")
    parts, ok = [], t == 10
    for c in ("tt", "ss"):
        x = simulate.run([(kind, b)], dict(ctx.tech.corners[c], name=c), ctx.work / "pt10")[PT10]
        right = x["transitions"] - len({m[0] for m in x["mismatches"]})
        ok = ok and x["ok"] and right == x["transitions"]
        parts.append(f"{right}/{x['transitions']} right at {c}")
    return ok, f"{t} transistors; " + ", ".join(parts), REPORT


# ---------------------------------------------------------------- Liberty
def libs(ctx):
    """[(file, parsed Liberty)] of the committed views, each file parsed once per run."""
    files = sorted(ctx.views.glob("cc_cells_*.lib"))
    if not files:
        raise NoVerdict(f"no Liberty in {_rel(ctx.views)}")
    return [(f, _parsed(f, f.stat().st_mtime_ns)) for f in files]


@functools.lru_cache(maxsize=16)
def _parsed(path, mtime_ns):
    return liberty.parse(Path(path).read_text())


def lib_corners(ctx):
    """[(file, nom_voltage, nom_temperature)] of the committed Liberty."""
    out = []
    for f, g in libs(ctx):
        v, t = g.attr("nom_voltage"), g.attr("nom_temperature")
        if v is None or t is None:
            raise NoVerdict(f"{_rel(f)}: no nom_voltage or nom_temperature")
        out.append((f.name, float(v), float(t)))
    return out


def corners_1v5(ctx):
    have = lib_corners(ctx)
    lacking = [(v, t) for v, t in CORNERS_1V5 if not any(abs(hv - v) < 1e-6 and abs(ht - t) < 1e-6 for _, hv, ht in have)]
    return (not lacking, "views hold " + ", ".join(f"{v:.2f} V {t:g} C" for _, v, t in have) +
            ("; none at " + ", ".join(f"{v:.2f} V {t:g} C" for v, t in lacking) if lacking else ""), "views/")


def reset_pin_power(ctx):
    """Every cell with a reset pin R has internal_power on R in every Liberty."""
    lacking, with_r, files = {}, 0, libs(ctx)
    for f, lib in files:
        for cell in lib.find("cell"):
            pin = cell.find("pin", "R")
            with_r += bool(pin)
            if pin and not pin[0].find("internal_power"):
                lacking.setdefault(cell.args[0], []).append(f.name)
    if not with_r:
        raise NoVerdict("liberty-reset-energy: no cell with a pin R in views/")
    if not lacking:
        return True, f"internal_power on pin R of every reset cell ({with_r} cells x corners)", "views/"
    return False, "pin R has no internal_power in " + ", ".join(
        f"{c} ({len(fs)} of {len(files)} Liberty files)" for c, fs in sorted(lacking.items())), "views/"


# ---------------------------------------------------------------- the die
def die_lvs(ctx):
    text = _read(ctx, "docs/reports/die.md", "die-lvs")
    m = re.search(r"^\| LVS of the whole die[^|]*\| (PASS|FAIL) \| ([^|]*)\|", text, re.M)
    if not m:
        raise NoVerdict("docs/reports/die.md: no row 'LVS of the whole die'")
    pads = len(re.findall(r"\b(?:NoMatch|Mismatch)\b", m.group(2)))
    core = re.search(r"^\| LVS of the core[^|]*\| (PASS|FAIL) \|", text, re.M)
    ok = m.group(1) == "PASS"
    return (ok, ("match" if ok else f"mismatch, {pads} kit pad-library cells not matched") +
            f"; core LVS {'match' if core and core.group(1) == 'PASS' else 'not matched' if core else 'not run'}",
            "docs/reports/die.md")


def die_adders(ctx):
    """A ring and array copies of every library full adder in the die netlist."""
    adders = [c for c in ctx.cell_names if c.startswith("cc_fa_")]
    die_v = ctx.root / "flow" / "die" / "cc_die.v"
    if not die_v.is_file() or not adders:
        raise NoVerdict(f"die-adders: {_rel(die_v)} missing or no library adder listed")
    text = die_v.read_text()
    top = re.search(r"^module cc_die\b.*?^endmodule", text, re.M | re.S)
    if not top:
        raise NoVerdict(f"{_rel(die_v)}: no module cc_die")
    rings = [a for a in adders if re.search(rf"^\s*cc_ro_{a[3:]}_\d+\s", top.group(0), re.M)]
    copies = [a for a in adders if re.search(rf"^\s*{a}\s", top.group(0), re.M)]
    miss = lambda got: [a for a in adders if a not in got]  # noqa: E731
    ok = not miss(rings) and not miss(copies)
    return (ok, f"rings {len(rings)}/{len(adders)}, array copies {len(copies)}/{len(adders)}" +
            (f"; none of {', '.join(sorted(set(miss(rings) + miss(copies))))}" if not ok else ""), _rel(die_v))


# ---------------------------------------------------------------- not built yet
def built(path, what):
    def fn(ctx):
        p = ctx.root / path
        return p.exists(), (f"{path} present" if p.exists() else f"not built: no {path}"), path
    fn.__doc__ = f"{what}: present once {path} exists (the issue that builds it gives it its full check)."
    return fn


TARGETS = {
    "char-10min": Target("every cell x 3 corners characterised on 2 cores",
                         f"<= {CHAR_WALL_S} s", char_10min),
    "char-20x": Target("characterisation cheaper than the method of commit 1f3b297, per grid point, least over the cells compared",
                       f">= {CHAR_CHEAPER}x", char_20x),
    "xor-area": Target("XOR2/XNOR2 area against the kit's", f"<= {XOR_AREA:.2f}x", xor_area),
    "pt10-10t": Target("the 10T pass-transistor adder in 10-transistor form, every transition right after extraction at tt and ss",
                       "10 transistors, 56/56 at tt and ss", pt10_10t),
    "maj16-16t": Target("the 16T majority adder in 16 or fewer devices", f"<= {MAJ16_DEVICES} devices", maj16_16t),
    "majn-evaluate-leakage": Target("MAJ-not evaluate-mode static power in the Liberty leakage (cc_majn_1, cc_fa_mxc_1, cc_fa_maj16_1 at tt)",
                                    f"leakage_power of every evaluate state within {target_majn_leak.TOL:.0%} of the measured",
                                    lambda ctx: target_majn_leak.check(ctx)),
    "liberty-reset-energy": Target("the energy drawn through the reset pin R in the Liberty of every reset cell",
                                   "internal_power on every pin R", reset_pin_power),
    "corners-1v5": Target("the kit's 1.5 V corners in the Liberty",
                          ", ".join(f"{v:.2f} V {t:g} C" for v, t in CORNERS_1V5), corners_1v5),
    "die-lvs": Target("whole-die LVS with the pad cells (make die-lvs)", "match", die_lvs),
    "die-adders": Target("a ring and array copies of every library full adder on the test die",
                         "every cc_fa_* of the library", die_adders),
    "compressor-4-2": Target("4:2 compressors from the library's cells (mission, next release)", "built and checked",
                             built("flow/compressor", "4:2 compressor")),
    "carry-select": Target("carry-select slices from the library's cells (mission, next release)", "built and checked",
                           built("flow/carry_select", "carry-select slice")),
    "orfs-dropin": Target("the library usable in OpenROAD-flow-scripts from our docs alone (mission)", "built and checked",
                          built("flow/orfs", "OpenROAD-flow-scripts drop-in")),
}


class Ctx:
    """Where a check reads and writes: the tree, the built cells, the committed views, its work folder,
    the technology, the library's cell names, the kit's LEF (a gate case points these at its own files)."""
    def __init__(self, root, cells, views, work, tech, cell_names, kit_lef=kit.STDCELL / "lef" / "sg13g2_stdcell.lef"):
        self.root, self.cells, self.views, self.work = Path(root), Path(cells), Path(views), Path(work)
        self.tech, self.cell_names, self.kit_lef = tech, cell_names, Path(kit_lef)


def measure(ctx, targets=TARGETS, pool=None):
    """{id: dict(ok, measured, report, what, target, error)}; ok None when the check reached no verdict."""
    def one(cid, t):
        w = ctx.work / cid
        c = Ctx(ctx.root, ctx.cells, ctx.views, w, ctx.tech, ctx.cell_names, ctx.kit_lef)
        try:
            w.mkdir(parents=True, exist_ok=True)
            ok, measured, report = t.fn(c)
            if ok not in (True, False):
                raise NoVerdict(f"{cid}: the check returned {ok!r}")
            return dict(ok=ok, measured=unmet.cell_text(measured), report=report, what=t.what, target=t.target, error="")
        except Exception as e:  # noqa: BLE001  no verdict: a FAIL even when listed
            return dict(ok=None, measured="", report="", what=t.what, target=t.target,
                        error=f"{type(e).__name__}: {e}")
    jobs = {cid: (pool.submit(one, cid, t) if pool else None) for cid, t in targets.items()}
    return {cid: (j.result() if j else one(cid, targets[cid])) for cid, j in jobs.items()}


def run(res, ctx, pool=None, unmet_path=unmet.UNMET, out_dir=None, targets=TARGETS):
    """Group `targets`: every check measured, judged against UNMET.md; rows PASS, FAIL or MISS.
    Writes targets.json (for `make unmet-update`) and targets.md into out_dir."""
    outcomes = measure(ctx, targets, pool=pool)
    registry = {cid: (t.what, t.target) for cid, t in targets.items()}
    try:
        listed = unmet.read(unmet_path)
    except unmet.UnmetError as e:
        res.add("targets", "UNMET.md read", False, str(e))
        listed = []
    for name, status, detail in unmet.judge(outcomes, listed, registry):
        if status == "MISS":
            res.miss("targets", name, detail)
        else:
            res.add("targets", name, status == "PASS", detail)
    if out_dir:
        out_dir = Path(out_dir)
        out_dir.mkdir(parents=True, exist_ok=True)
        (out_dir / "targets.json").write_text(json.dumps(outcomes, indent=1))
        lines = ["# The mission's targets", "",
                 "Written by `tests/run_tests.py` (group targets) from this run: each target of tests/targets.py, "
                 "what this project measures against it, and the report that holds the figure. UNMET.md lists "
                 "those not met.", "", "| check | what | measured | report | target | verdict |",
                 "|---|---|---|---|---|---|"]
        for cid, o in outcomes.items():
            verdict = "met" if o["ok"] else ("not met" if o["ok"] is False else f"no verdict: {o['error']}")
            lines.append("| " + " | ".join(unmet.cell_text(x) for x in
                                           (cid, o["what"], o["measured"], o["report"], o["target"], verdict)) + " |")
        (out_dir / "targets.md").write_text("\n".join(lines) + "\n")
    return outcomes
