#!/usr/bin/env python3
"""Ring oscillators: one per library full adder (flow/block/gen_mult.py FULL_ADDERS), each
stage the adder's carry path CI->CO made inverting by a cc_inv_1, or for an adder with the MAJ-not
reset (RESET_ADDERS) by a cc_xnor2_1 with B = the ring reset R (flow/ring/gen_ring.py), through the
block's own flow: OpenROAD on cc_site with our LEF, tap columns and PDN (flow/block.tcl through
flow/block.py's place_and_route, a smaller floorplan), merged with our cell GDS (flow/merge.py, every
routed net labelled), extracted flat by Magic with the kit magicrc (char/pex.py: coupling caps,
cthresh 0), simulated in ngspice at tt with EN rising after a rest (reset rings: R high with EN low,
R falling, then EN rising).

    python3 flow/ring/ring.py [--work DIR] [--jobs 3]     # PASS/FAIL lines; exit 1 on any FAIL

Per ring:
- static loop check on the routed netlist: the constant nets (ties, EN = 1, R = 0) propagated through the
  Liberty functions, the loop through OUT followed cell by cell, its inversions counted; an even count
  (or a loop that does not close) is not an oscillator;
- simulation: OUT's rising VDD/2 crossings after SETTLE_CYCLES cycles, the mean period over
  MEASURE_CYCLES cycles, the swing over those cycles; an oscillator swings within 10% of both rails;
- prediction from views/cc_cells_typ_1p20V_25C.lib: per stage the adder's CI->CO arc under the ring's
  side state (A = 1, B = 0: `when "A&!B"`) and the stage cell's A->Y arc (cc_inv_1; cc_xnor2_1 with
  `when "!B"`), rise and fall, NLDM-interpolated
  at the stage's input slew (iterated round the ring until it repeats) and its load: the fanout pin's
  Liberty capacitance (rise or fall, as the edge) plus the net's wire capacitance from the ring's
  extraction (the net's total extracted capacitance, coupling counted to a quiet neighbour, less the
  capacitance the standalone cell extractions already put on the same pins, which the Liberty includes).
  The check: simulated / predicted within RATIO_TOL.
Each check's verdict is its own function on a built ring (static_check: the loop closes with an odd
count; sim_check: OUT oscillates or settles to a DC state at a rail); a route, merge, extraction or
ngspice run that failed, a missing measurement or an unreadable raw file is no verdict (NoVerdict).

`build_ring` builds the ring gen_ring.py writes; `build_ring_from` builds a ring from a given Verilog
netlist with gen_ring.py's instance and net names. Outputs in work (default build/flow/ring), report
build/reports/rings.md. `run(work)` returns [(check, ok, detail)].
"""
import argparse
import bisect
import math
import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import nullcontext
from pathlib import Path

RING = Path(__file__).resolve().parent
FLOW = RING.parent
ROOT = FLOW.parent
sys.path.insert(0, str(FLOW))
sys.path.insert(0, str(RING))
sys.path.insert(0, str(ROOT / "tests" / "lib"))
sys.path.insert(0, str(ROOT))
import block  # noqa: E402  place_and_route, route_verdict, merge, read_stats, InputError
import gen_ring  # noqa: E402
import liberty as L  # noqa: E402  tests/lib/liberty.py
import verdict  # noqa: E402  tests/lib/verdict.py
from verdict import NoVerdict  # noqa: E402
from tech import Tech  # noqa: E402
from char import bench, pex, raw  # noqa: E402
from char.nldm import SLEW_HI, SLEW_LO  # noqa: E402  (20-80%, as the Liberty)

FULL_ADDERS = gen_ring.ALL_RING_ADDERS  # every library adder (the die keeps gen_ring.RING_ADDERS)
RESET_ADDERS = gen_ring.RESET_ADDERS
STAGES = gen_ring.DEFAULT_STAGES
INVERTER = gen_ring.INVERTER
XNOR = gen_ring.XNOR
STAGE_SIDE = {INVERTER: {}, XNOR: {"B": 0}}   # the stage cell's side state while the ring runs (R = 0)
CORNER = "tt"
TYP_LIB = block.TYP_LIB
# Floorplan for a ring (flow/block.tcl knobs): 3 rows of 2 tap spans (146 sites a row, 3 tap
# columns) hold an 11-stage ring of either adder at about 60% utilisation.
SETTINGS = {"FLOW_CORE_ROWS": 3, "FLOW_TAP_SPANS": 2, "FLOW_THREADS": 1}
# A reset ring (MAJ-not adders, their capacitors make them about 3 times the mirror adder's area, plus
# the xnor stages): 5 rows of 3 tap spans.
RESET_SETTINGS = {"FLOW_CORE_ROWS": 5, "FLOW_TAP_SPANS": 3, "FLOW_THREADS": 1}
REST_NS = 1.0           # EN low this long (the DC operating point is the rest state), then rises;
                        # a reset ring: R high this long (with EN low), then falls, and EN rises one
                        # predicted period later (the ring settles to alternate levels from stage 0)
EN_EDGE_PS = 50
SETTLE_CYCLES = 3       # rising crossings of OUT skipped after EN rises (one edge starts the ring)
MEASURE_CYCLES = 6      # cycles averaged for the period
SIM_MARGIN = 1.3        # simulated time: the crossings needed at 1.3 x the predicted period
TSTEP_PS = 30           # ngspice's largest time step (error control takes smaller ones on the edges).
                        # Against 2 ps the crossings moved under 0.3% at 20 ps; 30 ps moves the mirror
                        # ring's period 0.33% further (6.2949 to 6.3158 ns) in 28% fewer Newton
                        # iterations: within 1%, a tenth of what the check allows (RATIO_TOL)
SWING = 0.10            # an oscillator's OUT reaches within 10% of both rails
DC_BAND = 0.05          # a DC state: OUT moves less than 5% of VDD over the measured window, within
                        # SWING of one rail (a latch holds a logic level; a mid-rail level is no verdict)
WAVE_AGREE = 0.01       # the raw file's OUT range in the window and ngspice's MIN/MAX of it agree to
                        # 1% of VDD (both come from the same time points), else the inputs are garbled
RATIO_TOL = 0.10        # simulated period within 10% of the Liberty prediction
REPORT = ROOT / "build" / "reports" / "rings.md"
TOOLS = ("openroad", "klayout", "magic", "ngspice")
MAX_JOBS = 3            # rings built at once (each OpenROAD on one thread; ngspice takes about two cores)


class RingError(NoVerdict):
    """A missing tool or input: the ring flow stops with a message naming it (no verdict)."""


def require_tools(tools=TOOLS):
    missing = [t for t in tools if shutil.which(t) is None]
    if missing:
        raise RingError(f"ring flow: {', '.join(missing)} not on PATH")
    if not pex.MAGICRC.is_file():
        raise RingError(f"ring flow: kit magicrc missing: {pex.MAGICRC}")
    if not bench.SPICEINIT.is_file():
        raise RingError(f"ring flow: kit .spiceinit missing: {bench.SPICEINIT}")


# ---------------------------------------------------------------- Liberty
def lib_cells(lib_path=TYP_LIB):
    lib = L.parse(Path(lib_path).read_text())
    return {c.args[0]: c for c in lib.find("cell")}


def pin_info(cell_group):
    """{pin: (direction, function or None)}"""
    return {p.args[0]: (p.attr("direction"), p.attr("function")) for p in cell_group.find("pin")}


