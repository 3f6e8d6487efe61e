"""cinder-carry test run: unit tests, bad-input handling, kit DRC and LVS of every cell and of the
abutment array, the XOR against kit cells, and the damage harness. Ends with `N passed, N failed`.

    $PYTHON_EXE tests/run_tests.py [--only unit,bad,drc,lvs,xor,sim,views,method,block,ring,die,damage,gates,targets] [--jobs N]
"""
import argparse
import os
import shutil
import subprocess
import sys
import time
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lib import cdl, kit  # noqa: E402
import verdict  # noqa: E402  tests/lib/verdict.py (kit puts tests/lib on the path)
from lib.tech import ROOT, TECH_FILE, Tech  # noqa: E402
import char_method  # noqa: E402
import damage  # noqa: E402
import house_rules  # noqa: E402
import report  # noqa: E402
import targets  # noqa: E402
import views  # noqa: E402
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from char import simulate  # noqa: E402

BUILD = ROOT / "build"
CELLS = BUILD / "cells"
WORK = BUILD / "checks"
GEN = BUILD / "cinder-gen"


class Results:
    """The run's rows; `echo` prints each as it comes (off for rows a gate case keeps to itself). A
    listed miss (a check of UNMET.md that fails as listed: tests/lib/unmet.py) is counted apart."""
    def __init__(self, echo=True):
        self.passed, self.failed, self.missed, self.rows, self.echo = 0, 0, 0, [], echo

    def miss(self, group, name, detail=""):
        self.missed += 1
        self.rows.append((group, name, None, detail))
        if self.echo:
            print(f"MISS [{group}] {name}: {detail}", flush=True)

    def add(self, group, name, ok, detail=""):
        self.passed += ok
        self.failed += not ok
        self.rows.append((group, name, ok, detail))
        detail = " / ".join(l.strip() for l in str(detail).splitlines() if l.strip())  # one line a check
        if self.echo:
            print(f"{'PASS' if ok else 'FAIL'} [{group}] {name}{': ' + detail if detail else ''}", flush=True)


def cell_names(which="--list"):
    out = subprocess.run([str(GEN), which], capture_output=True, text=True, check=True)
    return out.stdout.split()


DRAFTS_GDS = CELLS / "checks" / "cc_drafts.gds"  # cells drawn but kept out of the library


def run_unit(res):
    out = subprocess.run([str(BUILD / "cc-unit-tests")], capture_output=True, text=True)
    last = (out.stdout.strip().splitlines() or [""])[-1]
    try:
        p, f = int(last.split()[0]), int(last.split()[2])
    except (ValueError, IndexError):
        res.add("unit", "cc-unit-tests", False, f"no summary line: {out.stderr[-500:]}")
        return
    res.add("unit", f"cc-unit-tests ({p} passed, {f} failed)", out.returncode == 0 and f == 0 and p > 0,
            out.stderr.strip()[-800:])


def run_bad_input(res):
    tmp = WORK / "bad"
    shutil.rmtree(tmp, ignore_errors=True)
    tmp.mkdir(parents=True)

    def gen(args, out):
        return subprocess.run([str(GEN), *args, "--out", str(out)], capture_output=True, text=True)

    out = tmp / "unknown"
    r = gen(["--tech", str(TECH_FILE), "--cell", "cc_nand9"], out)
    res.add("bad", "unknown cell name", r.returncode != 0 and "cc_nand9" in r.stderr
            and not out.exists() and not Path(str(out) + ".partial").exists(), r.stderr.strip())

    # A technology file lacking one rule the generator uses; an earlier good output must go too.
    bad_tech = tmp / "no_m1b.tech"
    bad_tech.write_text("".join(l for l in TECH_FILE.read_text().splitlines(True) if not l.startswith("rule     M1.b ")))
    out = tmp / "norule"
    gen(["--tech", str(TECH_FILE), "--cell", "cc_inv_1"], out)
    r = gen(["--tech", str(bad_tech), "--cell", "cc_inv_1"], out)
    res.add("bad", "rule missing from technology file", r.returncode != 0 and "M1.b" in r.stderr
            and str(bad_tech) in r.stderr and not (out / "cc_cells.gds").exists(), r.stderr.strip())

    r = gen(["--tech", str(tmp / "absent.tech")], tmp / "notech")
    res.add("bad", "technology file missing", r.returncode != 0 and "absent.tech" in r.stderr, r.stderr.strip())

    env = dict(os.environ, PDK_ROOT=str(tmp / "nokit"))
    r = subprocess.run([sys.executable, "-c", "import sys; sys.path.insert(0, 'tests'); from lib import kit; kit.require_kit()"],
                       cwd=ROOT, env=env, capture_output=True, text=True)
    res.add("bad", "kit path missing", r.returncode != 0 and "nokit" in r.stderr, r.stderr.strip())

    env = dict(os.environ, PYTHON_EXE=str(tmp / "no_python"))
    r = subprocess.run([sys.executable, "-c", "import sys; sys.path.insert(0, 'tests'); from lib import kit; kit.python_exe()"],
                       cwd=ROOT, env=env, capture_output=True, text=True)
    res.add("bad", "kit tool missing", r.returncode != 0 and "no_python" in r.stderr, r.stderr.strip())


