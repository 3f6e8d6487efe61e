"""Gate tests of the characterisation and simulation checks (char/). Each case breaks one input of a
check (its tool, its log, its netlist, a measurement, a table) and the check must then reach the
outcome the case names: no verdict (an error naming what could not run) where an input is missing or
garbled, a decided failure where the circuit itself is wrong, and no worst delay where a crossing
never came. A few controls run the same code on good input, so that a case fails for its break and
not for its harness. Cases that change PATH or a module's globals run in a child Python of their own
(tests/lib/isolated.py); every case is fast: a fake tool (tests/cases/tools/char/) that replays a
log, a tiny deck, a table with a NaN.

    run(res, work): res.add("gates", "<what is broken>: <expected outcome>", ok, detail)
"""
import json
import math
import os
import shutil
import struct
from pathlib import Path

import numpy as np

from lib import isolated
from lib.tech import ROOT, Tech

FAKE = ROOT / "tests" / "cases" / "tools" / "char"
CELLS = ROOT / "build" / "cells"

# Run in every child before its case: `outcome(fn)` is what fn returned, or what it raised.
PRE = """
from pathlib import Path
def outcome(fn):
    try:
        v = fn()
    except BaseException as e:  # noqa: BLE001  SystemExit too: a script's exit is its outcome
        return {"raised": type(e).__name__, "msg": str(e)[-2000:]}
    return {"value": v}
"""


def child(code, work, rc=None, log=None, dat=None, raw=None, one_thread=False, path=None):
    """Runs `code` (which sets `result`) in a child Python whose PATH has the fake ngspice and magic
    first, replaying `log`/`dat`/`raw` and exiting `rc`; returns its outcome dict, or one saying the
    child gave none."""
    env = {"PATH": path if path is not None else isolated.path_with_fake(FAKE)}
    for key, val in (("CHAR_FAKE_RC", rc), ("CHAR_FAKE_LOG", log), ("CHAR_FAKE_DAT", dat), ("CHAR_FAKE_RAW", raw),
                     ("CHAR_FAKE_ONE_THREAD", "1" if one_thread else None)):
        env[key] = "" if val is None else str(val)
    full = PRE + f"work = Path({str(work)!r})\n" + code + "\nprint(json.dumps(result, default=str))\n"
    value, err = isolated.run_py(full, env=env, hang_s=600)
    return value if isinstance(value, dict) else {"raised": "no outcome", "msg": f"child printed no result: {err}"}


def raised(out, kind, *words):
    """(ok, detail): the outcome is an exception of type `kind` whose message holds every word."""
    if "raised" not in out:
        return False, f"returned {str(out.get('value'))[:300]} instead of raising {kind}"
    missing = [w for w in words if w not in out["msg"]]
    ok = out["raised"] == kind and not missing
    return ok, f"{out['raised']}: {out['msg'][:600]}" + (f" (lacks {missing})" if missing else "")


def in_process(fn, *args, **kw):
    """The outcome of fn in this process (cases that change no shared state)."""
    try:
        return {"value": fn(*args, **kw)}
    except Exception as e:  # noqa: BLE001
        return {"raised": type(e).__name__, "msg": str(e)[-2000:]}


def corner(name="tt"):
    return dict(Tech().corners[name], name=name)


# ------------------------------------------------------------------ bench: ngspice and its log
BENCH = """
from char import bench
from lib.tech import Tech
corner = dict(Tech().corners["tt"], name="tt")
b = bench.Bench("cc_fake", work / "fake.spice", ["A", "Y", "VDD", "VSS"], ["A"], ["Y"], [0, 1, 0],
                [{"Y": 1}, {"Y": 0}, {"Y": 1}])
"""


def logic_log(drop=()):
    """What ngspice prints for the fake one-input bench above (an inverter, right every time), with
    the values named in `drop` left out."""
    vdd, vals = 1.2, {"q0": -2e-14}
    for j, want in enumerate((1, 0, 1)):
        vals[f"s0_y_{j}"] = vals[f"l0_y_{j}"] = vdd * want
        if j:
            vals[f"t0_y_{j}"] = j * 2e-9 + 1.2e-10
            vals[f"i0_0_{j}"] = j * 2e-9 + 8e-11
    return "".join(f"{k:<20}=  {v:e}\n" for k, v in vals.items() if k not in drop)


