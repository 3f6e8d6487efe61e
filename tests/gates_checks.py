"""Gate tests of the checks in tests/ (the block's damages in tests/block_damage.py) and flow/block.py:
each check touched by "a check that cannot run fails" gets a case that removes or garbles its input
and must fail, and each damage check a case in which its check cannot run, so the damage must NOT
count as caught. Beside them, the same gate on a good or truly damaged input, which must pass or be
caught. Each case is small (a fake runner, a missing or truncated file, a child process whose PATH
lacks a tool) and runs in a folder of its own under `work`; an environment change is made in a child
process only (lib/isolated.py)."""
import shutil
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE / "lib"))
sys.path.insert(0, str(HERE.parent / "flow"))
import isolated  # noqa: E402
import kit  # noqa: E402
import verdict  # noqa: E402
from tech import ROOT, Tech  # noqa: E402

FAKE = ROOT / "tests" / "cases" / "tools" / "kit"
CELLS = ROOT / "build" / "cells"


def _raises(fn, *a, **kw):
    """(True, message) when fn raised NoVerdict (or another error), (False, what it returned) if not."""
    try:
        got = fn(*a, **kw)
    except Exception as e:  # noqa: BLE001
        return True, f"{type(e).__name__}: {e}"
    return False, f"returned {got!r}"


