"""The block flow's damages and bad inputs (flow/block.py), each made here on a copy; the flow reads
the copy through its ordinary inputs and knows nothing of the damage:

- a damaged LVS reference: a copy of the routed CDL with one output driver's input moved to its
  neighbour's net (p[7]'s cc_inv_4 driven from p[6]'s node); the block's LVS must run and mismatch;
- a damaged routed netlist: a copy with its first XOR2 made an XNOR2; the gate-level simulation must
  run and fail;
- bad inputs: the netlist with an unknown cell, the LEF, a Liberty or the GDS without one cell, the
  LEF without the tap; each must stop the flow before OpenROAD with a message naming the cell.

Each is judged by verdict.damage (through copies.damage_row): a check that could not run catches
nothing. `run(outputs, work)` gives the rows, `outputs` being the second value of block.run().
"""
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "tests" / "lib"), str(ROOT / "flow")]
import block  # noqa: E402
import copies  # noqa: E402
from copies import DamageNotMade  # noqa: E402

LVS_ROW = "LVS catches a damaged reference"
SIM_ROW = "gate-level simulation catches an XOR2 made an XNOR2"
BAD_ROW = "bad input stops the flow: "


def damaged_reference(block_cdl, out_cdl):
    """Writes a copy of the block CDL (OpenROAD write_cdl) whose last cc_inv_4 takes the input of the
    one before it; says what it moved. DamageNotMade when there are not two drivers to swap from."""
    joined = []
    for l in Path(block_cdl).read_text().splitlines():
        if l.startswith("+") and joined:
            joined[-1] += " " + l[1:]
        else:
            joined.append(l)
    drivers = [i for i, l in enumerate(joined) if l.split() and l.split()[-1] == "cc_inv_4"]
    if len(drivers) < 2:
        raise DamageNotMade(f"{block_cdl} has {len(drivers)} cc_inv_4 calls, two needed")
    a, b = drivers[-2], drivers[-1]
    ta, tb = joined[a].split(), joined[b].split()
    if tb[1] == ta[1]:
        raise DamageNotMade(f"{tb[0]} and {ta[0]} in {block_cdl} already share input {ta[1]}")
    tb[1] = ta[1]
    joined[b] = " ".join(tb)
    Path(out_cdl).write_text("\n".join(joined) + "\n")
    return f"{tb[0]} input moved to {ta[1]}"


def lvs_catches_damage(gds, block_cdl, work):
    """(caught, detail): the block's LVS (block.lvs_match) against the damaged copy of its routed CDL
    must run to its verdict and that verdict must be a mismatch."""
    work = Path(work)
    damaged = work / "lvs_damaged_block.cdl"

    def make():
        work.mkdir(parents=True, exist_ok=True)
        return damaged_reference(block_cdl, damaged)
    return copies.damage_row(make, lambda: block.lvs_match(gds, damaged, work))


def sim_catches_damage(routed_v, work):
    """(caught, detail): the gate-level simulation (block.simulate) of a copy of the routed netlist
    whose first XOR2 is an XNOR2 must run to its verdict and fail."""
    work = Path(work)
    bad_v = work / f"{block.TOP}.v"

    def make():
        work.mkdir(parents=True, exist_ok=True)
        return rename_netlist_cell(routed_v, bad_v, "cc_xor2_1", "cc_xnor2_1")
    return copies.damage_row(make, lambda: block.simulate(bad_v, work))


def rename_netlist_cell(src, dst, cell, new):
    """Copies a netlist with its first instance of `cell` made one of `new`."""
    text = Path(src).read_text()
    if f"{cell} " not in text:
        raise DamageNotMade(f"no {cell} instance in {src}")
    Path(dst).write_text(text.replace(f"{cell} ", f"{new} ", 1))
    return f"first {cell} of {Path(src).name} made a {new}"


def stops_before_openroad(out, kw):
    """block.place_and_route on a damaged input as a check: (False, message) when its pre-check
    stopped it (the failure that catches the damage); (True, ...) when the flow ran on."""
    try:
        block.place_and_route(out, **kw)
    except block.InputError as e:
        where = ("stopped, but OpenROAD had started" if (Path(out) / "openroad.log").exists()
                 else "stopped before OpenROAD")
        return False, f"{where}: " + str(e).replace("\n", "; ")
    return True, "the flow ran on"


def bad_input_cases(work):
    """[(what, caught, detail)]: each damaged copy of an input must stop the flow before OpenROAD with a
    message naming the cell."""
    work = Path(work)
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    libs = block.liberty_files()

    def drop(fn, src, cell):
        """make(dst) of a copy of the view src() without `cell` (tests/lib/copies.py); src is called
        there, so a view that is missing is a damage not made."""
        def make(dst):
            fn(src(), dst, cell)
            return f"{cell} dropped from a copy of {Path(src()).name}"
        return make
    cases = [("unknown cell in the netlist", "cc_xor3_1", "unknown_cell.v",
              lambda dst: rename_netlist_cell(block.NETLIST, dst, "cc_xor2_1", "cc_xor3_1"),
              lambda p: dict(netlist=p)),
             ("cell missing from the LEF", "cc_xnor2_1", "no_xnor.lef",
              drop(copies.drop_lef_macro, lambda: block.LEF, "cc_xnor2_1"), lambda p: dict(lef=p)),
             ("cell missing from a Liberty", "cc_majn_1", "no_majn.lib",
              drop(copies.drop_liberty_cell, lambda: libs[0], "cc_majn_1"), lambda p: dict(libs=[p] + libs[1:])),
             ("cell missing from the GDS", "cc_fa_mirror_1", "no_fa.gds",
              drop(copies.drop_gds_cell, lambda: block.GDS, "cc_fa_mirror_1"), lambda p: dict(gds=p)),
             ("tap cell missing from the LEF", "cc_tap", "no_tap.lef",
              drop(copies.drop_lef_macro, lambda: block.LEF, "cc_tap"), lambda p: dict(lef=p))]
    rows = []
    for i, (what, cell, name, make, kw) in enumerate(cases):
        copy, out = work / name, work / f"case{i}"
        caught, detail = copies.damage_row(
            lambda: make(copy), lambda: stops_before_openroad(out, kw(copy)),
            expect=lambda d: d.startswith("stopped before OpenROAD") and cell in d)
        rows.append((what, caught, detail))
    return rows


def run(outputs, work):
    """[(row, caught, detail)] of the block's damages and bad inputs; `outputs` ({"gds", "cdl", "v"}:
    the routed block's files or None) from block.run(). The damaged LVS, the long one (a kit LVS),
    runs beside the damaged simulation and the bad-input cases."""
    work = Path(work)
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    def lvs():
        if not (outputs.get("gds") and outputs.get("cdl")):
            return False, "NOT caught: not run: no merged GDS or no routed CDL"
        return lvs_catches_damage(outputs["gds"], outputs["cdl"], work / "lvs_damaged")
    with ThreadPoolExecutor(max_workers=1) as pool:
        lvs_f = pool.submit(lvs)
        sim = (sim_catches_damage(outputs["v"], work / "sim_damaged") if outputs.get("v") else
               (False, "NOT caught: not run: no routed netlist"))
        bad = [(BAD_ROW + what, ok, detail) for what, ok, detail in bad_input_cases(work / "bad")]
        return [(LVS_ROW, *lvs_f.result()), (SIM_ROW, *sim)] + bad
