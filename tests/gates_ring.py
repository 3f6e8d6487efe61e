"""Gate tests of the ring flow's checks (flow/ring/ring.py), group `gates`: each case breaks one input
of a check (a tool's run, a report section, a raw file, a measurement, the Liberty) and the check
must then FAIL, or for the even ring (a damage) must NOT count as caught. No case builds a real ring:
the ring flow runs with fake OpenROAD, KLayout, Magic and ngspice (tests/cases/tools/ring/) in a child
process of its own (tests/lib/isolated.py), whose PATH and FAKE_* modes are set for that child alone,
or the verdict functions run on small synthetic waveforms. A few positive cases (a ring whose OUT
settles at a rail is caught) show that the fakes themselves can reach a verdict.

    def run(res, work): res.add("gates", "<what is broken>: <expected outcome>", ok, detail)
"""
import json
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
for p in (ROOT / "tests" / "lib", ROOT / "flow" / "ring", ROOT / "flow", ROOT):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))
import isolated  # noqa: E402
import ring  # noqa: E402
import ring_damage  # noqa: E402  tests/ring_damage.py: the even ring's copy and rows, the bad-input cases
import verdict  # noqa: E402

FAKES = isolated.FAKE_TOOLS / "ring"
ADDER = ring.FULL_ADDERS[0]              # cc_fa_mirror_1: a plain ring (cc_inv_1 stages)
ODD, EVEN = ring.STAGES, ring.STAGES - 1   # the even ring: ring_damage.even_netlist's copy
JOBS = 2                                  # child processes at once (CI has 2 cores)
HANG_S = 600                              # a hang guard per child, far above its few seconds

# The child: build one ring with the tools on its PATH (the fakes) and print its check rows: the odd
# ring through ring.build_ring, the even ring from ring_damage's copy through ring.build_ring_from.
CHILD = """
sys.path.insert(0, {ring_dir!r})
import ring
import ring_damage
from tech import Tech
lib = {lib!r}
cells = ring.lib_cells(lib)
caps = {{c: {{p: 1.0 for p in ("A", "B", "Y", "CI", "CO")}} for c in ({adder!r}, ring.INVERTER, ring.XNOR)}}
inputs = (cells, caps, Tech().corners[ring.CORNER])
if {stages} % 2:
    r = ring.build_ring({adder!r}, {stages}, {work!r}, *inputs, lib=lib)
    rows = ring.ring_rows(r)
else:
    r = ring_damage.even_ring({work!r}, {adder!r}, inputs, lib=lib)
    rows = ring_damage.even_rows(r)
print(json.dumps({{"error": r["error"], "rows": rows}}))
"""


