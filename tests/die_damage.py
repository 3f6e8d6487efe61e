#!/usr/bin/env python3
"""Damaged copies of the test die's inputs, made by the tests (flow/die/ knows nothing of them), and the
rows that say whether the die's checks catch them. Each damage is an edit of a COPY; the check is the
die's own (flow/die/), run on that copy through its ordinary inputs.

- the netlist with one adder's S and CO swapped, and with the scan chain cut short: the gate-level
  simulation (die_sim.simulate) must fail in the scan capture;
- the core LVS reference with the scan mux u_mux_c's data inputs swapped: the core LVS must mismatch;
- a cell missing from a copy of a LEF, a Liberty or a GDS (ours, the kit's, the pads'): the pre-check
  (die_views.check_inputs) must stop the flow naming the cell.

    python3 tests/die_damage.py build   # make die, after flow/die/die.py build: the routed netlist damaged
                                        #   (S and CO swapped), the bad inputs
    python3 tests/die_damage.py lvs     # make die-lvs, after flow/die/die.py lvs: the core reference damaged
    python3 tests/die_damage.py quick   # the generated netlist damaged both ways, the bad inputs
                                        #   (tests/run_tests.py group die calls quick_rows)

Each writes its rows into build/flow/die/results.json as the step "<step> damage", shown in
build/reports/die.md after the flow step's own rows; exit 1 on any FAIL.
"""
import argparse
import re
import shutil
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path[:0] = [str(HERE / "lib"), str(ROOT / "flow" / "die")]
import die_views  # noqa: E402  (first: it puts flow/ and tests/lib/ on the path)
import copies  # noqa: E402  tests/lib/copies.py: damaged view copies, damage_row
import die_lvs  # noqa: E402
import die_par  # noqa: E402
import die_results  # noqa: E402
import die_sim  # noqa: E402
import gen_die  # noqa: E402
from copies import DamageNotMade, damage_row  # noqa: E402
from die_views import TOP, VIEWS, WORK  # noqa: E402

DETAIL = 300   # characters of a simulation damage row's detail kept (the FAIL lines repeat per vector)


# ---------------------------------------------------------------- gate-level simulation
def scan_failure(detail):
    """The damages of the adder array and the scan chain are seen by the scan capture."""
    return "TB FAIL scan" in detail


def sim_damage(src, work, flat, make, expect=scan_failure, **kw):
    """(caught, detail): the gate-level simulation of a copy of `src` (work/<name>) damaged by
    make(src, dst) -> what it changed. Caught only when the testbench ran to its verdict and failed in
    the scan capture; a simulation that could not run (no tool, a hang, no verdict) catches nothing."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    bad = work / Path(src).name
    return damage_row(lambda: make(src, bad), lambda: die_sim.simulate(bad, work, flat, **kw), expect)


def _find(pattern, text, where, flags=0):
    m = re.search(pattern, text, flags)
    if m is None:
        raise DamageNotMade(f"looked for {pattern!r} in {where}, found nothing")
    return m


def damage_adder_outputs(src, dst):
    """The second adder type's first array instance with S and CO swapped: the scan capture must see it."""
    text = Path(src).read_text()
    inst = f"u_arr_{gen_die.short(gen_die.FULL_ADDERS[-1])}_0"
    m = _find(rf"{inst}\s*\((.*?)\);", text, src, re.S)
    body = m.group(1)
    s = _find(r"\.S\(([^)]*)\)", body, f"the pins of {inst} in {src}").group(1)
    co = _find(r"\.CO\(([^)]*)\)", body, f"the pins of {inst} in {src}").group(1)
    if s.strip() == co.strip():
        raise DamageNotMade(f"{inst} in {src}: S and CO on the same net {s}, nothing to swap")
    new = body.replace(f".S({s})", ".S(@@S@@)").replace(f".CO({co})", f".CO({s})").replace(".S(@@S@@)", f".S({co})")
    Path(dst).write_text(text[:m.start(1)] + new + text[m.end(1):])
    return f"{inst}: S and CO swapped"


def damage_scan_chain(src, dst):
    """cap[3]'s scan input taken from cap[1] instead of cap[2]: one flip-flop left out of the chain."""
    text = Path(src).read_text()
    old, new = ".A1(cap[2])", ".A1(cap[1])"
    if old not in text:
        raise DamageNotMade(f"looked for {old!r} in {src}, found nothing")
    Path(dst).write_text(text.replace(old, new, 1))
    return "cap[3]'s scan input from cap[1]"


