"""Gate tests of the unmet list (tests/lib/unmet.py, tests/targets.py) and of `make release`
(tools/release.py): a listed check that fails is a miss and does not fail the run; a listed check that
passes, a failing check not listed, a row naming no check, a check without a verdict and a stale row
each fail it; an UNMET.md that is missing or garbled fails it; `make release` refuses to tag while a
row remains and tags when none does. Each case runs in its own folder under `work`, with fake checks
(no tool runs)."""
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE / "lib"))
import unmet  # noqa: E402
import targets  # noqa: E402
import target_majn_leak  # noqa: E402
from tech import ROOT  # noqa: E402

HEAD = "# list\n\nfree text\n\n" + unmet.HEADER + "\n" + unmet.RULE + "\n"


def fake(ok, measured="3.0x", report="r.md"):
    """A target check that gives `ok` (or raises when ok is 'raise')."""
    def fn(ctx):
        if ok == "raise":
            raise RuntimeError("fake tool missing")
        return ok, measured, report
    return fn


def row(cid, what="w", measured="3.0x", report="r.md", target="<= 2x"):
    return f"| {cid} | {what} | {measured} | {report} | {target} |\n"


def gate(work, listed_text, checks):
    """Runs targets.run on fake checks {id: fn} against an UNMET.md holding `listed_text`: the Results."""
    import run_tests
    work.mkdir(parents=True, exist_ok=True)
    path = work / "UNMET.md"
    path.write_text(listed_text)
    res = run_tests.Results(echo=False)
    fakes = {cid: targets.Target("w", "<= 2x", fn) for cid, fn in checks.items()}
    targets.run(res, targets.Ctx(ROOT, work, work, work / "run", None, []), unmet_path=path, out_dir=work / "out",
                targets=fakes)
    return res


def statuses(res):
    return {name.split(":")[0]: ("MISS" if ok is None else "PASS" if ok else "FAIL", detail)
            for _, name, ok, detail in res.rows}


def judged(res_, name, res, want, text=None):
    """One case: the gate's Results `res` must hold exactly the statuses `want` {id: status}, and the
    failure detail must hold `text` where given."""
    got = statuses(res)
    ok = {k: v[0] for k, v in got.items()} == want and (text is None or any(text in d for _, d in got.values()))
    res_.add("gates", f"unmet list: {name}", ok, "; ".join(f"{k} {s}: {d[:90]}" for k, (s, d) in got.items()))


def behaviours(res, work):
    two = {"a": fake(False), "b": fake(False)}
    r = gate(work / "miss", HEAD + row("a") + row("b"), two)
    judged(res, "listed checks that fail are misses, not failures", r, {"a": "MISS", "b": "MISS"})
    res.add("gates", "unmet list: misses are not counted as failures", r.failed == 0 and r.missed == 2,
            f"failed {r.failed}, missed {r.missed}")
    # each term of the verdict, one item at a time while the rest stay misses
    r = gate(work / "met", HEAD + row("a") + row("b"), {"a": fake(False), "b": fake(True)})
    judged(res, "a listed check that passes fails ('met: remove its row')", r, {"a": "MISS", "b": "FAIL"},
           "met: remove its row")
    r = gate(work / "unlisted", HEAD + row("a"), two)
    judged(res, "a failing check that is not listed fails", r, {"a": "MISS", "b": "FAIL"}, "not met and not in UNMET.md")
    r = gate(work / "unknown", HEAD + row("a") + row("b") + row("zz"), two)
    judged(res, "a row whose check id does not exist fails", r, {"a": "MISS", "b": "MISS", "UNMET.md row zz": "FAIL"},
           "names no check")
    r = gate(work / "noverdict", HEAD + row("a") + row("b"), {"a": fake(False), "b": fake("raise")})
    judged(res, "a listed check with no verdict fails (a miss must be measured)", r, {"a": "MISS", "b": "FAIL"},
           "no verdict")
    r = gate(work / "stale", HEAD + row("a") + row("b", measured="2.9x"), two)
    judged(res, "a row whose measured figure differs from the run fails (stale)", r, {"a": "MISS", "b": "FAIL"},
           "stale")
    r = gate(work / "target", HEAD + row("a") + row("b", target="<= 3x"), two)
    judged(res, "a row whose target differs from the check's fails (stale)", r, {"a": "MISS", "b": "FAIL"}, "stale")
    r = gate(work / "pass", HEAD, {"a": fake(True), "b": fake(True)})
    judged(res, "an unlisted check that passes passes", r, {"a": "PASS", "b": "PASS"})


