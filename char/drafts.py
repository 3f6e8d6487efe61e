"""Adders drawn but kept out of the library, measured: kit DRC and LVS between taps, then the test
bed (extraction, every transition, Verilog model) at tt and ss, with each output's measured swing
and every wrong transition. Writes build/reports/drafts.md (`make drafts`, outside CI), and exits 1
when a check is not met (DRC, LVS, transitions, full swing): a draft is kept out of the library
because it fails some, so `make drafts` fails while it does.

    python3 -m char.drafts [--cells cc_fa_pt10_1]
"""
import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import simulate

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))
from lib import cdl, kit  # noqa: E402
from lib.tech import Tech  # noqa: E402

BUILD = ROOT / "build"
DRAFTS = ("cc_fa_pt10_1",)
WHY = {
    "cc_fa_pt10_1": "the bare 10T adder of Design of Low Power Single-Bit Full-Adder Cell Based on Pass-Transistor Logic, section 2: no output is restored; the library holds "
                    "its restoring variant cc_fa_pt10r_1",
}


def checks(cell, cells_dir, work):
    gds = cells_dir / "checks" / f"{cell}_tapped.gds"
    drc = kit.drc(gds, f"{cell}_tapped", work / "drc" / cell)
    net = work / "lvs" / f"{cell}.cdl"
    net.parent.mkdir(parents=True, exist_ok=True)
    net.write_text(cdl.tapped_netlist(cell))
    ok, _ = kit.lvs(gds, net, f"{cell}_tapped", work / "lvs" / cell)
    return sum(drc.values()), ok


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--cells", default=",".join(DRAFTS))
    ap.add_argument("--out", default=str(BUILD / "reports" / "drafts.md"))
    args = ap.parse_args()
    cells = args.cells.split(",")
    cells_dir, work = BUILD / "drafts", BUILD / "drafts_run"
    gen = subprocess.run([str(BUILD / "cinder-gen"), "--tech", str(ROOT / "tech" / "sg13g2.tech"),
                          "--out", str(cells_dir)] + sum((["--cell", c] for c in cells), []),
                         capture_output=True, text=True)
    if gen.returncode:
        sys.exit(f"drafts: cinder-gen failed for {', '.join(cells)}: {gen.stderr.strip()}")
    with ThreadPoolExecutor(len(cells)) as ex:
        chk = dict(zip(cells, ex.map(lambda c: checks(c, cells_dir, work), cells)))
    preps = [simulate.prepare(c, cells_dir, work / "sim") for c in cells]
    tech = Tech()
    lines = ["# Adders drawn but not in the library", "",
             "Written by `char/drafts.py` (`make drafts`) from this run: kit DRC (`--no_density`) and LVS "
             "between taps, then Magic extraction and the test bed of `make test` (kit buffers in and out, "
             "every input-to-input transition, outputs compared with the cell's Verilog model).", "",
             "| cell | corner | DRC | LVS | transitions right | output levels at the cell (lowest high / highest low, V) | "
             "full swing | worst delay (ps) |", "|---|---|---|---|---|---|---|---|"]
    wrong, unmet = [], []
    volts = lambda v: "-" if v is None else f"{v:.3f}"  # noqa: E731  (an output never driven high or low)
    for c in ("tt", "ss"):
        r = simulate.run(preps, dict(tech.corners[c], name=c), work / "sim")
        for cell in cells:
            x = r[cell]
            lv = ", ".join(f"{o} {volts(v['high_min'])} / {volts(v['low_max'])}" for o, v in x["levels"].items())
            d = x["cell_delay_max"]
            # A worst delay over transitions of which some output never crossed 50% is no figure.
            delay = f"{d * 1e12:.0f}" if d is not None else f"no figure ({len(x['no_crossing'])} edges never crossed 50%)"
            lines.append(f"| {cell} | {c} | {chk[cell][0]} | {'match' if chk[cell][1] else 'MISMATCH'} | "
                         f"{x['transitions'] - len({m[0] for m in x['mismatches']})}/{x['transitions']} | {lv} | "
                         f"{'yes' if x['full_swing'] else 'no'} | {delay} |")
            for j, state, o, want, at_cell, after_load in x["mismatches"]:
                wrong.append(f"| {cell} | {c} | {j} | {state:03b} | {o} | {want} | {at_cell:.3f} | {after_load:.3f} |")
            unmet += [f"{cell} at {c}: {what}" for what, bad in (
                ("DRC", chk[cell][0] != 0), ("LVS", not chk[cell][1]), ("transitions", not x["ok"]),
                ("full swing", not x["full_swing"])) if bad]
    lines += ["", "Why each is drawn: " + "; ".join(f"`{c}`: {WHY.get(c, '')}" for c in cells) + ".", "",
              "## Wrong transitions", "",
              "State bits are CI B A (A the lowest); levels in V at the cell's output and after the load buffer.", "",
              "| cell | corner | step | state | output | want | at cell | after load |", "|---|---|---|---|---|---|---|---|"]
    lines += wrong or ["| none | | | | | | | |"]
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    print(f"drafts: wrote {out}")
    if unmet:  # the report is written either way; a check not met is still a failed run
        print(f"drafts: not met: {'; '.join(unmet)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
