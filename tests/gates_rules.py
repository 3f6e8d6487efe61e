"""Gate tests of the house-rule checks (tests/house_rules.py): in a scratch git tree, each rule gets
one file that breaks it, which must be found, beside one that keeps it (the nearest case that is
allowed), which must not; the check of citations without the papers' folder must give no verdict."""
import shutil
import subprocess
from pathlib import Path

import house_rules as hr

README_OK = "# x\n\n    make          # build\n    make test     # check\n"
GOOD = {
    "README.md": README_OK,
    "docs/a.md": "Two New Low-Power and High-Performance Full Adders, section III; a kit name: nokit.\n"
                 "CDL written from the circuit.\n",
    "flow/ok.py": "# the damaged copies are the tests' (a comment may say what a check catches)\n"
                  "def build(netlist, stages):\n    return 'default'\n",
    "src/ok.cpp": "// the damage harness reads nothing here\nint route(int default_budget) { return 0; }\n",
    "tests/" + "cases/bug.patch": "# Deliberate test bug: the LEF writer drops one site (tests/x.py applies it to a copy).\n--- a\n+++ b\n",
    "tests/t.py": "CASE = 'tests/" + "cases/bug.patch'\n",
}
BAD = {   # rule: (file, text) that breaks it; built from pieces so this file does not break them itself
    "no paper cited by its reference file name": ("docs/b.md", "see 000_" + "92d08f844684cc1e.txt\n"),
    "no paper cited by its reference file name (readable name)": ("docs/c.md", "see paper-one" + ".txt\n"),
    "no wrong-kit name but nokit": ("tests/k.py", "PDK = 'no" + "_pdk'\n"),
    "no file says a person did what was done here": ("docs/d.md", "CDL hand" + "-written.\n"),
    "no test-only switch in src/, char/ or flow/ (a Python function)": ("flow/r.py", "def make_damage" + "d_ring(x):\n    pass\n"),
    "no test-only switch in src/, char/ or flow/ (an option)": ("flow/g.py", "ap.add_argument('--allow-" + "even')\n"),
    "no test-only switch in src/, char/ or flow/ (C++)": ("src/c.cpp", "bool in" + "ject_fault = false;\n"),
    "every patch under tests/ opens as a deliberate test bug": ("tests/" + "cases/quiet.patch", "--- a\n+++ b\n"),
    "every file a test names under tests/cases or tests/fixtures is in the tree": ("tests/u.py", "F = 'tests/" + "fixtures/absent.v'\n"),
    "README.md opens with `make` and `make test`": ("README.md", "# x\n" + "\n" * 20 + "    make\n    make test\n"),
}


def tree(work, files):
    shutil.rmtree(work, ignore_errors=True)
    for f, text in files.items():
        (work / f).parent.mkdir(parents=True, exist_ok=True)
        (work / f).write_text(text)
    subprocess.run(["git", "init", "-q"], cwd=work, check=True)
    return work


def run(res, work):
    work = Path(work)
    refs = work / "refs"
    refs.mkdir(parents=True, exist_ok=True)
    (refs / "paper-one.txt").write_text("a paper\n")
    good = dict(hr.checks(tree(work / "good", GOOD), refs))
    res.add("gates", "house rules: a tree that keeps every rule passes each", not any(good.values()),
            "; ".join(f"{k}: {v}" for k, v in good.items() if v) or "none found")
    for i, (case, (f, text)) in enumerate(BAD.items()):
        rule = case.split(" (")[0]
        got = dict(hr.checks(tree(work / f"bad{i}", {**GOOD, f: text}), refs))
        others = [k for k, v in got.items() if v and k != rule]
        res.add("gates", f"house rules: one file breaking '{case}' is found by that rule alone",
                bool(got.get(rule)) and not others, f"{got.get(rule)}; other rules: {others or 'none'}")
    try:
        hr.checks(tree(work / "norefs", GOOD), work / "absent")
        res.add("gates", "house rules: no papers' folder is no verdict", False, "the check ran without the papers")
    except Exception as e:  # noqa: BLE001
        res.add("gates", "house rules: no papers' folder is no verdict", "no reference papers" in str(e), str(e))
