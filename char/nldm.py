"""NLDM measurements of one cell at one corner on its extracted netlist, paying only for what the
Liberty holds. One ngspice run per output load (ONE instance of the cell, ideal ramps in, a capacitor
on each output) applies the sensitising walk once per input slew, the slews one after another in
time. The walk at the smallest load is the Euler walk of the input cube (every single-input flip:
the arcs plus the flips that toggle no output, for hidden power and input capacitance); at the other
loads it is an Euler circuit of the arc flips alone (the flips that toggle an output, under every
side-input state, both ways), joined where needed by the fewest connecting flips. The time step is
left to ngspice's error control (bench.TRAN_OPTIONS); each state lasts the ramp of its slew plus a settle
time set by its load. The raw waveforms are reduced here: delay 50%-50%, transition 20%-80%,
internal energy, input capacitance; leakage comes from an operating point per input state.
"""
import shutil
from collections import deque
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import bench, raw, stimulus

# The grid: the kit's own index values (sg13g2 TIMING_DELAY_7x7ds1), so a block never extrapolates.
SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS_PF = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)   # drive 1; drive n scales it by n
# Cells whose output stage cannot drive the kit's range: the MAJ-not's inverter sits on a capacitive
# divider node that never reaches the rails (docs/reports/majn.md), so its loads (and with them its
# max_capacitance) are scaled down until every output transition in its tables stays within the
# library's max_transition. The characterisation also runs it at BEYOND times its largest load to
# show the limit is where it has to be (build/reports/char_limits.md).
LOAD_SCALE = {"cc_majn_1": 0.08}
BEYOND = 1.25
SLEW_LO, SLEW_HI = 0.2, 0.8   # slew thresholds, as the kit's Liberty
# Time after the input ramp for the outputs to settle: a floor plus a time per pF of the drive-1 load
# index, per corner. The slowest edge's share of its state is in build/reports/char_limits.md.
SETTLE_NS = {"tt": (1.0, 16.0), "ff": (0.8, 12.0), "ss": (2.0, 32.0)}
RESET_PIN = "R"


@dataclass
class CellSpec:
    cell: str
    netlist: Path
    ports: list
    inputs: list          # data inputs, walked (a reset pin is not among them)
    outputs: list
    reset: bool = False   # pulse R at the start of each slew's walk, then hold it low
    table: dict = field(default_factory=dict)  # {output: [0/1 per input state]} from the Verilog model
    leak: dict = field(default_factory=dict)   # {input state: supply power at DC, pW} (leakage())


def drive(cell):
    """The drive strength from the name (cc_inv_4 -> 4)."""
    tail = cell.rsplit("_", 1)[-1]
    return int(tail) if tail.isdigit() else 1


def loads_for(cell):
    f = LOAD_SCALE.get(cell, 1.0) * drive(cell)
    return tuple(float(f"{x * f:.5g}") for x in LOADS_PF)


def ramp(slew):
    """Full 0-100% ramp time of an ideal source whose 20-80% time is `slew`."""
    return slew / (SLEW_HI - SLEW_LO)


def settle(corner_name, b):
    """Time (ns) after an input ramp for the outputs to settle at load index b: set by the index, not
    the load, since a cell's load range is scaled to its drive (LOAD_SCALE, drive())."""
    base, per_pf = SETTLE_NS[corner_name]
    return base + per_pf * LOADS_PF[b]


def arc_flips(spec):
    """{(state, input index)} of the flips that toggle at least one output (both directions)."""
    n = len(spec.inputs)
    return {(s, i) for s in range(1 << n) for i in range(n)
            if any(spec.table[o][s] != spec.table[o][s ^ (1 << i)] for o in spec.outputs)}