def fake_ring(folder, stages, modes, lib=ring.TYP_LIB):
    """Builds the ring of ADDER with `stages` (an even count: ring_damage's copy) in a child process
    whose PATH starts with copies of the fake tools, each in the mode `modes` gives
    ({"FAKE_NGSPICE": "dc", ...}).
    Returns (rows {name: (ok, detail)} or None when the child printed no result, the child's stderr)."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    tools = folder / "tools"
    tools.mkdir(parents=True)
    for f in FAKES.iterdir():
        shutil.copy(f, tools / f.name)
        (tools / f.name).chmod(0o755)
    code = CHILD.format(ring_dir=str(ring.RING), lib=str(lib), adder=ADDER, stages=stages,
                        work=str(folder / "work"))
    env = {"PATH": isolated.path_with_fake(tools), "FAKE_OPENROAD": "ok", "FAKE_KLAYOUT": "ok",
           "FAKE_MAGIC": "ok", "FAKE_NGSPICE": "dc"}
    env.update(modes)
    value, err = isolated.run_py(code, env=env, hang_s=HANG_S)
    if not isinstance(value, dict):
        return None, err
    return {name: (ok, detail) for name, ok, detail in value["rows"]}, err


def _row(rows, part):
    hits = [v for k, v in rows.items() if part in k]
    return hits[0] if len(hits) == 1 else (None, f"no single row with {part!r} among {list(rows)}")


STATIC, SIM = "static loop check refuses it", "simulation shows no oscillation"


def even_case(folder, modes, want_static, want_sim):
    """(ok, detail): the even ring built with the fakes in `modes`; want_* is True (must be caught),
    False (must NOT be caught) or None (either)."""
    rows, err = fake_ring(folder, EVEN, modes)
    if rows is None:
        return False, f"the child gave no rows: {err.strip()[-600:]}"
    got = {"static": _row(rows, STATIC), "simulation": _row(rows, SIM)}
    ok = True
    for what, want in (("static", want_static), ("simulation", want_sim)):
        caught = got[what][0]
        if caught is None or (want is not None and caught is not want):
            ok = False
    return ok, "; ".join(f"{k}: {'caught' if v[0] else v[0]} ({v[1][:300]})" for k, v in got.items())


def odd_case(folder, modes, must_name, lib=ring.TYP_LIB):
    """(ok, detail): the odd ring built with the fakes must FAIL, its detail naming every string in
    `must_name` (the ring, cell, corner, file)."""
    rows, err = fake_ring(folder, ODD, modes, lib)
    if rows is None:
        return False, f"the child gave no rows: {err.strip()[-600:]}"
    ok, detail = _row(rows, "oscillates, period within")
    missing = [s for s in must_name if s not in (detail or "")]
    return (ok is False and not missing), (f"check {'PASS' if ok else 'FAIL'}: {detail}" +
                                           (f"; detail lacks {missing}" if missing else ""))


def garbled_liberty(dst):
    """A copy of the typ Liberty whose ADDER has no CI->CO arc with when "A&!B" (it reads "A&B")."""
    text = ring.TYP_LIB.read_text()
    a = text.index(f"cell ({ADDER})")
    co = text.index("pin (CO)", a)
    ci = text.index('related_pin : "CI";', co)
    w = text.index('when : "A&!B";', ci)
    Path(dst).write_text(text[:w] + 'when : "A&B";' + text[w + len('when : "A&!B";'):])
    return Path(dst)


def liberty_case(folder, top):
    """The odd ring predicted from garbled_liberty: must FAIL naming the ring, cell, corner and file."""
    lib = garbled_liberty(Path(folder).with_suffix(".lib"))
    return odd_case(folder, {}, (top, ADDER, "corner tt", lib.name), lib)


# ---------------------------------------------------------------- synthetic waveforms, in process
def synthetic(kind, vdd=1.2, predicted=5.0, t_en=1.0, tstop=80.0):
    """out_state on a made-up OUT (no ngspice): returns the sim dict or raises NoVerdict. kind:
    "decay" (a full swing dying, before the window, to a 0.4 V wobble round mid-rail), "high" (settled at VDD), "short" (settled
    at 0 V, but the window is under two predicted periods)."""
    n_cross = ring.SETTLE_CYCLES + ring.MEASURE_CYCLES + 1
    if kind == "short":
        tstop = t_en + ring.SETTLE_CYCLES * predicted + predicted
    step = 0.01
    t = [k * step * 1e-9 for k in range(int(tstop / step) + 1)]
    v = []
    for x in t:
        ns = x * 1e9
        if kind == "high":
            v.append(vdd)
        elif kind == "short":
            v.append(0.0)
        else:   # a triangle round vdd/2 whose amplitude falls to 0.2 V after 10 ns
            amp = vdd / 2 if ns < 10 else 0.2
            ph = ((ns - t_en) / predicted) % 1.0 if ns > t_en else 0.0
            v.append(vdd / 2 + amp * (4 * ph - 1 if ph < 0.5 else 3 - 4 * ph))
    t_from = t_en + ring.SETTLE_CYCLES * predicted
    win = [y for x, y in zip(t, v) if t_from * 1e-9 <= x <= tstop * 1e-9]
    vals = {"vmin": min(win), "vmax": max(win), "vend": v[-5]}
    for k, x in enumerate(ring.rising_crossings(t, v, vdd / 2, t_en * 1e-9)[:n_cross], 1):
        vals[f"r{k}"] = x
    sim = ring.out_state(vals, t, v, n_cross, vdd, t_en, t_from, tstop, predicted, f"synthetic {kind}")
    sim["log"] = f"synthetic {kind}"
    return sim


def synthetic_damage(kind):
    return verdict.damage(lambda: ring.oscillation_check(synthetic(kind)),
                          expect=lambda d: "settles to a DC state" in d)


def flat(level, drift=0.0, meas_off=0.0, window_periods=3.0, vdd=1.2, predicted=5.0, t_en=1.0):
    """The DC-state gate on a made-up OUT that settles: from the window's start it drifts linearly from
    `level` by `drift` (fractions of VDD); ngspice's vmin is reported `meas_off` x VDD off the
    waveform's; the window spans `window_periods` predicted periods. (caught, detail) as the damage."""
    t_from = t_en + ring.SETTLE_CYCLES * predicted
    tstop = t_from + window_periods * predicted
    step = 0.01
    t = [k * step * 1e-9 for k in range(int(round(tstop / step)) + 1)]
    v = [vdd * (level + (drift * (x * 1e9 - t_from) / (tstop - t_from) if x * 1e9 > t_from else 0.0)) for x in t]
    win = [y for x, y in zip(t, v) if t_from * 1e-9 <= x <= tstop * 1e-9]
    vals = {"vmin": min(win) + meas_off * vdd, "vmax": max(win), "vend": v[-1]}
    n_cross = ring.SETTLE_CYCLES + ring.MEASURE_CYCLES + 1

    def check():
        sim = ring.out_state(vals, t, v, n_cross, vdd, t_en, t_from, tstop, predicted, "synthetic flat")
        sim["log"] = "synthetic flat"
        return ring.oscillation_check(sim)
    return verdict.damage(check, expect=lambda d: "settles to a DC state" in d)


