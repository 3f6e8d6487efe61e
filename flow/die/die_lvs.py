"""LVS of the test die: the reference from OpenROAD's write_cdl (our cells flattened into their
CDL transistors, kit cells and pads kept as calls with the kit's CDLs appended) and three runs of the
kit's run_lvs.py (deep): the whole die, the kit's input pad cell alone, and the core (the die without
the pad library)."""
import shutil
import subprocess
import time
from pathlib import Path

from die_views import HERE, TOP, VIEWS, WORK, InputError, family  # first: it puts flow/ and tests/lib/ on the path
from die_par import PAR, final_gds, klayout, read_stats
from die_results import finish
import block  # flow/block.py: the CDL reader, our cells' CDL
import kit
import verdict
from verdict import NoVerdict

# the core's layout, reference and top cell, written by lvs() (core_inputs)
CORE_GDS = WORK / f"{TOP}_core.gds"
CORE_REF = WORK / "lvs_core_ref.cdl"
CORE_TOP = f"{TOP}_core"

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


def run_lvs(gds, cdl, top, run_dir):
    """Kit run_lvs.py in deep mode: (match, detail, per-circuit summary). Its verdict is read as
    kit.lvs_verdict reads it (exit 0 and exactly one of the match / mismatch lines); a missing layout or
    netlist, a non-zero exit or a log without a verdict is NoVerdict naming the file."""
    run_dir = Path(run_dir)
    for what, p in (("layout", gds), ("netlist", cdl)):
        if not Path(p).is_file():
            raise NoVerdict(f"LVS of {top}: {what} {p} missing")
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    log = run_dir / "run.log"
    with open(log, "w") as f:
        rc = subprocess.run([kit.python_exe(), str(kit.RUN_LVS), f"--layout={gds}", f"--netlist={cdl}",
                             f"--topcell={top}", f"--run_dir={run_dir}", "--run_mode=deep"],
                            stdout=f, stderr=subprocess.STDOUT).returncode
    match, _ = kit.lvs_verdict(rc, log, top)
    return match, "match" if match else "mismatch", lvs_summary(run_dir)


def unmatched(summary):
    return [c.replace("CIRCUIT ", "") for c in summary.split("; ") if c and not c.endswith(" Match")]


def lvs():
    t0 = time.time()
    times, checks = {}, []
    out = PAR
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

    # 3. the core: the die without the pad library, labelled where the routing meets the pads' core pins
    #    (tests/die_damage.py lvs runs it again against a damaged copy of its reference). An earlier run's
    #    core layout and reference go first, so that a failed step leaves none of them behind.
    t = time.time()
    for p in (CORE_GDS, CORE_REF):
        p.unlink(missing_ok=True)
    core_name = "LVS of the core (die without the pad library; kit run_lvs.py, deep)"
    try:
        ports = core_inputs(out, CORE_GDS, CORE_REF, kit_cdls[:1])
    except Exception as e:  # noqa: BLE001  no core layout or reference: the row FAILs, not dropped
        checks.append((core_name, False, f"not run: {type(e).__name__}: {e}"))
    else:
        def core():
            ok, detail, summary = run_lvs(CORE_GDS, CORE_REF, CORE_TOP, WORK / "lvs_core")
            return ok, detail + f" ({len(ports)} ports: pad core pins and VDD/VSS)" + \
                ("" if ok else "; not matched: " + "; ".join(unmatched(summary)))
        checks.append((core_name, *verdict.check(core)))
    times["LVS core"] = time.time() - t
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
    reference(out / f"{TOP}.cdl", ref_core, kit_cdls, name=CORE_TOP, drop=("io", "bondpad"), ports=ports)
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