def walk(n, flips, start=0):
    """States of a closed walk from `start` that takes every flip in `flips` ({(state, input)},
    closed under reversal) once, plus the fewest connecting flips (each taken both ways) that join
    the start and every part of them: Hierholzer's circuit on the flips' graph."""
    edges = {s: [] for s in range(1 << n)}
    for s, i in sorted(flips, reverse=True):
        edges[s].append(s ^ (1 << i))
    reached = set()

    def spread(s):  # the states of the flips' graph connected to s
        todo = [s]
        while todo:
            x = todo.pop()
            if x not in reached:
                reached.add(x)
                todo += edges[x]
    spread(start)
    touched = {s for s, _ in flips}
    while touched - reached:  # join the nearest unreached part by a shortest path in the cube
        prev, q, hit = {x: None for x in reached}, deque(reached), None
        while q and hit is None:
            x = q.popleft()
            for i in range(n):
                y = x ^ (1 << i)
                if y not in prev:
                    prev[y] = x
                    if y in touched - reached:
                        hit = y
                        break
                    q.append(y)
        y = hit
        while prev[y] is not None:
            x = prev[y]
            edges[x].append(y)
            edges[y].append(x)
            y = x
        spread(hit)
    out = stimulus._euler_from(edges, start)
    assert out[0] == start and out[-1] == start
    return out


def walks(spec):
    """(the walk at the smallest load, the walk at the others)."""
    n = len(spec.inputs)
    arcs = arc_flips(spec)
    # A cell with a reset starts from its reset state (every input low); another from any state of
    # its arcs, so that no connecting flip is needed.
    start = 0 if spec.reset or not arcs or any(s == 0 for s, _ in arcs) else min(s for s, _ in arcs)
    return stimulus.flip_walk(n), walk(n, arcs, start)


def deck(spec, corner, states, slews, load, settle_ns, tmax_ps=None):
    """ngspice deck: one instance, `states` walked once per slew, the slews one after another (each
    state lasting that slew's ramp plus settle_ns), R pulsed during each walk's first state for a cell
    with a reset. Returns (deck text, [(walk start s, state length s) per slew])."""
    vdd = corner["vdd"]
    node = lambda p: {"VDD": "vdd", "VSS": "0"}.get(p, f"n_{p.lower()}")  # noqa: E731
    # The first walk starts like every later one, just after the walk's closing flip (an internal
    # node left floating keeps the charge of the state before): a lead-in state before it. A cell
    # with a reset starts every walk from its reset instead.
    lead = [] if spec.reset or len(states) < 2 else [states[-2]]
    pwl = {p: [f"0 {vdd * ((lead or states)[0] >> i & 1):.4g}"] for i, p in enumerate(spec.inputs)}
    rst, segs, t = [f"0 {vdd}"], [], 0.0
    if lead:
        t = (ramp(slews[0]) + settle_ns) * 1e-9
        for i, p in enumerate(spec.inputs):
            v0, v1 = vdd * (lead[0] >> i & 1), vdd * (states[0] >> i & 1)
            if v0 != v1:
                pwl[p].append(f"{t:.10g} {v0:.4g} {t + ramp(slews[0]) * 1e-9:.10g} {v1:.4g}")
    for s in slews:
        T = (ramp(s) + settle_ns) * 1e-9
        segs.append((t, T))
        if segs[1:]:  # the walk is closed: inputs are back in the first state, R rises again
            rst.append(f"{t:.10g} 0 {t + 50e-12:.10g} {vdd}")
            # A source corner (a breakpoint: ngspice lands a time point on it) where the walk's last
            # state ends, as every flip's ramp start is one: each state's integrals (energy, charge)
            # then end on a time point instead of inside a long step.
            p0 = spec.inputs[0]
            pwl[p0].append(f"{t:.10g} {vdd * (states[0] & 1):.4g}")
        rst.append(f"{t + 0.5 * T:.10g} {vdd} {t + 0.5 * T + 50e-12:.10g} 0")
        for j in range(1, len(states)):
            tj = t + j * T
            for i, p in enumerate(spec.inputs):
                v0, v1 = vdd * (states[j - 1] >> i & 1), vdd * (states[j] >> i & 1)
                if v0 != v1:
                    pwl[p].append(f"{tj:.10g} {v0:.4g} {tj + ramp(s) * 1e-9:.10g} {v1:.4g}")
        t += len(states) * T
    lines, saves = [f"Vdd vdd 0 {vdd}"], ["i(Vdd)"]
    for p in spec.inputs:
        lines.append(f"Vin_{p} {node(p)} 0 PWL({' '.join(pwl[p])})")
        saves.append(f"i(Vin_{p})")
    if spec.reset:
        lines.append(f"Vin_{RESET_PIN} {node(RESET_PIN)} 0 PWL({' '.join(rst)})")
        saves.append(f"i(Vin_{RESET_PIN})")
    for o in spec.outputs:
        lines.append(f"Cl_{o} {node(o)} 0 {load}p")
        saves.append(f"v({node(o)})")
    lines.append(f"X0 {' '.join(node(p) for p in spec.ports)} {spec.cell}")
    # No ceiling on the step but the shortest state (error control sets it); a reference run sets one.
    tmax = tmax_ps * 1e-12 if tmax_ps else min(T for _, T in segs)
    text = (bench._header(corner, [spec.netlist], kit_cells=False, supplies=False) + bench.TRAN_OPTIONS + "\n" +
            "\n".join(lines) + f"\n.save time {' '.join(saves)}\n.control\nset noaskquit\nset filetype=binary\n"
            f"tran {tmax:.4g} {t:.10g} 0 {tmax:.4g}\nwrite waves.raw\n.endc\n.end\n")
    return text, segs