def garbled(res, work):
    """UNMET.md that cannot be read: the gate fails (a FAIL row naming the file and line)."""
    two = {"a": fake(False)}
    cases = {"missing": None, "no header": "# list\n\n| id | what |\n|---|---|\n| a | w |\n",
             "a row with 4 cells": HEAD + "| a | w | 3.0x | r.md |\n",
             "text after the table": HEAD + row("a") + "\nmore prose\n",
             "a check listed twice": HEAD + row("a") + row("a"),
             "no rule line": "# list\n\n" + unmet.HEADER + "\n" + row("a")}
    for name, text in cases.items():
        w = work / "garbled" / name.replace(" ", "_")
        if text is None:
            import run_tests
            w.mkdir(parents=True, exist_ok=True)
            r = run_tests.Results(echo=False)
            targets.run(r, targets.Ctx(ROOT, w, w, w / "run", None, []), unmet_path=w / "UNMET.md", targets={
                cid: targets.Target("w", "<= 2x", fn) for cid, fn in two.items()})
        else:
            r = gate(w, text, two)
        bad = [d for _, n, ok, d in r.rows if n == "UNMET.md read" and ok is False]
        res.add("gates", f"unmet list: UNMET.md {name} fails the run", bool(bad) and r.failed >= 1, (bad or ["no FAIL"])[0])


def update(res, work):
    """make unmet-update rewrites the columns of listed rows from the last run and adds none."""
    w = work / "update"
    r = gate(w, HEAD + row("a", measured="old", report="old.md"), {"a": fake(False, "4.0x", "new.md"), "b": fake(False)})
    unmet.update(w / "UNMET.md", w / "out" / "targets.json")
    rows = unmet.read(w / "UNMET.md")
    ok = [(x["check"], x["measured"], x["report"]) for x in rows] == [("a", "4.0x", "new.md")]
    res.add("gates", "unmet list: unmet-update rewrites the listed row's figure, adds no row", ok and r.failed >= 1,
            str(rows))


def said(r):
    """The release script's own line (make adds its error line after it)."""
    lines = [l for l in r.stderr.splitlines() if "release" in l and "make:" not in l]
    return lines[-1] if lines else (r.stderr.strip() or "no message")[-200:]


def release(res, work):
    """`make release` in a scratch repository holding the project's Makefile, release script and gate."""
    w = work / "release"
    shutil.rmtree(w, ignore_errors=True)
    for f in ("Makefile", "flow/Makefile.inc", "tools/release.py", "tests/lib/unmet.py"):
        (w / f).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / f, w / f)

    def sh(*cmd):
        return subprocess.run(list(cmd), cwd=w, capture_output=True, text=True)

    def make_release(tag):
        return sh("make", "--no-print-directory", "release", f"VERSION={tag}", f"PYTHON_EXE={sys.executable}")

    (w / "UNMET.md").write_text(HEAD + row("a") + row("b"))
    sh("git", "init", "-q")
    sh("git", "config", "user.name", "cinder-carry test")     # the scratch repository's own identity:
    sh("git", "config", "user.email", "test@invalid")        # CI runs with an empty HOME
    sh("git", "commit", "-qm", "t", "--allow-empty")
    sh("git", "add", "-A")
    sh("git", "commit", "-qm", "rows")
    r = make_release("v0.0-test")
    tags = sh("git", "tag", "-l").stdout.split()
    res.add("gates", "make release refuses while UNMET.md holds a row (no tag made)",
            r.returncode != 0 and "refused" in r.stderr and "a, b" in r.stderr and not tags,
            said(r) + f"; tags {tags}")
    (w / "UNMET.md").write_text(HEAD)
    r = make_release("v0.0-test")
    tags = sh("git", "tag", "-l").stdout.split()
    res.add("gates", "make release refuses a tree with uncommitted changes", r.returncode != 0 and not tags
            and "uncommitted" in r.stderr, said(r))
    sh("git", "commit", "-qam", "met")
    r = make_release("v0.0-test")
    tags = sh("git", "tag", "-l").stdout.split()
    res.add("gates", "make release tags when UNMET.md holds no row", r.returncode == 0 and tags == ["v0.0-test"],
            f"exit {r.returncode}: {r.stdout.strip()} {r.stderr.strip()[-200:]}; tags {tags}")
    (w / "UNMET.md").unlink()
    sh("git", "commit", "-qam", "gone")
    r = make_release("v0.1-test")
    res.add("gates", "make release refuses when UNMET.md is missing", r.returncode != 0 and "missing" in r.stderr,
            said(r))


def run(res, work):
    work = Path(work)
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    behaviours(res, work)
    garbled(res, work)
    update(res, work)
    release(res, work)
    target_cases(res, work / "targets")
    target_majn_leak.gate_cases(res, work / "majn_leak")   # the judging of one target, on synthetic figures


