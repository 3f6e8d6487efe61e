"""Characterisation run: every library cell, extracted, measured at each corner, written as Liberty
(one file per corner) into the output folder. The walk's outputs are checked against the Verilog
models on the way; a cell that disagrees stops the run with its name.

    python3 -m char.characterise [--corners tt,ss,ff] [--jobs N] [--out build/views] [--cells a,b]
"""
import argparse
import hashlib
import json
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

from . import bench, boolfn, liberty, limits, nldm, pex, stimulus  # noqa: E402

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
        raise RuntimeError(f"{cell}: CDL (written from the circuit) missing ({cdl})")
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
    c["table"] = tab
    c["functions"] = {o: boolfn.sop(tab[o], inputs) for o in outputs}
    if reset:  # R high forces an output to its reset state, or leaves it a function of the inputs
        held = truth(cell, model, inputs, outputs, reset, Path(work) / "verilog" / f"{cell}_held", held=True)
        c["functions"] = {o: f if held[o] == tab[o] else reset_function(f, boolfn.sop(held[o], inputs))
                          for o, f in c["functions"].items()}
    c.update(netlist=netlist, ports=pins, inputs=inputs, outputs=outputs, reset=reset, model=model)
    return c


def spec_of(c, corner_name, work):
    """The cell's NLDM spec: its truth table (after a reset) from the Verilog model, checked against the
    model run over the walks actually applied (a model whose output depends on the path is refused)."""
    spec = nldm.CellSpec(c["cell"], c["netlist"], c["ports"], c["inputs"], c["outputs"], c["reset"])
    spec.table = c["table"]
    names = c["inputs"] + ([nldm.RESET_PIN] if c["reset"] else [])
    for k, states in enumerate(nldm.walks(spec)):
        pre = [1 << len(c["inputs"])] if c["reset"] else []
        exp = stimulus.verilog_expect(c["cell"], c["model"], names, c["outputs"], pre + states,
                                      Path(work) / "verilog" / f"{c['cell']}_{corner_name}_{k}")[len(pre):]
        for s, e in zip(states, exp):
            for o in c["outputs"]:
                if e[o] != c["table"][o][s]:
                    raise RuntimeError(f"{c['cell']}: its model ({c['model']}) gives {o}={e[o]} in state {s:b} "
                                       f"along the walk, {c['table'][o][s]} after a reset")
    return spec


def leak_of(c, cname, corner, work):
    """Leakage per input state of a tie or logic cell at a corner (an operating point each)."""
    spec = nldm.CellSpec(c["cell"], c["netlist"], c["ports"], c.get("inputs", []), c["outputs"], c.get("reset", False))
    return nldm.leakage(spec, corner, Path(work) / cname / c["cell"] / "leak")


def tasks_of(c, cname, corner, work, leak):
    """The independent runs of one logic cell at one corner: (key, function) pairs, each its own folder."""
    w = Path(work) / cname / c["cell"]
    spec = spec_of(c, cname, work)
    spec.leak = leak
    out = []
    for b in range(len(nldm.LOADS_PF)):
        out.append((b, lambda b=b: nldm.run_load(spec, corner, b, w / f"load{b}")))
    if c["cell"] in nldm.LOAD_SCALE:  # the largest load's run again, beyond the cell's limit
        b = len(nldm.LOADS_PF) - 1
        load = nldm.loads_for(c["cell"])[b] * nldm.BEYOND
        out.append(("beyond", lambda: nldm.run_load(spec, corner, b, w / "beyond", load=load)))
    return out


