"""The kit's DRC and LVS runners, called as the kit documents them, and their verdicts read from
their result files (never from exit codes alone: run_lvs.py exits 0 on a mismatch)."""
import os
import re
import shutil
import subprocess
import xml.etree.ElementTree as ET
from pathlib import Path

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


def drc(gds, top, run_dir, threads=1):
    """Runs the kit DRC (main + maximal sets, no density). Returns {rule: count} from the lyrdb.
    `threads` is KLayout's thread count (run_drc.py's --density_thr sets it for every deck); the
    caller runs several DRCs at once, and KLayout 0.30.8 crashed once in a deep-mode multi-thread run."""
    run_dir = Path(run_dir)
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    log = run_dir / "run.log"
    with open(log, "w") as f:
        subprocess.run([python_exe(), str(RUN_DRC), f"--path={gds}", f"--topcell={top}",
                        f"--run_dir={run_dir}", "--no_density", f"--density_thr={threads}"], stdout=f, stderr=subprocess.STDOUT)
    dbs = sorted(run_dir.glob("*_full.lyrdb"))
    if not dbs:
        raise RuntimeError(f"DRC of {top} ({gds}) wrote no lyrdb; see {log}")
    counts = {}
    for item in ET.parse(dbs[0]).getroot().iter("item"):
        cat = item.findtext("category").strip("'")
        counts[cat] = counts.get(cat, 0) + 1
    return counts


def lvs(gds, cdl, top, run_dir):
    """Runs the kit LVS (flat). Returns (match: bool, summary text)."""
    run_dir = Path(run_dir)
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    log = run_dir / "run.log"
    with open(log, "w") as f:
        subprocess.run([python_exe(), str(RUN_LVS), f"--layout={gds}", f"--netlist={cdl}",
                        f"--topcell={top}", f"--run_dir={run_dir}"], stdout=f, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    match = "Congratulations! Netlists match." in text
    mismatch = "Netlists don't match" in text
    if match == mismatch:
        raise RuntimeError(f"LVS of {top}: no verdict in {log}")
    return match, ("match" if match else f"mismatch (see {log})")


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
