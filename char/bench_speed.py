"""Benchmark (not a test): wall time of characterising every cell at one corner, pinned to a given
number of cores, with 1..N concurrent ngspice runs. Appends a row per setting to
build/reports/char_speed.md.

    python3 -m char.bench_speed [--cores 2] [--jobs 1,2,4] [--corner tt]
"""
import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--cores", type=int, default=2)
    ap.add_argument("--jobs", default="1,2,4")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--append", action="store_true", help="keep the rows already in the report")
    a = ap.parse_args()
    cpus = sorted(os.sched_getaffinity(0))[:a.cores]
    out = ROOT / "build" / "reports" / "char_speed.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    rows = [l for l in out.read_text().splitlines() if l.startswith("| ") and l[2:4] in ("tt", "ss", "ff")] \
        if a.append and out.is_file() else []
    for j in a.jobs.split(","):
        load0 = os.getloadavg()[0]
        t0 = time.time()
        r = subprocess.run(["taskset", "-c", ",".join(map(str, cpus)), sys.executable, "-m", "char.characterise",
                            "--corners", a.corner, "--jobs", j, "--out", str(ROOT / "build" / "bench_speed" / j),
                            "--work", str(ROOT / "build" / "bench_speed" / j / "work")],
                           cwd=ROOT, capture_output=True, text=True)
        dt = time.time() - t0
        ok = r.returncode == 0
        rows.append(f"| {a.corner} | {len(cpus)} | {j} | {dt:.0f} | {load0:.1f} / {os.getloadavg()[0]:.1f} | "
                    f"{'ok' if ok else 'FAILED'} |")
        print(rows[-1], flush=True)
        if not ok:
            print(f"jobs {j}: characterise failed: {(r.stderr or r.stdout).strip()[-400:]}", flush=True)
        write(out, rows)
    print(out)


def write(out, rows):
    head = ["# Characterisation speed (benchmark, not a test)", "",
            "Written by `char/bench_speed.py`: every library cell characterised at one corner (extraction, "
            "5x5 NLDM grid per arc, leakage), the process pinned with taskset to the cores shown, with "
            "1..N cells' ngspice runs at once. Other work on the machine during the run is not controlled: "
            f"the machine's 1-minute load average at the start and end of each row says how busy it was "
            f"({os.cpu_count()} CPUs).", "",
            "| corner | cores | concurrent ngspice runs | wall time (s) | load at start / end | result |",
            "|---|---|---|---|---|---|"]
    out.write_text("\n".join(head + rows) + "\n")


if __name__ == "__main__":
    main()