def assemble(c, cname, results, work):
    """The cell's measurement from its runs' results; a wrong output or a missing point stops the run."""
    if c["kind"] == "tie":
        v = results["leak"].get(0)
        if v is None or not np.isfinite(v):
            raise RuntimeError(f"{c['cell']} at {cname}: cell_leakage_power {v} is not a finite number "
                               f"({Path(work) / cname / c['cell'] / 'leak'})")
        return dict(c, leak=v)
    if c["kind"] != "logic":
        return c
    spec = nldm.CellSpec(c["cell"], c["netlist"], c["ports"], c["inputs"], c["outputs"], c["reset"])
    m = nldm.merge(spec, [p for k, v in results.items() if k not in ("leak", "beyond") for p in v])
    m["leak"] = results["leak"]
    w = Path(work) / cname / c["cell"]
    if "beyond" in results:
        over = nldm.merge(spec, results["beyond"])
        m["cpu"] += over["cpu"]
        t, where = limits.worst_transition(over, slews=[len(nldm.SLEWS_NS) - 1])
        m["beyond"] = (results["beyond"][0]["load"], t, where)
    if m["errors"]:
        raise RuntimeError(f"{c['cell']} at {cname}: {len(m['errors'])} wrong or incomplete outputs on the "
                           f"extracted netlist ({w}), first: {m['errors'][0]}")
    bad = nonfinite(c, m)
    if bad:
        raise RuntimeError(f"{c['cell']} at {cname}: {len(bad)} tables or values of its Liberty entry missing or "
                           f"not finite (a grid point no run filled, or a measurement that failed; {w}), first: " +
                           "; ".join(bad[:3]))
    return dict(c, m=m)


# The Liberty tables of an arc's measurement: (measurement key, its table on a rising output, on a
# falling one). The energy goes into internal_power, half of a full output cycle on each edge.
ARC_TABLES = (("delay", "cell_rise", "cell_fall"), ("slew", "rise_transition", "fall_transition"),
              ("energy", "internal_power from the rising edge", "internal_power from the falling edge"))


def _at(a):
    """Where an array holds a value that is not a finite number: ' at index (i, j), ...'."""
    idx = np.argwhere(~np.isfinite(np.asarray(a, dtype=float)))
    return " at index " + ", ".join(str(tuple(int(x) for x in i)) for i in idx[:3]) + (" ..." if len(idx) > 3 else "")


def nonfinite(c, m):
    """Every table and value the Liberty writes for a logic cell (delay, transition, internal
    power, hidden power, capacitance, leakage) that is missing or not all finite numbers, each named
    by pin and table: [text]. NaN marks a grid point that no run filled. The arcs expected are those
    of the truth table: every flip of an input that changes an output, under every side state."""
    bad, ins, tab = [], c["inputs"], c["table"]
    for cur in range(1 << len(ins)):
        for i, pin in enumerate(ins):
            for o in c["outputs"]:
                if tab[o][cur] != tab[o][cur ^ (1 << i)]:
                    key = (pin, o, cur & ~(1 << i), "rise" if tab[o][cur] else "fall")
                    if key not in m["arcs"]:
                        bad.append(f"pin {o}, related pin {pin} (side {key[2]:b}): no {key[3]} arc measured")
    for (pin, o, side, edge), arc in m["arcs"].items():
        for key, rise_table, fall_table in ARC_TABLES:
            a = np.asarray(arc[key], dtype=float)
            if not np.isfinite(a).all():
                bad.append(f"pin {o}, related pin {pin} (side {side:b}), {rise_table if edge == 'rise' else fall_table}"
                           f" (slew, load){_at(a)}")
    for (pin, edge), a in m["hidden"].items():
        if not np.isfinite(np.asarray(a, dtype=float)).all():
            bad.append(f"pin {pin}, hidden internal_power {edge}_power (slew){_at(a)}")
    for pin, d in c["pins"]:
        for edge in ("rise", "fall") if d == "I" else ():
            v = m["cap"].get((pin, edge))
            if v is None or not np.isfinite(v):
                bad.append(f"pin {pin}, {edge}_capacitance {'not measured' if v is None else v}")
    for state in range(1 << len(ins)):
        v = m["leak"].get(state)
        if v is None or not np.isfinite(v):
            bad.append(f"leakage_power when {boolfn.when(state, ins) or 'always'}: {'not measured' if v is None else v}")
    return bad