# ---------------------------------------------------------------- each target's own limit
SPEED = ("Written by `char/bench_speed.py` from one run pinned with taskset to {cores} cores.\n\n"
         "**Every cell x 3 corners: {wall} s wall** (target 600 s).\n\n"
         "| cell | old CPU s (25 points) | new CPU s (49 points) | ratio | ratio per grid point |\n|---|---|---|---|---|\n"
         "{rows}")


def target_ctx(work, files, cells=("cc_fa_a_1", "cc_fa_b_1")):
    """A scratch tree holding `files` {path: text}; the target checks read it through a Ctx."""
    shutil.rmtree(work, ignore_errors=True)
    for f, text in files.items():
        (work / f).parent.mkdir(parents=True, exist_ok=True)
        (work / f).write_text(text)
    return targets.Ctx(work, work / "cells", work / "views", work / "run", None, list(cells), kit_lef=work / "kit.lef")


def outcome(fn, ctx):
    try:
        ok, measured, _ = fn(ctx)
        return ok, measured
    except Exception as e:  # noqa: BLE001
        return None, f"no verdict: {type(e).__name__}: {e}"


def case(res, name, got, want, text=None):
    ok = got[0] is want and (text is None or text in got[1])
    res.add("gates", f"targets: {name}", ok, f"{'met' if got[0] else 'no verdict' if got[0] is None else 'not met'}: {got[1]}")


def speed_rows(*ratios):
    return "".join(f"| cc_{c} | 1.0 | 1.0 | 1.0 | {r} |\n" for c, r in ratios)


def lef(*cells):
    return "".join(f"MACRO {c}\n  SIZE {w} BY 3.78 ;\nEND {c}\n" for c, w in cells)


def lib(v, t, cells=""):
    return f"library (x) {{\n  nom_voltage : {v};\n  nom_temperature : {t};\n{cells}}}\n"


