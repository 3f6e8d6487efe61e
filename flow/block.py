#!/usr/bin/env python3
"""The block flow: a signed 4 x 4 multiplier (flow/block/cc_mult4s.v) in our cells only.
Its netlist is checked (the generator's, using every library cell), its cells found in the LEF, the
Liberty files and the GDS, then it is placed and routed by OpenROAD on cc_site (flow/block.tcl),
merged with our cell GDS (flow/merge.py), checked with the kit's DRC and LVS, simulated at gate
level against its behavioural reference, drawn to a PNG and reported.

    python3 flow/block.py [--work DIR]          # PASS/FAIL lines; exit 1 on any FAIL

`run(work_dir)` returns ([(check, ok, detail)], outputs) and writes build/reports/block.md. Outputs
go to work_dir (default build/flow/block), which is emptied first; `outputs` names the routed block's
files ({"gds": merged GDS, "cdl": routed CDL, "v": routed Verilog}, None for one not made), which
the tests copy to make their damaged views (tests/block_damage.py).

`--lef`, `--netlist` and `--gds` replace an input for experiments; the checks and their limits stay
as they are.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
sys.path.insert(0, str(ROOT / "tests" / "lib"))
sys.path.insert(0, str(FLOW))
sys.path.insert(0, str(FLOW / "block"))
import gen_mult  # noqa: E402  writes and checks the block's netlist
import kit  # noqa: E402  the repo's kit DRC/LVS runners
import precheck  # noqa: E402
from verdict import NoVerdict  # noqa: E402
import verdict  # noqa: E402

TOP = "cc_mult4s"
NETLIST = FLOW / "block" / "cc_mult4s.v"
REFERENCE = FLOW / "block" / "cc_mult4s_ref.v"
TESTBENCH = FLOW / "block" / "tb_cc_mult4s.v"
LEF = ROOT / "build" / "cells" / "cc_cells.lef"
GDS = ROOT / "build" / "cells" / "cc_cells.gds"
VIEWS = ROOT / "views"
TYP_LIB = VIEWS / "cc_cells_typ_1p20V_25C.lib"
TECH_LEF = kit.STDCELL / "lef" / "sg13g2_tech.lef"
PHYSICAL = ["cc_tap", "cc_fill_1", "cc_fill_2", "cc_fill_4", "cc_fill_8"]
REPORT = ROOT / "build" / "reports" / "block.md"
THREADS = 2
HANG_S = 3600  # a hang guard for one tool run, far above its seconds (OpenROAD: minutes); its expiry is no verdict


class InputError(Exception):
    """A cell missing from a view: the flow stops before OpenROAD."""


def liberty_files():
    return sorted(VIEWS.glob("cc_cells_*.lib"))


def library_cells(lef):
    """The library's logic cells (every LEF macro but tap and fill): the block must use each."""
    return sorted(precheck.lef_macros(lef) - set(PHYSICAL))


def cell_cdl(master):
    return ROOT / "cells" / master / f"{master}.cdl"


def cell_model(master):
    return ROOT / "cells" / master / f"{master}.v"


