"""Characterisation run: every library cell, extracted, measured at each corner, written as Liberty
(one file per corner) into the output folder. The walk's outputs are checked against the Verilog
models on the way; a cell that disagrees stops the run with its name.

    python3 -m char.characterise [--corners tt,ss,ff] [--jobs N] [--out build/views] [--cells a,b]
"""
import argparse
import hashlib
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))
from lib import kit  # noqa: E402
from lib.tech import Tech  # noqa: E402

from . import bench, boolfn, liberty, nldm, pex, stimulus  # noqa: E402

BUILD = ROOT / "build"
GEN = BUILD / "cinder-gen"


def lef_areas(lef):
    return {m: w * h for m, (w, h) in kit.lef_sizes(lef).items()}


def kind_of(cell, cdl_text):
    if cell.startswith("cc_fill"):
        return "fill"
    if cell == "cc_tap":
        return "tap"
    return "logic" if ":I" in " ".join(re.findall(r"^\*\.PININFO\s+(.*)$", cdl_text, re.M)) else "tie"


def truth(cell, model, inputs, outputs, reset, work, held=False):
    """{out: [value per input state]} from the Verilog model (after a reset for cells with one;
    held: with the reset still high)."""
    states, pick = [], []
    for s in range(1 << len(inputs)):
        if reset:
            states += [1 << len(inputs), 0]
        pick.append(len(states))
        states.append(s | (1 << len(inputs) if held else 0))
    names = inputs + ([nldm.RESET_PIN] if reset else [])
    exp = stimulus.verilog_expect(cell, model, names, outputs, states, work)
    return {o: [exp[i][o] for i in pick] for o in outputs}


def reset_function(f, held):
    """The Liberty function of an output that is `held` (a function string) while R is high and
    `f` while R is low: R high forces the MAJ-not and a carry to a constant, the majority adder's
    sum to its select."""
    r = nldm.RESET_PIN
    if held == "1":
        return f"({r})+({f})"
    if held == "0":
        return f"(!{r})*({f})"
    return f"({r}*({held}))+(!{r}*({f}))"


def prepare(cell, cells_dir, work):
    cdl = ROOT / "cells" / cell / f"{cell}.cdl"
    model = ROOT / "cells" / cell / f"{cell}.v"
    if not cdl.is_file():
        raise RuntimeError(f"{cell}: hand-written CDL missing ({cdl})")
    text = cdl.read_text()
    kind = kind_of(cell, text)
    pins, info = pex.pins_of(text, cell, cdl)
    c = {"cell": cell, "kind": kind, "pins": [(p, info.get(p, "B")) for p in pins if p not in ("VDD", "VSS")]}
    if kind in ("fill", "tap"):
        return c
    netlist = pex.extract(cell, Path(cells_dir) / "checks" / f"{cell}_tapped.gds", cdl, Path(work) / "pex")
    outputs = [p for p in pins if info.get(p) == "O"]
    inputs = [p for p in pins if info.get(p) == "I" and p != nldm.RESET_PIN]
    reset = nldm.RESET_PIN in pins
    tab = truth(cell, model, inputs, outputs, reset, Path(work) / "verilog" / cell)
    c["functions"] = {o: boolfn.sop(tab[o], inputs) for o in outputs}
    if reset:  # R high forces an output to its reset state, or leaves it a function of the inputs
        held = truth(cell, model, inputs, outputs, reset, Path(work) / "verilog" / f"{cell}_held", held=True)
        c["functions"] = {o: f if held[o] == tab[o] else reset_function(f, boolfn.sop(held[o], inputs))
                          for o, f in c["functions"].items()}
    c.update(netlist=netlist, ports=pins, inputs=inputs, outputs=outputs, reset=reset, model=model)
    return c


def spec_of(c, work):
    spec = nldm.CellSpec(c["cell"], c["netlist"], c["ports"], c["inputs"], c["outputs"], c["reset"])
    spec.walk = stimulus.flip_walk(len(c["inputs"]))
    states = ([1 << len(c["inputs"])] if c["reset"] else []) + spec.walk
    names = c["inputs"] + ([nldm.RESET_PIN] if c["reset"] else [])
    exp = stimulus.verilog_expect(c["cell"], c["model"], names, c["outputs"], states, Path(work) / "verilog" / c["cell"])
    spec.expected = exp[1:] if c["reset"] else exp
    return spec


