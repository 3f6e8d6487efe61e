"""The kit's DRC and LVS runners, called as the kit documents them, and their verdicts read from
their result files (never from exit codes alone: run_lvs.py exits 0 on a mismatch)."""
import os
import re
import shutil
import subprocess
import xml.etree.ElementTree as ET
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from verdict import NoVerdict  # noqa: E402  (one module object however kit is imported)

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
KLAYOUT_TECH = KIT / "libs.tech" / "klayout" / "tech"
RUN_DRC = KLAYOUT_TECH / "drc" / "run_drc.py"
RUN_LVS = KLAYOUT_TECH / "lvs" / "run_lvs.py"
STDCELL = KIT / "libs.ref" / "sg13g2_stdcell"


def python_exe():
    exe = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    if not Path(exe).is_file():
        raise SystemExit(f"kit Python not found: {exe} (set PYTHON_EXE; it needs klayout, docopt, pyyaml)")
    return exe


def require_kit():
    for p in (RUN_DRC, RUN_LVS, STDCELL / "gds" / "sg13g2_stdcell.gds"):
        if not p.exists():
            raise SystemExit(f"kit file missing: {p} (is PDK_ROOT={PDK_ROOT} the IHP kit?)")


# Clear space between the assemblies of a combined DRC run (run_tests.run_drc). The furthest any
# check of the two decks looks is 150 um (LBE.d, LBE to EdgeSeal; the pad, LBE and seal-ring rules
# stay within it), on layers no cell draws. On the drawn layers it is 20 um: LU.a/LU.b, Activ to a
# well tie, the tie grown stepwise (the metal slit checks grow wide metal by 15 um, spacing and
# enclosure rules stay under 2 um). 200 um is more than all of them, so no check sees two
# assemblies at once. The deck's PWell (layout extent minus NWell) joins the assemblies outside
# their boxes, but it is one piece inside each box already: it joins no two nets of one assembly.
DRC_APART_UM = 200.0


# What the kit's DRC runner writes when it finishes: its verdict line, which agrees with its exit code
# (0 clean, 1 violations; anything else is a failure of the run), and one log per deck (per rule table
# when it runs several processes) ending on that deck's completion line.
DRC_PASSED = "KLayout DRC Check Passed"
DRC_FAILED = "KLayout DRC Check Failed: Violations were detected"
DRC_DECK_DONE = re.compile(r"KLayout DRC run for .* completed in")
# ERROR lines the runner writes with a verdict of violations; any other ERROR line is a failed run (a
# deck that raised, a database it could not merge and skipped: the runner can still exit 0 after one)
DRC_VIOLATION_LINES = ("=====", DRC_FAILED, "Violated rules are")
# The deck logs of a run in one process (run_drc.py's default, --mp 1): the main tables and the maximal set.
DRC_DECKS = ("*_main.log", "*_sg13g2_maximal.log")


def lyrdb_counts(path):
    """{rule: markers} of a KLayout report database. An empty, truncated or garbled file, or one
    without its items section or with an item without a category, is NoVerdict naming the file:
    never 0 errors."""
    path = Path(path)
    try:
        root = ET.parse(path).getroot()
    except (OSError, ET.ParseError) as e:
        raise NoVerdict(f"{path} does not parse as a lyrdb: {e}") from e
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise NoVerdict(f"{path} is not a finished lyrdb (root <{root.tag}>, items section "
                        f"{'missing' if items is None else 'present'})")
    counts = {}
    for item in items.iter("item"):
        cat = item.findtext("category")
        if not cat or not cat.strip("' "):
            raise NoVerdict(f"{path}: a marker without a rule (category)")
        counts[cat.strip("'")] = counts.get(cat.strip("'"), 0) + 1
    return counts