def evaluate(function, values):
    """A Liberty function ("(A*B)+(A*CI)+(B*CI)", "!A", "0") at {pin: 0/1}."""
    expr = re.sub(r"[A-Za-z_]\w*", lambda m: str(values[m.group(0)]), function)
    expr = expr.replace("!", " not ").replace("*", " and ").replace("&", " and ")
    expr = expr.replace("+", " or ").replace("|", " or ")
    return int(bool(eval(expr, {"__builtins__": {}})))  # noqa: S307  digits and operators only


def pin_cap(cell_group, pin, rising, lib=TYP_LIB):
    found = cell_group.find("pin", pin)
    v = found and (found[0].attr("rise_capacitance" if rising else "fall_capacitance") or
                   found[0].attr("capacitance"))
    try:
        return float(v)
    except (TypeError, ValueError):
        raise RingError(f"{cell_group.args[0]}: no capacitance of pin {pin} in {lib}") from None


def arc(cell_group, out_pin, related, side, lib=TYP_LIB):
    """The timing group of related -> out_pin whose `when` equals the side state ({pin: 0/1}); a cell
    whose arc has no `when` (one sensitising state) gives its only group. `lib` names the file."""
    pins = cell_group.find("pin", out_pin)
    if not pins:
        raise RingError(f"{cell_group.args[0]}: no pin {out_pin} in {lib}")
    groups = [t for t in pins[0].find("timing") if t.attr("related_pin") == related]
    if not groups:
        raise RingError(f"{cell_group.args[0]}: no timing arc {related} -> {out_pin} in {lib}")
    want = "&".join(("" if side[p] else "!") + p for p in sorted(side, key=list(side).index))
    for t in groups:
        if t.attr("when") is None and len(groups) == 1:
            return t, "(no when)"
        if t.attr("when") is not None and set(t.attr("when").split("&")) == set(want.split("&")):
            return t, t.attr("when")
    raise RingError(f"{cell_group.args[0]}: no {related} -> {out_pin} arc with when \"{want}\" in {lib}")


