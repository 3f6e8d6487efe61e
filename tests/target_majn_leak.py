"""Target check: the MAJ-not's evaluate-mode static power in its Liberty leakage.

Every cell that carries the MAJ-not capacitor block (CELLS: cc_majn_1, and the adders cc_fa_mxc_1 and
cc_fa_maj16_1 whose carry is it) evaluates with R low: its summing node X is a capacitive divider of
the inputs' change since the last reset (which ended with all inputs at 0). With one or two inputs
high X sits between the rails (docs/reports/majn.md) and the sense inverter on X (Y of cc_majn_1,
COb of the adders) draws a through-current for as long as the state is held. The check measures that
static supply power on each extracted cell at tt, in each of its 8 evaluate states, and asks the
committed typical Liberty for a leakage_power group whose `when` covers each state (R = 0) with a
value within TOL of the measurement (FLOOR_PW at least). It is met only when every cell's every
evaluate state is.

    check(ctx) -> (ok, measured, report)   ctx: root, cells, views, work, tech
    judge(measured_by_state, liberty_by_state, cell) -> (ok, text)   one cell's verdict (no ngspice)
    judge_cells({cell: (measured_by_state, liberty_by_state)}) -> (ok, text)   every cell's
    liberty_by_state(lib_path, cell) -> ({state: pW or None}, info)   the Liberty side of one cell
    gate_cases(res, work)   the judges and the Liberty side on synthetic inputs, one row each in group `gates`
"""
import math
import re
import shutil
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE / "lib"))
sys.path.insert(0, str(HERE.parent))
import copies  # noqa: E402  tests/lib/copies.py (a Liberty without one cell)
import liberty as L  # noqa: E402  tests/lib/liberty.py, the checks' Liberty reader
from verdict import NoVerdict  # noqa: E402  (tests/lib on the path: the module object char/bench.py raises)
from char import bench, pex, simulate, stimulus  # noqa: E402

# The cells with the MAJ-not block, each with its three inputs (state bit i = inputs[i]). Their
# reset pin is R and their summing node the reset NMOS's drain (cells/<cell>/<cell>.cdl).
CELLS = {"cc_majn_1": ("A", "B", "C"), "cc_fa_mxc_1": ("A", "B", "CI"), "cc_fa_maj16_1": ("A", "B", "CI")}
CELL = "cc_majn_1"                        # the cell judge() and liberty_by_state() take when none is named
INPUTS = CELLS[CELL]
CORNER = "tt"
LIBERTY = "cc_cells_typ_1p20V_25C.lib"   # the committed Liberty of the tt corner
BUILT = Path("build") / "reports" / "majn_leak.md"    # written by the check
REPORT = Path("docs") / "reports" / "majn_leak.md"    # where `make report` copies it; what UNMET.md names
RESET = simulate.RESET_PIN
TOL = 0.10                                # the bound: Liberty within 10% of the measurement
# cc_majn_1's all-low state (X just below VSS, the inverter's NMOS off) draws only junction and
# sub-threshold leakage, about 0.06 nW at tt. At that level the transient average carries the
# integration's own residual current: an operating point with X forced to the averaged level gave
# 59.1 pW where the average gave 56.8 pW (the other states agreed to 0.05%), when this check was written
# (a 2 ps step; the 10 ps step below gives 56.8 pW too). So the bound is never tighter than FLOOR_PW,
# four times that residual, and still 1e5 times below the 1- and 2-high states' through-current: it
# forgives the rounding of a pA-level average, never a missing through-current (nor the reset state's
# 0.10 nW written for the all-low evaluate state). The adders' all-low states hold their static gates'
# leakage too, tenfold more, where TOL rules.
FLOOR_PW = 10.0

# The bench, in counts of its fixed time step (the transient's largest step is STEP_PS, so each phase
# lasts a fixed number of steps). Per state: R rises with the inputs still at the last state, the
# inputs fall to 0 while R is high, R falls (the reset ends with the inputs at 0), the inputs rise to
# the state, the cell settles, and the supply current is averaged over the window.
# A 10 ps step: the same phases at a 2 ps step gave every figure of the three cells within 0.1% (the
# all-low states within 0.05 pW) at five times the run time, when the adders were added.
STEP_PS = 10
EDGE_STEPS = 5           # 50 ps source edges
HOLD_STEPS = 50          # 0.5 ns between the reset's edges and the inputs' edges
SETTLE_STEPS = 200       # 2 ns after the inputs' edge (Y settles in 0.1 to 0.5 ns, docs/reports/majn*.md)
WINDOW_STEPS = 200       # 2 ns of supply current averaged
STATE_STEPS = 4 * HOLD_STEPS + SETTLE_STEPS + WINDOW_STEPS   # R up, inputs down, R down, inputs up


def _inputs(cell):
    if cell not in CELLS:
        raise NoVerdict(f"{cell} at {CORNER}: not a cell with the MAJ-not block ({', '.join(CELLS)})")
    return CELLS[cell]


