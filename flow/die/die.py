#!/usr/bin/env python3
"""The test die of issue 8 (flow/die/): pads, rings, scan chain and adder array in kit and our cells,
placed and routed by plain OpenROAD (flow/die/die.tcl), merged with every cell's GDS, seal ring
(kit sealring.py), metal and active fill (kit filler.py), then checked.

    python3 flow/die/die.py build      # make die:         pre-check, OpenROAD, merge, seal ring, fill, PNG,
                                       #                   gate-level simulation of the routed netlist
    python3 flow/die/die.py drc        # make die-drc:     kit run_drc.py --no_density (main + maximal sets)
    python3 flow/die/die.py density    # make die-density: kit run_drc.py --density_only
    python3 flow/die/die.py lvs        # make die-lvs:     kit run_lvs.py (deep) against write_cdl + CDLs
    python3 flow/die/die.py quick      # tests group: generator current, pre-check, simulation, bad inputs

Each step records its checks and wall time in build/flow/die/results.json; every step rewrites
build/reports/die.md from all steps run so far. Exit 1 on any FAIL of the step run.
"""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from collections import Counter
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT / "tests" / "lib"))
sys.path.insert(0, str(ROOT / "flow"))
sys.path.insert(0, str(HERE))
import block  # noqa: E402  (bad-input helpers, PNG)
import copies  # noqa: E402  (damaged view copies; moves to tests/ with the cases)
import gen_die  # noqa: E402
import kit  # noqa: E402
import precheck  # noqa: E402
import verdict  # noqa: E402  (NoVerdict; check and damage rows)
from verdict import NoVerdict  # noqa: E402

TOP = gen_die.TOP
WORK = ROOT / "build" / "flow" / "die"
RESULTS = WORK / "results.json"
REPORT = ROOT / "build" / "reports" / "die.md"
THREADS = int(os.environ.get("DIE_THREADS", 3))   # at most 3 on the shared machine
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = FLOW_HOME / "platforms" / "ihp-sg13g2"
REF = kit.KIT / "libs.ref"
SCRIPTS = kit.KLAYOUT_TECH / "scripts"
DIE_UM = 1000
HANG_S = 1800   # a hang guard for a tool run, far above its expected time; its expiry is no verdict

