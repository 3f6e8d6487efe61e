"""A fake of the kit's run_lvs.py for the gate tests of tests/lib/kit.py (tests/gates_checks.py): it
prints what a run in trouble leaves behind, chosen by --topcell=<case>. Never an LVS."""
import sys

args = dict(a[2:].split("=", 1) for a in sys.argv[1:] if a.startswith("--") and "=" in a)
case = args["topcell"]
MATCH = "INFO : Congratulations! Netlists match."
MISMATCH = "ERROR : Netlists don't match"
if case == "match":                  # a finished run that matched: must pass
    print(MATCH)
    sys.exit(0)
if case == "mismatch":               # a finished run that did not match: a verdict, exit 0 as the kit's
    print(MISMATCH)
    sys.exit(0)
if case == "no_verdict":             # exit 0 without either line (a cut-off log)
    print("INFO : Extracting netlist ...")
    sys.exit(0)
if case == "crash_after_match":      # the verdict printed, then the runner died
    print(MATCH)
    sys.exit(1)
if case == "both":                   # both lines: undecided
    print(MATCH)
    print(MISMATCH)
    sys.exit(0)
sys.exit(f"fake_run_lvs.py: unknown case {case}")