def state_name(s, inputs=INPUTS):
    """The Liberty's `when` style for an evaluate state: "A&!B&!C&!R"."""
    return "&".join(("" if s >> i & 1 else "!") + p for i, p in enumerate(inputs)) + f"&!{RESET}"


def _high(s):
    return bin(s).count("1")


# --- the verdict alone ---------------------------------------------------------------------------

def _rows(measured_by_state, liberty_by_state, cell=CELL):
    """Per evaluate state (in state order): (state, measured pW, Liberty pW or None, bound pW, how far
    off as a multiple of the bound (inf: no number), text). A measurement that is not a finite number
    is no verdict: the check has nothing to compare."""
    inputs = _inputs(cell)
    rows = []
    for s in sorted(measured_by_state):
        m = measured_by_state[s]
        name = state_name(s, inputs)
        if isinstance(m, bool) or not isinstance(m, (int, float)) or not math.isfinite(m):
            raise NoVerdict(f"{cell} at {CORNER}: evaluate state {name} has no measured static power ({m!r})")
        v = liberty_by_state.get(s)
        bound = max(TOL * abs(m), FLOOR_PW)
        if v is None:
            r, text = math.inf, f"{name}: no leakage_power covers it (measured {_nw(m)})"
        elif isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            r, text = math.inf, f"{name}: leakage_power {v!r} is not a number (measured {_nw(m)})"
        else:
            r = abs(v - m) / bound
            rel = f"{(v - m) / m * 100:+.1f}%" if m else "measured 0"
            text = f"{name}: Liberty {_nw(v)}, measured {_nw(m)} ({rel}, bound {_nw(bound)})"
        rows.append((s, m, v, bound, r, text))
    if not rows:
        raise NoVerdict(f"{cell} at {CORNER}: no evaluate state measured")
    return rows


def _worst_row(rows):
    return min(rows, key=lambda row: (-row[4], -row[1] if math.isinf(row[4]) else 0, row[0]))


def judge(measured_by_state, liberty_by_state, cell=CELL):
    """measured_by_state {state: pW} (the evaluate states of `cell`, bit i = its inputs[i]);
    liberty_by_state {state: pW, or None where no leakage_power covers it}. ok: every state has a
    Liberty value within TOL of its measurement (or FLOOR_PW, whichever is larger). text names the worst
    state first, then every other state off. Worst: a state with no Liberty number before any other,
    the largest measured power first among those (the most power no table holds); else the largest
    deviation as a multiple of its bound; ties go to the lowest state number, so the order the states
    come in does not matter."""
    rows = _rows(measured_by_state, liberty_by_state, cell)
    worst = _worst_row(rows)
    off = [row for row in rows if row[4] > 1]
    if not off:
        return True, (f"all {len(rows)} evaluate states within {TOL:.0%} (floor {FLOOR_PW:g} pW); "
                      f"worst {worst[5]}")
    return False, (f"{len(off)} of {len(rows)} evaluate states off; worst {worst[5]}"
                   + "".join(f"; {row[5]}" for row in off if row is not worst))


def judge_cells(by_cell):
    """by_cell {cell: (measured_by_state, liberty_by_state)}. ok: every cell's judge() is. text starts
    "cells off: <cell>, <cell>" (or "no cell off") and then gives each cell's verdict, in CELLS order."""
    if not by_cell:
        raise NoVerdict(f"MAJ-not leakage at {CORNER}: no cell judged")
    verdicts = {c: judge(m, v, c) for c, (m, v) in sorted(by_cell.items(), key=lambda kv: _order(kv[0]))}
    off = [c for c, (ok, _) in verdicts.items() if not ok]
    head = f"cells off: {', '.join(off)}" if off else "no cell off"
    return not off, head + "".join(f"; {c}: {text}" for c, (_, text) in verdicts.items())


def _order(cell):
    return list(CELLS).index(cell) if cell in CELLS else len(CELLS)


# --- the Liberty side ----------------------------------------------------------------------------

_UNIT = {"": 1.0, "m": 1e9, "u": 1e6, "n": 1e3, "p": 1.0, "f": 1e-3}   # to pW


def _power_unit(lib, where, cell):
    u = lib.attr("leakage_power_unit")
    m = re.fullmatch(r"\s*(1|10|100)\s*([munpf]?)W\s*", u or "")
    if not m:
        raise NoVerdict(f"{cell} at {CORNER}: leakage_power_unit {u!r} not understood in {where}")
    return float(m.group(1)) * (_UNIT[m.group(2)] if m.group(2) else 1e12)