# The views of each cell family: LEF, Liberty (all checked; the first given to OpenROAD), GDS,
# simulation models, CDL. Our cells: one LEF/GDS run of the generator and the committed Liberty.
VIEWS = {
    "ours": dict(lef=ROOT / "build" / "cells" / "cc_cells.lef", gds=ROOT / "build" / "cells" / "cc_cells.gds",
                 libs=sorted((ROOT / "views").glob("cc_cells_*.lib"), key=lambda p: "_typ_" not in p.name)),
    "kit": dict(lef=REF / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef",
                gds=REF / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds",
                libs=[REF / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"],
                models=[REF / "sg13g2_stdcell" / "verilog" / "sg13g2_stdcell.v",
                        REF / "sg13g2_stdcell" / "verilog" / "sg13g2_udp.v"],
                cdl=REF / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl"),
    "io": dict(lef=REF / "sg13g2_io" / "lef" / "sg13g2_io.lef", gds=REF / "sg13g2_io" / "gds" / "sg13g2_io.gds",
               libs=[REF / "sg13g2_io" / "lib" / "sg13g2_io_typ_1p2V_3p3V_25C.lib"],
               models=[REF / "sg13g2_io" / "verilog" / "sg13g2_io.v"],
               cdl=REF / "sg13g2_io" / "cdl" / "sg13g2_io.cdl"),
    "bondpad": dict(lef=PLATFORM / "lef" / "bondpad_70x70.lef", gds=PLATFORM / "gds" / "bondpad_70x70.gds", libs=[]),
}
TECH_LEF = REF / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
# cells the flow inserts itself (not in the netlist), by family
PHYSICAL = {"ours": ["cc_tap", "cc_fill_1", "cc_fill_2", "cc_fill_4", "cc_fill_8"],
            "kit": ["sg13g2_decap_8", "sg13g2_decap_4", "sg13g2_fill_1", "sg13g2_fill_2"],
            "io": ["sg13g2_Corner", "sg13g2_Filler200", "sg13g2_Filler400", "sg13g2_Filler1000",
                   "sg13g2_Filler2000", "sg13g2_Filler4000", "sg13g2_Filler10000"],
            "bondpad": ["bondpad_70x70"]}


_VIEW_CACHE = {}   # parsed views by (kind, path): the pad GDS is 71 MB


class InputError(Exception):
    """A cell missing from a view: the flow stops before OpenROAD, naming it."""


class DamageNotMade(NoVerdict):
    """A damage edit that found nothing to change: there is no damaged copy, so nothing to catch."""


def damage_row(make, check, expect=None):
    """(caught, detail) of a damage: make() writes the damaged copy and says what it changed (or raises
    DamageNotMade naming what it looked for); check() -> (ok, detail) runs the check on that copy and
    counts as catching it only if it ran to a verdict and failed as `expect` says (verdict.damage)."""
    try:
        what = make()
    except DamageNotMade as e:
        return False, f"NOT caught: damage not made: {e}"
    except Exception as e:  # noqa: BLE001  (a missing source: no damaged copy either)
        return False, f"NOT caught: damage not made: {type(e).__name__}: {e}"
    caught, detail = verdict.damage(check, expect=expect)
    return caught, f"{what}: {detail}"


def family(master):
    if master.startswith("cc_"):
        return "ours"
    if master.startswith(("sg13g2_IOPad", "sg13g2_Corner", "sg13g2_Filler")):
        return "io"
    if master.startswith("bondpad"):
        return "bondpad"
    return "kit"


def netlist_cells(path):
    """{master: [instance, ...]} of the leaf cells a hierarchical structural Verilog file instantiates
    (modules defined in the file itself, the rings, are followed, not listed)."""
    text = re.sub(r"//.*", "", Path(path).read_text())
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", "", text)             # attributes: (* keep *)
    defined = set(re.findall(r"^\s*module\s+(\w+)", text, re.M))
    keywords = {"module", "input", "output", "inout", "wire", "reg", "assign", "endmodule", "supply0", "supply1"}
    cells = {}
    for m in re.finditer(r"^\s*([A-Za-z_]\w*)\s+(\\\S+|[A-Za-z_]\w*)\s*\(", text, re.M):
        if m.group(1) not in keywords and m.group(1) not in defined:
            cells.setdefault(m.group(1), []).append(m.group(2))
    return cells


def check_inputs(netlist, views):
    """Every netlist cell and every cell the flow inserts in the LEF, every Liberty and the GDS of its
    family. Returns error lines, each naming the cell and the file that lacks it."""
    errors = []
    cells = netlist_cells(netlist)
    if not cells:
        return [f"netlist {netlist} instantiates no cells"]
    cache = _VIEW_CACHE

    def lef(p):
        return cache.setdefault(("lef", p), precheck.lef_macros(p))

    def lib(p):
        return cache.setdefault(("lib", p), precheck.liberty_cells(p))

    def gds(p):
        return cache.setdefault(("gds", p), precheck.GdsIndex(p))

    wanted = [(m, f"{m} (instances: {', '.join(v[:3])}{' ...' if len(v) > 3 else ''})", True) for m, v in sorted(cells.items())]
    wanted += [(m, f"{m} (inserted by the flow)", False) for fam in PHYSICAL for m in PHYSICAL[fam]]
    for m, where, logic in wanted:
        v = views[family(m)]
        for f in (v["lef"], v["gds"], *v["libs"]):
            if not Path(f).exists():
                raise InputError(f"view file missing: {f}")
        if m not in lef(v["lef"]):
            errors.append(f"cell {where} is not a MACRO in the LEF {v['lef']}")
        if logic:
            for l in v["libs"]:
                if m not in lib(l):
                    errors.append(f"cell {where} is not a cell in the Liberty {l}")
        n = gds(v["gds"]).get(m)
        if n is None:
            errors.append(f"cell {where} has no structure in the GDS {v['gds']}")
        elif n == 0:
            errors.append(f"cell {where} is empty in the GDS {v['gds']}")
    return errors


# ---------------------------------------------------------------- results and report
def load_results():
    return json.loads(RESULTS.read_text()) if RESULTS.exists() else {}


def save_results(step, checks, times, extra=None):
    res = load_results()
    res[step] = dict(checks=checks, times=times, extra=extra or {}, when=time.strftime("%Y-%m-%d %H:%M:%S"))
    RESULTS.parent.mkdir(parents=True, exist_ok=True)
    RESULTS.write_text(json.dumps(res, indent=1))
    write_report(res)


def write_report(res):
    L = [f"# Test die: {TOP}", "",
         "Written by `flow/die/die.py` (`make die`, `make die-drc`, `make die-density`, `make die-lvs`); every figure "
         "below comes from the last run of each step.", ""]
    b = res.get("build", {}).get("extra", {})
    if b:
        L += ["## Die", "",
              f"- die {b['die'][0]:.1f} x {b['die'][1]:.1f} um, core rows {b['core'][0]:.2f} x {b['core'][1]:.2f} um "
              f"({b['kit_rows']} kit rows of 3.78 um, a gap of {b.get('gap_rows', 1)} kit row, {b['our_rows']} rows of 7.56 um above)",
              f"- pads: {b['pads']}",
              f"- logic cells: {b['logic']} (ours {b['ours']}, kit {b['kit']}); taps {b['taps']}, fill cells "
              f"(cc_fill_*, sg13g2_fill_*) {b['fills']}, kit decap cells "
              f"{sum(n for m, n in b['masters'].items() if 'decap' in m)}",
              "- cells by master: " + ", ".join(f"{m} {n}" for m, n in sorted(b["masters"].items())), ""]
    for step, title in (("build", "Build (make die)"), ("drc", "DRC (make die-drc)"),
                        ("density", "Density (make die-density)"), ("lvs", "LVS (make die-lvs)"),
                        ("quick", "Quick checks (tests group die)")):
        if step not in res:
            continue
        r = res[step]
        L += [f"## {title}", "", f"Run {r['when']}.", "", "| check | result | detail |", "|---|---|---|"]
        for name, ok, detail in r["checks"]:
            detail = str(detail).replace(str(ROOT) + "/", "").replace("|", "/")
            L.append(f"| {name} | {'PASS' if ok else 'FAIL'} | {detail} |")
        e = r.get("extra", {})
        for key, title2 in (("drc_sets", "Errors by rule and set"), ("density", "Density by layer")):
            if key in e and e[key]:
                L += ["", f"{title2}:", "", "| set / layer | rule | count or value |", "|---|---|---|"]
                for a, bb, c in e[key]:
                    L.append(f"| {a} | {bb} | {c} |")
        L += ["", "| step | seconds |", "|---|---|"] + [f"| {k} | {v:.1f} |" for k, v in r["times"].items()] + [""]
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("\n".join(L) + "\n")


def finish(step, checks, times, extra=None):
    save_results(step, checks, times, extra)
    for name, ok, detail in checks:
        print(f"{'PASS' if ok else 'FAIL'}  {name}: {detail}")
    failed = sum(not ok for _, ok, _ in checks)
    print(f"{len(checks) - failed} passed, {failed} failed; report {os.path.relpath(REPORT, ROOT)}")
    return 1 if failed else 0


# ---------------------------------------------------------------- build
def io_cdl(out):
    """The kit's sg13g2_io CDL as the kit's LVS reader can read it: its resistors name the model
    `$[res_rppd]`, which the reader's resistor rewrite does not know (RES_DEV has `rppd`); nothing
    else is changed."""
    text = Path(VIEWS["io"]["cdl"]).read_text().replace("$[res_rppd]", "rppd")
    Path(out).write_text(text)
    return out


def bondpad_cdl(out):
    Path(out).write_text("* bondpad_70x70: metal only (written by flow/die/die.py)\n.SUBCKT bondpad_70x70 pad\n.ENDS\n")
    return out


def place_and_route(out, netlist=gen_die.NETLIST, views=VIEWS):
    errors = check_inputs(netlist, views)
    if errors:
        raise InputError("\n".join(errors))
    out = Path(out)
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    lefs = [TECH_LEF] + [views[f]["lef"] for f in ("kit", "io", "bondpad", "ours")]
    libs = [views[f]["libs"][0] for f in ("kit", "io", "ours")]
    ours = sorted(precheck.lef_macros(views["ours"]["lef"]))
    cdls = [str(block.cell_cdl(m)) for m in ours if block.cell_cdl(m).exists()]
    cdls += [str(views["kit"]["cdl"]), io_cdl(out / "sg13g2_io_lvs.cdl"), bondpad_cdl(out / "bondpad.cdl")]
    env = dict(os.environ, FLOW_OUT=str(out), FLOW_TOP=TOP, FLOW_NETLIST=str(netlist),
               FLOW_PADS=str(gen_die.PADS), FLOW_LEFS=" ".join(map(str, lefs)),
               FLOW_LIBS=" ".join(map(str, libs)), FLOW_CDLS=" ".join(map(str, cdls)),
               FLOW_THREADS=str(THREADS), FLOW_DIE=str(DIE_UM))
    log = out / "openroad.log"
    rc = block.run_logged(["openroad", "-no_init", "-exit", str(HERE / "die.tcl")], log, env=env, cwd=ROOT)
    text = log.read_text(errors="replace")
    marks = [(m.group(1), int(m.group(2))) for m in re.finditer(r"^FLOW-STEP (\S+) (\d+)", text, re.M)]
    steps = {a[0]: (b[1] - a[1]) / 1000 for a, b in zip(marks, marks[1:])}
    return rc, text, steps


def read_stats(out):
    insts, pins, core, die = [], [], None, None
    for line in (Path(out) / "stats.txt").read_text().splitlines():
        f = line.split()
        if not f:
            continue
        if f[0] == "INST":
            insts.append((f[1], int(f[2]), int(f[3]), f[4]))
        elif f[0] == "PIN":
            pins.append((f[1], f[2], f[3], *map(int, f[4:8])))
        elif f[0] == "SUPPLY":
            pins.append(("SUPPLY", f[2], f[1], *map(int, f[3:7])))
        elif f[0] == "CORE":
            core = [int(v) / int(f[5]) for v in f[1:5]]
        elif f[0] == "DIE":
            die = [int(v) / int(f[5]) for v in f[1:5]]
    return insts, pins, core, die


def klayout(args, env=None, log=None):
    e = dict(os.environ, PDK_ROOT=str(kit.PDK_ROOT), PDK="ihp-sg13g2",
             KLAYOUT_PATH=str(kit.KIT / "libs.tech" / "klayout"), **(env or {}))
    r = subprocess.run(["klayout"] + args, capture_output=True, text=True, env=e)
    if log:
        Path(log).write_text(r.stdout + r.stderr)
    return r


def seal_and_fill(out):
    """Seal ring (kit sealring.py, the die's size) added to the merged die, then the kit's filler.py
    (Activ/GatPoly, Metal1-5, TopMetal1-2). Returns (ok, detail, {step: s})."""
    out = Path(out)
    t = {}
    t0 = time.time()
    seal = out / "sealring.gds"
    r = klayout(["-n", "sg13g2", "-zz", "-r", str(SCRIPTS / "sealring.py"), "-rd", f"width={DIE_UM}",
                 "-rd", f"height={DIE_UM}", "-rd", f"output={seal}"], log=out / "sealring.log")
    if r.returncode or not seal.exists():
        return False, f"sealring.py failed (see {out}/sealring.log)", t
    r = klayout(["-zz", "-r", str(HERE / "assemble.py"), "-rd", f"die={out / (TOP + '_merged.gds')}",
                 "-rd", f"seal={seal}", "-rd", f"top={TOP}", "-rd", f"out={out / (TOP + '_sealed.gds')}"],
                log=out / "assemble.log")
    if r.returncode:
        return False, f"adding the seal ring failed (see {out}/assemble.log)", t
    t["seal ring"] = time.time() - t0
    t0 = time.time()
    final = out / f"{TOP}.gds"
    r = klayout(["-n", "sg13g2", "-zz", "-r", str(SCRIPTS / "filler.py"), "-rd", f"output_file={final}",
                 str(out / (TOP + "_sealed.gds"))], log=out / "filler.log")
    t["fill (filler.py)"] = time.time() - t0
    if r.returncode or not final.exists():
        return False, f"filler.py failed (see {out}/filler.log)", t
    return True, f"{os.path.relpath(final, ROOT)} ({final.stat().st_size // 1024} KiB)", t


def simulate(netlist, work, flat, tb=gen_die.TESTBENCH, hang_s=HANG_S):
    """Icarus: the testbench `tb` (flow/die/tb_cc_die.v) on `netlist` with our cell models and the kit's
    stdcell and io models. (ok, detail) when the testbench ran to its verdict (its closing line
    `TB PASS ...` or `TB FAIL <n> errors`); NoVerdict when it did not: a missing model, a missing tool,
    an iverilog error, a crash, the hang guard's expiry, no closing line. `hang_s` is that guard, far
    above the second the run takes (the bench ends on its own count)."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    cells = netlist_cells(netlist)
    ours = sorted(m for m in cells if family(m) == "ours")
    missing = [m for m in ours if not block.cell_model(m).exists()]
    if missing:
        raise NoVerdict(f"simulation of {netlist}: no Verilog model for {' '.join(missing)}")
    stubs = work / "stubs.v"     # cells without logic that write_verilog lists (bond pads)
    stubs.write_text("".join(f"module {m} (pad); inout pad; endmodule\n" for m in cells if family(m) == "bondpad"))
    exe = work / "tb.vvp"
    cmd = ["iverilog", "-g2005", "-o", str(exe), "-s", "tb_cc_die"] + (["-DFLAT"] if flat else []) + \
          [str(tb), str(netlist)] + [str(block.cell_model(m)) for m in ours] + \
          [str(p) for p in VIEWS["kit"]["models"] + VIEWS["io"]["models"]] + [str(stubs)]
    log = work / "sim.log"
    # "sorry: ifnone": iverilog's note on the kit models' specify blocks, not an error. A hang here
    # would be a ring loop running without its force.
    r = block.icarus(cmd, exe, log, f"simulation of {netlist}", hang_s=hang_s, ignore=("sorry: ifnone",))
    return tb_verdict(r.returncode, r.stdout, log)


def tb_verdict(rc, out, log):
    """(ok, detail) of the die's testbench output (block.tb_lines: NoVerdict unless it ran to its closing
    line): a pass is its closing `TB PASS ...` with no FAIL line, else a failure listing the FAIL lines."""
    lines = block.tb_lines(rc, out, log)
    fails = [l for l in lines if "FAIL" in l]
    if lines[-1].startswith("TB PASS") and not fails:
        return True, "; ".join(l[8:] for l in lines if l.startswith("TB INFO"))
    return False, "; ".join(fails)[:400]


def scan_failure(detail):
    """The damages of the adder array and the scan chain are seen by the scan capture."""
    return "TB FAIL scan" in detail


def sim_check(netlist, work, flat, **kw):
    """(ok, detail) of the gate-level simulation; no verdict is a FAIL (verdict.check)."""
    return verdict.check(simulate, netlist, work, flat, **kw)


def sim_damage(src, work, flat, make, expect=scan_failure, **kw):
    """(caught, detail): the gate-level simulation of a copy of `src` (work/<name>) damaged by
    make(src, dst) -> what it changed. Caught only when the testbench ran to its verdict and failed in
    the scan capture; a simulation that could not run (no tool, a hang, no verdict) catches nothing."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    bad = work / Path(src).name
    return damage_row(lambda: make(src, bad), lambda: simulate(bad, work, flat, **kw), expect)


def _find(pattern, text, where, flags=0):
    m = re.search(pattern, text, flags)
    if m is None:
        raise DamageNotMade(f"looked for {pattern!r} in {where}, found nothing")
    return m


def damage_adder_outputs(src, dst):
    """The second adder type's first array instance with S and CO swapped: the scan capture must see it."""
    text = Path(src).read_text()
    inst = f"u_arr_{gen_die.short(gen_die.FULL_ADDERS[-1])}_0"
    m = _find(rf"{inst}\s*\((.*?)\);", text, src, re.S)
    body = m.group(1)
    s = _find(r"\.S\(([^)]*)\)", body, f"the pins of {inst} in {src}").group(1)
    co = _find(r"\.CO\(([^)]*)\)", body, f"the pins of {inst} in {src}").group(1)
    if s.strip() == co.strip():
        raise DamageNotMade(f"{inst} in {src}: S and CO on the same net {s}, nothing to swap")
    new = body.replace(f".S({s})", ".S(@@S@@)").replace(f".CO({co})", f".CO({s})").replace(".S(@@S@@)", f".S({co})")
    Path(dst).write_text(text[:m.start(1)] + new + text[m.end(1):])
    return f"{inst}: S and CO swapped"


def damage_scan_chain(src, dst):
    """cap[3]'s scan input taken from cap[1] instead of cap[2]: one flip-flop left out of the chain."""
    text = Path(src).read_text()
    old, new = ".A1(cap[2])", ".A1(cap[1])"
    if old not in text:
        raise DamageNotMade(f"looked for {old!r} in {src}, found nothing")
    Path(dst).write_text(text.replace(old, new, 1))
    return "cap[3]'s scan input from cap[1]"


def bad_input_cases(work):
    """A cell missing from a LEF, a Liberty or a GDS (ours, the kit's, the pads'): the flow must stop
    before OpenROAD with a message naming the cell."""
    work = Path(work)
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    cases = []

    def variant(fam, **kw):
        v = {k: dict(d) for k, d in VIEWS.items()}
        v[fam].update(kw)
        return v

    p = work / "no_fa.lef"
    block.drop_lef_macro(VIEWS["ours"]["lef"], p, "cc_fa_pt10r_1")
    cases.append(("our cell missing from the LEF", "cc_fa_pt10r_1", variant("ours", lef=p)))
    libs = VIEWS["ours"]["libs"]
    p = work / "no_fa.lib"
    block.drop_liberty_cell(libs[-1], p, "cc_fa_mirror_1")
    cases.append(("our cell missing from a Liberty", "cc_fa_mirror_1", variant("ours", libs=libs[:-1] + [p])))
    p = work / "no_inv.gds"
    block.drop_gds_cell(VIEWS["ours"]["gds"], p, "cc_inv_1")
    cases.append(("our cell missing from the GDS", "cc_inv_1", variant("ours", gds=p)))
    p = work / "no_tap.gds"
    block.drop_gds_cell(VIEWS["ours"]["gds"], p, "cc_tap")
    cases.append(("tap missing from the GDS", "cc_tap", variant("ours", gds=p)))
    p = work / "no_dff.lef"
    block.drop_lef_macro(VIEWS["kit"]["lef"], p, "sg13g2_dfrbp_1")
    cases.append(("kit flip-flop missing from the LEF", "sg13g2_dfrbp_1", variant("kit", lef=p)))
    p = work / "no_mux.lib"
    block.drop_liberty_cell(VIEWS["kit"]["libs"][0], p, "sg13g2_mux2_1")
    cases.append(("kit mux missing from the Liberty", "sg13g2_mux2_1", variant("kit", libs=[p])))
    p = work / "no_padin.gds"
    copies.rename_gds_cell(VIEWS["io"]["gds"], p, "sg13g2_IOPadIn")
    cases.append(("input pad missing from the GDS", "sg13g2_IOPadIn", variant("io", gds=p)))
    results = []
    for what, cell, views in cases:
        errors = check_inputs(gen_die.NETLIST, views)
        named = [e for e in errors if re.search(rf"\b{re.escape(cell)}\b", e)]
        results.append((f"bad input stops the flow: {what}", bool(named),
                        named[0] if named else ("; ".join(errors) or "no error: the flow would run on")))
    return results


def inputs_verdict(netlist, views):
    """(ok, detail) of the pre-check; a missing view file raises InputError, which is no verdict."""
    errors = check_inputs(netlist, views)
    return not errors, "every cell found" if not errors else "; ".join(errors)


def build():
    checks, times = [], {}
    add = lambda n, ok, d: checks.append((n, bool(ok), str(d)))  # noqa: E731
    t_all = time.time()
    out = WORK / "par"
    t = time.time()
    stale = [p.name for p, text in gen_die.outputs().items() if not p.exists() or p.read_text() != text]
    add("netlist is gen_die.py's", not stale, "netlist, pad order and testbench current" if not stale else
        f"{', '.join(stale)} differ; run python3 flow/die/gen_die.py")
    times["pre-check"] = time.time() - t
    t = time.time()
    try:
        rc, text, steps = place_and_route(out)
        add("inputs in LEF, Liberty and GDS", True, "every netlist cell, pad, tap, fill and bond pad found")
    except InputError as e:
        add("inputs in LEF, Liberty and GDS", False, str(e).replace("\n", "; "))
        rc, text, steps = None, "", {}
    except NoVerdict as e:  # OpenROAD missing or hung: no placement to judge
        add("OpenROAD ran", False, str(e))
        rc, text, steps = None, "", {}
    times["OpenROAD"] = time.time() - t
    for k, v in steps.items():
        times[f"  OpenROAD {k}"] = v
    placed = rc is not None and "FLOW-STEP groute" in text
    add("pads, rows, taps, power grid, placement", placed, "check_placement clean" if placed else
        ("not run" if rc is None else f"failed; see {out}/openroad.log"))
    routed, detail = block.route_verdict(text, out) if placed else (False, "not run")
    add("route", routed, detail)
    written = rc == 0 and (out / f"{TOP}.def").exists()
    extra = {}
    final = None
    if written:
        try:
            extra = die_stats(out, text)
        except (OSError, ValueError, IndexError, NoVerdict) as e:
            add("die statistics (stats.txt, openroad.log)", False, f"no figures: {type(e).__name__}: {e}")
        t = time.time()
        merged = out / f"{TOP}_merged.gds"
        gds = " ".join(str(VIEWS[f]["gds"]) for f in ("ours", "kit", "io", "bondpad"))
        lefs = " ".join(str(p) for p in [TECH_LEF] + [VIEWS[f]["lef"] for f in ("kit", "io", "bondpad", "ours")])
        r = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "flow" / "merge.py"), "-rd", f"def={out}/{TOP}.def",
                            "-rd", f"top={TOP}", "-rd", f"lefs={lefs}", "-rd", f"gds={gds}",
                            "-rd", f"map={HERE / 'die_def.map'}", "-rd", f"out={merged}"], capture_output=True, text=True)
        msg = (r.stdout + r.stderr).strip()
        (out / "merge.log").write_text(msg + "\n")
        ok = r.returncode == 0 and merged.exists()
        add("merge (routed DEF + our, kit, pad and bond-pad GDS)", ok, msg.splitlines()[-1] if msg else "no output")
        times["merge"] = time.time() - t
        if ok:
            ok, detail, t2 = seal_and_fill(out)
            times.update(t2)
            add("seal ring (sealring.py) and fill (filler.py)", ok, detail)
            if ok:
                final = out / f"{TOP}.gds"
        else:
            add("seal ring (sealring.py) and fill (filler.py)", False, "not run: no merged GDS")
    else:
        add("merge", False, "not run: no routed DEF")
        add("seal ring (sealring.py) and fill (filler.py)", False, "not run: no routed DEF")
    t = time.time()
    png = WORK / f"{TOP}.png"
    png.unlink(missing_ok=True)   # a picture from an earlier run is no picture of this one
    if final:
        r = klayout(["-zz", "-r", str(ROOT / "tools" / "render_png.py"), "-rd", f"gds={final}", "-rd", f"out={png}",
                     "-rd", f"cell={TOP}", "-rd", "width=1600"])
        add("PNG written", r.returncode == 0 and png.exists(), os.path.relpath(png, ROOT) if png.exists() else r.stderr[:200])
        times["PNG"] = time.time() - t
    else:
        add("PNG written", False, "not run: no final GDS")
    t = time.time()
    routed_v = out / f"{TOP}.v"
    # the routed netlist's simulation and its damage: rows even when there is no netlist (FAIL, not run)
    add("gate-level simulation of the routed netlist", *sim_check(routed_v, WORK / "sim", True))
    caught, detail = sim_damage(routed_v, WORK / "sim_damaged", True, damage_adder_outputs)
    add("gate-level simulation catches a damaged netlist", caught, detail[:300])
    times["simulation"] = time.time() - t
    t = time.time()
    checks += bad_input_cases(WORK / "bad")
    times["bad-input cases"] = time.time() - t
    times["total"] = time.time() - t_all
    return finish("build", checks, times, extra)