def run_docs(res):
    """docs/template.md must carry the template table exactly as the generator derives it."""
    gen = subprocess.run([str(GEN), "--tech", str(TECH_FILE), "--template"], capture_output=True, text=True)
    doc = (ROOT / "docs" / "template.md").read_text()
    begin, end = "<!-- template:begin -->\n", "\n<!-- template:end -->"
    table = doc[doc.find(begin) + len(begin):doc.find(end)] if begin in doc and end in doc else None
    res.add("bad", "docs/template.md table equals the generator's template", gen.returncode == 0
            and table is not None and table.strip() == gen.stdout.strip(),
            "" if table is not None else "markers missing in docs/template.md")


DRC_THREADS = 1  # set in main(): cores per concurrent DRC
CPUS = len(os.sched_getaffinity(0))  # the cores this run may use (CI may pin fewer than the host has)


def drc_one(gds, top, tag=""):
    counts = kit.drc(gds, top, WORK / "drc" / f"{top}{tag}", threads=DRC_THREADS)
    return sum(counts.values()), counts


def lvs_one(cell, gds, top, cell_cdl=None, tag=""):
    net = WORK / "lvs" / f"{top}{tag}.cdl"
    net.parent.mkdir(parents=True, exist_ok=True)
    net.write_text(cdl.tapped_netlist(cell, cell_cdl=cell_cdl))
    return kit.lvs(gds, net, top, WORK / "lvs" / f"{top}{tag}")


