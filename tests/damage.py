"""The damage harness: each kind copies a built layout or netlist, damages it, runs the check
that must catch it, and passes only when that check fails in the expected way.
Add a kind by appending a Damage to KINDS (later issues add their own)."""
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import klayout.db as db

from lib import layout
from lib.tech import ROOT

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import verdict  # noqa: E402  tests/lib/verdict.py, one module object for every importer

NETS = ROOT / "build" / "cells" / "nets"  # Via1 centres per net, written by cinder-gen


@dataclass
class Damage:
    name: str          # what is damaged
    cell: str          # the cell whose copy is damaged
    edit: Callable     # layout edit (layout, cell, tech) -> description; or model edit (text) -> text
    check: str         # "drc:<rule>" (that rule must fire), "lvs" (must mismatch),
                       # "sim" (extracted netlist must disagree with the Verilog model)
    target: str = "layout"  # "layout" (the cell's GDS) or "model" (its Verilog model)


def caught_by(name, cell, edit, checks=("lvs", "sim")):
    """One layout damage checked by LVS and by simulation (or the checks given), named as such."""
    what = {"lvs": "LVS", "sim": "simulation"}
    return [Damage(f"{name} ({what[c]})", cell, edit, c) for c in checks]


def cut(cell, net):
    """Edit: every Via1 of one net of `cell` removed (an inner node cut)."""
    return lambda lay, c, t: layout.cut_net_vias(lay, c, t, NETS / f"{cell}.txt", net)


def swap(a, b):
    """Edit: the pin labels of two inputs exchanged."""
    return lambda lay, c, t: layout.swap_pin_labels(lay, c, t, a, b)


CAP_REMOVED = lambda lay, c, t: layout.remove_island_gate(lay, c, t, 1)  # noqa: E731  (capacitor 1's gate)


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
    # The buffer's inner node X cut between its drain strip and the output gates' pad (on the lane).
    *caught_by("inner node X of the buffer cut", "cc_buf_1",
               lambda lay, c, t: layout.cut_metal(lay, c, t.layer("Metal1"), 1.41, 3.78)),
    *caught_by("majority gate with one input capacitor removed", "cc_majn_1", CAP_REMOVED),
    *caught_by("two inputs of an asymmetric cell swapped, A and R", "cc_majn_1", swap("A", "R")),
    # Full adders (issue 4). A full adder's function is symmetric in its inputs, but the mirror
    # adder's circuit is not: CI drives other devices than A, so LVS must see the swap.
    Damage("two inputs of an asymmetric adder swapped, A and CI (LVS)", "cc_fa_mirror_1", swap("A", "CI"), "lvs"),
    *caught_by("inner node COb of the mirror adder cut", "cc_fa_mirror_1", cut("cc_fa_mirror_1", "COb")),
    # The bare 10T adder (a draft: its outputs are not restored, docs/reports/drafts.md), still
    # drawn and checked: its XOR node H selects both output muxes, cut it and LVS must see it.
    *caught_by("XOR node H of the bare 10T adder cut", "cc_fa_pt10_1", cut("cc_fa_pt10_1", "H"), ("lvs",)),
    # The restoring 10T adder: its XOR node H (A xor B) feeds every mux; and A and B drive
    # different devices (A is passed, B selects), so a swap changes the circuit.
    *caught_by("XOR node H of the 10T adder (restoring variant) cut", "cc_fa_pt10r_1", cut("cc_fa_pt10r_1", "H")),
    Damage("two inputs of an asymmetric adder swapped, A and B of the 10T adder (LVS)", "cc_fa_pt10r_1",
           swap("A", "B"), "lvs"),
    # The CPL adder: its XOR node X (A xor B) feeds the sum muxes and selects the carry muxes; A and B
    # drive different devices (A is passed, B selects), so a swap changes the circuit.
    *caught_by("XOR node X of the CPL adder cut", "cc_fa_cpl_1", cut("cc_fa_cpl_1", "X")),
    Damage("two inputs of an asymmetric adder swapped, A and B of the CPL adder (LVS)", "cc_fa_cpl_1",
           swap("A", "B"), "lvs"),
    # The XOR/XNOR + TG mux adder with MAJ-not carry: its sum-mux node Sb feeds the S inverter (its
    # XOR node H is all Metal1, no Via1 to cut); A and B drive different devices (A's buffers select,
    # B's are passed), so a swap changes the circuit; its carry's capacitors as the MAJ-not's.
    *caught_by("sum-mux node Sb of the MAJ-not-carry adder cut", "cc_fa_mxc_1", cut("cc_fa_mxc_1", "Sb")),
    Damage("two inputs of an asymmetric adder swapped, A and B of the MAJ-not-carry adder (LVS)", "cc_fa_mxc_1",
           swap("A", "B"), "lvs"),
    *caught_by("MAJ-not-carry adder with one input capacitor removed", "cc_fa_mxc_1", CAP_REMOVED),
    # The majority adder: its select node Z (= ~sel) drives the S mux; its inputs' NOR3/NAND3
    # chains are series in a fixed order (A at the output end), so an A/B swap changes the circuit;
    # and a capacitor removed changes the carry.
    *caught_by("select node Z of the majority adder cut", "cc_fa_maj16_1", cut("cc_fa_maj16_1", "Z")),
    Damage("two inputs of an asymmetric adder swapped, A and B of the majority adder (LVS)", "cc_fa_maj16_1",
           swap("A", "B"), "lvs"),
    *caught_by("majority adder with one input capacitor removed", "cc_fa_maj16_1", CAP_REMOVED),
    Damage("Verilog model with its function altered", "cc_buf_2",
           lambda text: text.replace("assign Y = A;", "assign Y = ~A;"), "sim", target="model"),
]