def die_stats(out, text):
    """The die's figures for the report, from OpenROAD's stats.txt and its FLOW-INFO rows line."""
    insts, pins, core, die = read_stats(out)
    if core is None or die is None or not insts:
        raise NoVerdict(f"{out}/stats.txt has no CORE, DIE or INST lines")
    masters = Counter(i[0] for i in insts)
    m = re.search(r"FLOW-INFO rows: (\d+) kit rows, a gap of (\d+), (\d+) cc rows", text)
    if m is None:
        raise NoVerdict(f"no 'FLOW-INFO rows:' line in {out}/openroad.log")
    rows = dict(kit_rows=int(m.group(1)), gap_rows=int(m.group(2)), our_rows=int(m.group(3)))
    phys = {m for f in PHYSICAL.values() for m in f}
    logic = {m: n for m, n in masters.items() if m not in phys and family(m) in ("ours", "kit")}
    return dict(die=[die[2] - die[0], die[3] - die[1]], core=[core[2] - core[0], core[3] - core[1]],
                **rows,
                pads=", ".join(f"{m} {n}" for m, n in sorted(masters.items()) if family(m) == "io"),
                logic=sum(logic.values()), ours=sum(n for m, n in logic.items() if family(m) == "ours"),
                kit=sum(n for m, n in logic.items() if family(m) == "kit"), taps=masters.get("cc_tap", 0),
                fills=sum(n for m, n in masters.items() if "fill" in m), masters=dict(masters))