def target_cases(res, work):
    work = Path(work)
    lim = targets.CHAR_WALL_S
    for wall, want in ((lim, True), (lim + 1, False)):
        c = target_ctx(work / f"wall{wall}", {"docs/reports/char_speed.md": SPEED.format(cores=2, wall=wall, rows=speed_rows(("a", 30)))})
        case(res, f"char-10min {wall} s against {lim} s: {'met' if want else 'not met'}", outcome(targets.char_10min, c), want)
    c = target_ctx(work / "wall3", {"docs/reports/char_speed.md": SPEED.format(cores=3, wall=100, rows=speed_rows(("a", 30)))})
    case(res, "char-10min measured on 3 cores: no verdict", outcome(targets.char_10min, c), None, "3 cores")
    c = target_ctx(work / "wallnone", {"docs/reports/char_speed.md": "no figures\n"})
    case(res, "char-10min from a report without its line: no verdict", outcome(targets.char_10min, c), None)
    x = targets.CHAR_CHEAPER
    for ratios, want, name in (((("a", x), ("b", 40)), True, f"least {x}x"),
                               ((("a", x - 0.1), ("b", 40)), False, f"least {x - 0.1:g}x, the other 40x"),
                               ((("b", 40), ("a", x - 0.1)), False, f"least {x - 0.1:g}x given second"),
                               ((("a", 40), ("b", 40)), True, "both 40x")):
        c = target_ctx(work / f"cheap{len(name)}{want}", {"docs/reports/char_speed.md": SPEED.format(cores=2, wall=100, rows=speed_rows(*ratios))})
        got = outcome(targets.char_20x, c)
        case(res, f"char-20x judges the least ratio ({name}): {'met' if want else 'not met'}", got, want,
             None if want else "(cc_a)")
    a = targets.XOR_AREA
    kit_cells = (("sg13g2_xor2_1", 10.0), ("sg13g2_xnor2_1", 10.0))
    for ours, want, name in (((("cc_xor2_1", round(10 * a, 3)), ("cc_xnor2_1", 9.0)), True, f"{a:.2f}x and 0.90x"),
                             ((("cc_xor2_1", round(10 * a + 0.01, 3)), ("cc_xnor2_1", 9.0)), False, "XOR2 just past, XNOR2 within"),
                             ((("cc_xor2_1", 9.0), ("cc_xnor2_1", round(10 * a + 0.01, 3))), False, "XNOR2 just past, XOR2 within")):
        c = target_ctx(work / f"xor{len(name)}", {"views/cc_cells.lef": lef(*ours), "kit.lef": lef(*kit_cells)})
        got = outcome(targets.xor_area, c)
        worst = max(ours, key=lambda o: o[1])[0]
        case(res, f"xor-area judges the greater ratio ({name}): {'met' if want else 'not met'}", got, want,
             None if want else f"(worst {worst})")
    c = target_ctx(work / "xornone", {"views/cc_cells.lef": lef(("cc_xor2_1", 9.0)), "kit.lef": lef(*kit_cells)})
    case(res, "xor-area without cc_xnor2_1 in the LEF: no verdict", outcome(targets.xor_area, c), None, "cc_xnor2_1")
    dev = targets.MAJ16_DEVICES
    for n, want in ((dev, True), (dev + 1, False)):
        body = "".join(f"M{i} a b c VSS sg13_lv_nmos\n" for i in range(n - 1)) + "MC1 A X A A sg13_lv_pmos\n"
        c = target_ctx(work / f"maj{n}", {"cells/cc_fa_maj16_1/cc_fa_maj16_1.cdl": f".SUBCKT cc_fa_maj16_1 A X\n{body}.ENDS\n"})
        case(res, f"maj16-16t with {n} devices (one a MOS capacitor): {'met' if want else 'not met'}",
             outcome(targets.maj16_16t, c), want, f"{n} devices")
    want_lv = targets.CORNERS_1V5
    full = {f"views/cc_cells_{i}.lib": lib(v, t) for i, (v, t) in enumerate(want_lv)}
    case(res, "corners-1v5 with the three 1.5 V corners: met", outcome(targets.corners_1v5, target_ctx(work / "c3", full)), True)
    short = dict(full)
    short["views/cc_cells_1.lib"] = lib(want_lv[1][0] + 0.01, want_lv[1][1])
    case(res, "corners-1v5 with the slow corner 10 mV off: not met", outcome(targets.corners_1v5, target_ctx(work / "c2", short)),
         False, f"{want_lv[1][0]:.2f} V")
    rcell = lambda name, power: (f"  cell ({name}) {{\n    pin (R) {{\n      direction : input;\n" +  # noqa: E731
                                 ("      internal_power () {\n        rise_power (scalar) { values (\"1\"); }\n      }\n" if power else "") +
                                 "    }\n  }\n")
    both = {f"views/cc_cells_{i}.lib": lib(1.2, 25, rcell("cc_x_1", True) + rcell("cc_y_1", True)) for i in range(3)}
    case(res, "liberty-reset-energy with internal_power on every R: met",
         outcome(targets.reset_pin_power, target_ctx(work / "r_ok", both)), True)
    one = dict(both)
    one["views/cc_cells_2.lib"] = lib(1.2, 25, rcell("cc_x_1", True) + rcell("cc_y_1", False))
    case(res, "liberty-reset-energy with one cell's R bare in one Liberty: not met, naming it",
         outcome(targets.reset_pin_power, target_ctx(work / "r_one", one)), False, "cc_y_1 (1 of 3")
    none = {"views/cc_cells_0.lib": lib(1.2, 25, "  cell (cc_z_1) {\n  }\n")}
    case(res, "liberty-reset-energy with no reset cell at all: no verdict",
         outcome(targets.reset_pin_power, target_ctx(work / "r_none", none)), None)
    die = lambda whole, core: ("| LVS of the whole die (kit run_lvs.py, deep) | " + whole + " | x NoMatch; y Mismatch |\n"  # noqa: E731
                               "| LVS of the core (die without the pad library) | " + core + " | match |\n")
    case(res, "die-lvs whole die PASS: met", outcome(targets.die_lvs, target_ctx(work / "d_ok", {"docs/reports/die.md": die("PASS", "PASS")})), True)
    case(res, "die-lvs whole die FAIL with the core passing: not met",
         outcome(targets.die_lvs, target_ctx(work / "d_bad", {"docs/reports/die.md": die("FAIL", "PASS")})), False, "2 kit")
    case(res, "die-lvs without its row: no verdict",
         outcome(targets.die_lvs, target_ctx(work / "d_none", {"docs/reports/die.md": "# die\n"})), None)
    netlist = lambda rings, copies: ("module cc_die (a);\n" + "".join(f"  cc_ro_{x[3:]}_11 u_{x} (.EN(a));\n" for x in rings) +  # noqa: E731
                                     "".join(f"  {x} u_arr_{x} (.A(a));\n" for x in copies) + "endmodule\n")
    ab = ("cc_fa_a_1", "cc_fa_b_1")
    case(res, "die-adders with a ring and a copy of each: met",
         outcome(targets.die_adders, target_ctx(work / "a_ok", {"flow/die/cc_die.v": netlist(ab, ab)})), True)
    case(res, "die-adders with one adder's ring missing: not met, naming it",
         outcome(targets.die_adders, target_ctx(work / "a_ring", {"flow/die/cc_die.v": netlist(ab[:1], ab)})), False, "cc_fa_b_1")
    case(res, "die-adders with one adder's copies missing: not met, naming it",
         outcome(targets.die_adders, target_ctx(work / "a_copy", {"flow/die/cc_die.v": netlist(ab, ab[1:])})), False, "cc_fa_a_1")
