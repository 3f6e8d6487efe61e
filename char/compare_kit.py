"""Our XOR2/XNOR2 against the kit's sg13g2_xor2_1/xnor2_1 in the same test bed at tt: both extracted
with Magic (ours between taps, the kit's as drawn, its ties inside), inputs through kit buffers,
outputs into kit buffers, all transitions; worst delay and area. Writes build/reports/kit_compare.md.

    python3 char/compare_kit.py
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))
from char import bench, pex, simulate, stimulus  # noqa: E402
from lib import kit  # noqa: E402
from lib.tech import Tech  # noqa: E402

PAIRS = [("cc_xor2_1", "sg13g2_xor2_1", "X"), ("cc_xnor2_1", "sg13g2_xnor2_1", "Y")]
WORK = ROOT / "build" / "kit_compare"


def kit_netlist(cell):
    """Magic extraction of a kit cell from the kit's GDS (read only, into build/)."""
    import subprocess
    work = WORK / "kit"
    work.mkdir(parents=True, exist_ok=True)
    (work / "ext.tcl").write_text(
        f"gds read {kit.STDCELL / 'gds' / 'sg13g2_stdcell.gds'}\nload {cell}\nselect top cell\nextract path .\n"
        f"extract all\next2spice lvs\next2spice cthresh 0\next2spice -o {cell}.spice\nquit -noprompt\n")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(pex.MAGICRC), "ext.tcl"], cwd=work,
                   capture_output=True, timeout=300)
    # Renamed: the kit's own schematic of the cell is also loaded (with the buffers) under its name.
    raw = (work / f"{cell}.spice").read_text().replace(f".subckt {cell} ", f".subckt {cell}_pex ")
    path = work / f"{cell}_pex.spice"
    path.write_text(raw)
    head = next(l for l in raw.splitlines() if l.startswith(".subckt"))
    return path, head.split()[2:]


def main():
    tech = Tech()
    corner = dict(tech.corners["tt"], name="tt")
    benches = []
    areas = {}
    ours = kit.lef_sizes(ROOT / "build" / "cells" / "cc_cells.lef")
    theirs = kit.lef_sizes()
    for our, their, out in PAIRS:
        _, b = simulate.prepare(our, ROOT / "build" / "cells", WORK / "ours")
        benches.append(b)
        path, ports = kit_netlist(their)
        kb = bench.Bench(their + "_pex", path, ports, ["A", "B"], [out], b.states,
                         [{out: e["Y"]} for e in b.expected])
        benches.append(kb)
        areas[our] = ours[our][0] * ours[our][1]
        areas[their] = theirs[their][0] * theirs[their][1]
    res = bench.logic(benches, corner, WORK / "tt")
    lines = ["# XOR2 / XNOR2 against the kit (tt, 1.2 V, 25 C)", "",
             "Written by `char/compare_kit.py` from this run: both cells extracted with Magic, the same bench "
             "(inputs through kit sg13g2_buf_1, output into sg13g2_buf_1, all 12 transitions). Delay: source edge "
             "to the cell output at 50%, worst over the transitions (includes the driving buffer).", "",
             "| cell | transitions right | worst delay (ps) | area (um2) | delay ratio | area ratio |",
             "|---|---|---|---|---|---|"]
    for our, their, _ in PAIRS:
        for c in (our, their):
            r = res[c if c == our else their + "_pex"]
            ratio_d = r["delay_max"] / res[their + "_pex"]["delay_max"]
            ratio_a = areas[c] / areas[their]
            lines.append(f"| {c} | {r['transitions'] - len(r['mismatches'])}/{r['transitions']} | "
                         f"{r['delay_max'] * 1e12:.0f} | {areas[c]:.4f} | {ratio_d:.2f} | {ratio_a:.2f} |")
    out = ROOT / "build" / "reports" / "kit_compare.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    print(out.read_text())


if __name__ == "__main__":
    main()
