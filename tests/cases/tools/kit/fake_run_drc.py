"""A fake of the kit's run_drc.py for the gate tests of tests/lib/kit.py (tests/gates_checks.py): it
writes what a run in trouble leaves behind, chosen by --topcell=<case>. Never a DRC."""
import sys
from pathlib import Path

args = dict(a[2:].split("=", 1) for a in sys.argv[1:] if a.startswith("--") and "=" in a)
case, run = args["topcell"], Path(args["run_dir"])
EMPTY = ('<?xml version="1.0" encoding="utf-8"?>\n<report-database><categories/><cells/>'
         '<top-cell>{0}</top-cell><items/></report-database>\n')
ONE = ('<?xml version="1.0" encoding="utf-8"?>\n<report-database><categories><category><name>M1.b</name>'
       '</category></categories><cells><cell><name>{0}</name></cell></cells><top-cell>{0}</top-cell><items>'
       '<item><category>\'M1.b\'</category><cell>{0}</cell><values><value>edge-pair: (0,0;1,0)|(0,0.1;1,0.1)</value>'
       '</values></item></items></report-database>\n')
LOG = {"main": "main", "maximal": "sg13g2_maximal"}  # the deck logs' names, as the runner's
DONE = {"main": "KLayout DRC run for tables 'main' completed in 1 seconds\n",
        "maximal": "KLayout DRC run for maximum ruleSet completed in 1 seconds\n"}
PASSED = "KLayout DRC Check Passed: No DRC violations detected in the layout.\n"
FAILED = "KLayout DRC Check Failed: Violations were detected in the layout.\n"


def write(db=None, decks=("main", "maximal")):
    for d in decks:
        (run / f"x_{LOG[d]}.log").write_text(DONE[d])
    if db is not None:
        (run / f"x_{case}_full.lyrdb").write_text(db.format(case))


if case == "clean":                 # a finished clean run: the one case that must pass
    write(EMPTY)
    print(PASSED)
    sys.exit(0)
if case == "violations":            # a finished run with one marker: a verdict, 1 error
    write(ONE)
    print(FAILED)
    sys.exit(1)
if case == "crash_after_empty_db":  # the database written empty, then the runner died
    write(EMPTY, decks=("main",))
    print("Traceback (most recent call last):\nRuntimeError: KLayout crashed")
    sys.exit(134)
if case == "empty_db_no_decks":     # an empty database, exit 0, but no deck logged its end
    write(EMPTY, decks=())
    print(PASSED)
    sys.exit(0)
if case == "maximal_missing":       # the maximal deck never finished; the main one was clean
    write(EMPTY, decks=("main",))
    print(PASSED)
    sys.exit(0)
if case == "passed_but_markers":    # verdict line and database disagree
    write(ONE)
    print(PASSED)
    sys.exit(0)
if case == "truncated_db":          # a database cut off half way
    write(ONE[:len(ONE) // 2])
    print(FAILED)
    sys.exit(1)
if case == "no_db":                 # decks done, verdict printed, no database
    write(None)
    print(PASSED)
    sys.exit(0)
sys.exit(f"fake_run_drc.py: unknown case {case}")