# ---------------------------------------------------------------- DRC, density
def final_gds():
    g = WORK / "par" / f"{TOP}.gds"
    if not g.exists():
        raise NoVerdict(f"{os.path.relpath(g, ROOT)} missing: run `make die` first")
    return g


lyrdb_counts = kit.lyrdb_counts  # one lyrdb reader (tests/lib/kit.py)


def run_drc(gds, args, run_dir, runner=None):
    """Kit run_drc.py on `gds` (top TOP) into a fresh run_dir; returns (exit code, log). The exit code
    is kept in run_dir/exit_code for a later --parse-only. `runner` replaces the kit's run_drc.py (a
    bad-input case's fake)."""
    run_dir = Path(run_dir)
    if not Path(gds).is_file():
        raise NoVerdict(f"DRC: layout {gds} missing (`make die` writes it)")
    rc, log = kit.run_drc(gds, TOP, run_dir, args, runner)
    (run_dir / "exit_code").write_text(f"{rc}\n")
    return rc, log


def drc_run_verdict(run_dir, rc, log, lyrdb_glob, decks):
    """{rule: markers} of a finished kit run_drc.py run, or NoVerdict (kit.drc_verdict, the one reader)."""
    return kit.drc_verdict(run_dir, rc, log, lyrdb_glob, decks)[1]