def _cross(t, v, level, t0, t1, rising):
    """First time in [t0, t1] where v crosses level in the given direction. Between the two time
    points that bracket it, v is the monotone cubic (Fritsch-Carlson) through them with slopes from
    their neighbours: the steps are the error control's, and a fast edge may span only a few."""
    i0, i1 = np.searchsorted(t, t0), np.searchsorted(t, t1)
    seg = v[i0:i1 + 1] - level
    idx = np.nonzero((seg[:-1] < 0) & (seg[1:] >= 0) if rising else (seg[:-1] > 0) & (seg[1:] <= 0))[0]
    if not len(idx):
        return None
    m = i0 + idx[0]
    ta, tb, va, vb = t[m], t[m + 1], v[m] - level, v[m + 1] - level
    h = tb - ta
    if h <= 0:
        return ta
    d = (vb - va) / h

    def slope(k, dk):  # the Fritsch-Carlson slope at point k from the secants on either side
        if k <= 0 or k + 1 >= len(t) or t[k + 1] <= t[k] or t[k] <= t[k - 1]:
            return dk
        d0, d1 = (v[k] - v[k - 1]) / (t[k] - t[k - 1]), (v[k + 1] - v[k]) / (t[k + 1] - t[k])
        if d0 * d1 <= 0:
            return 0.0
        h0, h1 = t[k] - t[k - 1], t[k + 1] - t[k]
        w0, w1 = 2 * h1 + h0, h1 + 2 * h0
        return (w0 + w1) / (w0 / d0 + w1 / d1)
    ma, mb = slope(m, d), slope(m + 1, d)
    lo, hi = 0.0, 1.0
    for _ in range(50):  # bisection on the Hermite cubic, which is monotone on [ta, tb]
        x = 0.5 * (lo + hi)
        h00, h10, h01, h11 = 2 * x**3 - 3 * x**2 + 1, x**3 - 2 * x**2 + x, -2 * x**3 + 3 * x**2, x**3 - x**2
        y = h00 * va + h10 * h * ma + h01 * vb + h11 * h * mb
        if (y < 0) == rising:
            lo = x
        else:
            hi = x
    return ta + 0.5 * (lo + hi) * h


def _integral(t, y, t0, t1):
    m = (t >= t0) & (t <= t1)
    tt, yy = np.concatenate(([t0], t[m], [t1])), np.concatenate(([np.interp(t0, t, y)], y[m], [np.interp(t1, t, y)]))
    return float(np.trapezoid(yy, tt))