def _when(text, pins, where, cell=CELL):
    """A Liberty boolean expression (!, ', & * and juxtaposition, ^, | +, parentheses, 0/1) as a
    function of {pin: 0/1}; a token or pin it does not know is a garbled `when`, no verdict."""
    toks = re.findall(r"[A-Za-z_][\w\[\]]*|[01]|[!'&*|+^()]|\S", text)
    pos = 0

    def bad(why):
        raise NoVerdict(f"{cell} at {CORNER}: leakage_power when {text!r} in {where}: {why}")
    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def atom():
        t = take() if peek() is not None else bad("ends early")
        if t == "!":
            f = atom()
            g = lambda v: 1 - f(v)  # noqa: E731
        elif t == "(":
            g = orx()
            if peek() != ")":
                bad("unbalanced parentheses")
            take()
        elif t in ("0", "1"):
            g = lambda v, c=int(t): c  # noqa: E731
        elif re.fullmatch(r"[A-Za-z_][\w\[\]]*", t):
            if t not in pins:
                bad(f"{t} is not an input of the cell ({', '.join(pins)})")
            g = lambda v, p=t: v[p]  # noqa: E731
        else:
            bad(f"unexpected {t!r}")
        while peek() == "'":
            take()
            g = (lambda h: lambda v: 1 - h(v))(g)
        return g

    def andx():
        terms = [atom()]
        while peek() is not None and (peek() in "&*" or peek() == "!" or peek() == "(" or peek()[0].isalnum()
                                      or peek()[0] == "_"):
            if peek() in "&*":
                take()
            terms.append(atom())
        return lambda v: int(all(t(v) for t in terms))

    def xorx():
        terms = [andx()]
        while peek() == "^":
            take()
            terms.append(andx())
        return lambda v: sum(t(v) for t in terms) % 2

    def orx():
        terms = [xorx()]
        while peek() in ("|", "+"):
            take()
            terms.append(xorx())
        return lambda v: int(any(t(v) for t in terms))

    if not toks:
        bad("empty")
    f = orx()
    if pos != len(toks):
        bad(f"unexpected {toks[pos]!r}")
    return f



def _parse_liberty(lib_path, cell):
    lib_path = Path(lib_path)
    if not lib_path.is_file():
        raise NoVerdict(f"{cell} at {CORNER}: Liberty {lib_path} missing")
    try:
        return L.parse(lib_path.read_text())
    except (ValueError, IndexError, AssertionError) as e:
        raise NoVerdict(f"{cell} at {CORNER}: Liberty {lib_path} does not parse: {e}") from e


def liberty_by_state(lib_path, cell=CELL, lib=None):
    """({evaluate state: leakage_power value in pW, or None where no group's `when` covers it},
    {groups: how many, reset: the values of groups covering a state with R high, cell_leakage:
    cell_leakage_power in pW or None}) of `cell`. A group without `when` covers every state. Two
    groups covering one state with different values leave it undecided: no verdict. `lib`: the file
    already parsed (check() reads it once for every cell)."""
    inputs, lib_path = _inputs(cell), Path(lib_path)
    lib = _parse_liberty(lib_path, cell) if lib is None else lib
    scale = _power_unit(lib, lib_path, cell)
    found = lib.find("cell", cell)
    if len(found) != 1:
        raise NoVerdict(f"{cell} at {CORNER}: {len(found)} cell({cell}) groups in {lib_path}")
    pins = [p.args[0] for p in found[0].find("pin") if p.attr("direction") == "input"]
    if sorted(pins) != sorted(inputs + (RESET,)):
        raise NoVerdict(f"{cell} at {CORNER}: input pins {pins} in {lib_path}, the check drives {inputs + (RESET,)}")
    groups = []
    for g in found[0].find("leakage_power"):
        v = g.attr("value")
        try:
            v = float(v) * scale
        except (TypeError, ValueError):
            raise NoVerdict(f"{cell} at {CORNER}: leakage_power value {v!r} in {lib_path} is not a number") from None
        w = g.attr("when")
        if w is not None and not isinstance(w, str):
            raise NoVerdict(f"{cell} at {CORNER}: leakage_power when {w!r} in {lib_path} is not a string")
        groups.append((w, _when(w, pins, lib_path, cell) if w is not None else (lambda v: 1), v))

    def at(s, r):
        return dict({p: s >> i & 1 for i, p in enumerate(inputs)}, **{RESET: r})

    out = {}
    for s in range(1 << len(inputs)):
        hits = [(w, v) for w, f, v in groups if f(at(s, 0))]
        if len({v for _, v in hits}) > 1:
            raise NoVerdict(f"{cell} at {CORNER}: {len(hits)} leakage_power groups of {lib_path} cover "
                            f"{state_name(s, inputs)} with different values ({hits})")
        out[s] = hits[0][1] if hits else None
    reset = sorted({v for w, f, v in groups if any(f(at(s, 1)) for s in range(1 << len(inputs)))})
    cl = found[0].attr("cell_leakage_power")
    try:
        cl = None if cl is None else float(cl) * scale
    except ValueError:
        raise NoVerdict(f"{cell} at {CORNER}: cell_leakage_power {cl!r} in {lib_path} is not a number") from None
    return out, {"groups": len(groups), "reset": reset, "cell_leakage": cl}


# --- the measurement -----------------------------------------------------------------------------

PROBES = ("XPROBE", "YPROBE")   # ports added to bring out X, and the sense inverter's output when no pin is it