def bench_cases(res, work):
    work.mkdir(parents=True, exist_ok=True)
    log = work / "exit1.log"
    log.write_text(logic_log())
    out = child(BENCH + "result = outcome(lambda: bench.logic([b], corner, work / 'run'))", work / "exit1", rc=1, log=log)
    res.add("gates", "ngspice exits 1 after printing every value (logic bench): no verdict naming the run and its folder",
            *raised(out, "NoVerdict", "exit 1", "logic bench of cc_fake at tt", str(work / "exit1" / "run")))

    log = work / "nan.log"
    log.write_text(logic_log() + "s0_y_9               =  nan\n")
    out = child(BENCH + "result = outcome(lambda: bench.logic([b], corner, work / 'run'))", work / "nan", log=log)
    res.add("gates", "ngspice prints a measurement as nan: no verdict naming the value",
            *raised(out, "NoVerdict", "s0_y_9", "not a finite number"))

    log = work / "garbled.log"
    log.write_text(logic_log(drop=("s0_y_1",)) + "s0_y_1               =  1.2.0e+00\n")
    out = child(BENCH + "result = outcome(lambda: bench.logic([b], corner, work / 'run'))", work / "garbled", log=log)
    res.add("gates", "ngspice prints a garbled value line: no verdict naming the line",
            *raised(out, "NoVerdict", "unparsed value line", "s0_y_1"))

    out = child(BENCH + "result = outcome(lambda: bench.logic([b], corner, work / 'run'))", work / "nongspice",
                path=isolated.path_without("ngspice"))
    res.add("gates", "ngspice not on PATH (logic bench): no verdict naming ngspice",
            *raised(out, "NoVerdict", "ngspice not on PATH"))

    log = work / "nosample.log"
    log.write_text(logic_log(drop=("l0_y_2",)))
    out = child(BENCH + "result = outcome(lambda: bench.logic([b], corner, work / 'run'))", work / "nosample", log=log)
    res.add("gates", "logic bench log lacks one output sample: no verdict naming cell, corner and log",
            *raised(out, "NoVerdict", "cc_fake at tt", "l0_y_2", "ngspice.log"))

    log = work / "nocross.log"
    log.write_text(logic_log(drop=("t0_y_2",)))
    out = child(BENCH + "result = outcome(lambda: bench.logic([b], corner, work / 'run')['cc_fake'])",
                work / "nocross", log=log)
    r = out.get("value") or {}
    ok = (r.get("ok") is False and r.get("delay_max") is None and r.get("cell_delay_max") is None
          and any("output Y never crossed 50% after transition 2" in x for x in r.get("no_crossing", [])))
    res.add("gates", "logic bench log lacks the 50% crossing of an output that must change: a decided failure "
            "naming output and transition, and no worst delay (not the worst of the others)", ok, str(out)[:600])

    log = work / "control.log"
    log.write_text(logic_log())
    out = child(BENCH + "result = outcome(lambda: bench.logic([b], corner, work / 'run')['cc_fake'])",
                work / "control", log=log)
    r = out.get("value") or {}
    ok = r.get("ok") is True and r.get("delay_max") is not None and abs(r["delay_max"] - 7e-11) < 1e-15
    res.add("gates", "control: logic bench log with every value: a pass and its worst delay", ok, str(out)[:600])

    tie = """
from char import bench
from lib.tech import Tech
corner = dict(Tech().corners["tt"], name="tt")
"""
    log = work / "empty.log"
    log.write_text("Circuit: * cinder-carry bench\nNo. of Data Rows : 1\n")
    out = child(tie + "result = outcome(lambda: bench.tie_dc('cc_fake', work / 'f.spice', ['Y', 'VDD', 'VSS'], 'Y', "
                "True, corner, work / 'run'))", work / "tie", log=log)
    res.add("gates", "tie-level run prints no v(out): no verdict naming it (not a failed level)",
            *raised(out, "NoVerdict", "tie level of cc_fake at tt", "v(out)"))
    out = child(tie + "result = outcome(lambda: bench.rails_dc('cc_fake', work / 'f.spice', ['VDD', 'VSS'], corner, "
                "work / 'run'))", work / "rails", log=log)
    res.add("gates", "supply-current run prints no i(vdd): no verdict naming it (not a failed current)",
            *raised(out, "NoVerdict", "supply current of cc_fake at tt", "i(vdd)"))


