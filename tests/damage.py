"""The damage harness: each kind copies a built layout or netlist, damages it, runs the check
that must catch it, and passes only when that check fails in the expected way.
Add a kind by appending a Damage to KINDS (later issues add their own)."""
import shutil
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import klayout.db as db

from lib import layout


@dataclass
class Damage:
    name: str          # what is damaged
    cell: str          # the cell whose copy is damaged
    edit: Callable     # (layout, cell, tech) -> description
    check: str         # "drc:<rule>" (that rule must fire) or "lvs" (must mismatch)


KINDS = [
    Damage("Metal1 spacing cut below M1.b", "cc_inv_1",
           lambda lay, c, t: layout.cut_spacing(lay, c, t.layer("Metal1"), t.rule("M1.b")), "drc:M1.b"),
    Damage("GatPoly spacing cut below Gat.b", "cc_buf_1",
           lambda lay, c, t: layout.cut_spacing(lay, c, t.layer("GatPoly"), t.rule("Gat.b")), "drc:Gat.b"),
    Damage("only contact of the input gate removed", "cc_inv_1",
           lambda lay, c, t: layout.remove_only_poly_contact(lay, c, t), "lvs"),
    Damage("only contact of the buffer's inner gate pad removed", "cc_buf_2",
           lambda lay, c, t: layout.remove_only_poly_contact(lay, c, t, last=True), "lvs"),
    Damage("NWell tie removed from the tap", "cc_tap",
           lambda lay, c, t: layout.remove_upper_shapes(lay, c, t.layer("Activ")), "lvs"),
    Damage("fill shorting VDD to VSS", "cc_fill_2",
           lambda lay, c, t: layout.short_rails(lay, c, t.layer("Metal1")), "lvs"),
]


def make_copy(cells_dir, kind, out_dir, tech):
    """Writes <out_dir>/<cell>_tapped.gds with the damage applied inside the cell itself."""
    src = Path(cells_dir) / "checks" / f"{kind.cell}_tapped.gds"
    lay = db.Layout()
    lay.read(str(src))
    what = kind.edit(lay, lay.cell(kind.cell), tech)
    out_dir.mkdir(parents=True, exist_ok=True)
    dst = out_dir / src.name
    lay.write(str(dst))
    return dst, what


def caught(kind, i, gds, top, drc_one, lvs_one):
    tag = f"_damaged{i}"
    if kind.check.startswith("drc:"):
        rule = kind.check[4:]
        total, counts = drc_one(gds, top, tag=tag)
        return counts.get(rule, 0) > 0, f"DRC {counts}"
    ok, text = lvs_one(kind.cell, gds, top, tag=tag)
    return not ok, f"LVS {text}"


def run_all(res, pool, tech, cells_dir, work, drc_one, lvs_one):
    shutil.rmtree(work, ignore_errors=True)
    jobs = []
    for i, kind in enumerate(KINDS):
        gds, what = make_copy(cells_dir, kind, Path(work) / f"{i}", tech)
        jobs.append((kind, what, pool.submit(caught, kind, i, gds, f"{kind.cell}_tapped", drc_one, lvs_one)))
    for kind, what, job in jobs:
        ok, detail = job.result()
        res.add("damage", f"{kind.name} ({kind.cell}) is caught", ok, f"{what}; {detail}")

