"""The ring flow's damage and bad-input rows (group `ring`), made here in the tests from copies; the
flow (flow/ring/) builds and checks only the odd rings it generates.

- The even ring: a copy of the generated STAGES-stage ring of ADDER with its last stage taken out
  (even_netlist), built through the flow's own entry for a given netlist (ring.build_ring_from). Each
  check catches it only on its own verdict that it is not an oscillator (tests/lib/verdict.py
  `damage`): the static check followed the loop through every stage and counted an even number of
  inversions; the simulation ran to its end, its waveform was read, and OUT settled to a DC state at a
  rail. A route, merge, extraction or ngspice run that failed, a missing measurement or an unreadable
  raw file is no verdict: NOT caught.
- Bad input: a LEF copy without cc_inv_1 and a GDS copy without the adder (tests/lib/copies.py) must
  each stop the ring flow before OpenROAD runs, naming the cell and the file; ngspice left off PATH
  (in a child process, tests/lib/isolated.py) must stop it naming ngspice.
"""
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
for p in (ROOT / "tests" / "lib", ROOT / "flow" / "ring", ROOT / "flow", ROOT):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))
import block  # noqa: E402
import copies  # noqa: E402
import gen_ring  # noqa: E402
import isolated  # noqa: E402
import ring  # noqa: E402
import verdict  # noqa: E402
from tech import Tech  # noqa: E402

ADDER = ring.FULL_ADDERS[0]              # cc_fa_mirror_1: a plain ring (cc_inv_1 stages)


# ---------------------------------------------------------------- the even ring
def even_netlist(dst, adder=ADDER, odd=ring.STAGES):
    """Writes to `dst` a copy of gen_ring.py's `odd`-stage ring of `adder` (N = odd stages) edited to
    N - 1 stages: the last stage (the adder driving co[N-1] and its stage cell driving n[N-1]) is
    dropped, stage 0's CI and OUT, which that stage's n[N-1] drove, are reconnected to n[N-2], the
    buses are narrowed to N - 1 bits and the module is named for N - 1 stages. The loop then closes
    through N - 1 inverting stages: an even count, a latch. Returns (path, top, stages); DamageNotMade
    when an edit does not find exactly what it looks for."""
    n = odd - 1
    old_top, top = gen_ring.module_name(adder, odd), gen_ring.module_name(adder, n)
    lines = gen_ring.ring_verilog(adder, odd).splitlines()
    last = [l for l in lines if f".CO(co[{n}])" in l or f".Y(n[{n}])" in l]
    if len(last) != 2:
        raise copies.DamageNotMade(f"{old_top}: {len(last)} instance lines drive co[{n}] or n[{n}], not 2")
    body = "\n".join(l for l in lines if l not in last and not l.startswith("//"))
    for old, new, count in ((f"n[{n}]", f"n[{n - 1}]", 2),           # u_fa0's CI and OUT
                            (f"[{n}:0]", f"[{n - 1}:0]", 1),         # wire [N-1:0] co, n
                            (f"module {old_top} ", f"module {top} ", 1)):
        if body.count(old) != count:
            raise copies.DamageNotMade(f"{old_top}: {old!r} found {body.count(old)} times, not {count}")
        body = body.replace(old, new)
    if f"[{n}]" in body:
        raise copies.DamageNotMade(f"{old_top}: a net of stage {n} is left after the edit")
    Path(dst).write_text(
        f"// DAMAGED COPY made by tests/ring_damage.py: gen_ring.py's {old_top} with its last stage\n"
        f"// (u_fa{n} and its stage cell) taken out and the loop closed from n[{n - 1}]: {n} inverting\n"
        "// stages, a latch, not an oscillator.\n" + body + "\n")
    return Path(dst), top, n


def flow_inputs(work, adder=ADDER):
    """(cells, pin_caps, corner) as ring.run makes them, for the adder's ring: the typ Liberty parsed,
    the adder's and its stage cell's extracted pin capacitances (in work/cells), the tt corner."""
    cells = ring.lib_cells()
    pin_caps = {c: ring.cell_pin_caps(c, Path(work) / "cells") for c in (adder, gen_ring.stage_cell(adder))}
    return cells, pin_caps, Tech().corners[ring.CORNER]