def recorded_exit_code(run_dir):
    """The exit code run_drc() kept for the run in run_dir (for --parse-only)."""
    p = Path(run_dir) / "exit_code"
    try:
        return int(p.read_text().strip())
    except (OSError, ValueError) as e:
        raise NoVerdict(f"no exit code of the last run in {p}: run the DRC again") from e


def rule_sets():
    """{rule: 'main' | 'maximal'} from the kit deck's rule tables (docs/main_rules.md lists the main
    deck's rules, docs/extra_rules.md those of sg13g2_maximal.drc)."""
    sets = {}
    for name, doc in (("maximal", "extra_rules.md"), ("main", "main_rules.md")):
        path = kit.KLAYOUT_TECH / "drc" / "docs" / doc
        for m in re.finditer(r"^\|\s*([A-Za-z0-9_.]+)\s*\|", path.read_text(errors="replace"), re.M):
            sets[m.group(1)] = name
    return sets


DRC_SETS = ("main", "maximal")


def drc_checks(gds, run_dir, parse_only=False, runner=None):
    """The DRC rows of the die (main and maximal sets; errors outside recommended rules must be 0,
    recommended-rule hits are listed) and the per-rule table. A run that gave no verdict makes every
    row a FAIL naming why."""
    rows = []
    try:
        if parse_only:
            rc, log = recorded_exit_code(run_dir), Path(run_dir) / "run.log"
        else:
            rc, log = run_drc(gds, ["--no_density", f"--mp={THREADS}", "--density_thr=1"], run_dir, runner)
        counts = drc_run_verdict(run_dir, rc, log, "*_full.lyrdb", decks=("*_sg13g2_maximal.log",))
        sets = rule_sets()
    except Exception as e:  # noqa: BLE001  every way of not reaching a verdict is a FAIL
        why = f"no verdict: {type(e).__name__}: {e}"
        checks = []
        for s in DRC_SETS:
            checks.append((f"DRC {s} set (run_drc.py --no_density): 0 errors outside recommended rules", False, why))
            checks.append((f"DRC {s} set: recommended-rule hits (reported, not waived)", False, "not counted: " + why))
        return checks, rows
    for rule, n in sorted(counts.items()):
        rows.append((sets.get(rule, "main"), rule, n))
    recommended = lambda r: re.search(r"R(_|$)", r.split(".")[-1]) is not None  # noqa: E731  (Pad.kR, Pad.fR_M2, Pad.d1R)
    checks = []
    for s in DRC_SETS:
        hard = [(r, n) for a, r, n in rows if a == s and not recommended(r)]
        rec = [(r, n) for a, r, n in rows if a == s and recommended(r)]
        n = sum(k for _, k in hard)
        checks.append((f"DRC {s} set (run_drc.py --no_density): 0 errors outside recommended rules", n == 0,
                       f"{n} errors" + ("" if n == 0 else ": " + ", ".join(f"{r} {k}" for r, k in hard))))
        checks.append((f"DRC {s} set: recommended-rule hits (reported, not waived)", True,
                       ", ".join(f"{r} {k}" for r, k in rec) if rec else "none"))
    return checks, rows