# ---------------------------------------------------------------- OpenROAD
def place_and_route(out, netlist=NETLIST, lef=LEF, libs=None, gds=GDS, top=TOP, settings=None):
    """Pre-checks the inputs (InputError naming the cell), then runs flow/block.tcl.
    `settings` ({FLOW_*: value}) sets the script's floorplan knobs (rows, tap spans, density); the
    ring flow (flow/ring/ring.py) uses this same entry with a smaller floorplan.
    Returns (returncode, log text, {step: seconds})."""
    libs = liberty_files() if libs is None else libs
    if not libs:
        raise InputError(f"no Liberty files views/cc_cells_*.lib in {VIEWS}")
    errors = precheck.check(netlist, lef, libs, gds, PHYSICAL)
    if errors:
        raise InputError("\n".join(errors))
    flow_lib = [l for l in libs if "_typ_" in Path(l).name] or libs[:1]
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    cdls = [str(cell_cdl(m)) for m in sorted(precheck.lef_macros(lef)) if cell_cdl(m).exists()]
    env = dict(os.environ, FLOW_OUT=str(out), FLOW_TOP=top, FLOW_NETLIST=str(netlist),
               FLOW_LEF=str(lef), FLOW_LIBS=" ".join(str(l) for l in flow_lib),
               FLOW_TECH_LEF=str(TECH_LEF), FLOW_CDLS=" ".join(cdls), FLOW_THREADS=str(THREADS))
    env.update({k: str(v) for k, v in (settings or {}).items()})
    log = out / "openroad.log"
    rc = run_logged(["openroad", "-no_init", "-exit", str(FLOW / "block.tcl")], log, env=env, cwd=ROOT)
    text = log.read_text(errors="replace")
    marks = [(m.group(1), int(m.group(2))) for m in re.finditer(r"^FLOW-STEP (\S+) (\d+)", text, re.M)]
    if marks and marks[-1][0] != "done":      # a step that failed: its time up to the failure
        marks.append(("failed", int(log.stat().st_mtime * 1000)))
    steps = {a[0]: (b[1] - a[1]) / 1000 for a, b in zip(marks, marks[1:])}
    return rc, text, steps


def run_logged(cmd, log, hang_s=None, **kw):
    """Runs a tool with its output in `log`; returns its exit code. A tool that is missing, or still
    running after the hang guard (far above its time), is NoVerdict naming it and the log."""
    hang_s = HANG_S if hang_s is None else hang_s
    try:
        with open(log, "w") as f:
            return subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, timeout=hang_s, **kw).returncode
    except FileNotFoundError as e:
        raise NoVerdict(f"{cmd[0]} not found (log {log})") from e
    except subprocess.TimeoutExpired as e:
        raise NoVerdict(f"{cmd[0]} still running after {hang_s} s, stopped (hang guard; log {log})") from e


def route_verdict(text, out):
    """(ok, detail) of detailed routing: every pin reached and 0 violations in the final iteration."""
    no_access = re.findall(r"No access point for (\S+) \((\S+)\)", text)
    if no_access:
        pins = sorted({f"{master}/{ip.split('/')[-1]}" for ip, master in no_access})
        return False, ("TritonRoute found no access point for " + ", ".join(pins) +
                       f" (e.g. {no_access[0][0]}); the flow stopped before routing")
    counts = re.findall(r"Number of violations = (\d+)", text)
    if "FLOW-STEP fill" not in text or not counts:
        return False, f"detailed routing did not finish; see {out}/openroad.log"
    n = int(counts[-1])
    return n == 0, f"{n} violations after the last iteration" + ("" if n == 0 else f" ({out}/droute_drc.rpt)")


def read_stats(out):
    insts, core, die, dbu = [], None, None, 1000
    for line in (Path(out) / "stats.txt").read_text().splitlines():
        f = line.split()
        if f[0] == "INST":
            insts.append((f[1], int(f[2]), int(f[3])))
        elif f[0] == "CORE":
            core, dbu = [int(v) for v in f[1:5]], int(f[5])
        elif f[0] == "DIE":
            die = [int(v) for v in f[1:5]]
    return insts, core, die, dbu


# ---------------------------------------------------------------- merge, DRC, LVS
def merge(out, lef=LEF, gds=GDS, top=TOP, net_labels=False):
    """flow/merge.py on the routed DEF. net_labels: also a text label with each routed net's name on
    one of its wires (for an extraction that must name the nets, as the ring flow's)."""
    merged = Path(out) / f"{top}.gds"
    r = subprocess.run(["klayout", "-zz", "-r", str(FLOW / "merge.py"), "-rd", f"def={out}/{top}.def",
                        "-rd", f"top={top}", "-rd", f"lefs={TECH_LEF} {lef}", "-rd", f"gds={gds}",
                        "-rd", f"map={FLOW / 'sg13g2_def.map'}", "-rd", f"out={merged}",
                        "-rd", f"net_labels={int(net_labels)}"],
                       capture_output=True, text=True)
    msg = (r.stdout + r.stderr).strip()
    (Path(out) / "merge.log").write_text(msg + "\n")
    ok = r.returncode == 0 and merged.exists()
    return ok, merged, (msg.splitlines()[-1] if msg else f"klayout exit {r.returncode}")