# ---------------------------------------------------------------- routed netlist, static loop check
def parse_netlist(path):
    """Instances [(master, name, {pin: net})] and aliases [(a, b)] (assign) of a flat Verilog module."""
    text = re.sub(r"//.*", "", Path(path).read_text())
    insts = []
    for m in re.finditer(r"^\s*(\w+)\s+(\\\S+|\w+)\s*\((.*?)\)\s*;", text, re.M | re.S):
        if m.group(1) in ("module", "input", "output", "inout", "wire", "assign"):
            continue
        conns = {p: n.strip() for p, n in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", m.group(3))}
        insts.append((m.group(1), m.group(2), conns))
    aliases = re.findall(r"^\s*assign\s+(\S+)\s*=\s*(\S+?)\s*;", text, re.M)
    return insts, aliases


def loop_check(netlist, cells, start="OUT", enable="EN", consts=None, lib=TYP_LIB):
    """Static check of a routed ring: the loop through `start` with `enable` = 1 (and the other ports in
    `consts`, e.g. {"R": 0}, at their values) and every tie at its value. Returns (oscillator?, detail,
    loop) where loop lists (instance, master, input pin, output pin, inverting) from the first stage
    after `start` round to the cell driving `start`. A loop that cannot be followed round (an open net,
    a stage with no or two switching inputs, a stage held by its side inputs) has no inversion count to
    judge: NoVerdict naming the instance and the netlist."""
    insts, aliases = parse_netlist(netlist)
    parent = {}

    def find(n):
        while parent.get(n, n) != n:
            n = parent[n]
        return n
    for a, b in aliases:
        parent[find(a)] = find(b)
    const = {find(enable): 1}
    for port, value in (consts or {}).items():
        const[find(port)] = value
    logic = []
    for master, name, conns in insts:
        if master in block.PHYSICAL:
            continue
        if master not in cells:
            raise RingError(f"{name}: cell {master} is not in {lib}")
        pins = pin_info(cells[master])
        ins = [p for p, (d, _) in pins.items() if d == "input"]
        outs = [(p, f) for p, (d, f) in pins.items() if d == "output" and f]
        if outs:
            logic.append((master, name, {p: find(conns[p]) for p in conns if conns[p]}, ins, outs))
    changed = True
    while changed:                               # constants through the cells (ties first)
        changed = False
        for master, name, c, ins, outs in logic:
            if all(c.get(p) in const for p in ins):
                for p, f in outs:
                    if p in c and c[p] not in const:
                        const[c[p]] = evaluate(f, {q: const[c[q]] for q in ins})
                        changed = True
    driver = {}
    for master, name, c, ins, outs in logic:
        for p, f in outs:
            if p in c and c[p] not in const:
                driver[c[p]] = (master, name, c, ins, p, f)
    net, loop, seen = find(start), [], set()
    while True:
        if net not in driver:
            raise NoVerdict(f"{netlist}: net {net} has no switching driver: the loop does not close")
        master, name, c, ins, out_pin, f = driver[net]
        if name in seen:
            raise NoVerdict(f"{netlist}: the path back from {start} enters a loop at {name} without passing {start}")
        seen.add(name)
        moving = [p for p in ins if c.get(p) not in const]
        if len(moving) != 1:
            raise NoVerdict(f"{netlist}: {name} ({master}) has {len(moving)} switching inputs, a ring stage has one")
        p = moving[0]
        side = {q: const[c[q]] for q in ins if q != p}
        lo, hi = evaluate(f, dict(side, **{p: 0})), evaluate(f, dict(side, **{p: 1}))
        if lo == hi:
            raise NoVerdict(f"{netlist}: {name} ({master}) holds {out_pin} at {lo} with {side}: not sensitised")
        loop.insert(0, (name, master, p, out_pin, hi == 0, side))
        net = c[p]
        if net == find(start):
            break
    inversions = sum(s[4] for s in loop)
    ok = inversions % 2 == 1
    return ok, (f"loop of {len(loop)} cells through {start}, {inversions} inverting: " +
                ("odd, an oscillator" if ok else "even, a latch, not an oscillator")), loop


# ---------------------------------------------------------------- extraction
def extract(gds, top, work):
    """Flat Magic extraction of the merged ring. Returns (netlist path, ports, {net: total C fF})."""
    raw = pex.magic_flat(gds, top, Path(work) / "magic", f"{top}_flat")
    lines, ports, caps, ended = [], None, {}, False
    safe = lambda n: n.replace("[", "_").replace("]", "").replace(".", "_")  # noqa: E731
    for k, line in enumerate(raw.read_text().splitlines(), 1):
        t = line.split()
        if not t or line.startswith("*"):
            continue
        if t[0] == ".subckt":
            ports = t[2:]
            lines.append(f".subckt {top} {' '.join(ports)}")
            continue
        if t[0] == ".ends":
            ended = True
        if t[0][0] == "X":
            if len(t) < 6:
                raise RingError(f"{top}: device line {k} of Magic's netlist {raw} not understood: {line!r}")
            t = [t[0]] + [safe(x) for x in t[1:5]] + t[5:]
        elif t[0][0] == "C":
            if len(t) != 4:
                raise RingError(f"{top}: capacitor line {k} of Magic's netlist {raw} not understood: {line!r}")
            t = [t[0]] + [safe(x) for x in t[1:3]] + t[3:]
            try:
                f = to_ff(t[3])
            except ValueError as e:
                raise RingError(f"{top}: line {k} of Magic's netlist {raw}: {e}") from None
            for n in t[1:3]:
                caps[n] = caps.get(n, 0.0) + f
        lines.append(" ".join(t))
    if ports is None:
        raise RingError(f"{top}: no .subckt in Magic's netlist {raw}")
    if not ended:
        raise RingError(f"{top}: Magic's netlist {raw} has no .ends (cut off)")
    out = Path(work) / f"{top}.spice"
    out.write_text(f"* {top}: Magic flat extraction of {Path(gds).name} (coupling caps, cthresh 0)\n" +
                   "\n".join(lines) + "\n")
    return out, ports, caps


def to_ff(value):
    m = re.match(r"^([-+0-9.eE]+)([a-zA-Z]*)$", value)
    scale = {"": 1e15, "f": 1.0, "a": 1e-3, "p": 1e3, "n": 1e6}.get(m.group(2).lower()[:1]) if m else None
    try:
        return float(m.group(1)) * scale
    except (TypeError, AttributeError, ValueError):
        raise ValueError(f"capacitance {value!r} not understood") from None


def cell_pin_caps(cell, work):
    """{pin: total extracted C fF} of a cell alone between taps (char/pex.py, as the Liberty was made)."""
    cdl = ROOT / "cells" / cell / f"{cell}.cdl"
    tapped = block.LEF.parent / "checks" / f"{cell}_tapped.gds"
    if not tapped.is_file():
        raise RingError(f"{cell}: no tapped layout {tapped} (run make cells)")
    net = pex.extract(cell, tapped, cdl, work)
    caps = {}
    for line in Path(net).read_text().splitlines():
        t = line.split()
        if t and t[0][0] == "C":
            for n in t[1:3]:
                caps[n] = caps.get(n, 0.0) + to_ff(t[3])
    return caps


# ---------------------------------------------------------------- prediction
def predict(adder, stages, cells, wire_ff, lib=TYP_LIB):
    """Ring period (ns) from the Liberty `lib` (parsed into `cells`). wire_ff(net) -> wire capacitance
    in fF of a ring net (the names gen_ring.py gives: co[i], n[i]). Returns (period ns, per-stage rows,
    detail). A cell, arc or table missing from the Liberty is RingError naming it and the file."""
    stage = gen_ring.stage_cell(adder)
    for c in (adder, stage):
        if c not in cells:
            raise RingError(f"cell {c} is not in {lib}")
    fa, inv = cells[adder], cells[stage]
    fa_arc, fa_when = arc(fa, "CO", "CI", {"A": 1, "B": 0}, lib)
    inv_arc, inv_when = arc(inv, "Y", "A", STAGE_SIDE[stage], lib)
    names = {id(fa_arc): f"{adder} CI->CO", id(inv_arc): f"{stage} A->Y"}

    def tab(t, kind):
        found = t.find(kind)
        if not found:
            raise RingError(f"{names[id(t)]}: no {kind} table in {lib}")
        return found[0]

    def hop(t, rising_out, slew, load):
        d = L.lookup(tab(t, "cell_rise" if rising_out else "cell_fall"), slew, load)
        s = L.lookup(tab(t, "rise_transition" if rising_out else "fall_transition"), slew, load)
        return d, s

    # An edge enters stage 0 at its CI from n[N-1]; the adder passes it (CO = CI), the inverter flips it.
    rising, slew = True, 0.05
    history = []
    for lap in range(8):                      # 8 laps = 4 periods; the slews repeat after the first
        delays = []
        for i in range(stages):
            load_co = pin_cap(inv, "A", rising, lib) + wire_ff(f"co[{i}]") / 1000
            d1, slew = hop(fa_arc, rising, slew, load_co)
            rising = not rising
            load_n = pin_cap(fa, "CI", rising, lib) + wire_ff(f"n[{i}]") / 1000
            d2, slew = hop(inv_arc, rising, slew, load_n)
            delays.append((i, not rising, d1, load_co, d2, load_n, slew))
        history.append(delays)
    period = sum(d[2] + d[4] for lap in history[-2:] for d in lap)
    first = sum(d[2] + d[4] for lap in history[2:4] for d in lap)
    detail = (f"{adder} CI->CO when \"{fa_when}\", {stage} A->Y " +
              (f"when \"{inv_when}\"" if inv_when != "(no when)" else inv_when) + "; slews iterated 8 laps "
              f"(period of laps 3-4 {first:.4f} ns, laps 7-8 {period:.4f} ns)")
    return period, history[-2] + history[-1], detail


# ---------------------------------------------------------------- simulation
def ngspice(deck, work, what, names):
    """Runs ngspice on `deck` in `work` (char/bench.py's _execute: its own folder, one thread, the kit's
    .spiceinit) and returns the values of the `meas` lines `names` that it printed ({name: float}; a
    measurement that failed prints none and is absent). A non-zero exit is NoVerdict whatever was
    printed (a run stopped part way may have printed some values); so is a value that does not parse."""
    rc, _ = bench._execute(deck, work, what)
    log = Path(work) / "ngspice.log"
    text = log.read_text(errors="replace") if log.is_file() else ""
    if rc != 0:
        tail = " / ".join([l.strip() for l in text.splitlines() if l.strip()][-3:])
        raise NoVerdict(f"{what}: ngspice exit {rc} ({log}), its last lines: {tail}")
    vals, want = {}, {n.lower() for n in names}
    for m in re.finditer(r"^(\w+)\s+=\s*(\S*)", text, re.M):
        name = m.group(1).lower()
        if name not in want:
            continue
        try:
            value = float(m.group(2))
        except ValueError:
            value = None
        if value is None or not math.isfinite(value):
            raise NoVerdict(f"{what}: {name} = {m.group(2)!r} in {log} is not a number")
        vals[name] = value
    return vals


def need(vals, names, where):
    """The values `names` from an ngspice run's measurements; one missing is NoVerdict naming it."""
    missing = [n for n in names if n not in vals]
    if missing:
        raise NoVerdict(f"{where}: measurement {', '.join(missing)} missing")
    return [vals[n] for n in names]


def read_wave(path, tstop_ns, vectors, what):
    """{"time": [s], vector: [V]} from ngspice's binary raw file. NoVerdict when the file is missing or
    unreadable, lacks a vector, holds a value that is not finite or a time that goes back, or ends
    before tstop (the run stopped part way)."""
    path = Path(path)
    if not path.is_file():
        raise NoVerdict(f"{what}: raw file {path} missing")
    try:
        w = raw.read(path)
    except Exception as e:  # noqa: BLE001  any way of not reading it is no verdict
        raise NoVerdict(f"{what}: raw file {path} unreadable ({type(e).__name__}: {e})") from None
    names = ["time"] + list(vectors)
    missing = [n for n in names if n not in w]
    if missing:
        raise NoVerdict(f"{what}: raw file {path} lacks {', '.join(missing)}")
    out = {n: w[n].tolist() for n in names}
    t = out["time"]
    if len(t) < 2 or not all(math.isfinite(x) for n in names for x in out[n]):
        raise NoVerdict(f"{what}: raw file {path} holds {len(t)} time points or a value that is not finite")
    if any(b < a for a, b in zip(t, t[1:])):
        raise NoVerdict(f"{what}: raw file {path}: time goes back")
    if t[-1] < tstop_ns * 1e-9 * (1 - 1e-6):
        raise NoVerdict(f"{what}: raw file {path} ends at {t[-1] * 1e9:.3f} ns, the run was to reach "
                        f"{tstop_ns:.3f} ns")
    return out


def rising_crossings(t, v, level, t0):
    """Times from t0 on at which v rises through level (linear interpolation)."""
    out = []
    for k in range(max(1, bisect.bisect_left(t, t0)), len(t)):
        a, b = v[k - 1], v[k]
        if a < level <= b:
            x = t[k - 1] + (level - a) / (b - a) * (t[k] - t[k - 1])
            if x >= t0:
                out.append(x)
    return out


def out_state(vals, t, v, n_cross, vdd, t_en_ns, t_from_ns, tstop_ns, predicted_ns, where):
    """What OUT did, from ngspice's measurements `vals` (r1..r<n_cross>: OUT's rising VDD/2 crossings
    after EN; vmin, vmax: OUT over the window t_from..tstop; vend: OUT near the end) and from OUT's
    waveform (t in s, v in V) read from the raw file. Returns the summary with `state`:
    - "oscillates": every crossing measured (the period) and OUT within SWING of both rails;
    - "dc": OUT settled: over the window (at least two predicted periods, one edge's round trip twice)
      it moves less than DC_BAND of VDD, within SWING of one rail, and never rises through VDD/2;
    - "undecided": neither (a partial swing, a mid-rail level, a dying oscillation), `why` says which.
    A missing vmin, vmax or vend, crossings out of order, or a waveform that disagrees with the
    measurements is NoVerdict: nothing is decided from a measurement that does not exist."""
    vmin, vmax, vend = need(vals, ("vmin", "vmax", "vend"), where)
    cross = []
    for k in range(1, n_cross + 1):
        if f"r{k}" not in vals:
            break
        cross.append(vals[f"r{k}"])
    late = [f"r{k}" for k in range(len(cross) + 2, n_cross + 1) if f"r{k}" in vals]
    if late or any(b <= a for a, b in zip(cross, cross[1:])):
        raise NoVerdict(f"{where}: OUT's rising crossings out of order ({len(cross)} in order, then {late})")
    lo, hi = t_from_ns * 1e-9, tstop_ns * 1e-9
    window = [x for x, tt in zip(v, t) if lo <= tt <= hi]
    if not window:
        raise NoVerdict(f"{where}: no time point of OUT between {t_from_ns:.3f} and {tstop_ns:.3f} ns")
    agree = WAVE_AGREE * vdd
    if abs(min(window) - vmin) > agree or abs(max(window) - vmax) > agree or not vmin - agree <= vend <= vmax + agree:
        raise NoVerdict(f"{where}: the raw file's OUT {min(window):.3f}..{max(window):.3f} V in the window "
                        f"disagrees with the measured {vmin:.3f}..{vmax:.3f} V (end {vend:.3f} V)")
    res = {"crossings": len(cross), "cross": cross, "vmin": vmin, "vmax": vmax, "vend": vend,
           "tstop_ns": tstop_ns, "t_en_ns": t_en_ns, "t_from_ns": t_from_ns, "period": None, "periods": [],
           "wave_crossings": len(rising_crossings(t, v, vdd / 2, t_en_ns * 1e-9)), "why": ""}
    if len(cross) == n_cross:
        w = cross[SETTLE_CYCLES:]
        res["periods"] = [(b - a) * 1e9 for a, b in zip(w, w[1:])]
        res["period"] = (w[-1] - w[0]) * 1e9 / MEASURE_CYCLES
    swing_ok = vmin <= SWING * vdd and vmax >= (1 - SWING) * vdd
    res["oscillates"] = res["period"] is not None and swing_ok
    if res["oscillates"]:
        res["state"] = "oscillates"
        return res
    why = []                                   # what keeps it from being a DC state
    if res["period"] is not None:
        why.append(f"every crossing measured but OUT {vmin:.3f}..{vmax:.3f} V, short of a rail")
    if tstop_ns - t_from_ns < 2 * predicted_ns:
        why.append(f"window {tstop_ns - t_from_ns:.2f} ns, under two predicted periods")
    if vmax - vmin > DC_BAND * vdd:
        why.append(f"OUT moves {vmax - vmin:.3f} V in the window")
    if not (vmax <= SWING * vdd or vmin >= (1 - SWING) * vdd):
        why.append(f"OUT not within {SWING:.0%} of a rail")
    late_cross = len(rising_crossings(t, v, vdd / 2, lo))
    if late_cross:
        why.append(f"{late_cross} rising crossings in the window")
    res["state"] = "undecided" if why else "dc"
    res["why"] = "; ".join(why) or f"{len(cross)} of {n_cross} rising crossings measured"
    return res


def oscillation_check(sim):
    """(True, detail) when OUT oscillates, (False, detail) when it settles to a DC state; NoVerdict when
    the simulation shows neither."""
    d = (f"{sim['wave_crossings']} rising VDD/2 crossings of OUT after EN in "
         f"{sim['tstop_ns'] - sim['t_en_ns']:.1f} ns, OUT {volts(sim['vmin'])}..{volts(sim['vmax'])} V after "
         f"{SETTLE_CYCLES} predicted periods, {volts(sim['vend'])} V at the end")
    if sim["state"] == "oscillates":
        return True, d + ": called an oscillator"
    if sim["state"] == "dc":
        return False, d + ": settles to a DC state, not an oscillator"
    raise NoVerdict(f"{d}: neither an oscillation nor a DC state ({sim['why']}); {sim['log']}")


def simulate(netlist, top, ports, predicted_ns, work, corner, stage_nets=(), reset=False):
    """EN low REST_NS, then rising; OUT's rising VDD/2 crossings. A reset ring (reset=True): R high and
    EN low for REST_NS, R falls, EN rises one predicted period later. Returns out_state's dict (state,
    crossings, period, periods, vmin, vmax, vend, ...) with the log and raw file, and for an oscillating
    ring with stage_nets the per-stage delays (arcs; arcs_error when they could not be read). A run
    that failed, a missing measurement or a raw file that cannot be read to the end is NoVerdict."""
    vdd = corner["vdd"]
    n_cross = SETTLE_CYCLES + MEASURE_CYCLES + 1
    en_ns = REST_NS + (predicted_ns if reset else 0.0)
    tstop = en_ns + (n_cross + 1.5) * predicted_ns * SIM_MARGIN
    node = {"EN": "en", "OUT": "out", "VDD": "vdd", "VSS": "0", "R": "r"}
    need_ports = ("EN", "OUT", "VDD", "VSS") + (("R",) if reset else ())
    missing = [p for p in need_ports if p not in ports]
    if missing:
        raise RingError(f"{top}: extracted netlist {netlist} lacks ports {missing}")
    conns = " ".join(node.get(p, f"nc_{p}") for p in ports)
    t_en = en_ns * 1e-9
    t_r = REST_NS * 1e-9
    r_src = (f"Vr r 0 PWL(0 {vdd} {t_r:.4g} {vdd} {t_r + EN_EDGE_PS * 1e-12:.4g} 0)\n" if reset else "")
    meas = [f"meas tran r{k} WHEN v(out)={vdd / 2:.4g} RISE={k} TD={t_en:.4g}" for k in range(1, n_cross + 1)]
    # the swing over the measured window (from the first measured crossing to the end)
    t_from = en_ns + SETTLE_CYCLES * predicted_ns
    meas += [f"meas tran vmax MAX v(out) FROM={t_from:.4g}n TO={tstop:.4g}n",
             f"meas tran vmin MIN v(out) FROM={t_from:.4g}n TO={tstop:.4g}n",
             f"meas tran vend FIND v(out) AT={tstop - 0.05:.4g}n"]
    stage_vectors = [f"v(x1.{n})" for n in stage_nets if n != "OUT"]
    deck = (bench._header(dict(corner, name=CORNER), [netlist]) + ".option klu\n" +
            f"Ven en 0 PWL(0 0 {t_en:.4g} 0 {t_en + EN_EDGE_PS * 1e-12:.4g} {vdd})\n" + r_src +
            f"X1 {conns} {top}\n"
            f".control\nset noaskquit\nset filetype=binary\nsave v(out) v(en) {' '.join(stage_vectors)}\n"
            f"tran {TSTEP_PS}p {tstop:.4g}n\nwrite waves.raw\n" + "\n".join(meas) + "\n.endc\n.end\n")
    what = f"ring {top} at {CORNER}"
    log, wav = Path(work) / "ngspice.log", Path(work) / "waves.raw"
    vals = ngspice(deck, work, what, [f"r{k}" for k in range(1, n_cross + 1)] + ["vmax", "vmin", "vend"])
    # the end as the deck asks for it (4 digits)
    w = read_wave(wav, float(f"{tstop:.4g}"), ["v(out)"] + stage_vectors, what)
    res = out_state(vals, w["time"], w["v(out)"], n_cross, vdd, en_ns, t_from, tstop, predicted_ns,
                    f"{what} ({log})")
    res["log"], res["raw"] = str(log), str(wav)
    if res["state"] == "oscillates" and stage_nets:
        try:
            res["arcs"] = stage_arcs(w, stage_nets, res["cross"][-3], vdd, f"{what} ({wav})")
        except NoVerdict as e:
            res["arcs_error"] = str(e)
    return res


def _cross(t, v, level, t0, rising):
    """First time after t0 where v crosses level in the given direction (linear interpolation)."""
    for k in range(max(1, bisect.bisect_left(t, t0)), len(t)):
        a, b = v[k - 1], v[k]
        if (a < level <= b) if rising else (a > level >= b):
            return t[k - 1] + (level - a) / (b - a) * (t[k] - t[k - 1])
    return None


def stage_arcs(w, stage_nets, t0, vdd, where):
    """Per stage of the simulated ring, from the waveforms `w` (read_wave) after t0 (one full period):
    for each direction of the adder's CI edge, (input 20-80 slew, adder CI->CO 50% delay, inverter A->Y
    50% delay) in ns. stage_nets: [n[N-1], co[0], n[0], co[1], ...] as extracted names. An edge not
    found is NoVerdict (the report's per-stage table would lack its row)."""
    t = w["time"]
    v = lambda n: w["v(out)"] if n == "OUT" else w[f"v(x1.{n})"]  # noqa: E731
    out = []
    nets = list(stage_nets)
    for i in range((len(nets) - 1) // 2):
        vin, vco, vn = v(nets[2 * i]), v(nets[2 * i + 1]), v(nets[2 * i + 2])
        row = {}
        for rising in (True, False):
            t_in = _cross(t, vin, vdd / 2, t0, rising)
            t_co = _cross(t, vco, vdd / 2, t_in, rising) if t_in else None
            t_n = _cross(t, vn, vdd / 2, t_co, not rising) if t_co else None
            lo, hi = (SLEW_LO, SLEW_HI) if rising else (SLEW_HI, SLEW_LO)
            a = _cross(t, vin, vdd * lo, t_in - 1e-9, rising) if t_in else None
            b = _cross(t, vin, vdd * hi, t_in - 1e-9, rising) if t_in else None
            if None in (t_in, t_co, t_n, a, b):
                raise NoVerdict(f"{where}: stage {i} {'rise' if rising else 'fall'}: an edge of "
                                f"{nets[2 * i]}, {nets[2 * i + 1]} or {nets[2 * i + 2]} not found after "
                                f"{t0 * 1e9:.3f} ns")
            row["rise" if rising else "fall"] = ((b - a) * 1e9, (t_co - t_in) * 1e9, (t_n - t_co) * 1e9)
        out.append(row)
    return out


# ---------------------------------------------------------------- where a difference comes from
def _stage_numbers(adder, cells, head, chain, ramp, vdd, load, stop, td, work):
    """The three numbers of a stage bench: (a) CI->CO of the middle adder in `chain` (its CI is n1, its
    CO c2), (b) the same arc driven by ramp(rise ns, fall ns) -> (netlist, input node) with the slews
    measured in (a), (c) the Liberty table at that slew and load. Measurements start after `td`."""
    wait = f" TD={td}n" if td else ""
    m = lambda what, a, b, d: (f"meas tran {what} TRIG v({a}) VAL={vdd / 2} {d}=1{wait} "  # noqa: E731
                               f"TARG v({b}) VAL={vdd / 2} {d}=1{wait}")
    ctl = lambda ms: f".control\nset noaskquit\ntran 1p {stop}n\n" + "\n".join(ms) + "\n.endc\n.end\n"  # noqa: E731
    hi, lo = vdd * SLEW_HI, vdd * SLEW_LO
    ms = [m("dr", "n1", "c2", "RISE"), m("df", "n1", "c2", "FALL"),
          f"meas tran sr TRIG v(n1) VAL={lo} RISE=1{wait} TARG v(n1) VAL={hi} RISE=1{wait}",
          f"meas tran sf TRIG v(n1) VAL={hi} FALL=1{wait} TARG v(n1) VAL={lo} FALL=1{wait}"]
    what = f"stage bench of {adder} at {CORNER}"
    a = ngspice(head + chain + ctl(ms), Path(work) / "driven", what, ("dr", "df", "sr", "sf"))
    dr_a, df_a, sr, sf = need(a, ("dr", "df", "sr", "sf"), f"{what} ({Path(work) / 'driven' / 'ngspice.log'})")
    sr, sf = sr * 1e9, sf * 1e9
    net, node = ramp(sr / (SLEW_HI - SLEW_LO), sf / (SLEW_HI - SLEW_LO))
    b = ngspice(head + net + ctl([m("dr", node, "c", "RISE"), m("df", node, "c", "FALL")]), Path(work) / "ramp",
                what, ("dr", "df"))
    dr_b, df_b = need(b, ("dr", "df"), f"{what} ({Path(work) / 'ramp' / 'ngspice.log'})")
    t, _ = arc(cells[adder], "CO", "CI", {"A": 1, "B": 0})
    tables = [t.find(k) for k in ("cell_rise", "cell_fall")]
    if not all(tables):
        raise RingError(f"{adder} CI->CO: no cell_rise or cell_fall table in {TYP_LIB}")
    return {"rise": (sr, dr_a * 1e9, dr_b * 1e9, L.lookup(tables[0][0], sr, load)),
            "fall": (sf, df_a * 1e9, df_b * 1e9, L.lookup(tables[1][0], sf, load))}


def stage_bench(adder, cell_nets, cells, corner, work):
    """The adder's CI->CO arc (A = 1, B = 0) outside the ring, on the standalone extracted cells: (a)
    driven by an extracted cc_inv_1 (itself driven by one) and loaded by one, as in the ring without
    wires; (b) driven by an ideal ramp of the same 20-80 slew into a capacitor of the inverter's Liberty
    input capacitance, the characterisation's own condition; (c) the Liberty table at that slew and
    load. Returns {"rise"/"fall": (slew ns, a, b, c)}: (b) against (c) checks the table, (a) against (b)
    is what a real driver does to this input that an ideal ramp does not."""
    vdd = corner["vdd"]
    load = pin_cap(cells[INVERTER], "A", True)
    head = (bench._header(dict(corner, name=CORNER), [cell_nets[adder], cell_nets[INVERTER]]) +
            ".option klu\nVa a 0 {v}\nVb b 0 0\n".format(v=vdd))
    chain = ("Vin in 0 PWL(0 0 1n 0 1.05n {v} 4n {v} 4.05n 0)\n"
             "Xi0 in n0 vdd 0 {inv}\nXf1 a b n0 c1 s1 vdd 0 {fa}\nXi1 c1 n1 vdd 0 {inv}\n"
             "Xf2 a b n1 c2 s2 vdd 0 {fa}\nXi2 c2 n2 vdd 0 {inv}\nXf3 a b n2 c3 s3 vdd 0 {fa}\n"
             ).format(v=vdd, inv=INVERTER, fa=adder)
    ramp = lambda rr, rf: (f"Vr r 0 PWL(0 0 1n 0 {1 + rr:.5g}n {vdd} 4n {vdd} {4 + rf:.5g}n 0)\n"  # noqa: E731
                           f"Xf a b r c s vdd 0 {adder}\nCl c 0 {load}p\nCs s 0 {load}p\n", "r")
    return _stage_numbers(adder, cells, head, chain, ramp, vdd, load, 7, None, work)


def reset_stage_bench(adder, cell_nets, cells, corner, work):
    """stage_bench for a reset adder: the same three numbers, with the ring's protocol (R high while A = 0
    and every CI = 0, R falls at 1 ns, A rises at 1.2 ns) and the ring's stage cell, an extracted
    cc_xnor2_1 with B = R, as driver and load. CI edges at 4 and 7 ns, measured
    after 3.5 ns (the chain has settled from the reset by then)."""
    vdd = corner["vdd"]
    stage = gen_ring.stage_cell(adder)
    load = pin_cap(cells[stage], "A", True)
    head = (bench._header(dict(corner, name=CORNER), [cell_nets[adder], cell_nets[stage]]) +
            f".option klu\nVr r 0 PWL(0 {vdd} 1n {vdd} 1.05n 0)\nVa a 0 PWL(0 0 1.2n 0 1.25n {vdd})\n")
    chain = (f"Vin in 0 PWL(0 0 4n 0 4.05n {vdd} 7n {vdd} 7.05n 0)\n"
             f"Xx0 in r n0 vdd 0 {stage}\nXf1 a 0 n0 r c1 s1 vdd 0 {adder}\nXx1 c1 r n1 vdd 0 {stage}\n"
             f"Xf2 a 0 n1 r c2 s2 vdd 0 {adder}\nXx2 c2 r n2 vdd 0 {stage}\nXf3 a 0 n2 r c3 s3 vdd 0 {adder}\n")
    ramp = lambda rr, rf: (f"Vq q 0 PWL(0 0 4n 0 {4 + rr:.5g}n {vdd} 7n {vdd} {7 + rf:.5g}n 0)\n"  # noqa: E731
                           f"Xf a 0 q r c s vdd 0 {adder}\nCl c 0 {load}p\nCs s 0 {load}p\n", "q")
    return _stage_numbers(adder, cells, head, chain, ramp, vdd, load, 10, 3.5, work)


# ---------------------------------------------------------------- one ring
def ring_stats(folder):
    """(instances, core, die, dbu) from OpenROAD's stats.txt (flow/block.tcl); a missing file or a
    missing INST, CORE or DIE section is NoVerdict naming the file."""
    stats = Path(folder) / "stats.txt"
    if not stats.is_file():
        raise RingError(f"OpenROAD's report {stats} missing")
    try:
        insts, core, die, dbu = block.read_stats(folder)
    except (ValueError, IndexError) as e:
        raise RingError(f"OpenROAD's report {stats}: a line not understood ({type(e).__name__}: {e})") from None
    lacking = [k for k, v in (("INST", insts), ("CORE", core), ("DIE", die)) if not v]
    if lacking:
        raise RingError(f"OpenROAD's report {stats} has no {', '.join(lacking)} section")
    return insts, core, die, dbu


def new_result(adder, stages, top):
    """The dict of one ring before any step ran (build_ring_from fills it)."""
    return {"adder": adder, "stages": stages, "top": top, "error": None, "times": {}, "loop_ok": None,
            "loop": "the static loop check did not run", "loop_stages": 0, "sections": []}


def stopped(r, e):
    """Records in r["error"] why a ring stopped, naming the ring, cell and corner."""
    top, adder = r["top"], r["adder"]
    msg = str(e) if isinstance(e, (NoVerdict, block.InputError)) else f"{type(e).__name__}: {e}"
    msg = msg[len(top) + 2:] if msg.startswith(f"{top}: ") else msg
    r["error"] = f"{top} ({adder}, corner {CORNER}): {msg}".replace(f"{ROOT}/", "")


def build_ring(adder, stages, work, cells, pin_caps, corner, lef=block.LEF, gds=block.GDS, lib=TYP_LIB):
    """The ring gen_ring.py writes for `adder` and `stages`, in work/<top>: its netlist written there,
    then build_ring_from. Returns build_ring_from's dict (never raises)."""
    top = gen_ring.module_name(adder, stages)
    folder = Path(work) / top
    try:
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        netlist = folder / f"{top}.v"
        netlist.write_text(gen_ring.ring_verilog(adder, stages))
    except Exception as e:  # noqa: BLE001  (a refused stage count, an unwritable folder) no ring
        r = new_result(adder, stages, top)
        stopped(r, e)
        return r
    return build_ring_from(netlist, top, adder, stages, folder, cells, pin_caps, corner, lef, gds, lib)


def build_ring_from(netlist, top, adder, stages, work, cells, pin_caps, corner, lef=block.LEF, gds=block.GDS,
                    lib=TYP_LIB):
    """Everything for one ring from its Verilog `netlist` (module `top`, `stages` stages of `adder`, with
    gen_ring.py's instance and net names: co[i], n[i], the last stage's output OUT) in the folder
    `work` (its or/, pex/, sim/ made afresh; the netlist may lie in it). Returns a dict of results
    (never raises: the dict's 'error' says where it stopped, naming the ring, cell, corner and file).
    `cells` is the Liberty `lib`, parsed."""
    t0 = time.time()
    work = Path(work)
    r = new_result(adder, stages, top)
    try:
        for sub in ("or", "pex", "sim"):
            shutil.rmtree(work / sub, ignore_errors=True)
        work.mkdir(parents=True, exist_ok=True)
        t = time.time()
        rc, text, _ = block.place_and_route(work / "or", netlist=netlist, lef=lef, gds=gds,
                                            top=top, settings=RESET_SETTINGS if adder in RESET_ADDERS else SETTINGS)
        routed, detail = block.route_verdict(text, work / "or")
        r["times"]["OpenROAD"] = time.time() - t
        r["route"] = detail
        if rc != 0 or not routed:
            raise RingError(f"{top}: place and route failed (exit {rc}): {detail} ({work}/or/openroad.log)")
        insts, core, die, dbu = ring_stats(work / "or")
        r["die"] = ((die[2] - die[0]) / dbu, (die[3] - die[1]) / dbu)
        r["core"] = ((core[2] - core[0]) / dbu, (core[3] - core[1]) / dbu)
        r["cells"] = sum(1 for m, _, _ in insts if m not in block.PHYSICAL)
        reset = adder in RESET_ADDERS
        try:   # a loop that cannot be followed is no verdict on it; the flow goes on to the simulation
            r["loop_ok"], r["loop"], loop = loop_check(work / "or" / f"{top}.v", cells,
                                                       consts={"R": 0} if reset else None, lib=lib)
            r["loop_stages"] = sum(1 for s in loop if s[1] == adder)
        except NoVerdict as e:
            r["loop"] = f"no verdict: {e}"
        t = time.time()
        ok, merged, detail = block.merge(work / "or", lef=lef, gds=gds, top=top, net_labels=True)
        r["times"]["merge"] = time.time() - t
        if not ok:
            raise RingError(f"{top}: merge failed: {detail} ({work}/or/merge.log)")
        t = time.time()
        spice, ports, caps = extract(merged, top, work / "pex")
        r["times"]["extraction"] = time.time() - t

        def wire_ff(net):
            # the ring's names for a stage net; the last stage's output is the port OUT
            name = "OUT" if net == f"n[{stages - 1}]" else net.replace("[", "_").replace("]", "")
            if name not in caps:
                raise RingError(f"{top}: net {net} not named in the extraction {spice}")
            kind, i = net[:-1].split("[")
            stage = gen_ring.stage_cell(adder)
            pins = ((adder, "CO"), (stage, "A")) if kind == "co" else ((stage, "Y"), (adder, "CI"))
            lacking = [f"{c}/{p}" for c, p in pins if p not in pin_caps.get(c, {})]
            if lacking:
                raise RingError(f"{top}: pin {', '.join(lacking)} not in the cell extractions")
            return caps[name] - sum(pin_caps[c][p] for c, p in pins)
        r["predicted"], r["stage_rows"], r["predict_detail"] = predict(adder, stages, cells, wire_ff, lib)
        r["wire_ff"] = {n: wire_ff(n) for i in range(stages) for n in (f"co[{i}]", f"n[{i}]")}
        t = time.time()
        # the stage nets in ring order as the extraction names them (the last stage's output is OUT)
        nets = ["OUT"] + [x for i in range(stages) for x in (f"co_{i}", f"n_{i}" if i < stages - 1 else "OUT")]
        r["sim"] = simulate(spice, top, ports, r["predicted"], work / "sim", corner, stage_nets=nets, reset=reset)
        if r["sim"].get("arcs_error"):
            r["sections"].append(("per-stage delays in the ring", r["sim"]["arcs_error"]))
        r["times"]["ngspice"] = time.time() - t
    except Exception as e:  # noqa: BLE001  every way of stopping is recorded, none passes
        stopped(r, e)
    r["times"]["total"] = time.time() - t0
    return r


# ---------------------------------------------------------------- verdicts from a built ring
def ring_check(r):
    """An odd ring (build_ring's dict): (ok, detail), ok when the static loop closes through every stage
    with an odd count, OUT oscillates, and the period is within RATIO_TOL of the prediction. A ring
    that was not built, simulated and read to the end is NoVerdict."""
    if r["error"]:
        raise NoVerdict(r["error"])
    s = r["sim"]
    swing = f"OUT {volts(s['vmin'])}..{volts(s['vmax'])} V"
    if s["state"] == "oscillates":
        ratio = r["ratio"] = s["period"] / r["predicted"]
        ok = (r["loop_ok"] is True and r["loop_stages"] == r["stages"] and abs(ratio - 1) <= RATIO_TOL)
        detail = (f"{r['loop']}; simulated {s['period']:.4f} ns, predicted {r['predicted']:.4f} ns, "
                  f"ratio {ratio:.3f}, {swing}")
    else:
        ok = False
        detail = (f"{r['loop']}; no steady oscillation ({s['crossings']} rising crossings), {swing}: " +
                  ("settles to a DC state" if s["state"] == "dc" else s["why"]))
    return ok, detail + ("" if ok else f" ({r['adder']}, corner {CORNER}, {s['log']})")


def static_check(r):
    """The static loop check of a built ring: (odd?, detail). A loop check that did not run, could not
    follow the loop, or followed one that misses some of the ring's adders is NoVerdict."""
    if r["loop_ok"] is None:
        raise NoVerdict(r["error"] if r["error"] and r["loop"].startswith("the static")
                        else r["loop"].removeprefix("no verdict: "))
    if r["loop_stages"] != r["stages"]:
        raise NoVerdict(f"{r['loop']}: the loop passes {r['loop_stages']} of the ring's {r['stages']} adders")
    return r["loop_ok"], r["loop"]


def sim_check(r):
    """The simulation of a built ring: oscillation_check, NoVerdict when the ring was not built,
    extracted, simulated and read to the end."""
    if r["error"] or not r.get("sim"):
        raise NoVerdict(r["error"] or f"{r['top']}: not simulated")
    return oscillation_check(r["sim"])


def ring_rows(r):
    """The check rows [(name, ok, detail)] of one built ring: its check, then section_rows."""
    ok, detail = verdict.check(ring_check, r)
    return ([(f"{r['top']}: oscillates, period within {RATIO_TOL:.0%} of the Liberty prediction", ok, detail)] +
            section_rows(r))


def section_rows(r):
    """A FAIL row per report section of a built ring that could not be written."""
    return [(f"{r['top']}: report section {section}", False, f"{why} ({r['adder']}, corner {CORNER})")
            for section, why in r.get("sections", [])]


# ---------------------------------------------------------------- the run
def run(work_dir=ROOT / "build" / "flow" / "ring", jobs=3, adders=FULL_ADDERS, pool=None):
    """Builds and checks the ring of each of `adders`, `jobs` at once (at most MAX_JOBS), or on the
    caller's executor `pool` (shared with the caller's other work; not shut down here)."""
    t_all = time.time()
    work = Path(work_dir)
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    results = []

    def add(name, ok, detail):
        results.append((name, bool(ok), str(detail).replace(f"{ROOT}/", "")))

    def report(rings):
        try:
            write_report(rings, results, time.time() - t_all)
        except Exception as e:  # noqa: BLE001  a report that cannot be written is a FAIL, not a crash
            add("ring report written", False, f"{REPORT}: {type(e).__name__}: {e}")
    try:
        require_tools()
        for f in (block.LEF, block.GDS, TYP_LIB):
            if not Path(f).is_file():
                raise RingError(f"ring flow: input missing: {f} (run make cells)")
        cells = lib_cells()
        for c in list(FULL_ADDERS) + [INVERTER, XNOR]:
            if c not in cells:
                raise RingError(f"ring flow: cell {c} is not in {TYP_LIB}")
        pin_caps = {c: cell_pin_caps(c, work / "cells") for c in list(adders) + [INVERTER, XNOR]}
        corner = Tech().corners[CORNER]
    except (Exception, SystemExit) as e:  # noqa: BLE001  no ring can be built (Tech() exits on a missing
        # technology file): one FAIL naming why
        add("ring flow inputs and tools", False, str(e) if isinstance(e, NoVerdict) else f"{type(e).__name__}: {e}")
        report([])
        return results
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, MAX_JOBS))) if pool is None else nullcontext(pool) as p:
        futs = [p.submit(build_ring, a, STAGES, work, cells, pin_caps, corner) for a in adders]
        rings = [f.result() for f in futs]
    cell_nets = {c: work / "cells" / f"{c}.spice" for c in list(adders) + [INVERTER, XNOR]}
    for r in rings:
        if not r["error"]:
            try:
                sb = reset_stage_bench if r["adder"] in RESET_ADDERS else stage_bench
                r["stage_bench"] = sb(r["adder"], cell_nets, cells, corner, work / "stage" / r["adder"])
            except Exception as e:  # noqa: BLE001  the report's section is missing: a FAIL row
                r["stage_bench_error"] = str(e) if isinstance(e, NoVerdict) else f"{type(e).__name__}: {e}"
                r["sections"].append((f"stage bench of {r['adder']} CI->CO", r["stage_bench_error"]))
    for r in rings:
        for name, ok, detail in ring_rows(r):
            add(name, ok, detail)
    report(rings)
    return results