def _netlist(ctx, cell, work):
    """The extracted cell (the project's extraction between taps), its ports checked as the logic
    bench checks them, and a copy with the summing node X (the reset NMOS's non-VSS terminal, as
    char/majnot/extracted.py finds it) brought out as an added port, and so the output of the sense
    inverter on X (the drain of the one NMOS gated by X: Y of cc_majn_1, COb of the adders) unless a
    pin is that net. Returns (probed netlist, its ports, the sense output's port, the extraction,
    the cell's output pins)."""
    cdl = Path(ctx.root) / "cells" / cell / f"{cell}.cdl"
    tapped = Path(ctx.cells) / "checks" / f"{cell}_tapped.gds"
    if not cdl.is_file():
        raise NoVerdict(f"{cell} at {CORNER}: its netlist {cdl} is missing")
    if not tapped.is_file():
        raise NoVerdict(f"{cell} at {CORNER}: the tapped layout {tapped} is missing (run `make cells`)")
    try:
        net = pex.extract(cell, tapped, cdl, work / "pex")
        ports, info = pex.pins_of(cdl.read_text(), cell, cdl)
    except RuntimeError as e:
        raise NoVerdict(f"{cell} at {CORNER}: no extracted netlist from {tapped}: {e}") from e
    try:
        simulate.check_ports(cell, net, ports)
    except NoVerdict as e:
        raise NoVerdict(f"{cell} at {CORNER}: {e}") from e
    outs = [p for p in ports if info.get(p) == "O"]
    want = set(_inputs(cell)) | {RESET}
    if not want <= set(ports) or not outs:
        raise NoVerdict(f"{cell} at {CORNER}: ports {ports} in {cdl}: the check drives {sorted(want)} and reads "
                        "at least one output")
    lines = net.read_text().splitlines()
    devs = [t for t in map(str.split, lines) if t and t[0].startswith("X") and len(t) > 5 and "nmos" in t[5]]

    def drains(gate):  # the non-VSS terminals of the NMOS devices with this gate
        return {t[1] if t[3] == "VSS" else t[3] for t in devs if t[2] == gate}

    xs = drains(RESET)
    if len(xs) != 1:
        raise NoVerdict(f"{cell} at {CORNER}: {len(xs)} reset NMOS drains (gate {RESET}) in {net}, the check "
                        "probes exactly one summing node")
    x = xs.pop()
    ys = drains(x)
    if len(ys) != 1:
        raise NoVerdict(f"{cell} at {CORNER}: {len(ys)} NMOS drains gated by the summing node {x} in {net}, "
                        "the check probes exactly one sense inverter")
    y = ys.pop()
    ren = {x: PROBES[0]} if y in ports else {x: PROBES[0], y: PROBES[1]}
    text = "\n".join(f"{l} {' '.join(ren.values())}" if l.startswith(".subckt") else
                     l if l.startswith("*") else " ".join(ren.get(t, t) for t in l.split())
                     for l in lines) + "\n"
    probed = work / f"{cell}_x.spice"
    probed.write_text(text)
    return probed, ports + list(ren.values()), (y if y in ports else PROBES[1]), net, outs


def _node(p):
    return {"VDD": "vdd", "VSS": "0"}.get(p, f"n_{p.lower()}")


def _deck(cell, netlist, ports, sense, outs, corner):
    inputs = _inputs(cell)
    vdd = corner["vdd"]
    step, edge = STEP_PS * 1e-12, EDGE_STEPS * STEP_PS * 1e-12
    hold, per = HOLD_STEPS * step, STATE_STEPS * step
    n = 1 << len(inputs)

    def pwl(points):  # [(time, level)] -> a PWL holding each level until the next edge
        out, last = [(0.0, points[0][1])], points[0][1]
        for t, v in points[1:]:
            if v != last:
                out += [(t, last), (t + edge, v)]
                last = v
        return "PWL(" + " ".join(f"{t:.6g} {v * vdd:.6g}" for t, v in out) + ")"

    # From each state's start t0: R rises at t0 (inputs still at the last state), the inputs fall at
    # t0 + hold, R falls at t0 + 2 hold, the inputs rise to the state at t0 + 3 hold.
    r_pts, in_pts = [(0.0, 1)], {p: [(0.0, 0)] for p in inputs}
    meas = []
    for s in range(n):
        t0 = s * per
        r_pts += [(t0, 1), (t0 + 2 * hold, 0)]
        for i, p in enumerate(inputs):
            in_pts[p] += [(t0 + hold, 0), (t0 + 3 * hold, s >> i & 1)]
        w0 = t0 + 3 * hold + edge + SETTLE_STEPS * step
        w1 = w0 + WINDOW_STEPS * step
        meas += [f"meas tran i{s} AVG i(Vdd) FROM={w0:.6g} TO={w1:.6g}",
                 f"meas tran x{s} AVG v({_node(PROBES[0])}) FROM={w0:.6g} TO={w1:.6g}",
                 f"meas tran y{s} FIND v({_node(sense)}) AT={w1:.6g}"]
        meas += [f"meas tran o{k}_{s} FIND v({_node(p)}) AT={w1:.6g}" for k, p in enumerate(outs)]
    src = [f"V_{RESET} {_node(RESET)} 0 {pwl(r_pts)}"] + [f"V_{p} {_node(p)} 0 {pwl(in_pts[p])}" for p in inputs]
    return (bench._header(corner, [netlist], kit_cells=False) + "\n".join(src) +
            f"\nX0 {' '.join(_node(p) for p in ports)} {cell}\n{bench.TRAN_OPTIONS}\n.control\nset noaskquit\n"
            f"tran {STEP_PS}p {n * per:.6g} 0 {STEP_PS}p\n" + "\n".join(meas) + "\n.endc\n.end\n"), n