def drc_verdict(run_dir, rc, log, lyrdb_glob="*_full.lyrdb", decks=DRC_DECKS):
    """(lyrdb, {rule: markers}) of a finished kit run_drc.py run in run_dir, or NoVerdict naming the
    file: the exit code is 0 or 1 and agrees with the verdict line of the runner's log (`log`, its
    output); the log has no other ERROR line; a deck log exists for each glob in `decks` and every deck
    log holds its completion line; exactly one lyrdb matches `lyrdb_glob`, it parses (lyrdb_counts), and
    it holds markers exactly when the runner says violations. A run that died after writing an empty
    database is no verdict, never 0 errors."""
    run_dir, log = Path(run_dir), Path(log)
    if not log.is_file():
        raise NoVerdict(f"DRC in {run_dir}: runner log {log} missing")
    text = log.read_text(errors="replace")
    if rc not in (0, 1):
        raise NoVerdict(f"DRC in {run_dir}: run_drc.py exit {rc}; see {log}")
    passed, failed = DRC_PASSED in text, DRC_FAILED in text
    if passed == failed or passed != (rc == 0):
        raise NoVerdict(f"DRC in {run_dir}: run_drc.py exit {rc} without its verdict line "
                        f"('{DRC_PASSED}' on 0, '{DRC_FAILED}' on 1) in {log}")
    errors = [l for l in text.splitlines() if re.search(r"\|\s*ERROR\s*\|", l)
              and not any(s in l for s in DRC_VIOLATION_LINES)]
    if errors:
        raise NoVerdict(f"DRC in {run_dir}: the runner logged an error ({errors[0].split('|')[-1].strip()[:200]}); "
                        f"see {log}")
    deck_logs = [p for p in sorted(run_dir.glob("*.log")) if p != log and not p.name.startswith("drc_run_")]
    for g in decks:
        if not any(p.match(g) for p in deck_logs):
            raise NoVerdict(f"DRC in {run_dir}: no deck log {g} (the deck did not run); see {log}")
    for p in deck_logs:
        if not DRC_DECK_DONE.search(p.read_text(errors="replace")):
            raise NoVerdict(f"DRC in {run_dir}: deck log {p} has no completion line (the deck did not finish)")
    dbs = sorted(run_dir.glob(lyrdb_glob))
    if len(dbs) != 1:
        raise NoVerdict(f"DRC in {run_dir}: {len(dbs)} files {lyrdb_glob}, one expected; see {log}")
    counts = lyrdb_counts(dbs[0])
    if bool(counts) != failed:
        raise NoVerdict(f"DRC in {run_dir}: {dbs[0]} holds {sum(counts.values())} markers but the runner says "
                        f"{'violations' if failed else 'passed'}; see {log}")
    return dbs[0], counts


def run_drc(gds, top, run_dir, args, runner=None):
    """Runs the kit's run_drc.py (or `runner`, a bad-input case's fake) on `gds` into a fresh run_dir
    with `args`; returns (exit code, log). Its verdict is drc_verdict's to read."""
    run_dir = Path(run_dir)
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    log = run_dir / "run.log"
    with open(log, "w") as f:
        rc = subprocess.run([python_exe(), str(runner or RUN_DRC), f"--path={gds}", f"--topcell={top}",
                             f"--run_dir={run_dir}", *args], stdout=f, stderr=subprocess.STDOUT).returncode
    return rc, log


def _run_drc(gds, top, run_dir, threads, runner=None):
    """Runs the kit DRC (main + maximal sets, no density); returns the merged lyrdb (drc_verdict).
    `threads` is KLayout's thread count (run_drc.py's --density_thr sets it for every deck); the
    caller runs several DRCs at once, and KLayout 0.30.8 crashed once in a deep-mode multi-thread run."""
    rc, log = run_drc(gds, top, run_dir, ["--no_density", f"--density_thr={threads}"], runner)
    return drc_verdict(run_dir, rc, log)[0]


def drc(gds, top, run_dir, threads=1, runner=None):
    """Runs the kit DRC (see _run_drc). Returns {rule: count} from the lyrdb."""
    return lyrdb_counts(_run_drc(gds, top, run_dir, threads, runner))


NUM = r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
POINT = re.compile(NUM + "," + NUM)  # x,y in um, as every lyrdb shape string writes its points
SHAPE_VALUES = ("polygon", "box", "edge", "edge-pair", "path", "text")


