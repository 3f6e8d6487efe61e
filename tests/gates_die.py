"""Gate tests of the test die's checks (flow/die/die_*.py) and of its damage rows (tests/die_damage.py):
each case breaks what one check reads (the simulator, the testbench's verdict, the LVS or DRC runner's
log and database, the damage edit's target, a step of `make die-all` or `make die-lvs`) and the check
must say FAIL, or for a damage NOT caught; a few controls give
the same functions a good input, which must pass or be caught. Cases that need another PATH or a fake
kit runner run in a child Python with that environment (tests/lib/isolated.py); the rest call the
functions directly on files in their own folder. Seconds in all: no OpenROAD, DRC or LVS is run.

    run(res, work)   res.add("gates", "<what is broken>: <expected outcome>", ok, detail) per case
"""
import os
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path[:0] = [str(HERE / "lib"), str(ROOT / "flow" / "die")]
import die_damage  # noqa: E402  tests/die_damage.py (it puts flow/ and flow/die/ on the path)
import die_drc  # noqa: E402
import die_lvs  # noqa: E402
import die_views  # noqa: E402
import gen_die  # noqa: E402
import isolated  # noqa: E402
from verdict import NoVerdict  # noqa: E402

FAKES = isolated.FAKE_TOOLS / "die"
HANG_GUARD_S = 3   # the tiny hang guard given to a simulation whose vvp never ends


def _fake(folder, name, src=None):
    """A copy of tests/cases/tools/die/<src or name> in `folder` (made executable there)."""
    return isolated.fake_tool(folder, name, (FAKES / (src or name)).read_text())


def _child(code, env=None):
    """(value, stderr) of `code` run by a child Python that has imported the die's modules and
    tests/die_damage.py; no JSON is (None, output)."""
    pre = (f"sys.path.insert(0, {str(ROOT / 'flow' / 'die')!r})\n"
           "import die_damage, die_drc, die_sim, gen_die\nfrom pathlib import Path\n")
    return isolated.run_py(pre + code, env=env, hang_s=600)


def _sim_damage_in_child(work, env=None, make="die_damage.damage_adder_outputs", **kw):
    args = "".join(f", {k}={v!r}" for k, v in kw.items())
    code = (f"print(json.dumps(die_damage.sim_damage(gen_die.NETLIST, Path({str(work)!r}), False, {make}{args})))")
    return _child(code, env)


def _not_caught(got, *words):
    """A damage row that must be NOT caught, its detail naming each of `words`."""
    value, err = got
    if value is None:
        return False, f"the child gave no answer: {err[-400:]}"
    caught, detail = value
    return not caught and "NOT caught" in detail and all(w in detail for w in words), detail[:400]


def _caught(got, *words):
    value, err = got
    if value is None:
        return False, f"the child gave no answer: {err[-400:]}"
    caught, detail = value
    return bool(caught) and all(w in detail for w in words), detail[:400]