def characterise_cell(c, cname, corner, work):
    w = Path(work) / cname / c["cell"]
    if c["kind"] == "tie":  # no inputs: one DC state, the function came from the model in prepare()
        spec = nldm.CellSpec(c["cell"], c["netlist"], c["ports"], [], c["outputs"])
        return dict(c, leak=nldm.leakage(spec, corner, w)[0])
    if c["kind"] != "logic":
        return c
    spec = spec_of(c, Path(work) / cname)  # per corner: the corners of one cell run at once
    t0 = time.time()
    period = nldm.ramp(nldm.SLEWS_NS[-1]) + nldm.SETTLE_NS[cname]
    m = nldm.measure(spec, corner, period, w)
    if m["errors"]:
        raise RuntimeError(f"{c['cell']} at {cname}: {len(m['errors'])} wrong or incomplete outputs on the "
                           f"extracted netlist ({w}), first: {m['errors'][0]}")
    for key, arc in m["arcs"].items():
        if np.isnan(arc["delay"]).any():
            raise RuntimeError(f"{c['cell']} at {cname}: arc {key} lacks grid points ({w})")
    return dict(c, m=m, seconds=time.time() - t0)


def run(cells, corners, jobs, out, cells_dir=BUILD / "cells", work=BUILD / "char"):
    tech = Tech()
    areas = lef_areas(Path(cells_dir) / "cc_cells.lef")
    missing = [c for c in cells if c not in areas]
    if missing:
        raise RuntimeError(f"cells missing from {cells_dir}/cc_cells.lef: {missing}")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    times = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        t0 = time.time()
        preps = list(pool.map(lambda n: prepare(n, cells_dir, work), cells))
        times["extract"] = time.time() - t0
        # Every (cell, corner) run goes to the pool at once, the cells with most inputs first (the
        # adders' walks are the long ones), so a corner's slowest cell does not hold the others back.
        corner_of = {cname: dict(tech.corners[cname], name=cname) for cname in corners}
        order = sorted(((c, cname) for cname in corners for c in preps), key=lambda x: -len(x[0].get("inputs", [])))
        t0 = time.time()
        futures = {(c["cell"], cname): pool.submit(characterise_cell, c, cname, corner_of[cname], work)
                   for c, cname in order}
        written = []
        for cname in corners:
            corner = corner_of[cname]
            done = [futures[(c["cell"], cname)].result() for c in preps]
            name = liberty.lib_name(cname, corner)
            text = liberty.header(name, corner) + "".join(liberty.cell(dict(c, area=areas[c["cell"]])) for c in done) + "}\n"
            path = out / f"{name}.lib"
            tmp = path.with_suffix(".lib.partial")
            tmp.write_text(text)
            tmp.replace(path)
            times[cname] = time.time() - t0   # from the start of the corner runs until this corner's last
            times[cname + "_cells"] = {c["cell"]: round(c["seconds"], 1) for c in done if "seconds" in c}
            written.append(path)
    return written, times


def inputs_hash(cells, corners, cells_dir=BUILD / "cells"):
    """What the Liberty depends on: layouts as extracted, hand-written views, this code, the tech."""
    h = hashlib.sha256(",".join(cells + corners).encode())
    files = [Path(cells_dir) / "checks" / f"{c}_tapped.gds" for c in cells] + [Path(cells_dir) / "cc_cells.lef"]
    files += sorted((ROOT / "char").glob("*.py")) + [ROOT / "tech" / "sg13g2.tech"]
    files += [ROOT / "cells" / c / f"{c}.{x}" for c in cells for x in ("cdl", "v")]
    for f in files:
        h.update(f.name.encode())
        h.update(f.read_bytes() if f.is_file() else b"-")
    return h.hexdigest()


def cell_list():
    r = subprocess.run([str(GEN), "--list"], capture_output=True, text=True, check=True)
    return r.stdout.split()


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corners", default="tt,ss,ff")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--out", default=str(BUILD / "views"))
    ap.add_argument("--cells", default="")
    ap.add_argument("--work", default=str(BUILD / "char"), help="ngspice work folder (one per concurrent run)")
    ap.add_argument("--reuse", action="store_true", help="skip when the inputs' hash matches the last run")
    a = ap.parse_args()
    cells = a.cells.split(",") if a.cells else cell_list()
    stamp = Path(a.out) / "inputs.sha256"
    digest = inputs_hash(cells, a.corners.split(","))
    if a.reuse and stamp.is_file() and stamp.read_text() == digest:
        print(f"characterise: {a.out} is up to date (inputs unchanged)")
        return 0
    stamp.unlink(missing_ok=True)
    try:
        written, times = run(cells, a.corners.split(","), a.jobs, a.out, work=Path(a.work))
    except RuntimeError as e:
        print(f"characterise: {e}", file=sys.stderr)
        return 1
    stamp.write_text(digest)
    for p in written:
        print(f"wrote {p}")
    print("wall time: " + ", ".join(f"{k} {v:.1f} s" for k, v in times.items() if not k.endswith("_cells")))
    for k, v in times.items():
        if k.endswith("_cells"):
            print(f"{k[:-6]} seconds per cell (one ngspice run each): {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