def real_bench_cases(res, work):
    """Real ngspice on tiny decks: a circuit whose output never switches must reach a verdict (its
    WHEN measurements fail and ngspice still exits 0), and a deck that cannot be read none."""
    from char import bench
    net = work / "stuck.spice"
    net.parent.mkdir(parents=True, exist_ok=True)
    net.write_text(".subckt cc_stuck A Y VDD VSS\nRa A VSS 1e9\nRy Y VDD 1k\n.ends\n")
    b = bench.Bench("cc_stuck", net, ["A", "Y", "VDD", "VSS"], ["A"], ["Y"], [0, 1, 0], [{"Y": 1}, {"Y": 0}, {"Y": 1}])
    out = in_process(bench.logic, [b], corner(), work / "stuck")
    r = (out.get("value") or {}).get("cc_stuck", {})
    log = (work / "stuck" / "ngspice.log").read_text(errors="replace") if (work / "stuck" / "ngspice.log").is_file() else ""
    ok = (r.get("ok") is False and len(r.get("mismatches", [])) == 1 and r.get("delay_max") is None
          and len(r.get("no_crossing", [])) == 2 and "failed" in log)
    res.add("gates", "real ngspice, an output stuck high (its WHEN measurements fail, exit 0): a verdict of one "
            "mismatch and two edges never crossed, no worst delay", ok, str(out)[:600])

    net = work / "nosubckt.spice"
    net.write_text("* no subckt here\n")
    b = bench.Bench("cc_missing", net, ["A", "Y", "VDD", "VSS"], ["A"], ["Y"], [0, 1], [{"Y": 1}, {"Y": 0}])
    out = in_process(bench.logic, [b], corner(), work / "nosubckt")
    res.add("gates", "real ngspice, netlist without the cell's subckt (ngspice exits non-zero): no verdict naming "
            "the run", *raised(out, "NoVerdict", "logic bench of cc_missing at tt", "ngspice failed"))


