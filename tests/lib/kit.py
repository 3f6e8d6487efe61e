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


# What the kit's DRC runner writes when it finishes (run_drc.py and its decks): each deck's log ends on
# its completion line, and the runner's own log on its verdict, which agrees with its exit code
# (0 clean, 1 violations; anything else is a failure of the run).
DRC_DECKS_DONE = {"main": "KLayout DRC run for tables 'main' completed",
                  "maximal": "KLayout DRC run for maximum ruleSet completed"}
DRC_PASSED = "KLayout DRC Check Passed"
DRC_FAILED = "KLayout DRC Check Failed: Violations were detected"


def drc_verdict(run_dir, rc, log, top, decks=DRC_DECKS_DONE):
    """The lyrdb of a finished kit DRC run in run_dir, or NoVerdict naming what is missing: the
    runner's exit code must be 0 or 1 and agree with its verdict line, every deck named must have
    logged its completion, and the merged lyrdb must parse with its item count agreeing with the
    verdict (a run that died after writing an empty database is no verdict, never 0 errors)."""
    run_dir = Path(run_dir)
    text = Path(log).read_text(errors="replace") if Path(log).is_file() else ""
    where = f"DRC of {top} ({run_dir})"
    if rc not in (0, 1):
        raise NoVerdict(f"{where}: run_drc.py exit {rc}; see {log}")
    passed, failed = DRC_PASSED in text, DRC_FAILED in text
    if passed == failed or (rc == 0) != passed:
        raise NoVerdict(f"{where}: exit {rc} with no matching verdict line in {log}")
    logs = " ".join(p.read_text(errors="replace") for p in sorted(run_dir.glob("*.log")))
    undone = [d for d, line in decks.items() if line not in logs]
    if undone:
        raise NoVerdict(f"{where}: the {', '.join(undone)} deck did not log its completion (logs in {run_dir})")
    dbs = sorted(run_dir.glob("*_full.lyrdb"))
    if len(decks) == 1:
        dbs = dbs or sorted(run_dir.glob("*.lyrdb"))
    if len(dbs) != 1:
        raise NoVerdict(f"{where}: {len(dbs)} merged lyrdb files, one expected; see {log}")
    try:
        items = ET.parse(dbs[0]).getroot().find("items")
    except ET.ParseError as e:
        raise NoVerdict(f"{where}: {dbs[0]} does not parse: {e}") from e
    if items is None:
        raise NoVerdict(f"{where}: {dbs[0]} has no items section")
    if (len(items) == 0) != passed:
        raise NoVerdict(f"{where}: {dbs[0]} holds {len(items)} markers but the runner says "
                        f"{'passed' if passed else 'violations'}")
    return dbs[0]


def _run_drc(gds, top, run_dir, threads, runner=None):
    """Runs the kit DRC (main + maximal sets, no density); returns the merged lyrdb (drc_verdict).
    `threads` is KLayout's thread count (run_drc.py's --density_thr sets it for every deck); the
    caller runs several DRCs at once, and KLayout 0.30.8 crashed once in a deep-mode multi-thread run.
    `runner` replaces the kit's run_drc.py (a bad-input case's fake)."""
    run_dir = Path(run_dir)
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    log = run_dir / "run.log"
    with open(log, "w") as f:
        rc = subprocess.run([python_exe(), str(runner or RUN_DRC), f"--path={gds}", f"--topcell={top}",
                             f"--run_dir={run_dir}", "--no_density", f"--density_thr={threads}"],
                            stdout=f, stderr=subprocess.STDOUT).returncode
    return drc_verdict(run_dir, rc, log, f"{top} ({gds})")


def drc(gds, top, run_dir, threads=1, runner=None):
    """Runs the kit DRC (see _run_drc). Returns {rule: count} from the lyrdb."""
    counts = {}
    for item in ET.parse(_run_drc(gds, top, run_dir, threads, runner)).getroot().iter("item"):
        cat = item.findtext("category").strip("'")
        counts[cat] = counts.get(cat, 0) + 1
    return counts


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