def run_drc(res, names, pool, summary, work=None, runner=None):
    """Every cell between its taps in one kit DRC run, since a small run is almost all the deck's
    fixed cost: the assemblies sit kit.DRC_APART_UM apart in one layout, and each marker is charged
    to the one whose box (grown by half that) holds it; a marker in no box fails the run. Two damaged
    copies ride along, each beside its undamaged twin, and each alone must be charged: cc_inv_1 with a
    Metal1 spacing fault, and cc_tielo whose taps lost their substrate ties (a latch-up fault, the
    rule that reaches furthest on drawn layers: caught only if no neighbour's tie is in reach).
    The abutment array (large) has its own run beside the combined one. `work` and `runner` (a fake of
    the kit's run_drc.py) serve the gate test of a run that gives no verdict (tests/gates_checks.py)."""
    from lib import layout
    work = Path(work or WORK / "drc_all")
    shutil.rmtree(work, ignore_errors=True)

    def abutment_run():
        counts = kit.drc(CELLS / "checks" / "cc_abutment_array.gds", "cc_abutment_array", work / "abutment",
                         threads=DRC_THREADS, runner=runner)
        return sum(counts.values()), counts
    abutment = pool.submit(abutment_run)
    faults = {"cc_inv_1": (damage.Damage("Metal1 of A 0.1 um from Y", "cc_inv_1",
                                         lambda lay, c, t: layout.metal_beside(lay, c, t, "A", "Y", 0.1), "drc:M1.b"),
                           {"M1.b"}),
              "cc_tielo": (damage.Damage("substrate ties of its taps removed", "cc_tielo",
                                         lambda lay, c, t: layout.remove_upper_shapes(lay, lay.cell("cc_tap"),
                                                                                      t.layer("Activ"), lower=True),
                                         "drc:LU.b"), {"LU.b"})}
    damaged = {n: damage.make_copy(CELLS, f, work / "damaged" / n, Tech()) for n, (f, _) in faults.items()}
    parts = {}
    for n in names:
        parts[n] = (CELLS / "checks" / f"{n}_tapped.gds", f"{n}_tapped")
        if n in damaged:
            parts[f"{n}_damaged"] = (damaged[n][0], f"{n}_tapped")
    boxes = layout.place_apart({f"{n}_tapped": p for n, p in parts.items()}, work / "cc_drc_all.gds", "cc_drc_all",
                               kit.DRC_APART_UM)
    combined = pool.submit(kit.drc_markers, work / "cc_drc_all.gds", "cc_drc_all", work / "run", threads=DRC_THREADS,
                           runner=runner)
    try:
        charged, stray = layout.charge(combined.result(), boxes, kit.DRC_APART_UM / 2)
        counts, failure = {n: charged[f"{n}_tapped"] for n in parts}, None
    except Exception as e:  # noqa: BLE001  a run without a verdict fails every cell and catches nothing
        counts, stray, failure = None, [], f"no verdict: {e}"
    for n in names:
        if failure:
            summary.setdefault(n, {})["drc"] = None
            res.add("drc", f"{n} (alone between taps)", False, failure)
            continue
        total = sum(counts[n].values())
        summary.setdefault(n, {})["drc"] = total
        res.add("drc", f"{n} (alone between taps)", total == 0, f"{total} errors {counts[n]}" if total else "0 errors")
    if stray:
        res.add("drc", "every marker of the combined run in one cell's box", False,
                f"{len(stray)} outside: {sorted(stray)} (see {work / 'run'})")
    try:
        total, rules = abutment.result()
        ok, detail = total == 0, (f"{total} errors {rules}" if total else "0 errors")
    except Exception as e:  # noqa: BLE001
        total, ok, detail = None, False, f"no verdict: {e}"
    summary.setdefault("cc_abutment_array", {})["drc"] = total
    res.add("drc", "cc_abutment_array (every cell beside every cell)", ok, detail)
    for n, (f, rules) in faults.items():
        res.add("damage", f"drc: {f.name} ({n}) in the combined run is charged to that copy only",
                *drc_charged_alone(counts, stray, failure, n, rules, damaged[n][1]))


def drc_charged_alone(counts, stray, failure, n, rules, what):
    """(caught, detail) of one damaged copy in the combined DRC run: the run reached its verdict, the
    rules expected fired on that copy, and nothing was charged to any undamaged assembly or left
    outside every box."""
    if failure:
        return False, f"{what}; NOT caught: {failure}"
    got = counts[f"{n}_damaged"]
    others = {m: c for m, c in counts.items() if not m.endswith("_damaged") and c}
    return (rules <= set(got) and not others and not stray,
            f"{what}; charged {got}, others {others or 'nothing'}, outside every box {len(stray)}")


def run_lvs(res, names, pool, summary):
    jobs = {n: pool.submit(verdict.check, lvs_one, n, CELLS / "checks" / f"{n}_tapped.gds", f"{n}_tapped")
            for n in names}
    for n, j in jobs.items():
        ok, text = j.result()
        summary.setdefault(n, {})["lvs"] = "match" if ok else ("no verdict" if text.startswith("no verdict") else "MISMATCH")
        res.add("lvs", n, ok, text)


SIM_CORNERS = ("tt", "ss")  # in CI; `make sim-ff` adds the fast corner
# The order groups start in (the longest first, from docs/reports/ci_time.md).
LONGEST_FIRST = ("ring", "method", "damage", "sim", "block", "drc", "views", "gates", "lvs", "targets", "unit", "die", "xor",
                 "bad")
# The gate tests of the checks themselves (group `gates`): one module per area, each with run(res, work).
GATE_AREAS = ("checks", "char", "ring", "die", "unmet", "rules")