# ---------------------------------------------------------------- gate-level simulation
def sim_cases(res, work):
    # no iverilog on the child's PATH (the folder that holds it left out)
    env = {"PATH": isolated.path_without("iverilog")}
    res.add("gates", "die: damaged netlist, iverilog missing from PATH: NOT caught",
            *_not_caught(_sim_damage_in_child(work / "no_iverilog", env), "iverilog not found"))

    # iverilog there, vvp not: a folder with only iverilog, the real folders without either
    only_iverilog = work / "only_iverilog"
    only_iverilog.mkdir(parents=True, exist_ok=True)
    real = shutil.which("iverilog")
    if real:
        (only_iverilog / "iverilog").unlink(missing_ok=True)
        (only_iverilog / "iverilog").symlink_to(real)
    env = {"PATH": os.pathsep.join([str(only_iverilog), isolated.path_without("iverilog", "vvp")])}
    res.add("gates", "die: damaged netlist, vvp missing from PATH: NOT caught",
            *_not_caught(_sim_damage_in_child(work / "no_vvp", env), "vvp not found"))

    # a vvp that never ends, stopped by a tiny hang guard passed as an argument
    hang = _fake(work / "hang_tools", "vvp", "hang/vvp")
    env = {"PATH": isolated.path_with_fake(hang)}
    res.add("gates", f"die: damaged netlist, vvp hangs (guard {HANG_GUARD_S} s): NOT caught",
            *_not_caught(_sim_damage_in_child(work / "hang", env, hang_s=HANG_GUARD_S), "hang guard"))
    # the same hang on the good netlist: the plain check is a FAIL, not a pass
    value, err = _child(f"print(json.dumps(die_sim.sim_check(gen_die.NETLIST, Path({str(work / 'hang_good')!r}), "
                        f"False, hang_s={HANG_GUARD_S})))", env)
    res.add("gates", f"die: good netlist, vvp hangs (guard {HANG_GUARD_S} s): simulation check FAIL",
            value is not None and value[0] is False and "hang guard" in value[1],
            (value[1] if value else err)[:400])

    # a testbench that ends without a verdict line
    tb = work / "tb_silent.v"
    tb.write_text('module tb_cc_die;\n  initial begin\n    $display("TB INFO nothing checked");\n'
                  '    $finish;\n  end\nendmodule\n')
    res.add("gates", "die: damaged netlist, testbench prints no verdict: NOT caught",
            *_not_caught(_sim_damage_in_child(work / "silent_tb", tb=str(tb)), "no verdict"))

    # a damaged netlist that uses a cell without a Verilog model
    code = ("def no_model(src, dst):\n"
            "    Path(dst).write_text(Path(src).read_text().replace('cc_inv_1 ', 'cc_inv_nomodel_1 '))\n"
            "    return 'cc_inv_1 renamed cc_inv_nomodel_1'\n"
            f"print(json.dumps(die_damage.sim_damage(gen_die.NETLIST, Path({str(work / 'no_model')!r}), False, no_model)))")
    res.add("gates", "die: damaged netlist with a cell without a model: NOT caught",
            *_not_caught(_child(code), "no Verilog model for cc_inv_nomodel_1"))

    # control: the same function on the real damaged netlist, tools present
    res.add("gates", "die: damaged netlist (S and CO swapped), simulation runs: caught",
            *_caught(_sim_damage_in_child(work / "real"), "caught: TB FAIL scan"))

    # the damage edits finding nothing to change: a FAIL naming what they looked for
    plain = work / "no_targets.v"
    plain.write_text("module cc_die (a);\n  input a;\nendmodule\n")
    inst = f"u_arr_{gen_die.short(gen_die.FULL_ADDERS[-1])}_0"
    caught, detail = die_damage.sim_damage(plain, work / "edit_adder", False, die_damage.damage_adder_outputs)
    res.add("gates", "die: adder damage edit matches nothing: FAIL naming the instance it looked for",
            not caught and "damage not made" in detail and inst in detail, detail[:300])
    caught, detail = die_damage.sim_damage(plain, work / "edit_chain", False, die_damage.damage_scan_chain)
    res.add("gates", "die: scan chain damage edit matches nothing: FAIL naming what it looked for",
            not caught and "damage not made" in detail and ".A1(cap[2])" in detail, detail[:300])