def parse_cdl(text):
    """{subckt: (pins, [device or call tokens])} from CDL text (continuation lines joined)."""
    lines = []
    for l in text.splitlines():
        if l.startswith("+") and lines:
            lines[-1] += " " + l[1:]
        else:
            lines.append(l)
    subs, cur = {}, None
    for l in lines:
        t = l.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].upper() == ".SUBCKT":
            cur = t[1]
            subs[cur] = (t[2:], [])
        elif t[0].upper() == ".ENDS":
            cur = None
        elif cur:
            subs[cur][1].append(t)
    return subs


def flat_reference(block_cdl, out_cdl):
    """Flattens the routed block's CDL (OpenROAD write_cdl: one subcircuit call per cell) with our
    cell CDLs (written from the circuit) into one transistor-level subcircuit. Inner nets become INST/NET."""

    block = parse_cdl(Path(block_cdl).read_text())
    (name, (ports, body)), = block.items()
    cells = {}
    for master in sorted({t[-1] for t in body}):
        if master not in cells:
            cdl = cell_cdl(master)
            if not cdl.exists():
                raise InputError(f"cell {master} has no CDL {cdl}")
            cells.update(parse_cdl(cdl.read_text()))
    lines = [f"* {name}: flattened from {Path(block_cdl).name} and cells/<cell>/<cell>.cdl by flow/block.py",
             f".SUBCKT {name} " + " ".join(ports)]
    for t in body:
        inst, nets, master = t[0], t[1:-1], t[-1]
        pins, devices = cells[master]
        if len(pins) != len(nets):
            raise InputError(f"{inst}: {len(nets)} nets for the {len(pins)} pins of {master}")
        m = dict(zip(pins, nets))
        for d in devices:
            if d[0][0] not in "Mm":
                raise InputError(f"{master}: only MOS devices expected in its CDL, found {d[0]}")
            terms = [m.get(n, f"{inst}/{n}") for n in d[1:5]]
            lines.append(" ".join([f"{d[0]}_{inst}"] + terms + d[5:]))
    lines.append(".ENDS")
    Path(out_cdl).write_text("\n".join(lines) + "\n")


def lvs_deep(gds, cdl, run_dir, top=TOP):
    """The kit's KLayout LVS in deep mode (kit.lvs runs flat; flat mode names every top net after the
    cell pin labels flattened onto it as well, e.g. `Y,p[0]`, and its strict port check then fails on
    the block's own ports). The reference is flat (flat_reference): in deep mode the tapless cells
    have their well and substrate as extra pins, so no cell can match its CDL on its own; KLayout's
    align step flattens the layout cells that the flat reference does not have. (match, detail), or
    NoVerdict when the run gave none (kit.lvs_verdict: a crash, or a log without a verdict line)."""
    return kit.lvs(gds, cdl, top, run_dir, extra=("--run_mode=deep",))