def loop_word(r):
    return {True: "odd", False: "NOT an oscillator", None: "no verdict"}[r["loop_ok"]]


def volts(v):
    return "?" if v is None else f"{v:.3f}"


def write_report(rings, results, wall):
    lines = ["# Ring oscillators", "",
             "Written by `flow/ring/ring.py` (`make rings`): one ring per library full adder, each stage the "
             "adder's carry path CI->CO (A = 1, B = tie-low; stage 0's A = EN) and a `cc_inv_1` (a reset adder: a "
             "`cc_xnor2_1` with B = R, the other stages' A = ~R; R high with EN low, then R low, then EN high); "
             "placed and routed by OpenROAD "
             "(`flow/block.tcl`), merged with our cell GDS, extracted flat by Magic (coupling caps, cthresh 0), "
             f"simulated in ngspice at tt 1.20 V 25 C, EN rising after {REST_NS:g} ns. Period: mean over "
             f"{MEASURE_CYCLES} cycles of OUT after {SETTLE_CYCLES}. Predicted: Liberty "
             "`views/cc_cells_typ_1p20V_25C.lib`, adder CI->CO (when A&!B) and inverter A->Y (xnor A->Y when !B), rise and fall, at "
             "each stage's iterated input slew and its load (fanout pin capacitance + extracted wire "
             "capacitance).", "",
             "## Checks", "", "| check | result | detail |", "|---|---|---|"]
    for name, ok, detail in results:
        lines.append(f"| {name} | {'PASS' if ok else 'FAIL'} | {detail.replace('|', '/')} |")
    lines += ["", "## Rings", "",
              "| ring | stages (static loop) | predicted ns | simulated ns | ratio | OUT min..max V | die um | "
              "wall s (OpenROAD / merge / pex / ngspice / total) |", "|---|---|---|---|---|---|---|---|"]
    for r in rings:
        if r["error"]:
            lines.append(f"| {r['top']} | {r['stages']} | - | - | - | - | - | stopped: {r['error'][:120]} |")
            continue
        s, tm = r["sim"], r["times"]
        lines.append(
            f"| {r['top']} | {r['stages']} ({r['loop_stages']} adders in the loop, "
            f"{loop_word(r)}) | {r['predicted']:.4f} | "
            f"{s['period']:.4f} | {s['period'] / r['predicted']:.3f} | " if s["period"] else
            f"| {r['top']} | {r['stages']} ({r['loop_stages']} adders in the loop, "
            f"{loop_word(r)}) | {r['predicted']:.4f} | none | - | ")
        lines[-1] += (f"{volts(s['vmin'])}..{volts(s['vmax'])} | {r['die'][0]:.2f} x {r['die'][1]:.2f} "
                      f"(core {r['core'][0]:.2f} x {r['core'][1]:.2f}, {r['cells']} cells) | "
                      f"{tm.get('OpenROAD', 0):.1f} / {tm.get('merge', 0):.1f} / {tm.get('extraction', 0):.1f} / "
                      f"{tm.get('ngspice', 0):.1f} / {tm['total']:.1f} |")
    for r in rings:
        if r["error"]:
            continue
        lines += ["", f"### {r['top']}: prediction per stage (last period)", "", r["predict_detail"] + ".", "",
                  "| stage | edge at CO | adder CI->CO ns | load co pF | inverter ns | load n pF | slew out ns |",
                  "|---|---|---|---|---|---|---|"]
        for i, rising, d1, lco, d2, ln, sl in r["stage_rows"]:
            lines.append(f"| {i} | {'rise' if rising else 'fall'} | {d1:.4f} | {lco:.5f} | {d2:.4f} | {ln:.5f} | {sl:.4f} |")
        wires = r["wire_ff"]
        lines += ["", "Wire capacitance (extracted, less the cells' own pin parasitics), fF: " +
                  ", ".join(f"{n} {v:.2f}" for n, v in wires.items()) + "."]
        if r["sim"]["periods"]:
            p = r["sim"]["periods"]
            lines += ["", f"Simulated cycles (ns): {', '.join(f'{x:.4f}' for x in p)}."]
        arcs = r["sim"].get("arcs")
        if arcs:
            rows = r["stage_rows"]
            pred = {(i, "rise" if up else "fall"): (d1, d2) for i, up, d1, _, d2, _, _ in rows}
            slew_in = {}
            for k, row in enumerate(rows):     # the slew into stage i's CI is the previous row's slew out
                prev = rows[k - 1]
                slew_in[(row[0], "rise" if row[1] else "fall")] = prev[6]
            lines += ["", f"Per stage in the ring (one period after cycle {SETTLE_CYCLES + MEASURE_CYCLES - 1}), "
                      "predicted / simulated, ns (edge = the adder's CI and CO edge):", "",
                      "| stage | edge | CI slew | adder CI->CO | inverter A->Y |", "|---|---|---|---|---|"]
            tot = [0.0, 0.0, 0.0, 0.0]
            for i, row in enumerate(arcs):
                for e in ("rise", "fall"):
                    if e not in row or (i, e) not in pred:
                        continue
                    sl, dfa, dinv = row[e]
                    pf, pi = pred[(i, e)]
                    tot = [tot[0] + pf, tot[1] + dfa, tot[2] + pi, tot[3] + dinv]
                    lines.append(f"| {i} | {e} | {slew_in[(i, e)]:.4f} / {sl:.4f} | {pf:.4f} / {dfa:.4f} | "
                                 f"{pi:.4f} / {dinv:.4f} |")
            lines += ["", f"Sums over the ring: adders predicted {tot[0]:.4f} ns, simulated {tot[1]:.4f} ns "
                      f"({(tot[1] / tot[0] - 1) * 100:+.1f}%); inverters predicted {tot[2]:.4f} ns, simulated "
                      f"{tot[3]:.4f} ns ({(tot[3] / tot[2] - 1) * 100:+.1f}%)."]
        sb = r.get("stage_bench")
        if sb:
            drv = gen_ring.stage_cell(r["adder"])
            lines += ["", f"{r['adder']} CI->CO (A = 1, B = 0) outside the ring, standalone extracted cells, no "
                      f"wires (`stage_bench`{', after a reset' if r['adder'] in RESET_ADDERS else ''}): driven by an "
                      f"extracted {drv} and loaded by one; the same slew as "
                      "an ideal ramp into its Liberty input capacitance (the characterisation's condition); "
                      "the Liberty table there:", "",
                      "| CI edge | slew ns | cell-driven ns | ideal ramp ns | Liberty ns | driven / ramp | ramp / Liberty |",
                      "|---|---|---|---|---|---|---|"]
            for e, (sl, a, b, c) in sb.items():
                lines.append(f"| {e} | {sl:.4f} | {a:.4f} | {b:.4f} | {c:.4f} | {a / b:.3f} | {b / c:.3f} |")
        elif r.get("stage_bench_error"):
            lines += ["", f"stage bench failed: {r['stage_bench_error']}"]
    lines += ["", f"Wall time of the whole ring run: {wall:.1f} s.", ""]
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("\n".join(lines))


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--work", default=str(ROOT / "build" / "flow" / "ring"))
    ap.add_argument("--jobs", type=int, default=MAX_JOBS)
    a = ap.parse_args()
    results = run(a.work, jobs=a.jobs)
    for name, ok, detail in results:
        print(f"{'PASS' if ok else 'FAIL'}  {name}: {detail}")
    failed = sum(not ok for _, ok, _ in results)
    print(f"{len(results) - failed} passed, {failed} failed; report {os.path.relpath(REPORT, ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