# ---------------------------------------------------------------- core LVS
# the scan mux u_mux_c as a subcircuit call in the core reference (write_cdl names it Xu_mux_c)
MUX_CALL = r"^X\S*u_mux_c\s.*$"


def damage_mux_reference(src, dst, kit_cdl=VIEWS["kit"]["cdl"]):
    """The core reference with the scan mux u_mux_c's two data inputs swapped (pins of sg13g2_mux2_1 in
    the kit CDL's order). Raises DamageNotMade naming what it looked for when there is nothing to swap."""
    text = Path(src).read_text()
    m = re.search(MUX_CALL, text, re.M)
    if m is None:
        raise DamageNotMade(f"looked for a line {MUX_CALL!r} in {src}, found nothing")
    parts = m.group(0).split()
    subs = die_lvs.parse_cdl(Path(kit_cdl).read_text())
    if "sg13g2_mux2_1" not in subs:
        raise DamageNotMade(f"looked for .SUBCKT sg13g2_mux2_1 in {kit_cdl}, found nothing")
    pins = subs["sg13g2_mux2_1"][0]
    if parts[-1] != "sg13g2_mux2_1" or len(parts) != len(pins) + 2 or not {"A0", "A1"} <= set(pins):
        raise DamageNotMade(f"{parts[0]} in {src} is not a call of sg13g2_mux2_1 with its pins {' '.join(pins)}")
    a0, a1 = pins.index("A0") + 1, pins.index("A1") + 1
    if parts[a0] == parts[a1]:
        raise DamageNotMade(f"{parts[0]} in {src}: A0 and A1 both on {parts[a0]}, nothing to swap")
    what = f"{parts[0][1:]} with A0 ({parts[a0]}) and A1 ({parts[a1]}) swapped"
    parts[a0], parts[a1] = parts[a1], parts[a0]
    Path(dst).write_text(text.replace(m.group(0), " ".join(parts), 1))
    return what


def lvs_damage(gds, ref_cdl, top, run_dir, kit_cdl=VIEWS["kit"]["cdl"]):
    """(caught, detail): LVS of `gds` against a copy of `ref_cdl` damaged by damage_mux_reference
    (run_dir + '.cdl'). Caught only when the LVS ran to its verdict and it is a mismatch; an LVS that
    could not run (a missing layout, a crash, a log without a verdict) catches nothing."""
    run_dir = Path(run_dir)
    dmg = run_dir.with_name(run_dir.name + ".cdl")

    def check():
        ok, detail, summary = die_lvs.run_lvs(gds, dmg, top, run_dir)
        return ok, detail + ("" if ok else "; not matched: " + "; ".join(die_lvs.unmatched(summary)))
    return damage_row(lambda: damage_mux_reference(ref_cdl, dmg, kit_cdl), check,
                      expect=lambda d: d.startswith("mismatch"))