# ---------------------------------------------------------------- simulation, picture
def simulate(routed_v, work):
    """Icarus gate-level simulation of the routed netlist against the reference. (ok, detail) when the
    testbench ran to its verdict (its last line `TB PASS 256` or `TB FAIL <n> errors`); NoVerdict when
    it did not (a missing model, a compile error, a crash, a hang, no verdict line)."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    masters = sorted(precheck.netlist_masters(routed_v))
    models = [str(cell_model(m)) for m in masters]
    missing = [m for m in masters if not cell_model(m).exists()]
    if missing:
        raise NoVerdict(f"simulation of {routed_v}: no Verilog model for {' '.join(missing)}")
    exe = work / "tb.vvp"
    r = icarus(["iverilog", "-g2005", "-o", str(exe), "-s", "tb_cc_mult4s", str(TESTBENCH), str(REFERENCE),
                str(routed_v)] + models, exe, work / "sim.log", f"simulation of {routed_v}")
    return tb_verdict(r.returncode, r.stdout, work / "sim.log")


def icarus(compile_cmd, exe, log, what, hang_s=None, ignore=()):
    """Compiles a testbench with iverilog (`compile_cmd`, writing `exe`) and runs it with vvp; the
    output goes to `log`. Returns vvp's CompletedProcess. A missing tool, a compile error (stderr lines
    holding a string of `ignore` are not errors) or the hang guard's expiry (HANG_S, far above the
    seconds a run takes) is NoVerdict naming `what`."""
    hang_s = HANG_S if hang_s is None else hang_s
    try:
        r = subprocess.run(compile_cmd, capture_output=True, text=True, timeout=hang_s)
        errs = [l for l in r.stderr.splitlines() if l.strip() and not any(i in l for i in ignore)]
        if r.returncode:
            raise NoVerdict(f"{what}: iverilog exit {r.returncode}: " + (errs or ["no message"])[0])
        r = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, timeout=hang_s)
    except FileNotFoundError as e:
        raise NoVerdict(f"{what}: {e.filename} not found on PATH") from e
    except subprocess.TimeoutExpired as e:
        raise NoVerdict(f"{what}: {Path(e.cmd[0]).name} still running after {hang_s} s, stopped (hang guard)") from e
    Path(log).write_text(r.stdout + r.stderr)
    return r


def tb_lines(rc, out, log):
    """The testbench's `TB ` lines, once it is known to have run to its closing line (`TB PASS ...` or
    `TB FAIL <n> errors`); anything else (vvp exiting non-zero, a run cut off, no TB line) is
    NoVerdict naming the log. The caller judges the lines (its own count of vectors, its detail)."""
    lines = [l for l in out.splitlines() if l.startswith("TB ")]
    closing = lines[-1] if lines else ""
    if rc != 0 or not (closing.startswith("TB PASS") or re.fullmatch(r"TB FAIL \d+ errors", closing)):
        raise NoVerdict(f"testbench gave no verdict (vvp exit {rc}, last TB line {closing!r}); see {log}")
    return lines


def tb_verdict(rc, out, log, vectors=256):
    """(ok, detail) of the block's testbench output: a pass is `TB PASS <vectors>` with no FAIL line; a
    failure its closing `TB FAIL <n> errors`; anything else NoVerdict (tb_lines)."""
    lines = tb_lines(rc, out, log)
    if lines[-1] == f"TB PASS {vectors}" and not any("FAIL" in l for l in lines):
        return True, f"{vectors} of {vectors} vectors equal to the reference (reset before each)"
    if lines[-1].startswith("TB PASS"):
        raise NoVerdict(f"testbench closed on {lines[-1]!r}, {vectors} vectors expected; see {log}")
    return False, "; ".join(lines[:3])


def render(gds, png):
    r = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "tools" / "render_png.py"), "-rd", f"gds={gds}",
                        "-rd", f"out={png}", "-rd", f"cell={TOP}", "-rd", "width=1200"],
                       capture_output=True, text=True, env=dict(os.environ, PDK_ROOT=str(kit.PDK_ROOT)))
    ok = r.returncode == 0 and Path(png).exists() and Path(png).stat().st_size > 1000
    return ok, (f"{png} ({Path(png).stat().st_size // 1024} KiB)" if ok else
                f"klayout exit {r.returncode}: {(r.stderr or r.stdout).strip()[:200]}")


# ---------------------------------------------------------------- checks
def drc_clean(gds, run_dir, top=TOP):
    """(clean, detail) of the kit DRC; NoVerdict when the run gave none (kit.drc_verdict)."""
    counts = kit.drc(gds, top, run_dir, threads=THREADS)
    n = sum(counts.values())
    return n == 0, ("0 errors" if n == 0 else f"{n} errors: " + ", ".join(f"{k} {v}" for k, v in sorted(counts.items())))


def lvs_match(gds, block_cdl, work):
    """LVS of the merged block against the flat reference made from the routed CDL."""
    ref = Path(work) / "lvs_ref.cdl"
    flat_reference(block_cdl, ref)
    return lvs_deep(gds, ref, Path(work) / "lvs")


# ---------------------------------------------------------------- the run
def openroad_rows(add, times, pr, found, input_error=InputError):
    """A flow's pre-check and OpenROAD rows: pr() runs place_and_route; its pre-check stopping on a
    missing cell (input_error) is a FAIL naming it, OpenROAD missing or hung (NoVerdict) is a FAIL with
    no placement to judge. Returns (rc, text, steps), rc None when OpenROAD did not run; its wall time
    and each step's go to `times`."""
    t = time.time()
    try:
        rc, text, steps = pr()
        add("inputs in LEF, Liberty and GDS", True, found)
    except input_error as e:
        add("inputs in LEF, Liberty and GDS", False, str(e).replace("\n", "; "))
        rc, text, steps = None, "", {}
    except NoVerdict as e:
        add("OpenROAD ran", False, str(e))
        rc, text, steps = None, "", {}
    times["OpenROAD"] = time.time() - t
    for k, v in steps.items():
        times[f"  OpenROAD {k}"] = v
    return rc, text, steps