def sim_one(cell, tapped=None, model=None, tag="", corner="tt"):
    """Extraction and test bed of one cell (optionally a damaged layout or model) at one corner.
    (ok, detail) when the bench ran to a verdict; an extraction or a run that fails (an extracted
    netlist that lacks the cell's pins, an ngspice crash, a missing sample) raises: no verdict."""
    work = WORK / "sim" / f"{cell}{tag}"
    kind, b = simulate.prepare(cell, CELLS, work, model=model, tapped=tapped)
    tech = Tech()
    r = simulate.run([(kind, b)], dict(tech.corners[corner], name=corner), work)[cell]
    return r["ok"], f"{len(r.get('mismatches', []))} mismatches" if kind == "logic" else str(r)


def _volts(v):
    """A level for a detail line; a level not measured says so (its check has already failed)."""
    return "not measured" if v is None else f"{v:.3f} V"


def run_sim(res, names, summary, tech, corners, pool):
    work = WORK / "sim" / "all"
    prep_jobs = {n: pool.submit(simulate.prepare, n, CELLS, work) for n in names}
    preps, broken = {}, {}
    for n, j in prep_jobs.items():
        try:
            preps[n] = j.result()
        except Exception as e:  # noqa: BLE001  an extraction that fails is no verdict: FAIL at every corner
            broken[n] = f"no verdict: extraction or bench of {n} failed: {e}"
    # One ngspice session per cell and corner, all at once: in one deck for every cell, each cell's
    # edges would set the time steps of all (the datasheet keeps that form: char/datasheet.py).
    runs = {(n, c): pool.submit(simulate.run, [p], dict(tech.corners[c], name=c), work / n)
            for c in corners for n, p in preps.items()}
    for c in corners:
        for n in names:
            if n in broken:
                res.add("sim", f"{n} at {c}", False, broken[n])
                continue
            try:
                x = runs[(n, c)].result()[n]
            except Exception as e:  # noqa: BLE001
                res.add("sim", f"{n} at {c}", False, f"no verdict: {e}")
                continue
            summary.setdefault(n, {}).setdefault("sim", {})[c] = x
            if x["kind"] == "logic":
                ok = x["ok"] and x["full_swing"]
                lv = "; ".join(f"{o}: high >= {_volts(v['high_min'])}, low <= {_volts(v['low_max'])}"
                               for o, v in x["levels"].items())
                detail = f"{x['transitions']} transitions, {len(x['mismatches'])} mismatches, {lv}"
            elif x["kind"] == "tie":
                ok, detail = x["ok"], f"level {_volts(x['level'])} with {x['load_ua']} uA load"
            else:
                amps = "no current read" if x["supply_ua"] is None else f"{x['supply_ua'] * 1000:.3g} nA"
                ok, detail = x["ok"], f"supply {amps} (limit {x['limit_ua']} uA)"
            res.add("sim", f"{n} at {c}", ok, detail)


def run_xor(res, names, summary, tech):
    from lib import layout
    kit_gds = kit.STDCELL / "gds" / "sg13g2_stdcell.gds"
    found = layout.compare_with_kit(CELLS / "cc_cells.gds", kit_gds, tech, set(names))
    if DRAFTS_GDS.is_file():
        found.update(layout.compare_with_kit(DRAFTS_GDS, kit_gds, tech, set(names)))
    for n in names:
        if n not in found:  # not in the GDS the check read: no verdict
            res.add("xor", f"{n} differs from every kit cell", False, f"no verdict: {n} in neither "
                    f"{CELLS / 'cc_cells.gds'} nor {DRAFTS_GDS}")
            continue
        (same, same_kit), (core, core_kit) = found[n]
        equal = same == 0 or core == 0
        summary.setdefault(n, {})["xor"] = (same, same_kit, core, core_kit)
        detail = (f"same-width XOR {same:.3f} um2 vs {same_kit}; " if same is not None else "no kit cell of its width; ") \
            + f"device-core XOR {core:.3f} um2 vs {core_kit}"
        res.add("xor", f"{n} differs from every kit cell", not equal, detail)
    # The check must see a traced cell: a kit inverter's shapes under our name.
    res.add("damage", "xor: a kit cell traced into our template is caught",
            *verdict.damage(traced_differs, kit_gds, WORK / "xor", tech))


