"""The test die's results: each step's rows and wall times in build/flow/die/results.json, and
build/reports/die.md rewritten from every step run so far. A step's rows may be followed in the report
by the rows another script wrote about that step (`follows`), e.g. the tests' damaged copies."""
import json
import os
import time

from die_views import ROOT, TOP, WORK

RESULTS = WORK / "results.json"
REPORT = ROOT / "build" / "reports" / "die.md"
# the flow's steps in report order, with their titles
STEPS = (("build", "Build (make die)"), ("drc", "DRC (make die-drc)"), ("density", "Density (make die-density)"),
         ("lvs", "LVS (make die-lvs)"), ("quick", "Quick checks (tests group die)"))


def load_results():
    return json.loads(RESULTS.read_text()) if RESULTS.exists() else {}


def save_results(step, checks, times, extra=None, title=None, follows=None):
    """Keeps the rows of `step`; `title` heads its section (a flow step has its own), `follows` names the
    step after whose section it is shown."""
    res = load_results()
    res[step] = dict(checks=checks, times=times, extra=extra or {}, when=time.strftime("%Y-%m-%d %H:%M:%S"))
    if title:
        res[step]["title"] = title
    if follows:
        res[step]["follows"] = follows
    RESULTS.parent.mkdir(parents=True, exist_ok=True)
    RESULTS.write_text(json.dumps(res, indent=1))
    write_report(res)


def _section(r, title):
    L = [f"## {title}", "", f"Run {r['when']}.", "", "| check | result | detail |", "|---|---|---|"]
    for name, ok, detail in r["checks"]:
        detail = str(detail).replace(str(ROOT) + "/", "").replace("|", "/")
        L.append(f"| {name} | {'PASS' if ok else 'FAIL'} | {detail} |")
    e = r.get("extra", {})
    for key, title2 in (("drc_sets", "Errors by rule and set"), ("density", "Density by layer")):
        if key in e and e[key]:
            L += ["", f"{title2}:", "", "| set / layer | rule | count or value |", "|---|---|---|"]
            for a, b, c in e[key]:
                L.append(f"| {a} | {b} | {c} |")
    return L + ["", "| step | seconds |", "|---|---|"] + [f"| {k} | {v:.1f} |" for k, v in r["times"].items()] + [""]


def write_report(res):
    L = [f"# Test die: {TOP}", "",
         "Written by `flow/die/die.py` (`make die`, `make die-drc`, `make die-density`, `make die-lvs`) and, for "
         "the damaged copies and bad inputs, by `tests/die_damage.py` (run by `make die` and `make die-lvs` after "
         "the flow step); every figure below comes from the last run of each step.", ""]
    b = res.get("build", {}).get("extra", {})
    if b:
        L += ["## Die", "",
              f"- die {b['die'][0]:.1f} x {b['die'][1]:.1f} um, core rows {b['core'][0]:.2f} x {b['core'][1]:.2f} um "
              f"({b['kit_rows']} kit rows of 3.78 um, a gap of {b.get('gap_rows', 1)} kit row, {b['our_rows']} rows of 7.56 um above)",
              f"- pads: {b['pads']}",
              f"- logic cells: {b['logic']} (ours {b['ours']}, kit {b['kit']}); taps {b['taps']}, fill cells "
              f"(cc_fill_*, sg13g2_fill_*) {b['fills']}, kit decap cells "
              f"{sum(n for m, n in b['masters'].items() if 'decap' in m)}",
              "- cells by master: " + ", ".join(f"{m} {n}" for m, n in sorted(b["masters"].items())), ""]
    shown = set()
    for step, title in STEPS:
        for s, r in [(step, res.get(step))] + [(k, v) for k, v in res.items() if v.get("follows") == step]:
            if r is not None:
                L += _section(r, title if s == step else r.get("title", s))
                shown.add(s)
    for s, r in res.items():   # a step of no known place still shows, last
        if s not in shown:
            L += _section(r, r.get("title", s))
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("\n".join(L) + "\n")


def finish(step, checks, times, extra=None, **kw):
    """Saves the step (save_results), prints its rows; 1 on any FAIL, else 0."""
    save_results(step, checks, times, extra, **kw)
    for name, ok, detail in checks:
        print(f"{'PASS' if ok else 'FAIL'}  {name}: {detail}")
    failed = sum(not ok for _, ok, _ in checks)
    print(f"{len(checks) - failed} passed, {failed} failed; report {os.path.relpath(REPORT, ROOT)}")
    return 1 if failed else 0