def measure(ctx, cell, work):
    """One ngspice session for `cell`: ({state: static supply power, pW}, {state: X level, V},
    {state: sense inverter output, V}, the extracted netlist, the ngspice log)."""
    inputs = _inputs(cell)
    corner = dict(ctx.tech.corners[CORNER], name=CORNER)
    netlist, ports, sense, net, outs = _netlist(ctx, cell, work)
    deck, n = _deck(cell, netlist, ports, sense, outs, corner)
    # The outputs of each evaluate state from the Verilog model (reset with the inputs low, R low, the
    # state): an output that disagrees means the state measured is not the one named: no verdict.
    names = list(inputs) + [RESET]
    seq = [v for s in range(n) for v in (1 << len(inputs), 0, s)]
    model = Path(ctx.root) / "cells" / cell / f"{cell}.v"
    try:
        exp = stimulus.verilog_expect(cell, model, names, outs, seq, work / "verilog")[2::3]
    except RuntimeError as e:
        raise NoVerdict(f"{cell} at {CORNER}: its Verilog model gave no expected outputs: {e}") from e
    vals = bench._run(deck, work / "ngspice", what=f"{cell} evaluate-mode supply current at {CORNER}",
                      expect=[f"{k}{s}" for s in range(n) for k in "ixy"] +
                      [f"o{k}_{s}" for s in range(n) for k in range(len(outs))])
    vdd = corner["vdd"]
    power = {s: -vals[f"i{s}"] * vdd * 1e12 for s in range(n)}
    xlev = {s: vals[f"x{s}"] for s in range(n)}
    ylev = {s: vals[f"y{s}"] for s in range(n)}
    wrong = [f"{state_name(s, inputs)}: {p} {vals[f'o{k}_{s}']:.3f} V, model {exp[s][p]}"
             for s in range(n) for k, p in enumerate(outs)
             if exp[s][p] not in (0, 1) or (vals[f"o{k}_{s}"] > vdd / 2) != bool(exp[s][p])]
    log = work / "ngspice" / "ngspice.log"
    if wrong:
        raise NoVerdict(f"{cell} at {CORNER}: the bench did not reach the evaluate states it measures "
                        f"({log}): {'; '.join(wrong)}")
    return power, xlev, ylev, net, log


# --- the check -----------------------------------------------------------------------------------

def _sig4(x):
    """x with four significant digits, never an exponent: 10232.4 -> "10230", 0.056823 -> "0.05682"."""
    if x == 0 or not math.isfinite(x):
        return f"{x:g}"
    r = float(f"{x:.4g}")
    return f"{r:.{max(0, 3 - math.floor(math.log10(abs(r))))}f}"


def _nw(pw, unit=True):
    """pW as nW, four significant digits (the figure stays the same from run to run)."""
    return _sig4(pw / 1e3) + (" nW" if unit else "")


def measured_line(by_cell):
    """One short line: each cell's worst (largest) evaluate-state power, then what the Liberty holds
    for R low. by_cell {cell: (power, liberty_by_state)}."""
    parts, cover = [], []
    for cell, (power, lib) in sorted(by_cell.items(), key=lambda kv: _order(kv[0])):
        top = max(power, key=lambda s: (power[s], -s))
        parts.append(f"{cell} {_nw(power[top])} ({state_name(top, _inputs(cell))})")
        cover.append((cell, sum(lib.get(s) is not None for s in power), len(power)))
    if not any(k for _, k, _ in cover):
        tail = f"Liberty: no leakage_power when !{RESET} in any"
    else:
        off = re.match(r"cells off: ([^;]*)", judge_cells(by_cell)[1])
        tail = ("Liberty: leakage_power when !" + RESET + " covers " +
                ", ".join(f"{c} {k}/{n}" for c, k, n in cover) +
                (f" evaluate states; off: {off.group(1)}" if off else " evaluate states, all within the bound"))
    return f"{CORNER} evaluate-mode static power, worst state per cell: " + ", ".join(parts) + "; " + tail