def make_copy(cells_dir, kind, out_dir, tech):
    """Writes <out_dir>/<cell>_tapped.gds with the damage applied inside the cell itself, or for a
    model damage <out_dir>/<cell>.v. Returns (path, description)."""
    out_dir.mkdir(parents=True, exist_ok=True)
    if kind.target == "model":
        src = ROOT / "cells" / kind.cell / f"{kind.cell}.v"
        text = src.read_text()
        new = kind.edit(text)
        if new == text:
            raise RuntimeError(f"{kind.cell}: model edit changed nothing in {src}")
        dst = out_dir / src.name
        dst.write_text(new)
        return dst, f"{src.name} edited"
    src = Path(cells_dir) / "checks" / f"{kind.cell}_tapped.gds"
    lay = db.Layout()
    lay.read(str(src))
    what = kind.edit(lay, lay.cell(kind.cell), tech)
    dst = out_dir / src.name
    lay.write(str(dst))
    return dst, what


def caught(kind, i, path, top, drc_one, lvs_one, sim_one):
    """(caught, detail): the kind's check ran on the damaged copy to a verdict, and that verdict is the
    expected failure (the rule fired; LVS mismatched; the simulation disagreed with the model). A check
    that could not run (a crash, no verdict, a hang guard's expiry) catches nothing."""
    tag = f"_damaged{i}"
    if kind.check == "sim":
        def sim():
            ok, text = sim_one(kind.cell, path if kind.target == "layout" else None,
                               path if kind.target == "model" else None, tag)
            return ok, f"simulation {text}"
        return verdict.damage(sim)
    if kind.check.startswith("drc:"):
        rule = kind.check[4:]

        def drc():
            total, counts = drc_one(path, top, tag=tag)
            return total == 0, f"DRC {counts}"
        return verdict.damage(drc, expect=lambda d: f"'{rule}'" in d)

    def lvs():
        ok, text = lvs_one(kind.cell, path, top, tag=tag)
        return ok, f"LVS {text}"
    return verdict.damage(lvs)


def run_all(res, pool, tech, cells_dir, work, drc_one, lvs_one, sim_one):
    shutil.rmtree(work, ignore_errors=True)
    jobs = []
    for i, kind in enumerate(KINDS):
        try:
            gds, what = make_copy(cells_dir, kind, Path(work) / f"{i}", tech)
        except Exception as e:  # noqa: BLE001  a damage that cannot be made is a failed check, not a stopped run
            res.add("damage", f"{kind.name} ({kind.cell}) is caught", False, f"damage not applied: {e}")
            continue
        jobs.append((kind, what, pool.submit(caught, kind, i, gds, f"{kind.cell}_tapped", drc_one, lvs_one, sim_one)))
    for kind, what, job in jobs:
        ok, detail = job.result()  # caught() turns every failure to run into "not caught"
        res.add("damage", f"{kind.name} ({kind.cell}) is caught", ok, f"{what}; {detail}")