# Each limit of the DC state (ring.DC_BAND, ring.SWING, ring.WAVE_AGREE, two predicted periods): a case
# just inside that is caught and one just past that is not, on each side.
FLAT_GATES = [
    ("OUT drifts 0.049 VDD over the window near 0 V (DC_BAND 0.05)", dict(level=0.0, drift=0.049), True),
    ("OUT drifts 0.051 VDD over the window near 0 V", dict(level=0.0, drift=0.051), False),
    ("OUT drifts down 0.049 VDD from VDD", dict(level=1.0, drift=-0.049), True),
    ("OUT drifts down 0.051 VDD from VDD", dict(level=1.0, drift=-0.051), False),
    ("OUT flat at 0.099 VDD (within SWING 0.10 of VSS)", dict(level=0.099), True),
    ("OUT flat at 0.101 VDD", dict(level=0.101), False),
    ("OUT flat at 0.901 VDD (within SWING 0.10 of VDD)", dict(level=0.901), True),
    ("OUT flat at 0.899 VDD", dict(level=0.899), False),
    ("measured vmin 0.009 VDD above the raw file's (WAVE_AGREE 0.01)", dict(level=0.0, drift=0.04, meas_off=0.009), True),
    ("measured vmin 0.011 VDD above the raw file's", dict(level=0.0, drift=0.04, meas_off=0.011), False),
    ("measured vmin 0.009 VDD below the raw file's", dict(level=0.05, meas_off=-0.009), True),
    ("measured vmin 0.011 VDD below the raw file's", dict(level=0.05, meas_off=-0.011), False),
    ("window of 2.01 predicted periods", dict(level=0.0, window_periods=2.01), True),
    ("window of 1.99 predicted periods", dict(level=0.0, window_periods=1.99), False),
]