def drc(parse_only=False):
    t = time.time()
    checks, rows = drc_checks(WORK / "par" / f"{TOP}.gds", WORK / "drc", parse_only)
    times = {"DRC": time.time() - t} if not parse_only else load_results().get("drc", {}).get("times", {})
    return finish("drc", checks, times, {"drc_sets": rows})


DENSITY_FIGURE = re.compile(r"(\w+)\s+Density % =\s*([0-9.]+)%\s*\[([^\]]*)\]")


def density_checks(gds, run_dir, runner=None):
    """The density row of the die (run_drc.py --density_only: 0 errors) and its table (violations by
    rule, then each layer's density as the deck reports it, e.g. "GatPoly    Density % = 15.64%
    [Min = 15.00%]"). A run that gave no verdict, or a deck log without its figures, is a FAIL."""
    name = "density rules (run_drc.py --density_only) 0 errors"
    try:
        rc, log = run_drc(gds, ["--density_only", f"--density_thr={THREADS}"], run_dir, runner)
        counts = drc_run_verdict(run_dir, rc, log, "*_density.lyrdb", decks=("*_density.log",))
        logs = sorted(Path(run_dir).glob("*_density.log"))
        figures = [m for p in logs for m in DENSITY_FIGURE.finditer(p.read_text(errors="replace"))]
        if not figures:
            raise NoVerdict(f"no 'Density % =' figures in {', '.join(map(str, logs))}")
    except Exception as e:  # noqa: BLE001
        return [(name, False, f"no verdict: {type(e).__name__}: {e}")], []
    rows = [("violation", rule, n) for rule, n in sorted(counts.items())]
    n = sum(counts.values())
    rows += [(m.group(1), "density", f"{m.group(2)} % ({m.group(3)})") for m in figures]
    dens = ", ".join(f"{m.group(1)} {m.group(2)} %" for m in figures)
    detail = f"{n} errors" + ("" if n == 0 else ": " + ", ".join(f"{r} {k}" for r, k in sorted(counts.items())))
    return [(name, n == 0, detail + f"; {dens}")], rows


def density():
    t = time.time()
    checks, rows = density_checks(WORK / "par" / f"{TOP}.gds", WORK / "density")
    return finish("density", checks, {"density": time.time() - t}, {"density": rows})


# ---------------------------------------------------------------- LVS
parse_cdl = block.parse_cdl  # one CDL reader for the block and the die


def reference(die_cdl, out_cdl, extra_cdls, name=TOP, drop=(), ports=None):
    """The LVS reference from OpenROAD's write_cdl of the routed die: our cells flattened into their
    CDL transistors (written from each cell's circuit) (tapless: in deep mode they cannot match cell by cell, see
    flow/README.md), kit cells and pads kept as subcircuit calls with the kit's CDLs appended.
    `drop`: cell families left out (the core LVS drops the pad library), `ports`: the subcircuit's
    ports instead of the die's."""
    top = parse_cdl(Path(die_cdl).read_text())[TOP]
    die_ports, body = top
    ours = {}
    for t in body:
        m = t[-1]
        if family(m) == "ours" and m not in ours:
            ours.update(parse_cdl(block.cell_cdl(m).read_text()))
    L = [f"* {name}: reference from write_cdl ({Path(die_cdl).name}), our cells flattened from cells/<cell>/<cell>.cdl",
         f".SUBCKT {name} " + " ".join(ports if ports is not None else die_ports)]
    for t in body:
        inst, nets, m = t[0], t[1:-1], t[-1]
        if family(m) in drop:
            continue
        if family(m) != "ours":
            L.append(" ".join(t))
            continue
        pins, devices = ours[m]
        if len(pins) != len(nets):
            raise InputError(f"{inst}: {len(nets)} nets for the {len(pins)} pins of {m}")
        mp = dict(zip(pins, nets))
        for d in devices:
            L.append(" ".join([f"{d[0]}_{inst}"] + [mp.get(n, f"{inst}/{n}") for n in d[1:5]] + d[5:]))
    L.append(".ENDS")
    text = "\n".join(L) + "\n"
    for c in extra_cdls:
        text += "\n" + Path(c).read_text()
    Path(out_cdl).write_text(text)