def run(work_dir=ROOT / "build" / "flow" / "block", netlist=NETLIST, lef=LEF, gds=GDS):
    work = Path(work_dir)
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    out = work / "or"
    results, times = [], {}
    t_all = time.time()

    def add(name, ok, detail):
        results.append((name, bool(ok), str(detail).replace(f"{ROOT}/", "")))

    # the netlist: the committed one is what the generator writes, uses every library cell
    t = time.time()
    masters = precheck.netlist_masters(netlist)
    unused = [c for c in library_cells(lef) if c not in masters]
    add("netlist uses every library cell", not unused,
        f"{sum(len(v) for v in masters.values())} cells, {len(masters)} masters" +
        (f"; unused: {' '.join(unused)}" if unused else ""))
    if Path(netlist) == NETLIST:
        g = gen_mult.build()
        try:
            gen_mult.check(g)
            current = gen_mult.verilog(g) == NETLIST.read_text()
            add("netlist is gen_mult.py's, which computes a * b", current,
                "committed netlist equals the generator's, every a, b evaluated" if current else
                "flow/block/cc_mult4s.v differs from `python3 flow/block/gen_mult.py`; rerun it")
        except SystemExit as e:
            add("netlist is gen_mult.py's, which computes a * b", False, str(e))
    times["pre-check"] = time.time() - t

    rc, text, steps = openroad_rows(add, times, lambda: place_and_route(out, netlist=netlist, lef=lef, gds=gds),
                                    "every netlist cell, tap and fill found")

    placed = rc is not None and "FLOW-STEP groute" in text and (out / "place.def").exists()
    add("place", placed, "global + detailed placement, check_placement clean" if placed else
        ("not run" if rc is None else f"placement failed; see {out}/openroad.log"))
    routed, detail = route_verdict(text, out) if placed else (False, "not run")
    add("route", routed, detail)
    written = rc == 0 and (out / f"{TOP}.def").exists()

    merged = None
    if written:
        t = time.time()
        ok, merged, detail = merge(out, lef=lef, gds=gds)
        add("merge", ok, detail)
        times["merge"] = time.time() - t
        if not ok:
            merged = None
    else:
        add("merge", False, "not run: no routed DEF")

    def drc_job():
        t0 = time.time()
        ok, detail = verdict.check(drc_clean, merged, work / "drc")
        return ok, detail, time.time() - t0

    def lvs_job():
        t0 = time.time()
        ok, detail = verdict.check(lvs_match, merged, out / f"{TOP}.cdl", work)
        return ok, detail, time.time() - t0

    names = ("gate-level simulation equal to the reference", "PNG written", "DRC 0 (kit run_drc.py --no_density)",
             "LVS match (kit run_lvs.py, deep)")
    if merged:
        with ThreadPoolExecutor(max_workers=2) as pool:
            drc_f = pool.submit(drc_job)
            lvs_f = pool.submit(lvs_job)
            t = time.time()
            add(names[0], *verdict.check(simulate, out / f"{TOP}.v", work / "sim"))
            times["simulation"] = time.time() - t
            t = time.time()
            add(names[1], *verdict.check(render, merged, work / f"{TOP}.png"))
            times["PNG"] = time.time() - t
            ok, detail, times["DRC"] = drc_f.result()
            add(names[2], ok, detail)
            ok, detail, times["LVS"] = lvs_f.result()
            add(names[3], ok, detail)
    else:
        for name in names:
            add(name, False, "not run: no merged GDS")

    times["total"] = time.time() - t_all
    write_report(results, times, out if written else None, netlist, lef, gds)
    made = lambda p: p if p is not None and Path(p).exists() else None  # noqa: E731
    return results, {"gds": made(merged), "cdl": made(out / f"{TOP}.cdl"), "v": made(out / f"{TOP}.v")}