def traced_differs(kit_gds, work, tech):
    """The XOR check on a kit inverter's shapes traced into our template under our name: (differs,
    detail); a damage, so it must run and say 'equal' (device-core XOR 0)."""
    from lib import layout
    fake = Path(work) / "cc_traced.gds"
    fake.parent.mkdir(parents=True, exist_ok=True)
    layout.kit_copy_cell(kit_gds, "sg13g2_inv_1", "cc_traced", 1.89, fake, tech)
    (same, _), (core, core_kit) = layout.compare_with_kit(fake, kit_gds, tech)["cc_traced"]
    return core != 0, f"device-core XOR {core:.3f} um2 vs {core_kit}"


def run_block(res):
    """The OpenROAD block in every cell, placed, routed, merged, DRC, LVS, simulated
    (flow/block.py); then its damaged copies and bad inputs (tests/block_damage.py), the damaged LVS
    beside the others."""
    sys.path.insert(0, str(ROOT / "flow"))
    import block
    import block_damage
    rows, outputs = block.run()
    for name, ok, detail in rows + block_damage.run(outputs, WORK / "block"):
        res.add("block", name, ok, detail)


def run_ring(res, jobs):
    """One ring oscillator per library adder through the block flow, extracted and simulated at
    tt against its Liberty prediction (flow/ring/ring.py); the even ring tests/ring_damage.py makes
    from a copy, built in the same pool as the odd rings, must not be called an oscillator; then bad
    inputs must stop the ring flow."""
    sys.path.insert(0, str(ROOT / "flow" / "ring"))
    import ring
    import ring_damage
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, ring.MAX_JOBS))) as pool:
        even = pool.submit(ring_damage.even_ring, WORK / "ring_damage" / "even")
        rows = ring.run(jobs=jobs, pool=pool)
        rows += ring_damage.even_rows(even.result())
    rows += ring_damage.bad_input_rows(WORK / "ring_damage" / "bad")
    for name, ok, detail in rows:
        res.add("ring", name, ok, detail)


def run_die(res):
    """The fast part of the test die: generated netlist current, every cell in its views,
    Icarus gate-level simulation of the generated netlist (scan, counter, ring dividers)
    (flow/die/die.py quick); two damaged copies of the netlist it must fail and missing cells in copies of
    LEF/Liberty/GDS stopping the flow (tests/die_damage.py quick). The die's OpenROAD, DRC and LVS run
    under make die*."""
    sys.path.insert(0, str(ROOT / "flow" / "die"))
    import die_build
    import die_damage
    import die_results
    checks, times = die_build.quick()
    die_results.save_results("quick", checks, times)
    damaged, dtimes = die_damage.quick_rows()
    die_damage.save("quick", damaged, dtimes)
    for name, ok, detail in checks + damaged:
        res.add("die", name, ok, detail)


def run_gates(res):
    """Group `gates`: each area's gate tests (tests/gates_<area>.py), each in its own folder. An area
    whose module is missing or stops is a FAIL naming it."""
    import importlib
    for area in GATE_AREAS:
        try:
            importlib.import_module(f"gates_{area}").run(res, WORK / "gates" / area)
        except Exception as e:  # noqa: BLE001
            res.add("gates", f"gate tests of area {area} ran to their end", False, stopped_by(e))


def stopped_by(e):
    """What stopped a group: the exception and the line that raised it."""
    tb = traceback.extract_tb(e.__traceback__)[-1]
    return f"stopped by {type(e).__name__}: {e} ({Path(tb.filename).name}:{tb.lineno})"