def run_load(spec, corner, b, work, tmax_ps=None, slews=None, load=None):
    """Simulates the walk at load index b for every slew (one run) and reduces it: a list of grid-point
    results (see reduce), the run's ngspice CPU seconds in the first. tmax_ps: a step ceiling (the
    reference runs that check the error control); slews: indices of the slews to run (default all);
    load: a load in pF other than the index's (the runs beyond a cell's limit)."""
    full, arcs_only = walks(spec)
    states = full if b == 0 else arcs_only
    c = load or loads_for(spec.cell)[b]
    pick = list(range(len(SLEWS_NS))) if slews is None else list(slews)
    text, segs = deck(spec, corner, states, [SLEWS_NS[a] for a in pick], c, settle(corner["name"], b), tmax_ps)
    work = Path(work)
    shutil.rmtree(work, ignore_errors=True)
    cpu = bench.run_timed(text, work, what=f"{spec.cell} at {corner['name']}, load {c} pF")
    what = f"{spec.cell} at {corner['name']}, load {c} pF ({work}/ngspice.log)"
    wav = work / "waves.raw"
    if not wav.is_file():
        raise bench.NoVerdict(f"{what}: ngspice wrote no waveforms")
    try:
        w = raw.read(wav)
    except (ValueError, IndexError, KeyError, UnicodeDecodeError) as e:
        raise bench.NoVerdict(f"{what}: unreadable waveforms {wav}: {e}") from e
    pins = spec.inputs + ([RESET_PIN] if spec.reset else [])
    vectors = ["time", "i(vdd)"] + [f"v(n_{o.lower()})" for o in spec.outputs] + [f"i(vin_{p.lower()})" for p in pins]
    lacking = [v for v in vectors if v not in w]
    if lacking:
        raise bench.NoVerdict(f"{what}: the waveforms {wav} lack {lacking}")
    # The run must reach the end of the last walk: a transient that stopped short (ngspice ends
    # the .control block's tran with an error and still exits 0) would leave the later states
    # measured on no data.
    t_end = segs[-1][0] + len(states) * segs[-1][1]
    if not len(w["time"]) or w["time"][-1] < t_end * (1 - 1e-9):
        raise bench.NoVerdict(f"{what}: the waveforms end at {w['time'][-1] if len(w['time']) else 0:.6g} s, "
                              f"the walk at {t_end:.6g} s")
    for v in vectors:
        if not np.isfinite(w[v]).all():
            raise bench.NoVerdict(f"{what}: {v} holds values that are not finite numbers")
    out = []
    for a, (t0, P) in zip(pick, segs):
        m = (w["time"] >= t0 - 1e-15) & (w["time"] <= t0 + len(states) * P + 1e-15)
        waves = {"t": w["time"][m] - t0, "isup": -w["i(vdd)"][m], "v": {o: w[f"v(n_{o.lower()})"][m] for o in spec.outputs},
                 "iin": {p: w[f"i(vin_{p.lower()})"][m] for p in pins}}
        out.append(dict(reduce(spec, corner, waves, states, a, b, P, load=c), cpu=0.0))
    out[0]["cpu"] = cpu
    return out


def reduce(spec, corner, waves, states, a, b, P, load=None):
    """One grid point's measurements from its waveforms: waves {"t", "isup" (current the supply
    delivers), "v": {output: volts}, "iin": {input: source current}}; states walked from t = 0, each
    lasting P seconds, at slew index a and load index b."""
    t, isup, vdd = waves["t"], waves["isup"], corner["vdd"]
    s, c = SLEWS_NS[a], load or loads_for(spec.cell)[b]
    out = {"a": a, "b": b, "load": c, "arcs": {}, "hidden": {}, "cap": {}, "errors": [], "used": 0.0}
    exp = [{o: spec.table[o][x] for o in spec.outputs} for x in states]
    t_ramp = ramp(s) * 1e-9
    for j in range(1, len(states)):
        t0, t1 = j * P, (j + 1) * P
        prev, cur = states[j - 1], states[j]
        pin_i = (prev ^ cur).bit_length() - 1
        pin = spec.inputs[pin_i]
        rise_in = bool(cur >> pin_i & 1)
        side = cur & ~(1 << pin_i)
        # Leakage is not internal energy: the state's DC supply current (an operating point, as the
        # Liberty's leakage) times the state. The transient's own current between edges is no
        # measure of it: with the error control's long steps it rings by microamps.
        energy = vdd * _integral(t, isup, t0, t1) - spec.leak[cur] * 1e-12 * P
        toggled = []
        for o in spec.outputs:
            v = waves["v"][o]
            want = exp[j][o]
            end = float(np.interp(t1 - 1e-12, t, v))
            if abs(end - vdd * want) > 0.1 * vdd:
                out["errors"].append(f"{o}={end:.3f} V after {pin} {'rise' if rise_in else 'fall'} "
                                     f"(state {cur:b}, slew {s}, load {c}), model says {want}")
                continue
            if exp[j - 1][o] == want:
                continue
            rise_out = want == 1
            t50 = _cross(t, v, vdd / 2, t0, t1, rise_out)
            tlo = _cross(t, v, vdd * (SLEW_LO if rise_out else SLEW_HI), t0, t1, rise_out)
            thi = _cross(t, v, vdd * (SLEW_HI if rise_out else SLEW_LO), t0, t1, rise_out)
            if None in (t50, tlo, thi):
                out["errors"].append(f"{o} did not complete its edge after {pin} (slew {s}, load {c})")
                continue
            toggled.append((o, rise_out, t50 - (t0 + t_ramp / 2), thi - tlo))
            out["used"] = max(out["used"], (thi - t0) / P)
        internal = energy - sum(c * 1e-12 * vdd * vdd for _, r, _, _ in toggled if r)
        for o, rise_out, d, sl in toggled:
            out["arcs"][(pin, o, side, "rise" if rise_out else "fall")] = {
                "delay": d * 1e9, "slew": sl * 1e9, "energy": internal / len(toggled) * 1e12,  # ns, ns, pJ
                "sense_pos": rise_out == rise_in}
        if not toggled and b == 0:
            out["hidden"].setdefault((pin, "rise" if rise_in else "fall"), []).append(energy * 1e12)
        if a == 0 and b == 0:
            q = -_integral(t, waves["iin"][pin], t0, t1)
            out["cap"].setdefault((pin, "rise" if rise_in else "fall"), []).append(abs(q) / vdd * 1e12)
    if spec.reset and a == 0 and b == 0:  # the reset pin's charge on its falling edge
        q = _integral(t, waves["iin"][RESET_PIN], 0.5 * P, P)
        out["cap"][(RESET_PIN, "fall")] = out["cap"][(RESET_PIN, "rise")] = [abs(q) / vdd * 1e12]
    return out