def kit_runners(res, work):
    """tests/lib/kit.py: the DRC runner's exit code, deck logs, verdict line and database must agree;
    the LVS runner's exit code and verdict line likewise."""
    gds = CELLS / "checks" / "cc_inv_1_tapped.gds"
    runner = FAKE / "fake_run_drc.py"
    got = kit.drc(gds, "clean", work / "drc_clean", runner=runner)
    res.add("gates", "kit DRC: a finished clean run (fake runner) reads as 0 errors", got == {}, str(got))
    got = kit.drc(gds, "violations", work / "drc_viol", runner=runner)
    res.add("gates", "kit DRC: a finished run with one marker reads as 1 error", got == {"M1.b": 1}, str(got))
    for case, what in [("crash_after_empty_db", "the runner died after writing an empty database"),
                       ("empty_db_no_decks", "an empty database, exit 0, no deck logged its end"),
                       ("maximal_missing", "the maximal deck did not finish"),
                       ("passed_but_markers", "verdict line 'passed' with markers in the database"),
                       ("truncated_db", "a database cut off half way"),
                       ("no_db", "no database written")]:
        ok, detail = _raises(kit.drc, gds, case, work / f"drc_{case}", runner=runner)
        res.add("gates", f"kit DRC: {what}: no verdict, never 0 errors", ok, detail)
    # The real runner on a layout cut off half way, and on no layout at all.
    cut = work / "cut.gds"
    data = gds.read_bytes()
    cut.write_bytes(data[:len(data) // 2])
    ok, detail = _raises(kit.drc, cut, "cc_inv_1_tapped", work / "drc_cut")
    res.add("gates", "kit DRC (real runner): a GDS cut off half way: no verdict", ok, detail[:300])
    ok, detail = _raises(kit.drc, work / "absent.gds", "cc_inv_1_tapped", work / "drc_absent")
    res.add("gates", "kit DRC (real runner): a missing GDS: no verdict", ok, detail[:300])

    lvs_runner = FAKE / "fake_run_lvs.py"
    cdl = work / "any.cdl"
    cdl.write_text("* unused by the fake runner\n")
    for case, want in [("match", (True,)), ("mismatch", (False,))]:
        got = kit.lvs(gds, cdl, case, work / f"lvs_{case}", runner=lvs_runner)
        res.add("gates", f"kit LVS: a finished run that says {case} reads so", got[0] == want[0], got[1])
    for case, what in [("no_verdict", "exit 0 and no verdict line"), ("crash_after_match", "a match printed, then exit 1"),
                       ("both", "both verdict lines")]:
        ok, detail = _raises(kit.lvs, gds, cdl, case, work / f"lvs_{case}", runner=lvs_runner)
        res.add("gates", f"kit LVS: {what}: no verdict", ok, detail)


def damage_harness(res, work, drc_one, lvs_one, sim_one):
    """tests/damage.py: a damaged copy whose check cannot run is not caught (each kind of check), and
    the DRC charging of the combined run catches nothing when that run gave no verdict."""
    import damage
    import run_tests
    missing = work / "absent_tapped.gds"
    for check, cell in [("drc:M1.b", "cc_inv_1"), ("lvs", "cc_inv_1"), ("sim", "cc_buf_1")]:
        kind = damage.Damage(f"a check that cannot run ({check})", cell, None, check)
        caught, detail = damage.caught(kind, 900 + len(check), missing, f"{cell}_tapped", drc_one, lvs_one, sim_one)
        res.add("gates", f"damage harness: the {check} check cannot run (no GDS): NOT caught", not caught, detail[:300])
    # A damaged copy whose DRC passed is not caught either (the check ran, but did not fail).
    kind = damage.Damage("no damage at all", "cc_inv_1", None, "drc:M1.b")
    caught, detail = damage.caught(kind, 999, CELLS / "checks" / "cc_inv_1_tapped.gds", "cc_inv_1_tapped",
                                   drc_one, lvs_one, sim_one)
    res.add("gates", "damage harness: an undamaged copy (DRC clean): NOT caught", not caught, detail[:300])
    # Simulation of a cell whose extraction lacks its pins (another cell's layout under its name).
    ok, detail = _raises(sim_one, "cc_xor2_1", CELLS / "checks" / "cc_inv_1_tapped.gds", None, "_gate_lacks_pins")
    res.add("gates", "simulation of an extraction without the cell: no verdict (was: caught)", ok, detail[:300])
    counts = {"cc_inv_1": {}, "cc_inv_1_damaged": {"M1.b": 2}}
    got = run_tests.drc_charged_alone(None, [], "no verdict: the combined run died", "cc_inv_1", {"M1.b"}, "x")
    res.add("gates", "combined DRC run without a verdict: its damaged copies NOT caught", not got[0], got[1])
    got = run_tests.drc_charged_alone(counts, [], None, "cc_inv_1", {"M1.b"}, "x")
    res.add("gates", "combined DRC run: M1.b charged to the damaged copy alone: caught", got[0], got[1])
    counts["cc_inv_1"] = {"M1.b": 1}
    got = run_tests.drc_charged_alone(counts, [], None, "cc_inv_1", {"M1.b"}, "x")
    res.add("gates", "combined DRC run: the undamaged twin charged too: NOT caught", not got[0], got[1])
    got = run_tests.drc_charged_alone({"cc_inv_1": {}, "cc_inv_1_damaged": {}}, [], None, "cc_inv_1", {"M1.b"}, "x")
    res.add("gates", "combined DRC run: nothing charged to the damaged copy: NOT caught", not got[0], got[1])
    # The combined DRC run of the drc group (and the abutment array's) giving no verdict: every cell's row
    # and both damaged copies' rows fail (a fake runner that exits 1 without a verdict line).
    rows = run_tests.Results(echo=False)
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=2) as pool:
        run_tests.run_drc(rows, ["cc_inv_1", "cc_tielo"], pool, {}, work=work / "drc_all", runner=FAKE / "fake_run_drc.py")
    bad = [r for r in rows.rows if r[2]]
    want = {"cc_inv_1 (alone between taps)", "cc_tielo (alone between taps)",
            "cc_abutment_array (every cell beside every cell)"}
    failed = {r[1] for r in rows.rows if not r[2] and "no verdict" in r[3]}
    dmg = [r for r in rows.rows if r[0] == "damage"]
    res.add("gates", "drc group whose DRC runs give no verdict: every cell, the array and both damages FAIL",
            not bad and want <= failed and len(dmg) == 2 and all("NOT caught" in r[3] for r in dmg),
            f"{len(rows.rows)} rows, passed {[r[1] for r in bad]}; " + "; ".join(f"{r[1]}: {r[3][:80]}" for r in rows.rows))
    # A group that stops is a FAIL row, not a lost run.
    rows = run_tests.Results(echo=False)
    run_tests.run_group(rows, "g", lambda: 1 / 0, {}, 0.0)
    res.add("gates", "a test group that raises is a FAIL naming it", rows.failed == 1 and "ZeroDivisionError"
            in rows.rows[0][3], str(rows.rows[:1]))


def views_checks(res, work):
    """tests/views.py: a NaN is equal to nothing; OpenSTA missing or hung is no verdict and catches no
    damage; a Liberty without the cell's arc, or a LEF without pin rectangles, is no pass."""
    import views
    good = work / "a.lib"
    good.write_text('library (x) { cell (c) { pin (Y) { timing () { cell_rise (t) { values ("0.1, 0.2"); } } } } }\n')
    nan = work / "b.lib"
    nan.write_text(good.read_text().replace("0.2", "nan"))
    for a, b, order in [(good, nan, "regenerated"), (nan, good, "committed")]:
        ok, detail = verdict.check(views.liberty_equal, a, b)
        res.add("gates", f"Liberty equality: a NaN in the {order} file: unequal", not ok, detail)
    ok, detail = verdict.check(views.liberty_equal, nan, nan)
    res.add("gates", "Liberty equality: a NaN in both files: unequal", not ok, detail)
    inf = work / "c.lib"
    inf.write_text(good.read_text().replace("0.2", "-inf"))
    ok, detail = verdict.check(views.liberty_equal, good, inf)
    res.add("gates", "Liberty equality: -inf in the regenerated file: unequal", not ok, detail)
    ok, detail = verdict.check(views.liberty_equal, good, good)
    res.add("gates", "Liberty equality: the same finite file twice: equal", ok, detail)

    lib = ROOT / "views" / "cc_cells_typ_1p20V_25C.lib"
    text = lib.read_text()
    s = text.index("  cell (cc_majn_1)")
    no_majn = work / "no_majn.lib"
    no_majn.write_text(text[:s] + text[text.index("  cell (", s + 10):])
    code = ("import views, verdict, json\nfrom pathlib import Path\n"
            f"print(json.dumps(verdict.damage(views.sta_reads, Path({str(no_majn)!r}), work=Path({str(work / 'sta_none')!r}),"
            " expect=lambda d: 'cc_majn_1' in d)))")
    got, err = isolated.run_py(code, env={"PATH": isolated.path_without("sta")})
    res.add("gates", "OpenSTA not on PATH (child process): the Liberty damage NOT caught",
            got is not None and got[0] is False and "not on PATH" in got[1], str(got or err)[:300])
    fake = isolated.fake_tool(work / "hang", "sta", "sleep 30\n")
    code = ("import views, verdict, json\nfrom pathlib import Path\nfrom char import pex\npex.HANG_S = 2  # this child only\n"
            f"print(json.dumps(verdict.damage(views.sta_reads, Path({str(no_majn)!r}), work=Path({str(work / 'sta_hang')!r}),"
            " expect=lambda d: 'cc_majn_1' in d)))")
    got, err = isolated.run_py(code, env={"PATH": isolated.path_with_fake(fake)})
    res.add("gates", "OpenSTA hangs past its guard (child process, guard 2 s): the Liberty damage NOT caught",
            got is not None and got[0] is False and "hang guard" in got[1], str(got or err)[:300])
    fake = isolated.fake_tool(work / "silent", "sta", "exit 0\n")
    got, err = isolated.run_py(
        "import views, verdict, json\nfrom pathlib import Path\n"
        f"print(json.dumps(verdict.check(views.sta_reads, Path({str(lib)!r}), work=Path({str(work / 'sta_silent')!r}))))",
        env={"PATH": isolated.path_with_fake(fake)})
    res.add("gates", "OpenSTA exits 0 and prints nothing: no verdict, FAIL",
            got is not None and got[0] is False and "no verdict" in got[1], str(got or err)[:300])

    ok, detail = verdict.damage(views.resim_arc, "cc_nothing_1", lib, "tt", ROOT / "build" / "char" / "pex", work / "resim")
    res.add("gates", "arc re-simulation of a cell not in the Liberty: NOT caught as a halved delay", not ok, detail[:300])
    for fn, what, expect in [(views.lef_equal, "LEF", lambda d: " differs from " in d),
                             (views.liberty_equal, "Liberty", lambda d: "committed" in d and "regenerated" in d)]:
        ok, detail = verdict.damage(fn, work / "absent_damaged_copy", lib, expect=expect)
        res.add("gates", f"committed-equals-regenerated {what} check on a damaged copy that was never written: "
                "NOT caught", not ok, detail[:300])
    lef = work / "no_rects.lef"
    lef.write_text("MACRO cc_inv_1\n  PIN A\n  END A\nEND cc_inv_1\n")
    ok, detail = verdict.check(views.lef_pins_on_shapes, lef, CELLS / "cc_cells.gds", Tech())
    res.add("gates", "LEF pin check on a LEF without one RECT: FAIL", not ok, detail)
    ok, detail = verdict.damage(views.lef_pins_on_shapes, CELLS / "cc_cells.lef", work / "absent.gds", Tech(),
                                expect=lambda d: "cc_fa_mirror_1/A " in d)
    res.add("gates", "LEF pin check without its GDS: the moved pin NOT caught", not ok, detail[:300])


def xor_traced(res, work):
    """tests/run_tests.py: the traced-cell damage of the XOR check is caught only when the XOR ran."""
    import run_tests
    kit_gds = kit.STDCELL / "gds" / "sg13g2_stdcell.gds"
    ok, detail = verdict.damage(run_tests.traced_differs, kit_gds, work / "real", Tech())
    res.add("gates", "XOR: a kit inverter traced into our template (real run): caught", ok, detail[:300])
    ok, detail = verdict.damage(run_tests.traced_differs, work / "absent_kit.gds", work / "absent", Tech())
    res.add("gates", "XOR: the traced-cell damage without the kit GDS: NOT caught", not ok, detail[:300])


def block_checks(res, work):
    """flow/block.py: the gate-level simulation and the LVS of the block decide only when they ran to
    their verdict; a damaged netlist or reference (tests/block_damage.py) is caught only so."""
    import block
    import block_damage
    net = block.NETLIST
    ok, detail = block_damage.sim_catches_damage(net, work / "sim_real")
    res.add("gates", "block simulation: the XOR2 made an XNOR2 (real run): caught", ok, detail[:300])
    code = ("import block_damage, json\nfrom pathlib import Path\n"
            f"print(json.dumps(block_damage.sim_catches_damage(Path({str(net)!r}), Path({str(work / 'sim_noiv')!r}))))")
    got, err = isolated.run_py(code, env={"PATH": isolated.path_without("iverilog")})
    res.add("gates", "block simulation without iverilog (child process): the damage NOT caught",
            got is not None and got[0] is False and "iverilog" in got[1], str(got or err)[:300])
    fake = isolated.fake_tool(work / "hang", "vvp", "sleep 30\n")
    code = ("import block, block_damage, json\nfrom pathlib import Path\nblock.HANG_S = 2  # this child only\n"
            f"print(json.dumps(block_damage.sim_catches_damage(Path({str(net)!r}), Path({str(work / 'sim_hang')!r}))))")
    got, err = isolated.run_py(code, env={"PATH": isolated.path_with_fake(fake)})
    res.add("gates", "block simulation whose vvp hangs past its guard (child, 2 s): the damage NOT caught",
            got is not None and got[0] is False and "hang guard" in got[1], str(got or err)[:300])
    fake = isolated.fake_tool(work / "hang_or", "openroad", "sleep 30\n")
    code = ("import block, json\nfrom pathlib import Path\nblock.HANG_S = 2  # this child only\n"
            "try:\n    block.place_and_route(Path(%r))\n    print(json.dumps('ran on'))\n"
            "except block.NoVerdict as e:\n    print(json.dumps(str(e)))\n") % str(work / "or_hang")
    got, err = isolated.run_py(code, env={"PATH": isolated.path_with_fake(fake)})
    res.add("gates", "block OpenROAD still running past its guard (child, 2 s): no verdict",
            isinstance(got, str) and "hang guard" in got, str(got or err)[:300])
    for out, want, what in [("TB PASS 256\n", True, "a full pass"),
                            ("TB FAIL a=1 b=2 p=0 want 2\nTB FAIL 1 errors\n", False, "a closing failure"),
                            ("TB PASS 255\n", None, "a pass over 255 of 256 vectors"),
                            ("TB FAIL a=1 b=2 p=0 want 2\n", None, "a run cut off before its closing line"),
                            ("", None, "no output")]:
        try:
            got = block.tb_verdict(0, out, "sim.log")[0]
        except verdict.NoVerdict:
            got = None
        res.add("gates", f"block testbench verdict from {what}: {want if want is not None else 'no verdict'}",
                got is want, repr(out))
    try:
        block.tb_verdict(139, "TB PASS 256\n", "sim.log")
        ok = False
    except verdict.NoVerdict:
        ok = True
    res.add("gates", "block testbench: a pass printed, then vvp crashed (exit 139): no verdict", ok)
    two_inv4 = ROOT / "tests" / "cases" / "gates" / "block_two_inv4.cdl"
    ok, detail = block_damage.lvs_catches_damage(work / "absent.gds", two_inv4, work / "lvs_absent")
    res.add("gates", "block LVS against a damaged reference without a layout: NOT caught", not ok, detail[:300])
    cdl = work / "no_inv4.cdl"
    cdl.write_text(".SUBCKT cc_mult4s a b\nX1 a b cc_inv_1\n.ENDS\n")
    ok, detail = block_damage.lvs_catches_damage(CELLS / "cc_cells.gds", cdl, work / "lvs_noedit")
    res.add("gates", "block LVS damage whose edit finds no cc_inv_4 to move: NOT caught", not ok and "cc_inv_4" in detail,
            detail[:300])


def report_rows(res, work):
    """tests/report.py: a cell the run gave no result for is a FAIL row in sim.md, never left out."""
    import report
    tech = Tech()
    x = {"kind": "logic", "ok": True, "full_swing": True, "transitions": 56,
         "levels": {"Y": {"high_min": 1.19, "low_max": 0.01, "high_min_load": 1.2, "low_max_load": 0.0}},
         "mismatches": []}
    out = report.write_sim({"cc_inv_1": {"sim": {"tt": x}}}, ["cc_inv_1", "cc_buf_1"], tech, ["tt"], work / "sim.md")
    text = out.read_text()
    res.add("gates", "sim.md: a cell without a result is a FAIL row", "| cc_buf_1 | tt |" in text and "no result" in text,
            text.splitlines()[-1])


def run(res, work):
    from run_tests import drc_one, lvs_one, sim_one
    work = Path(work)
    shutil.rmtree(work, ignore_errors=True)
    for name, fn in [("kit", lambda w: kit_runners(res, w)),
                     ("damage", lambda w: damage_harness(res, w, drc_one, lvs_one, sim_one)),
                     ("views", lambda w: views_checks(res, w)),
                     ("xor", lambda w: xor_traced(res, w)),
                     ("block", lambda w: block_checks(res, w)),
                     ("report", lambda w: report_rows(res, w))]:
        (work / name).mkdir(parents=True)
        fn(work / name)