# ---------------------------------------------------------------- bad inputs
def bad_input_cases(work):
    """A cell missing from a LEF, a Liberty or a GDS (ours, the kit's, the pads'): the flow must stop
    before OpenROAD with a message naming the cell. A copy that could not be made, or a pre-check that
    could not run, is a FAIL naming why."""
    work = Path(work)
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    libs = VIEWS["ours"]["libs"]

    def variant(fam, **kw):
        v = {k: dict(d) for k, d in VIEWS.items()}
        v[fam].update(kw)
        return v

    # (what, cell, copy edit, src, copy name, the views with the copy in place of src)
    cases = [
        ("our cell missing from the LEF", "cc_fa_pt10r_1", copies.drop_lef_macro, VIEWS["ours"]["lef"], "no_fa.lef",
         lambda p: variant("ours", lef=p)),
        ("our cell missing from a Liberty", "cc_fa_mirror_1", copies.drop_liberty_cell, libs[-1] if libs else None,
         "no_fa.lib", lambda p: variant("ours", libs=libs[:-1] + [p])),
        ("our cell missing from the GDS", "cc_inv_1", copies.drop_gds_cell, VIEWS["ours"]["gds"], "no_inv.gds",
         lambda p: variant("ours", gds=p)),
        ("tap missing from the GDS", "cc_tap", copies.drop_gds_cell, VIEWS["ours"]["gds"], "no_tap.gds",
         lambda p: variant("ours", gds=p)),
        ("kit flip-flop missing from the LEF", "sg13g2_dfrbp_1", copies.drop_lef_macro, VIEWS["kit"]["lef"],
         "no_dff.lef", lambda p: variant("kit", lef=p)),
        ("kit mux missing from the Liberty", "sg13g2_mux2_1", copies.drop_liberty_cell, VIEWS["kit"]["libs"][0],
         "no_mux.lib", lambda p: variant("kit", libs=[p])),
        ("input pad missing from the GDS", "sg13g2_IOPadIn", copies.rename_gds_cell, VIEWS["io"]["gds"], "no_padin.gds",
         lambda p: variant("io", gds=p)),
    ]
    results = []
    for what, cell, edit, src, name, views in cases:
        row = f"bad input stops the flow: {what}"
        p = work / name
        try:
            if src is None:
                raise DamageNotMade(f"no Liberty of our cells in {ROOT / 'views'}")
            edit(src, p, cell)
        except Exception as e:  # noqa: BLE001  no copy: nothing for the pre-check to stop on
            results.append((row, False, f"damage not made: {type(e).__name__}: {e}"))
            continue
        try:
            errors = die_views.check_inputs(gen_die.NETLIST, views(p))
        except Exception as e:  # noqa: BLE001  a pre-check that did not run stops nothing
            results.append((row, False, f"no verdict: {type(e).__name__}: {e}"))
            continue
        named = [e for e in errors if re.search(rf"\b{re.escape(cell)}\b", e)]
        results.append((row, bool(named),
                        named[0] if named else ("; ".join(errors) or "no error: the flow would run on")))
    return results


# ---------------------------------------------------------------- the rows of each step
def build_rows():
    """After `die.py build`: the routed netlist with S and CO swapped (a FAIL when there is none), and
    the bad inputs."""
    return sims_and_bad_inputs([("gate-level simulation catches a damaged netlist", die_par.PAR / f"{TOP}.v",
                                 "sim_damaged", True, damage_adder_outputs)])


def sims_and_bad_inputs(sims):
    """The rows of simulation damages [(name, source netlist, work folder, flat, make)], then the bad
    inputs, with their wall times."""
    checks, times = [], {}
    t = time.time()
    for name, src, folder, flat, make in sims:
        caught, detail = sim_damage(src, WORK / folder, flat, make)
        checks.append((name, caught, detail[:DETAIL]))
    times["simulation"] = time.time() - t
    t = time.time()
    checks += bad_input_cases(WORK / "bad")
    times["bad-input cases"] = time.time() - t
    return checks, times


def lvs_rows():
    """After `die.py lvs`: the core layout it wrote against a damaged copy of the core reference it wrote
    (a FAIL naming the file when either is missing)."""
    t = time.time()
    caught, detail = lvs_damage(die_lvs.CORE_GDS, die_lvs.CORE_REF, die_lvs.CORE_TOP, WORK / "lvs_core_damaged")
    return [("core LVS catches a damaged reference", caught, detail[:600])], \
        {"LVS core against the damaged reference": time.time() - t}


def quick_rows():
    """The generated netlist damaged both ways, and the bad inputs."""
    return sims_and_bad_inputs([
        ("gate-level simulation catches a damaged netlist", gen_die.NETLIST, "qsim_damaged", False, damage_adder_outputs),
        ("gate-level simulation catches a broken scan chain", gen_die.NETLIST, "qsim_chain", False, damage_scan_chain)])


ROWS = {"build": (build_rows, "Damaged copies and bad inputs (make die: tests/die_damage.py build)"),
        "lvs": (lvs_rows, "Damaged core reference (make die-lvs: tests/die_damage.py lvs)"),
        "quick": (quick_rows, "Damaged netlists and bad inputs (tests group die: tests/die_damage.py)")}


def save(step, checks, times):
    """The rows into results.json as "<step> damage", shown after the step's own (die_results)."""
    die_results.save_results(f"{step} damage", checks, times, title=ROWS[step][1], follows=step)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("step", choices=sorted(ROWS))
    a = ap.parse_args()
    checks, times = ROWS[a.step][0]()
    return die_results.finish(f"{a.step} damage", checks, times, title=ROWS[a.step][1], follows=a.step)


if __name__ == "__main__":
    sys.exit(main())