# ------------------------------------------------------------------ simulate: the extracted netlist
def simulate_cases(res, work):
    from char import simulate
    work.mkdir(parents=True, exist_ok=True)
    net = work / "lacks_a.spice"
    net.write_text(".subckt cc_inv_1 A Y VDD VSS\nX0 Y n1 VDD VDD sg13_lv_pmos w=1u l=0.13u\n"
                   "X1 Y n1 VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    out = in_process(simulate.check_ports, "cc_inv_1", net, ["A", "Y", "VDD", "VSS"])
    res.add("gates", "extracted netlist with pin A on no device: no verdict naming the pin",
            *raised(out, "NoVerdict", "lacks pins ['A']"))
    net = work / "ports.spice"
    net.write_text(".subckt cc_inv_1 Y A VDD VSS\nX0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u\n"
                   "X1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    out = in_process(simulate.check_ports, "cc_inv_1", net, ["A", "Y", "VDD", "VSS"])
    res.add("gates", "extracted netlist whose .subckt ports differ from the bench's order: no verdict",
            *raised(out, "NoVerdict", "has ports ['Y', 'A', 'VDD', 'VSS']"))

    # A real extraction of a layout whose pin label A is renamed: Magic names that net otherwise,
    # the netlist lacks pin A, and the simulation has no verdict (it is not a caught fault).
    src = CELLS / "checks" / "cc_inv_1_tapped.gds"
    if not src.is_file():
        res.add("gates", "layout with its pin label A renamed, extracted by Magic: no verdict naming the pin", False,
                f"no verdict: {src} missing (run `make cells`)")
        return
    import klayout.db as db
    tech = Tech()
    lay = db.Layout()
    lay.read(str(src))
    li = lay.layer(*tech.layer("Metal1.text"))
    renamed = 0
    for s in lay.cell("cc_inv_1").shapes(li).each():
        if s.is_text() and s.text_string == "A":
            s.text_string = "Q"
            renamed += 1
    gds = work / "label" / "cc_inv_1_tapped.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    lay.write(str(gds))
    out = in_process(simulate.prepare, "cc_inv_1", CELLS, work / "label" / "sim", tapped=gds)
    ok, detail = raised(out, "NoVerdict", "cc_inv_1", "lacks pins", "'A'")
    res.add("gates", "layout with its pin label A renamed, extracted by Magic: no verdict naming the pin",
            ok and renamed > 0, f"{renamed} labels renamed; {detail}")


# ------------------------------------------------------------------ nldm: waveforms and leakage
NLDM = """
from char import nldm
from lib.tech import Tech
corner = dict(Tech().corners["tt"], name="tt")
spec = nldm.CellSpec("cc_fake_inv", work / "fake.spice", ["A", "Y", "VDD", "VSS"], ["A"], ["Y"], False,
                     table={"Y": [1, 0]}, leak={0: 100.0, 1: 100.0})
"""


def write_raw(path, names, rows):
    """An ngspice binary raw file (as `write` with filetype=binary) of real vectors `names`."""
    head = ("Title: fake\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
            f"No. Variables: {len(names)}\nNo. Points: {len(rows)}\nVariables:\n" +
            "".join(f"\t{i}\t{n}\tvoltage\n" for i, n in enumerate(names)) + "Binary:\n")
    path.write_bytes(head.encode() + b"".join(struct.pack(f"<{len(names)}d", *r) for r in rows))
    return path


def nldm_cases(res, work):
    work.mkdir(parents=True, exist_ok=True)
    run = "result = outcome(lambda: nldm.run_load(spec, corner, 0, work / 'load0'))"
    out = child(NLDM + run, work / "nowave")
    res.add("gates", "load point's ngspice run writes no waveforms: no verdict naming cell, corner and load",
            *raised(out, "NoVerdict", "cc_fake_inv at tt", "no waveforms"))
    names = ["time", "i(vdd)", "v(n_y)", "i(vin_a)"]
    raw = write_raw(work / "short.raw", names, [(k * 1e-10, 0.0, 1.2, 0.0) for k in range(11)])
    out = child(NLDM + run, work / "short", raw=raw)
    res.add("gates", "load point's waveforms end before its walk (a transient stopped short): no verdict",
            *raised(out, "NoVerdict", "cc_fake_inv at tt", "waveforms end at"))
    raw = write_raw(work / "novec.raw", names[:3], [(k * 1e-6, 0.0, 1.2) for k in range(11)])
    out = child(NLDM + run, work / "novec", raw=raw)
    res.add("gates", "load point's waveforms lack an input's current: no verdict naming the vector",
            *raised(out, "NoVerdict", "i(vin_a)"))
    log = work / "leak.log"
    log.write_text("leak0               =  1.0e-10\n")
    out = child(NLDM + "result = outcome(lambda: nldm.leakage(spec, corner, work / 'leak'))", work / "leak", log=log)
    res.add("gates", "leakage run prints one input state of two: no verdict naming the missing state",
            *raised(out, "NoVerdict", "leakage of cc_fake_inv at tt", "leak1"))


# ------------------------------------------------------------------ characterise and liberty: tables
def fake_cell(name, inputs, outputs, table):
    """A logic cell's description as characterise.prepare gives it (no netlist needed)."""
    return {"cell": name, "kind": "logic", "pins": [(p, "I") for p in inputs] + [(o, "O") for o in outputs],
            "inputs": inputs, "outputs": outputs, "reset": False, "table": table, "netlist": "none",
            "ports": inputs + outputs + ["VDD", "VSS"], "model": None,
            "functions": {o: "X" for o in outputs}}


def fake_results(c):
    """What the runs of a cell give (nldm.run_load per load, leakage): every grid point, arc, hidden
    power and capacitance the walk measures for its truth table, with plausible numbers."""
    from char import nldm
    ins, outs, tab = c["inputs"], c["outputs"], c["table"]
    results = {}
    for b in range(len(nldm.LOADS_PF)):
        results[b] = []
        for a in range(len(nldm.SLEWS_NS)):
            p = {"a": a, "b": b, "load": nldm.LOADS_PF[b], "arcs": {}, "hidden": {}, "cap": {}, "errors": [],
                 "used": 0.5, "cpu": 0.0}
            for cur in range(1 << len(ins)):
                for i, pin in enumerate(ins):
                    rise_in = bool(cur >> i & 1)
                    toggled = [o for o in outs if tab[o][cur] != tab[o][cur ^ (1 << i)]]
                    for o in toggled:
                        p["arcs"][(pin, o, cur & ~(1 << i), "rise" if tab[o][cur] else "fall")] = {
                            "delay": 0.02 + 0.01 * a + 0.3 * b, "slew": 0.03 + 0.02 * a + 0.5 * b,
                            "energy": 0.001 + 0.0001 * a, "sense_pos": (tab[o][cur] == 1) == rise_in}
                    if not toggled and b == 0:
                        p["hidden"].setdefault((pin, "rise" if rise_in else "fall"), []).append(0.0004)
                    if a == 0 and b == 0:
                        p["cap"].setdefault((pin, "rise" if rise_in else "fall"), []).append(0.004)
            results[b].append(p)
    results["leak"] = {s: 100.0 + s for s in range(1 << len(ins))}
    return results


INV = (["A"], ["Y"], {"Y": [1, 0]})
AND2 = (["A", "B"], ["Y"], {"Y": [0, 0, 0, 1]})


def char_cases(res, work):
    from char import characterise, liberty
    work.mkdir(parents=True, exist_ok=True)

    def assembled(cell, spec, edit=None):
        c = fake_cell(cell, *spec)
        r = fake_results(c)
        if edit:
            edit(r)
        return in_process(characterise.assemble, c, "tt", r, work)

    out = assembled("cc_fake_and2", AND2)
    text = in_process(liberty.cell, dict(out.get("value") or {}, area=1.0, corner="tt")) if "value" in out else out
    ok = "value" in text and text["value"].count("internal_power") == 4  # two arcs' and two pins' hidden power
    res.add("gates", "control: a complete measurement of an AND-like cell: assembled and written with hidden power "
            "on A and B", ok, str(text)[:400])

    def point(r, a, b):
        return next(p for p in r[b] if p["a"] == a)

    def first_key(p, edge):
        return next(k for k in p["arcs"] if k[3] == edge)

    cases = [
        ("delay grid point (slew 4, load 3) missing", lambda r: r.__setitem__(3, [p for p in r[3] if p["a"] != 4]),
         ("cc_fake_and2 at tt", "pin Y, related pin", "cell_", "(4, 3)")),
        ("a transition value NaN", lambda r: point(r, 2, 5)["arcs"][first_key(point(r, 2, 5), "rise")].__setitem__(
            "slew", math.nan), ("cc_fake_and2 at tt", "pin Y", "rise_transition", "(2, 5)")),
        ("an internal energy infinite", lambda r: point(r, 1, 1)["arcs"][first_key(point(r, 1, 1), "fall")].__setitem__(
            "energy", math.inf), ("cc_fake_and2 at tt", "pin Y", "internal_power from the falling edge")),
        ("a hidden power value NaN", lambda r: point(r, 2, 0)["hidden"].__setitem__(("A", "rise"), [math.nan]),
         ("cc_fake_and2 at tt", "pin A, hidden internal_power rise_power", "(2,)")),
        ("an input capacitance NaN", lambda r: point(r, 0, 0)["cap"].__setitem__(("B", "fall"), [math.nan]),
         ("cc_fake_and2 at tt", "pin B, fall_capacitance nan")),
        ("a leakage NaN", lambda r: r["leak"].__setitem__(2, math.nan),
         ("cc_fake_and2 at tt", "leakage_power when !A&B")),
        ("one arc never measured", lambda r: [p["arcs"].pop(("A", "Y", 2, "rise"), None) for b in range(7) for p in r[b]],
         ("cc_fake_and2 at tt", "pin Y, related pin A (side 10): no rise arc measured")),
    ]
    for what, edit, words in cases:
        res.add("gates", f"characterisation with {what}: error naming cell, pin, table and corner",
                *raised(assembled("cc_fake_and2", AND2, edit), "RuntimeError", *words))

    # The Liberty writer: hidden power by the truth table, and a last guard against NaN.
    m_and = (assembled("cc_fake_and2", AND2).get("value") or {})
    if m_and:
        for key in (("A", "rise"), ("A", "fall")):
            m_and["m"]["hidden"].pop(key, None)
    out = in_process(liberty.cell, dict(m_and, area=1.0, corner="tt"))
    res.add("gates", "Liberty of an AND-like cell whose pin A lost its hidden power: error naming cell and pin",
            *raised(out, "RuntimeError", "cc_fake_and2 at tt", "pin A has hidden power by its truth table"))
    inv = assembled("cc_fake_inv", INV).get("value") or {}
    out = in_process(liberty.cell, dict(inv, area=1.0, corner="tt"))
    pin_a = out.get("value", "").split("pin (A)")[-1]
    res.add("gates", "control: Liberty of an inverter (every flip of A toggles Y): written, no hidden power, no error",
            "value" in out and "internal_power" not in pin_a, str(out)[:300])
    if inv:
        inv["m"]["arcs"][("A", "Y", 0, "rise")]["delay"][3, 2] = np.nan
    out = in_process(liberty.cell, dict(inv, area=1.0, corner="tt"))
    res.add("gates", "NaN in a delay table handed to the Liberty writer: error naming cell, corner, pin and table",
            *raised(out, "RuntimeError", "cc_fake_inv at tt", "pin Y, related pin A", "cell_rise"))


# ------------------------------------------------------------------ datasheet, drafts, MAJ-not report
def report_cases(res, work):
    work.mkdir(parents=True, exist_ok=True)
    code = """
from char import datasheet as d
d.WORK = work / "ds"
(d.WORK / "kit").mkdir(parents=True, exist_ok=True)
(d.WORK / "kit" / "sg13g2_inv_1.spice").write_text(".subckt sg13g2_inv_1 Y A VDD VSS\\n.ends\\n")
result = outcome(lambda: d.kit_netlist("sg13g2_inv_1"))
"""
    out = child(code, work / "magic", rc=1)
    res.add("gates", "Magic exits 1 extracting a kit cell for the datasheet (an older netlist left in place): error "
            "naming the cell", *raised(out, "RuntimeError", "sg13g2_inv_1", "exit 1"))

    sheet = """
from types import SimpleNamespace
from char import bench, datasheet as d
d.ROOT = work
d.subprocess = SimpleNamespace(run=lambda *a, **k: SimpleNamespace(returncode=0, stdout="cc_fa_x_1", stderr=""))
d.kit.lef_sizes = lambda lef=None: {"cc_fa_x_1": (10.0, 3.78), "sg13g2_inv_1": (1.44, 3.78)}
bs = [bench.Bench(n, Path("none"), [], ["A", "B", "CI"], ["CO", "S"]) for n in ("cc_fa_x_1", d.KIT_FA)]
d.benches = lambda names: (bs, {}, ["sg13g2_inv_1"])
lv = {"high_min": 1.1, "low_max": 0.05, "high_min_load": 1.2, "low_max_load": 0.0}
good = {"transitions": 56, "mismatches": [], "no_crossing": [], "ok": True, "levels": {"CO": lv, "S": lv},
        "delay_max": 1e-10, "cell_delay_max": 1.2e-10, "power_avg": 2e-6, "full_swing": True}
bad = dict(good, ok=False, no_crossing=["output S never crossed 50% after transition 56 (1 -> 0)"],
           delay_max=None, cell_delay_max=None)
bench.logic = lambda benches, corner, w: {"cc_fa_x_1": bad, d.KIT_FA: good}
result = outcome(lambda: d.write(["tt"]))
rep = work / "build" / "reports" / "datasheet.md"
result["report"] = rep.read_text() if rep.is_file() else ""
"""
    out = child(sheet, work / "datasheet")
    row = next((l for l in out.get("report", "").splitlines() if l.startswith("| cc_fa_x_1 ")), "")
    res.add("gates", "datasheet of an adder whose output never crossed 50% once: exit 1, its row with no worst delay "
            "and no PDP (not the worst of the others)", out.get("value") == 1 and row.count("no figure") == 2,
            f"{row or str(out)[:600]}")

    drafts = """
import sys
from types import SimpleNamespace
from char import bench, drafts, simulate
drafts.subprocess = SimpleNamespace(run=lambda *a, **k: SimpleNamespace(returncode=0, stderr=""))
drafts.checks = lambda cell, cells_dir, w: (0, True)
simulate.prepare = lambda cell, cells_dir, w: ("logic", bench.Bench(cell, Path("none"), [], ["A", "B", "CI"], ["CO", "S"]))
lv = {"high_min": 1.1, "low_max": 0.05, "high_min_load": 1.2, "low_max_load": 0.0}
simulate.run = lambda preps, corner, w: {"cc_fa_pt10_1": dict(RESULT, levels={"CO": lv, "S": lv}, kind="logic")}
sys.argv = ["drafts", "--out", str(work / "drafts.md")]
result = outcome(drafts.main)
result["report"] = (work / "drafts.md").read_text() if (work / "drafts.md").is_file() else ""
"""
    bad = {"transitions": 56, "mismatches": [(15, 6, "CO", 1, 0.414, 0.0)], "full_swing": True, "ok": False,
           "no_crossing": ["output CO never crossed 50% after transition 15 (101 -> 110)"],
           "delay_max": None, "cell_delay_max": None}
    out = child(f"RESULT = {bad!r}\n" + drafts, work / "drafts_bad")
    res.add("gates", "draft with a wrong transition whose output never crossed: exit 1, report written with no "
            "worst delay", out.get("value") == 1 and "no figure" in out.get("report", "") and "55/56" in
            out.get("report", ""), str(out)[:600])
    good = dict(bad, mismatches=[], no_crossing=[], ok=True, delay_max=1e-10, cell_delay_max=1.2e-10)
    out = child(f"RESULT = {good!r}\n" + drafts, work / "drafts_good")
    res.add("gates", "control: draft with every check met: exit 0", out.get("value") == 0, str(out)[:400])

    majn = """
import sys
sys.path.insert(0, str(Path("char/majnot").resolve()))
import extracted, study
extracted.ROOT, extracted.OUT = work, work / "out"
extracted.extracted_netlist = lambda: (work / "x.spice", 4.0)
extracted.inverter_sizes = lambda: {"MN": (0.6, 0.3), "MP": (0.8, 0.13)}
lv = {"levels": {0: (-0.02, -0.02), 1: (0.47, 0.47), 2: (TWO, TWO), 3: (0.82, 0.82)}, "n_ok": 57, "n": 57,
      "y_high_min": 1.1, "y_low_max": 0.03, "d50_max": 1e-10, "missing_delay": 0, "fails": []}
study.study_levels = lambda cell, out, jobs, conds: {c["name"]: lv for c in conds}
study.vsw = lambda c, **k: 0.55
sys.argv = ["extracted.py", "--quick", "--jobs", "1"]
result = outcome(extracted.main)
rep = work / "build" / "reports" / "majn.md"
result["report"] = rep.read_text() if rep.is_file() else ""
"""
    out = child("TWO = 0.58\n" + majn, work / "majn_bad")
    res.add("gates", "MAJ-not levels with margin 2 under the sizing rule: exit 1, report written saying NOT met",
            out.get("value") == 1 and "NOT met: sizing rule at tt_25C" in out.get("report", ""), str(out)[:600])
    out = child("TWO = 0.66\n" + majn, work / "majn_good")
    res.add("gates", "control: MAJ-not levels meeting the sizing rule: exit 0", out.get("value") == 0, str(out)[:400])


# ------------------------------------------------------------------ majnot studies: their ngspice runs
STUDY = """
import sys
sys.path.insert(0, str(Path("char/majnot").resolve()))
import study
c = study.cond("tt_25C")
"""


def sweep_dat(path, rows):
    path.write_text("v-sweep y\n" + "".join(f" {x:.6e}  {y:.6e}\n" for x, y in rows))
    return path


def study_cases(res, work):
    work.mkdir(parents=True, exist_ok=True)
    xs = [k * 0.05 for k in range(25)]
    good = sweep_dat(work / "good.dat", [(x, max(0.0, 1.2 - 3 * x)) for x in xs])  # crosses at 0.3 V
    out = child(STUDY + "result = outcome(lambda: study.run('* deck\\n', work / 'r', 'walk_tt_25C'))", work / "run1", rc=1)
    res.add("gates", "MAJ-not study run (study.run): ngspice exits 1: error naming the deck",
            *raised(out, "RuntimeError", "walk_tt_25C.sp", "exit 1"))
    vsw = "result = outcome(lambda: study.vsw(c, work=work / 'v'))"
    out = child(STUDY + vsw, work / "vsw_ok", dat=good, one_thread=True)
    res.add("gates", "control: study.vsw runs ngspice with one thread (the fake refuses otherwise): a switching point",
            abs((out.get("value") or 0) - 0.3) < 1e-9, str(out)[:400])
    out = child(STUDY + vsw, work / "vsw_rc", rc=1, dat=good)
    res.add("gates", "study.vsw: ngspice exits 1 (after writing data): error naming the deck",
            *raised(out, "RuntimeError", "vsw_tt_25C", ".sp", "exit 1"))
    bad = work / "garbled.dat"
    bad.write_text(good.read_text().replace(" 1.500000e-01  7.500000e-01\n", " 1.500000e-01  7.5e-0x1\n"))
    out = child(STUDY + vsw, work / "vsw_garbled", dat=bad)
    res.add("gates", "study.vsw: a garbled data line: error naming the file and line",
            *raised(out, "RuntimeError", ".dat:5", "not 2 finite numbers"))
    flat = sweep_dat(work / "flat.dat", [(x, 1.2) for x in xs])
    out = child(STUDY + vsw, work / "vsw_flat", dat=flat)
    res.add("gates", "study.vsw: a sweep with no switching point: error, not None",
            *raised(out, "RuntimeError", "no switching point"))

    inv = STUDY + ("import invsweep\nresult = outcome(lambda: invsweep.vsw(c, (0.6, 0.3, 1), (0.8, 0.13), "
                   "work / 'v', 't0'))")
    out = child(inv, work / "inv_ok", dat=good, one_thread=True)
    res.add("gates", "control: invsweep.vsw runs ngspice with one thread: a switching point",
            abs((out.get("value") or 0) - 0.3) < 1e-9, str(out)[:400])
    out = child(inv, work / "inv_rc", rc=1, dat=good)
    res.add("gates", "invsweep.vsw: ngspice exits 1: error naming the deck",
            *raised(out, "RuntimeError", "vsw_t0_tt_25C.sp", "exit 1"))

    gen = """
sys.argv = ["gen.py", "seq", "tt", "1.0"]
sys.path.insert(0, str(Path("char/majnot/wellx").resolve()))
import gen
gen.OUT = str(work / "out")
result = outcome(gen.main)
"""
    full = {f"{x}{k}": 0.5 for k in range(57) for x in ("x", "y", "ym")}
    full["xrst"] = 0.0
    log = work / "wellx.log"
    log.write_text("".join(f"{k:<20}=  {v:e}\n" for k, v in full.items()))
    out = child("import sys\n" + gen, work / "wellx_ok", log=log, one_thread=True)
    res.add("gates", "control: wellx/gen.py runs ngspice with one thread and reads every measurement",
            out.get("value", "x") is None, str(out)[:400])
    out = child("import sys\n" + gen, work / "wellx_rc", rc=1, log=log)
    res.add("gates", "wellx/gen.py: ngspice exits 1 after printing every value: a non-zero exit naming the deck",
            *raised(out, "SystemExit", "deck.sp", "exit 1"))
    short = work / "wellx_short.log"
    short.write_text("".join(f"{k:<20}=  {v:e}\n" for k, v in full.items() if k != "ym30"))
    out = child("import sys\n" + gen, work / "wellx_short", log=short)
    res.add("gates", "wellx/gen.py: one measurement missing: a non-zero exit naming it",
            *raised(out, "SystemExit", "deck.sp", "ym30"))

    # The walk's worst delay: an edge of Y that never comes leaves no figure, not the worst of the rest.
    import sys
    sys.path.insert(0, str(ROOT / "char" / "majnot"))
    import study
    t = [k * 1e-11 for k in range(601)]
    step = lambda t0, lo, hi: [hi if x >= t0 else lo for x in t]  # noqa: E731
    d = {"time": t, "a": step(2e-9, 0, 1.2), "b": step(2e-9, 0, 1.2), "c": [0.0] * len(t), "x": [0.0] * len(t)}
    windows = [(0.0, 2e-9, 0), (2e-9, 4e-9, 3), (4e-9, 6e-9, 0)]
    d["a"] = [1.2 if 2e-9 <= x < 4e-9 else 0.0 for x in t]
    d["b"] = list(d["a"])
    d["y"] = [0.0 if 2.1e-9 <= x else 1.2 for x in t]  # falls after the first edge, never rises again
    s = study.summarize_levels(study.check_walk(d, windows, 1.2))
    d["y"] = [0.0 if 2.1e-9 <= x < 4.2e-9 else 1.2 for x in t]
    s_ok = study.summarize_levels(study.check_walk(d, windows, 1.2))
    res.add("gates", "MAJ-not walk where Y never rises after one edge: no worst delay (None), and the control with "
            "that edge: its worst delay", s["d50_max"] is None and s["missing_delay"] == 1 and
            s_ok["d50_max"] is not None and abs(s_ok["d50_max"] - 2e-10) < 2e-11,
            f"broken: d50_max {s['d50_max']}, missing {s['missing_delay']}; control: d50_max {s_ok['d50_max']}")


def run(res, work):
    work = Path(work)
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    for name, fn in (("bench", bench_cases), ("real", real_bench_cases), ("simulate", simulate_cases),
                     ("nldm", nldm_cases), ("char", char_cases), ("reports", report_cases), ("study", study_cases)):
        try:
            fn(res, work / name)
        except Exception as e:  # noqa: BLE001  a group that stops is a failed gate, named
            res.add("gates", f"char gate group {name} ran to its end", False, f"no verdict: {type(e).__name__}: {e}")


if __name__ == "__main__":
    import sys
    sys.path[:0] = [str(ROOT / "tests")]
    from run_tests import Results
    r = Results()
    run(r, Path(os.environ.get("GATES_WORK", "/tmp/char/gates")))
    print(json.dumps({"passed": r.passed, "failed": r.failed}))
