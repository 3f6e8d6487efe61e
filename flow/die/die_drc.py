"""DRC and density of the test die: the kit's run_drc.py on the final GDS, its verdict read by
tests/lib/kit.py (one lyrdb reader), the rows split into the kit deck's main and maximal sets and the
density per layer from the deck's log."""
import re
import time
from pathlib import Path

from die_views import THREADS, TOP, WORK  # first: it puts flow/ and tests/lib/ on the path
from die_par import PAR
from die_results import finish, load_results
import kit
from verdict import NoVerdict

lyrdb_counts = kit.lyrdb_counts  # one lyrdb reader (tests/lib/kit.py)


def run_drc(gds, args, run_dir):
    """Kit run_drc.py on `gds` (top TOP) into a fresh run_dir; returns (exit code, log). The exit code
    is kept in run_dir/exit_code for a later --parse-only."""
    run_dir = Path(run_dir)
    if not Path(gds).is_file():
        raise NoVerdict(f"DRC: layout {gds} missing (`make die` writes it)")
    rc, log = kit.run_drc(gds, TOP, run_dir, args)
    (run_dir / "exit_code").write_text(f"{rc}\n")
    return rc, log


def drc_run_verdict(run_dir, rc, log, lyrdb_glob, decks):
    """{rule: markers} of a finished kit run_drc.py run, or NoVerdict (kit.drc_verdict, the one reader)."""
    return kit.drc_verdict(run_dir, rc, log, lyrdb_glob, decks)[1]


def recorded_exit_code(run_dir):
    """The exit code run_drc() kept for the run in run_dir (for --parse-only)."""
    p = Path(run_dir) / "exit_code"
    try:
        return int(p.read_text().strip())
    except (OSError, ValueError) as e:
        raise NoVerdict(f"no exit code of the last run in {p}: run the DRC again") from e


def rule_sets():
    """{rule: 'main' | 'maximal'} from the kit deck's rule tables (docs/main_rules.md lists the main
    deck's rules, docs/extra_rules.md those of sg13g2_maximal.drc)."""
    sets = {}
    for name, doc in (("maximal", "extra_rules.md"), ("main", "main_rules.md")):
        path = kit.KLAYOUT_TECH / "drc" / "docs" / doc
        for m in re.finditer(r"^\|\s*([A-Za-z0-9_.]+)\s*\|", path.read_text(errors="replace"), re.M):
            sets[m.group(1)] = name
    return sets


DRC_SETS = ("main", "maximal")


def drc_checks(gds, run_dir, parse_only=False):
    """The DRC rows of the die (main and maximal sets; errors outside recommended rules must be 0,
    recommended-rule hits are listed) and the per-rule table. A run that gave no verdict makes every
    row a FAIL naming why."""
    rows = []
    try:
        if parse_only:
            rc, log = recorded_exit_code(run_dir), Path(run_dir) / "run.log"
        else:
            rc, log = run_drc(gds, ["--no_density", f"--mp={THREADS}", "--density_thr=1"], run_dir)
        counts = drc_run_verdict(run_dir, rc, log, "*_full.lyrdb", decks=("*_sg13g2_maximal.log",))
        sets = rule_sets()
    except Exception as e:  # noqa: BLE001  every way of not reaching a verdict is a FAIL
        why = f"no verdict: {type(e).__name__}: {e}"
        checks = []
        for s in DRC_SETS:
            checks.append((f"DRC {s} set (run_drc.py --no_density): 0 errors outside recommended rules", False, why))
            checks.append((f"DRC {s} set: recommended-rule hits (reported, not waived)", False, "not counted: " + why))
        return checks, rows
    for rule, n in sorted(counts.items()):
        rows.append((sets.get(rule, "main"), rule, n))
    recommended = lambda r: re.search(r"R(_|$)", r.split(".")[-1]) is not None  # noqa: E731  (Pad.kR, Pad.fR_M2, Pad.d1R)
    checks = []
    for s in DRC_SETS:
        hard = [(r, n) for a, r, n in rows if a == s and not recommended(r)]
        rec = [(r, n) for a, r, n in rows if a == s and recommended(r)]
        n = sum(k for _, k in hard)
        checks.append((f"DRC {s} set (run_drc.py --no_density): 0 errors outside recommended rules", n == 0,
                       f"{n} errors" + ("" if n == 0 else ": " + ", ".join(f"{r} {k}" for r, k in hard))))
        checks.append((f"DRC {s} set: recommended-rule hits (reported, not waived)", True,
                       ", ".join(f"{r} {k}" for r, k in rec) if rec else "none"))
    return checks, rows


def drc(parse_only=False):
    t = time.time()
    checks, rows = drc_checks(PAR / f"{TOP}.gds", WORK / "drc", parse_only)
    times = {"DRC": time.time() - t} if not parse_only else load_results().get("drc", {}).get("times", {})
    return finish("drc", checks, times, {"drc_sets": rows})


DENSITY_FIGURE = re.compile(r"(\w+)\s+Density % =\s*([0-9.]+)%\s*\[([^\]]*)\]")


def density_checks(gds, run_dir):
    """The density row of the die (run_drc.py --density_only: 0 errors) and its table (violations by
    rule, then each layer's density as the deck reports it, e.g. "GatPoly    Density % = 15.64%
    [Min = 15.00%]"). A run that gave no verdict, or a deck log without its figures, is a FAIL."""
    name = "density rules (run_drc.py --density_only) 0 errors"
    try:
        rc, log = run_drc(gds, ["--density_only", f"--density_thr={THREADS}"], run_dir)
        counts = drc_run_verdict(run_dir, rc, log, "*_density.lyrdb", decks=("*_density.log",))
        logs = sorted(Path(run_dir).glob("*_density.log"))
        figures = [m for p in logs for m in DENSITY_FIGURE.finditer(p.read_text(errors="replace"))]
        if not figures:
            raise NoVerdict(f"no 'Density % =' figures in {', '.join(map(str, logs))}")
    except Exception as e:  # noqa: BLE001
        return [(name, False, f"no verdict: {type(e).__name__}: {e}")], []
    rows = [("violation", rule, n) for rule, n in sorted(counts.items())]
    n = sum(counts.values())
    rows += [(m.group(1), "density", f"{m.group(2)} % ({m.group(3)})") for m in figures]
    dens = ", ".join(f"{m.group(1)} {m.group(2)} %" for m in figures)
    detail = f"{n} errors" + ("" if n == 0 else ": " + ", ".join(f"{r} {k}" for r, k in sorted(counts.items())))
    return [(name, n == 0, detail + f"; {dens}")], rows


def density():
    t = time.time()
    checks, rows = density_checks(PAR / f"{TOP}.gds", WORK / "density")
    return finish("density", checks, {"density": time.time() - t}, {"density": rows})