def run_lvs(gds, cdl, top, run_dir, runner=None):
    """Kit run_lvs.py in deep mode: (match, detail, per-circuit summary). Its verdict is read as
    kit.lvs_verdict reads it (exit 0 and exactly one of the match / mismatch lines); a missing layout or
    netlist, a non-zero exit or a log without a verdict is NoVerdict naming the file. `runner` replaces
    the kit's run_lvs.py (a bad-input case's fake)."""
    run_dir = Path(run_dir)
    for what, p in (("layout", gds), ("netlist", cdl)):
        if not Path(p).is_file():
            raise NoVerdict(f"LVS of {top}: {what} {p} missing")
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    log = run_dir / "run.log"
    with open(log, "w") as f:
        rc = subprocess.run([kit.python_exe(), str(runner or kit.RUN_LVS), f"--layout={gds}", f"--netlist={cdl}",
                             f"--topcell={top}", f"--run_dir={run_dir}", "--run_mode=deep"],
                            stdout=f, stderr=subprocess.STDOUT).returncode
    match, _ = kit.lvs_verdict(rc, log, top)
    return match, "match" if match else "mismatch", lvs_summary(run_dir)


def unmatched(summary):
    return [c.replace("CIRCUIT ", "") for c in summary.split("; ") if c and not c.endswith(" Match")]


# the scan mux u_mux_c as a subcircuit call in the core reference (write_cdl names it Xu_mux_c)
MUX_CALL = r"^X\S*u_mux_c\s.*$"


def damage_mux_reference(src, dst, kit_cdl=VIEWS["kit"]["cdl"]):
    """The core reference with the scan mux u_mux_c's two data inputs swapped (pins of sg13g2_mux2_1 in
    the kit CDL's order). Raises DamageNotMade naming what it looked for when there is nothing to swap."""
    text = Path(src).read_text()
    m = re.search(MUX_CALL, text, re.M)
    if m is None:
        raise DamageNotMade(f"looked for a line {MUX_CALL!r} in {src}, found nothing")
    parts = m.group(0).split()
    subs = parse_cdl(Path(kit_cdl).read_text())
    if "sg13g2_mux2_1" not in subs:
        raise DamageNotMade(f"looked for .SUBCKT sg13g2_mux2_1 in {kit_cdl}, found nothing")
    pins = subs["sg13g2_mux2_1"][0]
    if parts[-1] != "sg13g2_mux2_1" or len(parts) != len(pins) + 2 or not {"A0", "A1"} <= set(pins):
        raise DamageNotMade(f"{parts[0]} in {src} is not a call of sg13g2_mux2_1 with its pins {' '.join(pins)}")
    a0, a1 = pins.index("A0") + 1, pins.index("A1") + 1
    if parts[a0] == parts[a1]:
        raise DamageNotMade(f"{parts[0]} in {src}: A0 and A1 both on {parts[a0]}, nothing to swap")
    what = f"{parts[0][1:]} with A0 ({parts[a0]}) and A1 ({parts[a1]}) swapped"
    parts[a0], parts[a1] = parts[a1], parts[a0]
    Path(dst).write_text(text.replace(m.group(0), " ".join(parts), 1))
    return what


def lvs_damage(gds, ref_cdl, top, run_dir, kit_cdl=VIEWS["kit"]["cdl"], runner=None):
    """(caught, detail): LVS of `gds` against a copy of `ref_cdl` damaged by damage_mux_reference
    (run_dir + '.cdl'). Caught only when the LVS ran to its verdict and it is a mismatch; an LVS that
    could not run (a missing layout, a crash, a log without a verdict) catches nothing."""
    run_dir = Path(run_dir)
    dmg = run_dir.with_name(run_dir.name + ".cdl")

    def check():
        ok, detail, summary = run_lvs(gds, dmg, top, run_dir, runner)
        return ok, detail + ("" if ok else "; not matched: " + "; ".join(unmatched(summary)))
    return damage_row(lambda: damage_mux_reference(ref_cdl, dmg, kit_cdl), check,
                      expect=lambda d: d.startswith("mismatch"))


def lvs():
    t0 = time.time()
    times, checks = {}, []
    out = WORK / "par"
    kit_cdls = [VIEWS["kit"]["cdl"], out / "sg13g2_io_lvs.cdl", out / "bondpad.cdl"]

    # 1. the whole die
    t = time.time()

    def whole():
        ref = WORK / "lvs_ref.cdl"
        reference(out / f"{TOP}.cdl", ref, kit_cdls)
        ok, detail, summary = run_lvs(final_gds(), ref, TOP, WORK / "lvs")
        return ok, detail + ("" if ok else "; circuits not matched: " + "; ".join(unmatched(summary)))
    checks.append(("LVS of the whole die (kit run_lvs.py, deep)", *verdict.check(whole)))
    times["LVS whole die"] = time.time() - t

    # 2. the kit's input pad cell alone against the kit's CDL (as the die passes it): a real check, the
    #    whole die cannot match unless this does; on a mismatch, the kit defects measured by pad_defects.py
    t = time.time()
    pad = "sg13g2_IOPadIn"

    def pad_cell():
        pad_gds = WORK / "lvs_pad" / f"{pad}.gds"
        pad_gds.parent.mkdir(parents=True, exist_ok=True)
        pad_gds.unlink(missing_ok=True)
        r = klayout(["-zz", "-r", str(HERE / "extract_cell.py"), "-rd", f"src={VIEWS['io']['gds']}", "-rd", f"cell={pad}",
                     "-rd", f"out={pad_gds}"], log=WORK / "lvs_pad" / "extract.log")
        if r.returncode or not pad_gds.is_file():
            raise NoVerdict(f"extract_cell.py exit {r.returncode}, no {pad_gds}; see {WORK / 'lvs_pad' / 'extract.log'}")
        ok, detail, summary = run_lvs(pad_gds, out / "sg13g2_io_lvs.cdl", pad, WORK / "lvs_pad" / "run")
        if not ok:
            defects = pad_defects(pad_gds, pad, out / "sg13g2_io_lvs.cdl", WORK / "lvs_pad" / "run")
            detail += ("; circuits not matched: " + "; ".join(unmatched(summary)) + "; kit defects found: "
                       + " | ".join(defects or ["none found by pad_defects.py"]))
        return ok, detail
    checks.append((f"kit pad cell {pad} alone against the kit's sg13g2_io.cdl", *verdict.check(pad_cell)))
    times["LVS pad cell"] = time.time() - t

    # 3. the core: the die without the pad library, labelled where the routing meets the pads' core pins;
    #    then the same layout against a damaged reference (the scan mux u_mux_c's data inputs swapped),
    #    which must not match
    t = time.time()
    core_gds = WORK / f"{TOP}_core.gds"
    ref_core = WORK / "lvs_core_ref.cdl"
    core_name = "LVS of the core (die without the pad library; kit run_lvs.py, deep)"
    try:
        ports = core_inputs(out, core_gds, ref_core, kit_cdls[:1])
    except Exception as e:  # noqa: BLE001  no core layout or reference: both rows FAIL, not dropped
        why = f"{type(e).__name__}: {e}"
        checks.append((core_name, False, f"not run: {why}"))
        checks.append(("core LVS catches a damaged reference", False, f"NOT caught: not run: {why}"))
    else:
        def core():
            ok, detail, summary = run_lvs(core_gds, ref_core, f"{TOP}_core", WORK / "lvs_core")
            return ok, detail + f" ({len(ports)} ports: pad core pins and VDD/VSS)" + \
                ("" if ok else "; not matched: " + "; ".join(unmatched(summary)))
        checks.append((core_name, *verdict.check(core)))
        caught, detail = lvs_damage(core_gds, ref_core, f"{TOP}_core", WORK / "lvs_core_damaged")
        checks.append(("core LVS catches a damaged reference", caught, detail[:600]))
    times["LVS core (and the damaged reference)"] = time.time() - t
    times["total"] = time.time() - t0
    return finish("lvs", checks, times)