def write_report(results, times, out, netlist, lef, gds):
    rel = lambda p: os.path.relpath(p, ROOT)  # noqa: E731
    lines = [f"# Block flow: {TOP}", "",
             "Written by `flow/block.py` (`make block`): a signed 4 x 4 Baugh-Wooley multiplier in our cells only "
             f"(`{rel(netlist)}`), OpenROAD on `cc_site` (`flow/block.tcl`), merged with `{rel(gds)}`, kit DRC and "
             "LVS, Icarus gate-level simulation against `flow/block/cc_mult4s_ref.v`.", "",
             "## Checks", "", "| check | result | detail |", "|---|---|---|"]
    for name, ok, detail in results:
        lines.append(f"| {name} | {'PASS' if ok else 'FAIL'} | {detail.replace('|', '/')} |")
    lines += ["", "## Size", ""]
    if out:
        insts, core, die, dbu = read_stats(out)
        um2 = lambda w, h: w * h / dbu / dbu  # noqa: E731
        logic = [i for i in insts if i[0] not in PHYSICAL]
        taps = [i for i in insts if i[0] == "cc_tap"]
        fills = [i for i in insts if i[0].startswith("cc_fill_")]
        a_logic = sum(um2(w, h) for _, w, h in logic)
        a_taps = sum(um2(w, h) for _, w, h in taps)
        a_core = um2(core[2] - core[0], core[3] - core[1])
        rows = (core[3] - core[1]) // 7560
        lines += ["| quantity | value |", "|---|---|",
                  f"| logic cells | {len(logic)} |",
                  f"| taps / fill cells | {len(taps)} / {len(fills)} |",
                  f"| logic cell area | {a_logic:.1f} um2 |",
                  f"| core | {(core[2] - core[0]) / dbu:.2f} x {(core[3] - core[1]) / dbu:.2f} um ({rows} rows), {a_core:.1f} um2 |",
                  f"| die | {(die[2] - die[0]) / dbu:.2f} x {(die[3] - die[1]) / dbu:.2f} um |",
                  f"| utilisation (logic / core) | {100 * a_logic / a_core:.1f} % |",
                  f"| utilisation (logic + taps / core) | {100 * (a_logic + a_taps) / a_core:.1f} % |",
                  "", "Cells by master: " + ", ".join(f"{m} {n}" for m, n in sorted(Counter(i[0] for i in insts).items())) + "."]
    else:
        counts = Counter()
        for m, v in precheck.netlist_masters(netlist).items():
            counts[m] = len(v)
        lines += [f"No routed block (see the checks). Netlist: {sum(counts.values())} cells: " +
                  ", ".join(f"{m} {n}" for m, n in sorted(counts.items())) + "."]
    lines += ["", "## Wall time", "", "| step | seconds |", "|---|---|"]
    lines += [f"| {k} | {v:.2f} |" for k, v in times.items()]
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("\n".join(lines) + "\n")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--work", default=str(ROOT / "build" / "flow" / "block"))
    ap.add_argument("--netlist", default=str(NETLIST))
    ap.add_argument("--lef", default=str(LEF))
    ap.add_argument("--gds", default=str(GDS))
    a = ap.parse_args()
    results, _ = run(a.work, netlist=Path(a.netlist), lef=Path(a.lef), gds=Path(a.gds))
    for name, ok, detail in results:
        print(f"{'PASS' if ok else 'FAIL'}  {name}: {detail}")
    failed = sum(not ok for _, ok, _ in results)
    print(f"{len(results) - failed} passed, {failed} failed; report {os.path.relpath(REPORT, ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