def write_report(path, runs, ok, text, where):
    """runs {cell: dict(power, xlev, ylev, lib, info, netlist, log)}; the paths already as written."""
    lines = [f"# MAJ-not cells: evaluate-mode static power against their Liberty leakage ({CORNER})", "",
             "Written by `tests/target_majn_leak.py` from this run. Cells: every one with the MAJ-not "
             f"capacitor block ({', '.join(CELLS)}). Bench: each cell extracted by Magic between taps (char/pex.py), "
             f"ideal sources on its three inputs and R, its own supply; one ngspice session per cell at {CORNER} "
             f"({where['corner']}). Each state: R high with the inputs falling to 0, R low, the inputs set to "
             f"the state, {SETTLE_STEPS} steps of {STEP_PS} ps to settle, then the supply current averaged over "
             f"{WINDOW_STEPS} steps; the cell's outputs at the window's end agree with its Verilog model in "
             "every state. X is the summing node (the reset NMOS's drain); Y the output of the sense inverter on "
             "X (cc_majn_1's pin Y, the adders' inner node COb). "
             f"Liberty: {where['liberty']} (leakage_power_unit converted to pW), the leakage_power group whose "
             f"`when` covers the state with R low. Bound: {TOL:.0%} of the measurement, at least {FLOOR_PW:g} pW.", ""]
    for cell, r in sorted(runs.items(), key=lambda kv: _order(kv[0])):
        inputs = _inputs(cell)
        cell_ok, cell_text = judge(r["power"], r["lib"], cell)
        lines += [f"## {cell} (inputs {', '.join(inputs)})", "",
                  "| state | inputs high | X (V) | Y (V) | measured (nW) | Liberty (nW) | off | verdict |",
                  "|---|---|---|---|---|---|---|---|"]
        for s, m, v, bound, q, _ in _rows(r["power"], r["lib"], cell):
            off = "-" if v is None or not math.isfinite(q) else f"{(v - m) / m * 100:+.1f}%" if m else "-"
            lines.append(f"| {state_name(s, inputs)} | {_high(s)} | {r['xlev'][s]:.3f} | {r['ylev'][s]:.3f} | "
                         f"{_nw(m, False)} | {'none' if v is None else _nw(v, False)} | {off} | "
                         f"{'met' if q <= 1 else 'NOT MET'} |")
        info, cl = r["info"], r["info"]["cell_leakage"]
        lines += ["", f"Liberty groups of the cell: {info['groups']} leakage_power; values covering a state with "
                  f"R high: {', '.join(_nw(v) for v in info['reset']) or 'none'}; cell_leakage_power "
                  f"{'none' if cl is None else _nw(cl)} (what a tool takes for a state no group covers).", "",
                  f"Files: extracted netlist {r['netlist']}; ngspice log {r['log']}.", "",
                  f"{cell}: {'met' if cell_ok else 'NOT MET'}: {cell_text}.", ""]
    lines += [f"Run time {where['seconds']:.1f} s.", "", f"Verdict: {'met' if ok else 'NOT MET'}: {text}."]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def check(ctx):
    """(ok, measured line, the report's path relative to root as `make report` places it). Anything
    that cannot run raises NoVerdict: one cell without a verdict leaves the whole check without one."""
    t0 = time.monotonic()
    root, work = Path(ctx.root), Path(ctx.work)
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    lib_path = Path(ctx.views) / LIBERTY
    # The Liberty first, every cell: a Liberty without one of them needs no simulation.
    parsed = _parse_liberty(lib_path, ", ".join(CELLS))
    libs = {cell: liberty_by_state(lib_path, cell, parsed) for cell in CELLS}

    def shown(p):  # a path as the report names it: from the repo root, else from the work folder's name
        p = Path(p).resolve()
        for base, pre in ((root.resolve(), ""), (work.resolve(), f"{work.name}/")):
            if p.is_relative_to(base):
                return pre + str(p.relative_to(base))
        return p.name

    runs = {}
    for cell in CELLS:
        power, xlev, ylev, net, log = measure(ctx, cell, work / cell)
        if sorted(power) != list(range(1 << len(CELLS[cell]))):
            raise NoVerdict(f"{cell} at {CORNER}: measured states {sorted(power)}, not all {1 << len(CELLS[cell])}")
        runs[cell] = dict(power=power, xlev=xlev, ylev=ylev, lib=libs[cell][0], info=libs[cell][1],
                          netlist=shown(net), log=shown(log))
    by_cell = {cell: (r["power"], r["lib"]) for cell, r in runs.items()}
    ok, text = judge_cells(by_cell)
    corner = ctx.tech.corners[CORNER]
    where = {"corner": f"{corner['lib']}, {corner['vdd']:g} V, {corner['temp']:g} C", "liberty": shown(lib_path),
             "seconds": time.monotonic() - t0}
    write_report(root / BUILT, runs, ok, text, where)
    return ok, measured_line(by_cell), str(REPORT)


# --- gate cases (no ngspice) ---------------------------------------------------------------------

# A measurement shaped as cc_majn_1's (pW): all low near zero, 1 and 2 high about 10 uW, 3 high 0.5 uW.
SYNTH = {0: 57.0, 1: 9.8e6, 2: 1.01e7, 3: 7.96e6, 4: 1.02e7, 5: 7.89e6, 6: 7.69e6, 7: 5.46e5}


def _worst(text):
    m = re.search(r"worst (\S+):", text)
    return m.group(1) if m else None


def _cells_off(text):
    m = re.match(r"cells off: ([^;]*)", text)
    return m.group(1).split(", ") if m else []