# ---------------------------------------------------------------- the cases
def run(res, work):
    work = Path(work)
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    top_odd = ring.gen_ring.module_name(ADDER, ODD)
    cases = [
        # (name, function, args)
        ("even ring whose OUT settles at 0 V (fake tools): caught by both checks",
         even_case, (work / "dc", {}, True, True)),
        ("even ring whose OUT oscillates: simulation damage NOT caught (the check passes)",
         even_case, (work / "osc", {"FAKE_NGSPICE": "osc"}, True, False)),
        ("even ring whose OUT stays at mid-rail: simulation damage NOT caught (no verdict)",
         even_case, (work / "mid", {"FAKE_NGSPICE": "mid"}, True, False)),
        ("even ring, ngspice exits 1 after printing its measurements: simulation damage NOT caught",
         even_case, (work / "exit1", {"FAKE_NGSPICE": "exit1"}, True, False)),
        ("even ring, ngspice writes no raw file: simulation damage NOT caught",
         even_case, (work / "noraw", {"FAKE_NGSPICE": "noraw"}, True, False)),
        ("even ring, raw file ends half way through the run: simulation damage NOT caught",
         even_case, (work / "short", {"FAKE_NGSPICE": "short"}, True, False)),
        ("even ring, raw file holds fewer points than its header: simulation damage NOT caught",
         even_case, (work / "badraw", {"FAKE_NGSPICE": "badraw"}, True, False)),
        ("even ring, measurement vmin missing: simulation damage NOT caught",
         even_case, (work / "novmin", {"FAKE_NGSPICE": "novmin"}, True, False)),
        ("even ring, vmin printed as nan: simulation damage NOT caught",
         even_case, (work / "nan", {"FAKE_NGSPICE": "nan"}, True, False)),
        ("even ring, flat measurements but an oscillating raw file: simulation damage NOT caught",
         even_case, (work / "disagree", {"FAKE_NGSPICE": "disagree"}, True, False)),
        ("even ring, place and route fails: neither damage caught",
         even_case, (work / "or_fail", {"FAKE_OPENROAD": "fail"}, False, False)),
        ("even ring, OpenROAD's stats.txt lacks its CORE section: neither damage caught",
         even_case, (work / "nocore", {"FAKE_OPENROAD": "nocore"}, False, False)),
        ("even ring, routed netlist lacks a stage inverter (loop open): static damage NOT caught",
         even_case, (work / "open", {"FAKE_OPENROAD": "open"}, False, None)),
        ("even ring, merge fails: simulation damage NOT caught",
         even_case, (work / "merge_fail", {"FAKE_KLAYOUT": "fail"}, True, False)),
        ("even ring, Magic extraction fails: simulation damage NOT caught",
         even_case, (work / "magic_fail", {"FAKE_MAGIC": "fail"}, True, False)),
        ("even ring, Magic's netlist cut off (no .ends): simulation damage NOT caught",
         even_case, (work / "magic_cut", {"FAKE_MAGIC": "cut"}, True, False)),
        ("odd ring, Liberty lacks the adder's CI->CO arc when A&!B: FAIL naming ring, cell, corner, file",
         liberty_case, (work / "no_ci_co_arc", top_odd)),
        ("odd ring, period not measured (crossings after the 4th missing): FAIL naming ring, cell, corner, log",
         odd_case, (work / "nocross", {"FAKE_NGSPICE": "nocross"}, (top_odd, ADDER, "corner tt", "ngspice.log"))),
        ("odd ring, ngspice exits 1: FAIL naming ring, cell, corner, log",
         odd_case, (work / "odd_exit1", {"FAKE_NGSPICE": "exit1"}, (top_odd, ADDER, "corner tt", "ngspice.log"))),
    ]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futs = [(name, pool.submit(verdict.check, fn, *args)) for name, fn, args in cases]
        for name, f in futs:
            ok, detail = f.result()
            res.add("gates", name, ok, detail)

    # The bad-input case for a missing ngspice, given a PATH on which ngspice stays (the fakes): it
    # must fail rather than pass.
    ok, detail = verdict.check(ring_damage.missing_tool_case, "ngspice", isolated.path_with_fake(FAKES))
    res.add("gates", "ngspice-missing case with ngspice left on PATH: the case FAILs", ok is False, detail)

    # Verdicts on synthetic waveforms (no tools).
    caught, detail = synthetic_damage("decay")
    res.add("gates", "synthetic OUT dying to a wobble round mid-rail: NOT caught (neither state, no verdict)",
            not caught and "did not run to a verdict" in detail, detail)
    caught, detail = synthetic_damage("short")
    res.add("gates", "synthetic OUT flat but for under two predicted periods: NOT caught", not caught, detail)
    caught, detail = synthetic_damage("high")
    res.add("gates", "synthetic OUT settled at VDD over the whole window: caught", caught, detail)
    for what, kw, want in FLAT_GATES:
        caught, detail = flat(**kw)
        res.add("gates", f"even-ring DC gate, {what}: {'caught' if want else 'NOT caught'}", caught is want, detail)