def core_inputs(out, core_gds, ref_core, kit_cdls):
    """The core's layout (core_gds.py: the die without the pad library, labels where the routing meets
    the pads' core pins and on the supplies) and its reference; returns the core's ports."""
    gds = final_gds()
    insts, pins, core, die = read_stats(out)
    labels = WORK / "lvs_core_labels.txt"
    lines, ports = [], []
    for inst, pin, net, *box in pins:
        if pin in ("p2c", "c2p"):
            lines.append(f"{net} 10/0,30/0,50/0,67/0,8/0 {' '.join(map(str, box))}")  # any routing layer
            ports.append(net)
        elif inst == "SUPPLY":
            lines.append(f"{net} 50/0 {' '.join(map(str, box))}")
            ports.append(net)
    if not ports:
        raise NoVerdict(f"no pad core pin or supply in {out}/stats.txt: the core would have no ports")
    labels.write_text("\n".join(lines) + "\n")
    Path(core_gds).unlink(missing_ok=True)
    log = WORK / "core_gds.log"
    r = klayout(["-zz", "-r", str(HERE / "core_gds.py"), "-rd", f"src={gds}", "-rd", f"top={TOP}",
                 "-rd", f"labels={labels}", "-rd", f"out={core_gds}"], log=log)
    if r.returncode or not Path(core_gds).is_file():
        last = (r.stdout + r.stderr).strip().splitlines()
        raise NoVerdict(f"core_gds.py exit {r.returncode}: {last[-1] if last else 'no output'}; see {log}")
    reference(out / f"{TOP}.cdl", ref_core, kit_cdls, name=f"{TOP}_core", drop=("io", "bondpad"), ports=ports)
    return ports


def pad_defects(gds, cell, cdl, run_dir):
    """The kit defects behind a pad-cell mismatch (flow/die/pad_defects.py), one string each; a run that
    could not measure them says so (naming its log), never "none found"."""
    dbs = list(Path(run_dir).glob("*.lvsdb"))
    if not dbs:
        return [f"not measured: no lvsdb in {run_dir}"]
    log = Path(run_dir) / "defects.txt"
    r = klayout(["-b", "-r", str(HERE / "pad_defects.py"), "-rd", f"gds={gds}", "-rd", f"cell={cell}",
                 "-rd", f"cdl={cdl}", "-rd", f"lvsdb={dbs[0]}"], log=log)
    if r.returncode:
        return [f"not measured: pad_defects.py exit {r.returncode}; see {log}"]
    return [l[len("DEFECT "):] for l in r.stdout.splitlines() if l.startswith("DEFECT ")]


def lvs_summary(run_dir):
    """Per circuit: matched or not (KLayout's cross reference in the lvsdb), '; '-joined. A missing
    lvsdb or a failed read is said in the summary (naming the file), never an empty list."""
    dbs = list(Path(run_dir).glob("*.lvsdb"))
    if not dbs:
        return f"no lvsdb in {run_dir}"
    script = HERE / "lvs_summary.py"
    out = Path(run_dir) / "summary.txt"
    try:
        r = subprocess.run(["klayout", "-b", "-r", str(script), "-rd", f"path={dbs[0]}"], capture_output=True, text=True)
    except FileNotFoundError:
        return f"no summary of {dbs[0]}: klayout not found on PATH"
    out.write_text(r.stdout + r.stderr)
    circuits = [l for l in r.stdout.splitlines() if l.startswith("CIRCUIT")]
    if r.returncode or not circuits:
        return f"no summary of {dbs[0]}: lvs_summary.py exit {r.returncode}, {len(circuits)} circuits; see {out}"
    return "; ".join(circuits)[:1500]


# ---------------------------------------------------------------- quick (tests)
def quick():
    checks, times = [], {}
    t = time.time()
    stale = [p.name for p, text in gen_die.outputs().items() if not p.exists() or p.read_text() != text]
    checks.append(("netlist is gen_die.py's", not stale, "current" if not stale else f"{', '.join(stale)} differ"))
    checks.append(("inputs in LEF, Liberty and GDS", *verdict.check(inputs_verdict, gen_die.NETLIST, VIEWS)))
    times["pre-check"] = time.time() - t
    t = time.time()
    checks.append(("gate-level simulation of the generated netlist", *sim_check(gen_die.NETLIST, WORK / "qsim", False)))
    caught, detail = sim_damage(gen_die.NETLIST, WORK / "qsim_damaged", False, damage_adder_outputs)
    checks.append(("gate-level simulation catches a damaged netlist", caught, detail[:300]))
    caught, detail = sim_damage(gen_die.NETLIST, WORK / "qsim_chain", False, damage_scan_chain)
    checks.append(("gate-level simulation catches a broken scan chain", caught, detail[:300]))
    times["simulation"] = time.time() - t
    t = time.time()
    checks += bad_input_cases(WORK / "bad")
    times["bad-input cases"] = time.time() - t
    return checks, times


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("step", choices=["build", "drc", "density", "lvs", "quick"])
    ap.add_argument("--parse-only", action="store_true", help="drc: read the last run's lyrdb again")
    a = ap.parse_args()
    if a.step == "drc":
        return drc(a.parse_only)
    if a.step == "quick":
        checks, times = quick()
        return finish("quick", checks, times)
    return {"build": build, "drc": drc, "density": density, "lvs": lvs}[a.step]()


if __name__ == "__main__":
    sys.exit(main())