def even_ring(work, adder=ADDER, inputs=None, lib=ring.TYP_LIB):
    """The even ring (even_netlist) built by ring.build_ring_from in work/<top>; inputs = (cells,
    pin_caps, corner), made by flow_inputs when None. Returns build_ring_from's dict; never raises (a
    copy or an input that could not be made is the dict's error, which no check catches as the damage)."""
    work = Path(work)
    top = gen_ring.module_name(adder, ring.STAGES - 1)
    r = ring.new_result(adder, ring.STAGES - 1, top)
    try:
        shutil.rmtree(work, ignore_errors=True)
        (work / top).mkdir(parents=True)
        netlist, top, n = even_netlist(work / top / f"{top}.v", adder)
        cells, pin_caps, corner = inputs or flow_inputs(work, adder)
    except (Exception, SystemExit) as e:  # noqa: BLE001  (Tech() exits on a missing technology file)
        ring.stopped(r, e)
        return r
    return ring.build_ring_from(netlist, top, adder, n, work / top, cells, pin_caps, corner, lib=lib)


def even_rows(r):
    """The two damage rows of the built even ring `r`, then its report-section rows."""
    base = f"{r['top']} (even, damaged)"
    caught_loop, loop = verdict.damage(ring.static_check, r, expect=lambda d: "even, a latch" in d)
    caught_sim, sim = verdict.damage(ring.sim_check, r, expect=lambda d: "settles to a DC state" in d)
    rows = [(f"{base}: static loop check refuses it", caught_loop, loop),
            (f"{base}: simulation shows no oscillation", caught_sim, sim)] + ring.section_rows(r)
    return [(name, ok, str(detail).replace(f"{ROOT}/", "")) for name, ok, detail in rows]


# ---------------------------------------------------------------- bad input
def missing_tool_case(tool, env_path):
    """(ok, detail): ring.require_tools run in a child process whose PATH is `env_path` (never this
    process's PATH, which other threads use) must stop naming `tool`. A child that printed no result
    is no verdict: not ok."""
    code = (f"sys.path.insert(0, {str(ring.RING)!r})\nimport ring\n"
            "try:\n    ring.require_tools()\n    print(json.dumps([False, 'no error']))\n"
            "except ring.RingError as e:\n    print(json.dumps([True, str(e)]))\n")
    value, err = isolated.run_py(code, env={"PATH": env_path})
    if not (isinstance(value, list) and len(value) == 2):
        return False, f"no verdict: the child process printed no result: {(err or '').strip()[-400:]}"
    raised, msg = value
    if not raised:
        return False, f"no error: the ring flow would start without {tool}"
    return tool in msg, msg


def input_case(work, cell, copy, inputs, **views):
    """(ok, detail): the ring of ADDER built by ring.build_ring from the damaged view `copy` (lef= or
    gds= in `views`) must stop before OpenROAD runs (no openroad.log), its error naming `cell` and the
    copy."""
    r = ring.build_ring(ADDER, ring.STAGES, work, *inputs, **views)
    err = r["error"] or ""
    ran = (Path(work) / r["top"] / "or" / "openroad.log").exists()
    if not r["error"] or ran:
        return False, f"the flow ran on ({'OpenROAD ran; ' if ran else ''}error: {err or 'none'})"
    where = str(copy).replace(f"{ROOT}/", "")
    return cell in err and where in err, err.splitlines()[0]


def bad_input_rows(work):
    """[(name, ok, detail)]: a cell missing from the LEF or the GDS, and a missing tool."""
    work = Path(work)
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    out = []
    try:
        inputs = flow_inputs(work)
    except (Exception, SystemExit) as e:  # noqa: BLE001
        inputs, why = None, f"no verdict: the ring flow's inputs: {type(e).__name__}: {e}"
    for what, cell, copy, drop, src, view in (
            ("cell missing from the LEF", ring.INVERTER, work / "no_inv.lef", copies.drop_lef_macro, block.LEF, "lef"),
            ("cell missing from the GDS", ADDER, work / "no_adder.gds", copies.drop_gds_cell, block.GDS, "gds")):
        name = f"bad input stops the ring flow: {what}"
        if inputs is None:
            out.append((name, False, why))
            continue
        try:
            drop(src, copy, cell)
        except Exception as e:  # noqa: BLE001  no damaged copy: nothing to stop on
            out.append((name, False, f"no verdict: damage not made: {type(e).__name__}: {e}"))
            continue
        out.append((name, *verdict.check(input_case, work / cell, cell, copy, inputs, **{view: copy})))
    ok, detail = verdict.check(missing_tool_case, "ngspice", isolated.path_without("ngspice"))
    out.append(("bad input stops the ring flow: ngspice missing from PATH", ok, detail))
    return out