def run_group(res, name, fn, seconds, t0):
    """Runs one test group; a group that stops on an exception is a FAIL naming it and where it stopped
    (its other rows stand), never a lost run. Its (start, end) go to seconds[name]."""
    t = time.time()
    try:
        fn()
    except Exception as e:  # noqa: BLE001
        res.add(name, f"group {name} ran to its end", False, stopped_by(e))
    seconds[name] = (t - t0, time.time() - t0)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--only", default="unit,bad,drc,lvs,xor,sim,views,method,block,ring,die,damage,gates,targets")
    ap.add_argument("--corners", default=",".join(SIM_CORNERS))
    ap.add_argument("--jobs", type=int, default=CPUS)
    ap.add_argument("--lanes", type=int, default=2, help="test groups run at once")
    args = ap.parse_args()
    only = set(args.only.split(","))
    global DRC_THREADS
    DRC_THREADS = max(1, CPUS // max(1, args.jobs))
    if not GEN.exists() or not (CELLS / "cc_cells.gds").exists():
        raise SystemExit(f"build missing ({GEN}, {CELLS}): run `make` first")
    kit.require_kit()
    tech = Tech()
    names = cell_names()
    drafts = cell_names("--list-drafts")  # physical checks too (DRC, LVS, XOR, abutment), no views
    checked = names + drafts
    res, summary = Results(), {}
    t0 = time.time()
    WORK.mkdir(parents=True, exist_ok=True)
    corners = args.corners.split(",")
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        groups = [
            ("unit", lambda: run_unit(res)),
            ("bad", lambda: (run_bad_input(res), run_docs(res), house_rules.run(res))),
            ("drc", lambda: run_drc(res, checked, pool, summary)),
            ("lvs", lambda: run_lvs(res, checked, pool, summary)),
            ("xor", lambda: run_xor(res, checked, summary, tech)),
            ("sim", lambda: run_sim(res, names, summary, tech, corners, pool)),
            ("views", lambda: views.run_checks(res, names, tech, BUILD / "views", CELLS, BUILD / "char" / "pex",
                                               WORK / "views", pool)),
            ("method", lambda: char_method.run(res, pool, WORK / "method")),
            ("block", lambda: run_block(res)),
            ("ring", lambda: run_ring(res, args.jobs)),
            ("die", lambda: run_die(res)),
            ("gates", lambda: run_gates(res)),
            ("targets", lambda: targets.run(res, targets.Ctx(ROOT, CELLS, ROOT / "views", WORK / "targets", tech, names),
                                            pool, out_dir=BUILD / "reports")),
            ("damage", lambda: (damage.run_all(res, pool, tech, CELLS, WORK / "damage", drc_one, lvs_one, sim_one),
                                views.run_damages(res, tech, CELLS, BUILD / "char" / "pex", WORK / "damage" / "views"))),
        ]
        # Groups run `--lanes` at a time, the longest first, their runs sharing the pool and the cores:
        # one group's single long run (a ring, the old method's deck) leaves a core to the next group.
        seconds = {}

        def timed(name, fn):
            run_group(res, name, fn, seconds, t0)
        chosen = sorted((g for g in groups if g[0] in only), key=lambda g: LONGEST_FIRST.index(g[0]))
        with ThreadPoolExecutor(max_workers=max(1, args.lanes)) as lanes:
            for f in [lanes.submit(timed, name, fn) for name, fn in chosen]:
                f.result()
    # The reports: one that cannot be written is a FAIL naming it (its figures would be missing).
    writers = [("ci_time.md", lambda: report.write_times(seconds, res, CPUS, args.lanes, BUILD / "reports" / "ci_time.md",
                                                         BUILD / "ci_stages.tsv"))]
    if {"drc", "lvs", "xor"} <= only:
        writers += [("cells.md", lambda: report.write_cells(summary, checked, CELLS / "cc_cells.gds",
                                                            BUILD / "reports" / "cells.md", time.time() - t0, drafts)),
                    ("adders.md", lambda: report.write_adders(summary, checked, CELLS / "cc_cells.gds", ROOT / "cells",
                                                              BUILD / "reports" / "adders.md", drafts))]
    if "sim" in only:
        writers.append(("sim.md", lambda: report.write_sim(summary, names, tech, corners, BUILD / "reports" / "sim.md")))
    for name, write in writers:
        try:
            print(f"report: {write()}")
        except Exception as e:  # noqa: BLE001
            res.add("report", f"{name} written", False, f"{type(e).__name__}: {e}")
    if "targets" in only:
        print(f"{res.missed} listed misses (rows of UNMET.md that fail as listed; not counted below)")
    else:
        print("UNMET.md not judged: group targets not in this run")
    print(f"{res.passed} passed, {res.failed} failed")
    unmet = ROOT / "UNMET.md"   # the one list of what is not met or not built; CI prints it last
    print("\n" + (unmet.read_text() if unmet.is_file() else f"{unmet} missing"))
    return 1 if res.failed else 0


if __name__ == "__main__":
    sys.exit(main())
