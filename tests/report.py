"""Writes the per-cell report from a test run's results: area, DRC, LVS, XOR, and the area of the
nearest kit cell (from the kit's LEF). Every figure comes from the run or the files it read."""
import re
from pathlib import Path

from lib import kit
from lib.tech import Tech


def nearest_kit(cell):
    m = re.match(r"cc_(inv|buf|fill)_(\d+)$", cell)
    if m:
        return f"sg13g2_{m.group(1)}_{m.group(2)}"
    if cell in ("cc_tiehi", "cc_tielo"):
        return "sg13g2_" + cell[3:]
    return None  # the kit has no tap cell: its ties sit inside every cell


def write_cells(summary, names, cells_gds, out, seconds):
    site = Tech().params["site_width"]
    ours = kit.lef_sizes(Path(cells_gds).with_suffix(".lef"))
    theirs = kit.lef_sizes()
    lines = ["# Cell report", "",
             "Written by `tests/run_tests.py` (make test) from this run's DRC, LVS and XOR results; "
             "areas from our generated LEF and the kit's sg13g2_stdcell.lef.", "",
             "| cell | sites | width um | area um2 | DRC errors (between taps) | LVS vs hand CDL | "
             "min XOR vs kit um2 (device core) | nearest kit cell | kit area um2 | area ratio |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for n in names:
        w, h = ours[n]
        s = summary.get(n, {})
        k = nearest_kit(n)
        ka = theirs[k][0] * theirs[k][1] if k in theirs else None
        xor = s.get("xor")
        lines.append(f"| {n} | {round(w / site)} | {w:.2f} | {w * h:.4f} | {s.get('drc', '-')} | {s.get('lvs', '-')} | "
                     f"{'-' if not xor else f'{xor[2]:.3f} ({xor[3]})'} | {k or 'none (kit cells hold their own ties)'} | "
                     f"{'-' if ka is None else f'{ka:.4f}'} | {'-' if ka is None else f'{w * h / ka:.2f}'} |")
    arr = summary.get("cc_abutment_array", {})
    lines += ["", f"Abutment array (every cell beside every other, alternate rows mirrored, some rows "
                  f"flipped left-right): {arr.get('drc', '-')} DRC errors.",
              f"Check run wall time: {seconds:.0f} s.", ""]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    return out