def merge(spec, parts):
    """The grid points' results into tables: {"loads", "arcs": {key: {"delay", "slew", "energy": [slew][load]
    arrays, "sense_pos"}}, "hidden": {(pin, dir): [slew] array}, "cap": {(pin, dir): pF}, "errors", "cpu"}."""
    loads = loads_for(spec.cell)
    arcs, hidden, cap, errors = {}, {}, {}, []
    for part in parts:
        a, b = part["a"], part["b"]
        errors += part["errors"]
        for key, v in part["arcs"].items():
            arc = arcs.setdefault(key, {k: np.full((len(SLEWS_NS), len(loads)), np.nan) for k in ("delay", "slew", "energy")})
            arc["sense_pos"] = v["sense_pos"]
            for k in ("delay", "slew", "energy"):
                arc[k][a, b] = v[k]
        for key, v in part["hidden"].items():
            hidden.setdefault(key, np.full(len(SLEWS_NS), np.nan))[a] = float(np.mean(v))
        for key, v in part["cap"].items():
            cap[key] = float(np.mean(v))
    return {"loads": loads, "arcs": arcs, "hidden": hidden, "cap": cap, "errors": errors,
            "cpu": sum(p["cpu"] for p in parts), "used": max(p["used"] for p in parts)}


def leakage(spec, corner, work):
    """Supply power (pW) at DC in every input state: an operating point per state. The
    transient's supply current is not used: trapezoidal ringing on the rail caps swamps pA."""
    vdd = corner["vdd"]
    node = lambda p: {"VDD": "vdd", "VSS": "0"}.get(p, f"n_{p.lower()}")  # noqa: E731
    # A cell with a reset has no DC state with R low (its summing node floats): leakage is taken
    # with R high, the state it idles in between evaluations.
    src = [f"Vin_{p} {node(p)} 0 0" for p in spec.inputs] + ([f"Vin_{RESET_PIN} {node(RESET_PIN)} 0 {vdd}"]
                                                            if spec.reset else [])
    ctl = []
    for s in range(1 << len(spec.inputs)):
        ctl += [f"alter Vin_{p} = {vdd * (s >> i & 1)}" for i, p in enumerate(spec.inputs)]
        ctl += ["op", f"let leak{s} = -i(Vdd) * {vdd}", f"print leak{s}"]
    deck = (bench._header(corner, [spec.netlist], kit_cells=False) + "\n".join(src) +
            f"\nX0 {' '.join(node(p) for p in spec.ports)} {spec.cell}\n.control\n" + "\n".join(ctl) + "\n.endc\n.end\n")
    vals = bench._run(deck, work, what=f"leakage of {spec.cell} at {corner['name']}",
                      expect=[f"leak{s}" for s in range(1 << len(spec.inputs))])
    return {s: vals[f"leak{s}"] * 1e12 for s in range(1 << len(spec.inputs))}