def drc_markers(gds, top, run_dir, threads=1, runner=None):
    """Runs the kit DRC (see _run_drc). Returns its markers as read_markers does."""
    return read_markers(_run_drc(gds, top, run_dir, threads, runner))


def read_markers(lyrdb):
    """The markers (items) of a lyrdb as [(rule, placements)]. The deck runs hierarchically: an item
    sits in the cell (or cell variant) where it was found, in that cell's coordinates, and the lyrdb
    gives each cell its references (parent, transformation). A placement is the item's points (the
    corners of its boxes, polygons, edges, edge pairs) carried into the top cell along one chain of
    references; an item without points or without a chain to the top has no placement."""
    import klayout.db as db
    root = ET.parse(lyrdb).getroot()
    refs = {}
    for c in root.find("cells").findall("cell"):
        variant = (c.findtext("variant") or "").strip()
        name = c.findtext("name").strip() + (f":{variant}" if variant else "")
        refs[name] = [(r.findtext("parent").strip(), db.DCplxTrans.from_s(r.findtext("trans")))
                      for r in c.iter("ref")]
    topcell, chains = root.findtext("top-cell").strip(), {}

    def chain(cell):
        if cell not in chains:
            chains[cell] = [db.DCplxTrans()] if cell == topcell else \
                [up * t for parent, t in refs.get(cell, []) for up in chain(parent)]
        return chains[cell]

    markers = []
    for item in root.find("items").findall("item"):
        pts = [db.DPoint(float(x), float(y)) for v in item.iter("value")
               if (v.text or "").split(":", 1)[0].strip() in SHAPE_VALUES
               for x, y in POINT.findall(v.text.split(":", 1)[1])]
        places = [[(q.x, q.y) for q in (t * p for p in pts)] for t in chain(item.findtext("cell").strip())]
        markers.append((item.findtext("category").strip("'"), places if pts else []))
    return markers


LVS_MATCH = "Congratulations! Netlists match."
LVS_MISMATCH = "Netlists don't match"


def lvs_verdict(rc, log, top):
    """(match, summary) from a kit LVS log, or NoVerdict: the runner exits 0 on a match and on a
    mismatch alike (its verdict is the log line), so a non-zero exit is a failure of the run, and a log
    with neither or both verdict lines decides nothing."""
    text = Path(log).read_text(errors="replace") if Path(log).is_file() else ""
    if rc != 0:
        raise NoVerdict(f"LVS of {top}: run_lvs.py exit {rc}; see {log}")
    match, mismatch = LVS_MATCH in text, LVS_MISMATCH in text
    if match == mismatch:
        raise NoVerdict(f"LVS of {top}: no verdict in {log}")
    return match, ("match" if match else f"mismatch (see {log})")


def lvs(gds, cdl, top, run_dir, extra=(), runner=None):
    """Runs the kit LVS (flat, or as `extra` arguments say). Returns (match: bool, summary text);
    NoVerdict when the run gave none (lvs_verdict). `runner` replaces the kit's run_lvs.py (a
    bad-input case's fake)."""
    run_dir = Path(run_dir)
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    log = run_dir / "run.log"
    with open(log, "w") as f:
        rc = subprocess.run([python_exe(), str(runner or RUN_LVS), f"--layout={gds}", f"--netlist={cdl}",
                             f"--topcell={top}", f"--run_dir={run_dir}", *extra],
                            stdout=f, stderr=subprocess.STDOUT).returncode
    return lvs_verdict(rc, log, top)


def lef_sizes(path=STDCELL / "lef" / "sg13g2_stdcell.lef"):
    """{macro: (width, height)} in um, read from a LEF (by default the kit's)."""
    sizes, name = {}, None
    for line in Path(path).read_text().splitlines():
        m = re.match(r"\s*MACRO\s+(\S+)", line)
        if m:
            name = m.group(1)
        m = re.match(r"\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", line)
        if m and name:
            sizes[name] = (float(m.group(1)), float(m.group(2)))
    return sizes