def gate_cases(res, work):
    """The judges and the Liberty side on synthetic inputs: res.add("gates", name, ok, detail) each."""
    work = Path(work)
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    def run(fn, *a):
        try:
            return fn(*a)
        except NoVerdict as e:
            return "no verdict", str(e)

    def case(name, lib, want, worst=None):
        got = run(judge, SYNTH, lib)
        ok = got[0] is want and (worst is None or _worst(got[1]) == state_name(worst))
        res.add("gates", name, ok, got[1])

    scaled = lambda f, only=None: {s: m * (f if only in (None, s) else 1) for s, m in SYNTH.items()}  # noqa: E731
    case("majn leak: Liberty equal to the measurement: a pass", dict(SYNTH), True)
    case("majn leak: Liberty 9.9% too high in every state: a pass", scaled(1.099), True)
    case("majn leak: Liberty 9.9% too low in every state: a pass", scaled(0.901), True)
    case("majn leak: Liberty 10.1% too high in state A&B&!C: a fail naming it", scaled(1.101, 3), False, 3)
    case("majn leak: Liberty 10.1% too low in state !A&!B&C: a fail naming it", scaled(0.899, 4), False, 4)
    near = dict(SYNTH)
    near[0] = SYNTH[0] + 0.99 * FLOOR_PW
    case("majn leak: all-low state off by just under the floor: a pass", near, True)
    near[0] = SYNTH[0] + 1.01 * FLOOR_PW
    case("majn leak: all-low state off by just over the floor: a fail naming it", near, False, 0)
    gone = dict(SYNTH)
    del gone[5]
    case("majn leak: no leakage_power covers A&!B&C: a fail naming it", gone, False, 5)
    case("majn leak: no evaluate state covered (the committed cell's shape): a fail whose worst is the "
         "largest measured power", {}, False, 4)
    got = run(judge, SYNTH, gone, "cc_fa_mxc_1")
    res.add("gates", "majn leak: an adder (inputs A B CI) with no leakage_power covering state 5: a fail naming "
            "A&!B&CI&!R", got[0] is False and _worst(got[1]) == "A&!B&CI&!R", got[1])
    # The worst state is the one furthest past its bound, whatever order the states come in.
    mixed = {1: SYNTH[1] * 1.12, 2: SYNTH[2] * 0.88, 6: SYNTH[6] * 0.75, 7: SYNTH[7] * 1.3}
    mixed = {s: mixed.get(s, m) for s, m in SYNTH.items()}
    for order, keys in (("ascending", sorted(SYNTH)), ("descending", sorted(SYNTH, reverse=True))):
        got = run(judge, {s: SYNTH[s] for s in keys}, {s: mixed[s] for s in keys})
        res.add("gates", f"majn leak: four states off, given in {order} order: a fail whose worst is A&B&C "
                f"(30% over)", got[0] is False and _worst(got[1]) == state_name(7), got[1])
    bad = dict(SYNTH)
    bad[2] = float("nan")
    got = run(judge, bad, dict(SYNTH))
    res.add("gates", "majn leak: a measured power that is NaN: no verdict naming the state",
            got[0] == "no verdict" and state_name(2) in got[1], got[1])

    # Every cell: met only when each is, and a failure names the cells off, whatever their order.
    for name, by_cell, want in (
            ("every cell covered within the bound: a pass", {c: (SYNTH, dict(SYNTH)) for c in CELLS}, []),
            ("cc_majn_1 covered, cc_fa_mxc_1 not: a fail naming cc_fa_mxc_1 only",
             {"cc_fa_mxc_1": (SYNTH, {}), "cc_majn_1": (SYNTH, dict(SYNTH))}, ["cc_fa_mxc_1"]),
            ("cc_fa_maj16_1 covered, cc_majn_1 not: a fail naming cc_majn_1 only",
             {"cc_majn_1": (SYNTH, {}), "cc_fa_maj16_1": (SYNTH, dict(SYNTH))}, ["cc_majn_1"]),
            ("cc_majn_1 and cc_fa_mxc_1 covered, cc_fa_maj16_1 one state 10.1% low: a fail naming cc_fa_maj16_1 only",
             {"cc_majn_1": (SYNTH, dict(SYNTH)), "cc_fa_mxc_1": (SYNTH, dict(SYNTH)),
              "cc_fa_maj16_1": (SYNTH, scaled(0.899, 6))}, ["cc_fa_maj16_1"])):
        got = run(judge_cells, by_cell)
        ok = got[0] is (not want) and _cells_off(got[1]) == want and (bool(want) or got[1].startswith("no cell off"))
        res.add("gates", f"majn leak: {name}", ok, got[1])
    # The measured line: one line, four significant digits (UNMET.md holds its text).
    top = {**SYNTH, 4: 10232.4e3}
    line = measured_line({c: (top, {}) for c in CELLS})
    res.add("gates", "majn leak: the measured line gives each cell's worst state in 4 significant digits "
            "(10232.4 nW reads 10230 nW) and says no leakage_power when !R in any",
            "\n" not in line and all(f"{c} 10230 nW ({state_name(4, CELLS[c])})" in line for c in CELLS)
            and line.endswith(f"Liberty: no leakage_power when !{RESET} in any"), line)
    # One NoVerdict class: the one char/bench.py and tests/lib/copies.py raise, imported one way here.
    src = Path(__file__).read_text()
    imports = re.findall(r"^\s*(?:from\s+(\S*verdict)\s+import|import\s+(\S*verdict))\b", src, re.M)
    res.add("gates", "majn leak: NoVerdict is the class of tests/lib/verdict.py that char/bench.py raises, "
            "imported one way (from verdict)",
            NoVerdict is bench.NoVerdict is copies.verdict.NoVerdict and imports == [("verdict", "")],
            f"imports {imports}; bench's {bench.NoVerdict.__module__}, ours {NoVerdict.__module__}")

    # The Liberty side, on copies of the committed typical Liberty edited here.
    src = Path(__file__).resolve().parents[1] / "views" / LIBERTY
    text = src.read_text() if src.is_file() else ""
    at = text.find(f"cell ({CELL})")

    def edited(name, new):
        dst = work / name
        dst.write_text(new)
        return dst

    def lib_case(name, path, want, cell=CELL):
        got = run(liberty_by_state, path, cell)
        if want == "no verdict":
            ok = got[0] == "no verdict" and cell in got[1] and CORNER in got[1] and str(path) in got[1]
        else:
            ok = got[0] != "no verdict" and want(got[0])
        res.add("gates", name, ok, got[1] if got[0] == "no verdict" else str(got))

    if at < 0:
        res.add("gates", f"majn leak: the committed Liberty {src} holds cell ({CELL})", False, "not found")
        return
    for cell in CELLS:
        lib_case(f"majn leak: the committed Liberty, {cell}: read, a number or none for each of the 8 evaluate states",
                 src, lambda lib: sorted(lib) == list(range(8)) and all(v is None or math.isfinite(v)
                                                                       for v in lib.values()), cell)
    first = text.index('when : "', at)
    end = text.index('";', first)
    lib_case("majn leak: a Liberty whose cc_majn_1 when reads \"A&&Q\": no verdict naming cell, corner, file",
             edited("garbled.lib", text[:first] + 'when : "A&&Q' + text[end:]), "no verdict")
    lib_case("majn leak: a Liberty with unbalanced parentheses in a when: no verdict",
             edited("paren.lib", text[:first] + 'when : "(A&!B' + text[end:]), "no verdict")
    # One group more, written with juxtaposition, ^ and a postfix ': it covers the evaluate states of
    # odd parity (1, 2, 4 and 7 high-input patterns), 10 uW in the file's unit.
    first_lp = text.index("leakage_power ()", at)
    odd = text[:first_lp] + 'leakage_power () {\n      value : 1.0e7;\n      when : "(A^B^C) R\'";\n    }\n    ' + \
        text[first_lp:]
    lib_case("majn leak: a Liberty with one more group, when \"(A^B^C) R'\": it covers the odd-parity "
             "evaluate states only", edited("odd.lib", odd),
             lambda lib: all(lib[s] == (1e7 if _high(s) % 2 else None) for s in lib))
    lib_case("majn leak: the same in leakage_power_unit 1nW: values read as pW times 1000",
             edited("nw.lib", odd.replace('leakage_power_unit : "1pW"', 'leakage_power_unit : "1nW"', 1)),
             lambda lib: all(lib[s] == (1e10 if _high(s) % 2 else None) for s in lib))
    lib_case("majn leak: a Liberty whose leakage_power_unit reads \"1 furlong\": no verdict",
             edited("unit.lib", text.replace('leakage_power_unit : "1pW"', 'leakage_power_unit : "1 furlong"', 1)),
             "no verdict")
    # An adder's `when` names CI; the same group written with C names no pin of the adder.
    mx = text.find("cell (cc_fa_mxc_1)")
    mx_w = text.index('when : "', mx) if mx >= 0 else -1
    if mx_w < 0:
        res.add("gates", "majn leak: the committed Liberty holds cell (cc_fa_mxc_1) with a when", False, "not found")
    else:
        mx_end = text.index('";', mx_w)
        lib_case("majn leak: a Liberty whose cc_fa_mxc_1 when reads \"A&!B&!C&!R\" (C for CI): no verdict naming "
                 "cell, corner, file", edited("c_for_ci.lib", text[:mx_w] + 'when : "A&!B&!C&!R' + text[mx_end:]),
                 "no verdict", "cc_fa_mxc_1")
    for cell in ("cc_majn_1", "cc_fa_maj16_1"):
        nocell = work / f"no_{cell}.lib"
        try:
            copies.drop_liberty_cell(src, nocell, cell)
            lib_case(f"majn leak: a Liberty without cell ({cell}): no verdict naming cell, corner, file", nocell,
                     "no verdict", cell)
        except copies.DamageNotMade as e:
            res.add("gates", f"majn leak: a Liberty without cell ({cell}): no verdict", False, f"copy not made: {e}")