# ---------------------------------------------------------------- LVS (damaged core reference)
def lvs_cases(res, work):
    work.mkdir(parents=True, exist_ok=True)
    pins = die_lvs.parse_cdl(Path(die_views.VIEWS["kit"]["cdl"]).read_text())["sg13g2_mux2_1"][0]
    ref = work / "core_ref.cdl"
    ref.write_text(".SUBCKT cc_die_core " + " ".join(f"n_{p}" for p in pins) + "\n"
                   "Xu_mux_c " + " ".join(f"n_{p}" for p in pins) + " sg13g2_mux2_1\n.ENDS\n")
    gds = work / "core.gds"
    gds.write_bytes(b"\0" * 64)   # the fake runner never reads it; the check only needs the file
    kit_py = _fake(work / "fake", "kit_python") / "kit_python"

    def lvs_damage(mode, run, gds=gds, ref=ref):
        code = (f"print(json.dumps(die_damage.lvs_damage(Path({str(gds)!r}), Path({str(ref)!r}), 'cc_die_core', "
                f"Path({str(work / run)!r}))))")
        return _child(code, {"PYTHON_EXE": str(kit_py), "FAKE_KIT": mode})

    res.add("gates", "die: damaged LVS reference, runner log without a verdict line: NOT caught",
            *_not_caught(lvs_damage("noverdict", "noverdict"), "no verdict"))
    res.add("gates", "die: damaged LVS reference, runner writes a mismatch then exits 139: NOT caught",
            *_not_caught(lvs_damage("crash", "crash"), "exit 139"))
    missing = work / "no_such_core.gds"
    res.add("gates", "die: damaged LVS reference, core GDS missing: NOT caught",
            *_not_caught(lvs_damage("mismatch", "nogds", gds=missing), str(missing)))
    res.add("gates", "die: damaged LVS reference, runner says match: NOT caught",
            *_not_caught(lvs_damage("match", "match"), "the check passed"))
    # control: the runner says mismatch, the damage is caught
    res.add("gates", "die: damaged LVS reference, runner says mismatch: caught",
            *_caught(lvs_damage("mismatch", "mismatch"), "u_mux_c with A0 (n_A0) and A1 (n_A1) swapped", "caught: mismatch"))
    # the damage edit finding no scan mux: a FAIL naming what it looked for
    nomux = work / "core_ref_nomux.cdl"
    nomux.write_text(".SUBCKT cc_die_core a\nXu_inv0 a b sg13g2_inv_1\n.ENDS\n")
    caught, detail = die_damage.lvs_damage(gds, nomux, "cc_die_core", work / "nomux")
    res.add("gates", "die: mux swap edit matches nothing: FAIL naming what it looked for",
            not caught and "damage not made" in detail and repr(die_damage.MUX_CALL) in detail, detail[:300])

    # the per-circuit summary and the pad defects of a run without a (readable) lvsdb name the file
    empty = work / "no_lvsdb"
    empty.mkdir(exist_ok=True)
    s = die_lvs.lvs_summary(empty)
    res.add("gates", "die: LVS summary without an lvsdb: says so, naming the folder",
            s.startswith("no lvsdb") and str(empty) in s and die_lvs.unmatched(s) == [s], s)
    garbled = work / "garbled_lvsdb"
    garbled.mkdir(exist_ok=True)
    (garbled / "x.lvsdb").write_text("#%lvsdb-klayout\nJ(\n  this is not a database\n")
    s = die_lvs.lvs_summary(garbled)
    res.add("gates", "die: LVS summary of a garbled lvsdb: says so, naming the file",
            s.startswith("no summary of") and "x.lvsdb" in s, s)
    d = die_lvs.pad_defects(gds, "sg13g2_IOPadIn", ref, empty)
    res.add("gates", "die: pad defects without an lvsdb: not measured (never 'none found')",
            len(d) == 1 and d[0].startswith("not measured") and str(empty) in d[0], d[0])


# ---------------------------------------------------------------- DRC and density
def drc_cases(res, work):
    work.mkdir(parents=True, exist_ok=True)
    gds = work / "die.gds"
    gds.write_bytes(b"\0" * 64)
    kit_py = _fake(work / "fake", "kit_python") / "kit_python"

    def drc(mode, density=False):
        fn = "density_checks" if density else "drc_checks"
        run = work / (("density_" if density else "drc_") + mode)
        code = (f"checks, rows = die_drc.{fn}(Path({str(gds)!r}), Path({str(run)!r}))\n"
                "print(json.dumps([checks, rows]))")
        value, err = _child(code, {"PYTHON_EXE": str(kit_py), "FAKE_KIT": mode})
        return (value, err) if value is not None else ([[("child", False, err[-400:])], []], err)

    for density, what in ((False, "DRC"), (True, "density")):
        cases = (("exit1", "runner exits 1 with no verdict and no lyrdb", "exit 1 without its verdict line"),
                 ("empty_lyrdb", "runner leaves an empty lyrdb", "does not parse as a lyrdb"),
                 ("truncated_lyrdb", "runner leaves a truncated lyrdb", "does not parse as a lyrdb"))
        if not density:
            cases += (("deck_exception", "one deck raised, runner exits 0", "logged an error"),)
        for mode, broken, words in cases:
            (checks, rows), _ = drc(mode, density)
            fails = [c for c in checks if not c[1]]
            ok = bool(checks) and len(fails) == len(checks) and all(words in c[2] for c in checks) and not rows
            res.add("gates", f"die: {what}, {broken}: every row FAIL", ok,
                    f"{len(fails)} of {len(checks)} rows FAIL; " + (checks[0][2][:300] if checks else "no rows"))
        # controls: the runner's clean and violating runs give their verdicts
        (checks, rows), _ = drc("clean", density)
        res.add("gates", f"die: {what}, runner finishes clean (control): rows PASS",
                bool(checks) and all(c[1] for c in checks), "; ".join(f"{c[0]}: {c[2]}" for c in checks)[:400])
        (checks, rows), _ = drc("violations", density)
        first = checks[0] if checks else ("", True, "no rows")
        res.add("gates", f"die: {what}, runner finds 2 M1.b markers (control): a FAIL counting them",
                not first[1] and "2 errors: M1.b 2" in first[2], first[2][:300])

    # --parse-only without the exit code the run kept: no verdict
    run = work / "parse_only"
    run.mkdir(exist_ok=True)
    checks, rows = die_drc.drc_checks(gds, run, parse_only=True)
    res.add("gates", "die: DRC --parse-only without the run's exit code: every row FAIL",
            bool(checks) and not any(c[1] for c in checks) and "exit_code" in checks[0][2], checks[0][2][:300])

    # the lyrdb reader alone: empty, truncated, no items section
    for name, text in (("an empty", ""), ("a truncated", "<?xml version='1.0'?>\n<report-database>\n <items>\n  <item>"),
                       ("an items-less", "<?xml version='1.0'?>\n<report-database>\n <categories/>\n</report-database>\n")):
        p = work / f"{name.split()[-1]}.lyrdb"
        p.write_text(text)
        try:
            got = f"read as {dict(die_drc.lyrdb_counts(p))}"
            ok = False
        except NoVerdict as e:
            got, ok = str(e), str(p) in str(e)
        res.add("gates", f"die: lyrdb_counts on {name} lyrdb: no verdict naming the file", ok, got[:300])


