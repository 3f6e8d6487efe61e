"""The test die's layout: place and route by plain OpenROAD (flow/die/die.tcl), the merge of the routed
DEF with every cell's GDS, the kit's seal ring and fill, the PNG, and the die's figures for the report."""
import os
import re
import shutil
import subprocess
import time
from collections import Counter
from pathlib import Path

from die_views import (DIE_UM, HERE, PHYSICAL, ROOT, SCRIPTS, TECH_LEF, THREADS, TOP, VIEWS, WORK, InputError,
                       check_inputs, family)  # first: it puts flow/ and tests/lib/ on the path
import block  # flow/block.py: our cells' CDL, the logged tool run, the route verdict
import gen_die
import kit
import precheck
from verdict import NoVerdict

PAR = WORK / "par"   # OpenROAD's outputs and the merged, sealed, filled GDS


def final_gds():
    g = PAR / f"{TOP}.gds"
    if not g.exists():
        raise NoVerdict(f"{os.path.relpath(g, ROOT)} missing: run `make die` first")
    return g


def klayout(args, env=None, log=None):
    """KLayout with the kit's environment; the run (its output kept in `log` when given)."""
    e = dict(os.environ, PDK_ROOT=str(kit.PDK_ROOT), PDK="ihp-sg13g2",
             KLAYOUT_PATH=str(kit.KIT / "libs.tech" / "klayout"), **(env or {}))
    r = subprocess.run(["klayout"] + args, capture_output=True, text=True, env=e)
    if log:
        Path(log).write_text(r.stdout + r.stderr)
    return r


def io_cdl(out):
    """The kit's sg13g2_io CDL as the kit's LVS reader can read it: its resistors name the model
    `$[res_rppd]`, which the reader's resistor rewrite does not know (RES_DEV has `rppd`); nothing
    else is changed."""
    text = Path(VIEWS["io"]["cdl"]).read_text().replace("$[res_rppd]", "rppd")
    Path(out).write_text(text)
    return out


def bondpad_cdl(out):
    Path(out).write_text("* bondpad_70x70: metal only (written by flow/die/die_par.py)\n"
                         ".SUBCKT bondpad_70x70 pad\n.ENDS\n")
    return out


def place_and_route(out, netlist=gen_die.NETLIST, views=VIEWS):
    """The pre-check, then OpenROAD; (exit code, log text, {step: seconds}). `out` is emptied first, so
    a run stopped by the pre-check leaves no earlier run's netlist or layout behind."""
    out = Path(out)
    shutil.rmtree(out, ignore_errors=True)
    errors = check_inputs(netlist, views)
    if errors:
        raise InputError("\n".join(errors))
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


def merge(out):
    """flow/merge.py: the routed DEF with our, the kit's, the pads' and the bond pad's GDS; (ok, detail)."""
    out = Path(out)
    merged = out / f"{TOP}_merged.gds"
    gds = " ".join(str(VIEWS[f]["gds"]) for f in ("ours", "kit", "io", "bondpad"))
    lefs = " ".join(str(p) for p in [TECH_LEF] + [VIEWS[f]["lef"] for f in ("kit", "io", "bondpad", "ours")])
    r = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "flow" / "merge.py"), "-rd", f"def={out}/{TOP}.def",
                        "-rd", f"top={TOP}", "-rd", f"lefs={lefs}", "-rd", f"gds={gds}",
                        "-rd", f"map={HERE / 'die_def.map'}", "-rd", f"out={merged}"], capture_output=True, text=True)
    msg = (r.stdout + r.stderr).strip()
    (out / "merge.log").write_text(msg + "\n")
    return r.returncode == 0 and merged.exists(), msg.splitlines()[-1] if msg else "no output"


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


def render_png(gds, png):
    """tools/render_png.py at 1600 px; (ok, detail)."""
    r = klayout(["-zz", "-r", str(ROOT / "tools" / "render_png.py"), "-rd", f"gds={gds}", "-rd", f"out={png}",
                 "-rd", f"cell={TOP}", "-rd", "width=1600"])
    return r.returncode == 0 and png.exists(), os.path.relpath(png, ROOT) if png.exists() else r.stderr[:200]