def run(cells, corners, jobs, out, cells_dir=BUILD / "cells", work=BUILD / "char"):
    """Characterises the cells at the corners; jobs runs at once (one ngspice process each). Returns
    the Liberty paths written and the times: wall seconds per stage and ngspice CPU seconds per
    (cell, corner)."""
    tech = Tech()
    areas = lef_areas(Path(cells_dir) / "cc_cells.lef")
    missing = [c for c in cells if c not in areas]
    if missing:
        raise RuntimeError(f"cells missing from {cells_dir}/cc_cells.lef: {missing}")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    times, rows = {"cpu": {}}, []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        t0 = time.time()
        preps = list(pool.map(lambda n: prepare(n, cells_dir, work), cells))
        times["extract"] = time.time() - t0
        t0 = time.time()
        corner_of = {cname: dict(tech.corners[cname], name=cname) for cname in corners}
        # Leakage first (an operating point per state; the internal energies subtract it), then every
        # run of every (cell, corner) at once, the largest loads of the cells with most inputs first
        # (the long ones), so that no corner's slowest run holds the others back.
        dc = [(c, cname) for cname in corners for c in preps if c["kind"] in ("tie", "logic")]
        leaks = dict(zip([(c["cell"], cname) for c, cname in dc],
                         pool.map(lambda x: leak_of(x[0], x[1], corner_of[x[1]], work), dc)))
        todo = [(c, cname, key, fn) for cname in corners for c in preps if c["kind"] == "logic"
                for key, fn in tasks_of(c, cname, corner_of[cname], work, leaks[(c["cell"], cname)])]
        todo.sort(key=lambda x: (-len(x[0].get("inputs", [])), -x[2] if isinstance(x[2], int) else 1))
        futures = {(c["cell"], cname, key): pool.submit(fn) for c, cname, key, fn in todo}
        written = []
        for cname in corners:
            done = []
            for c in preps:
                res = {k[2]: f.result() for k, f in futures.items() if k[:2] == (c["cell"], cname)}
                if (c["cell"], cname) in leaks:
                    res["leak"] = leaks[(c["cell"], cname)]
                done.append(assemble(c, cname, res, work))
                if "m" in done[-1]:
                    m = done[-1]["m"]
                    times["cpu"][(c["cell"], cname)] = m["cpu"]
                    rows.append((c["cell"], cname, m["loads"][-1], *limits.worst_transition(m), m["used"], m.get("beyond")))
            over = [e for e in (limits.over(c["cell"], cname, c["m"]) for c in done if "m" in c) if e]
            if over:  # every cell over its limits at once, not the first only
                limits.write(rows, BUILD / "reports" / "char_limits.md")
                raise RuntimeError(f"{len(over)} cell(s) over max_transition in their own range at {cname}: " + "; ".join(over) +
                                   f" (table in {BUILD / 'reports' / 'char_limits.md'})")
            name = liberty.lib_name(cname, corner_of[cname])
            text = liberty.header(name, corner_of[cname]) + \
                "".join(liberty.cell(dict(c, area=areas[c["cell"]], corner=cname)) for c in done) + "}\n"
            path = out / f"{name}.lib"
            tmp = path.with_suffix(".lib.partial")
            tmp.write_text(text)
            tmp.replace(path)
            times[cname] = time.time() - t0   # from the start of the runs until this corner's last
            written.append(path)
    limits.write(rows, BUILD / "reports" / "char_limits.md")
    return written, times


def inputs_hash(cells, corners, cells_dir=BUILD / "cells"):
    """What the Liberty depends on: layouts as extracted, the CDL and Verilog views written from the circuits, this code, the tech."""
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
    (Path(a.out) / "times.json").write_text(json.dumps(
        {"wall": {k: v for k, v in times.items() if k != "cpu"},
         "cpu": [[c, k, round(v, 2)] for (c, k), v in sorted(times["cpu"].items())]}, indent=1))
    for p in written:
        print(f"wrote {p}")
    print("wall time: " + ", ".join(f"{k} {v:.1f} s" for k, v in times.items() if k != "cpu"))
    print("ngspice CPU seconds per cell and corner: " +
          ", ".join(f"{c}/{k} {v:.1f}" for (c, k), v in sorted(times["cpu"].items())))
    return 0


if __name__ == "__main__":
    sys.exit(main())