# ---------------------------------------------------------------- make die-all
def make_cases(res, work):
    """`make die-all` and `make die-lvs` with a fake $(PYTHON_EXE) in a folder of its own (a file `cells`
    stands for the library, so `die: cells` has nothing to make; the fake fails when one of its arguments
    is FAKE_FAIL): a failing step, the flow's or its damage rows', must fail the target; the damage rows
    run even when the flow step before them failed, and the later steps still run."""
    work.mkdir(parents=True, exist_ok=True)
    (work / "cells").touch()
    py = _fake(work / "fake", "make_python") / "make_python"
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEFILES")}
    die, dmg = "flow/die/die.py", "tests/die_damage.py"
    make_die = [f"{die} build", f"{dmg} build"]
    every = make_die + [f"{die} drc", f"{die} density", f"{die} lvs", f"{dmg} lvs"]
    cases = (("die-all", "drc", True, every, "step drc fails: target fails, later steps run"),
             ("die-all", "density", True, every, "step density fails: target fails, later steps run"),
             ("die-all", "lvs", True, every, "step lvs fails: target fails, later steps run"),
             ("die-all", die, True, make_die,
              "make die fails: its damage rows still run, target fails, nothing after it runs"),
             ("die-all", dmg, True, make_die, "the damage rows of make die fail: target fails, nothing after it runs"),
             ("die-all", "none", False, every, "every step passes (control): target passes"),
             ("die-lvs", die, True, [f"{die} lvs", f"{dmg} lvs"],
              "flow step fails: its damage row still runs, target fails"),
             ("die-lvs", dmg, True, [f"{die} lvs", f"{dmg} lvs"], "its damage row fails: target fails"))
    for target, fail, must_fail, want, what in cases:
        name = f"die: make {target}, {what}"
        log = work / f"steps_{target}_{Path(fail).stem}.log"
        log.unlink(missing_ok=True)
        try:
            r = subprocess.run(["make", "-s", "-C", str(work), "-f", str(ROOT / "flow" / "Makefile.inc"), target,
                                f"PYTHON_EXE={py}"], env=dict(env, FAKE_LOG=str(log), FAKE_FAIL=fail),
                               capture_output=True, text=True, timeout=120)
        except (OSError, subprocess.TimeoutExpired) as e:
            res.add("gates", name, False, f"make did not run: {e}")
            continue
        steps = log.read_text().splitlines() if log.exists() else []
        ok = (r.returncode != 0) == must_fail and steps == want
        res.add("gates", name, ok, f"make exit {r.returncode}, steps run: {'; '.join(steps) or 'none'}"
                + (f"; {r.stderr.strip()[-200:]}" if r.returncode and not must_fail else ""))


def run(res, work):
    work = Path(work)
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    sim_cases(res, work / "sim")
    lvs_cases(res, work / "lvs")
    drc_cases(res, work / "drc")
    make_cases(res, work / "make")
