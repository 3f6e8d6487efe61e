"""Extraction plus the test bed for a set of cells at a set of corners: the entry point used by
tests/run_tests.py (group `sim`) and by `make sim`."""
import re
from pathlib import Path

from . import bench, pex, stimulus
from .bench import NoVerdict

ROOT = Path(__file__).resolve().parents[1]
RESET_PIN = "R"  # an input of this name is a reset: the bench pulses it once, then holds it low


def cell_kind(cdl_text):
    """'logic' (has inputs), 'tie' (outputs, no inputs) or 'rails' (no devices)."""
    if not re.search(r"^\s*[MX]", cdl_text, re.M | re.I):
        return "rails"
    info = " ".join(re.findall(r"^\*\.PININFO\s+(.*)$", cdl_text, re.M))
    return "logic" if ":I" in info else "tie"


def prepare(cell, cells_dir, work, cdl=None, model=None, tapped=None):
    """Extracts one cell and builds its bench description."""
    cdl = Path(cdl or ROOT / "cells" / cell / f"{cell}.cdl")
    model = Path(model or ROOT / "cells" / cell / f"{cell}.v")
    tapped = Path(tapped or Path(cells_dir) / "checks" / f"{cell}_tapped.gds")
    text = cdl.read_text()
    kind = cell_kind(text)
    ctx = ()
    if kind == "rails":
        ctx_text = (ROOT / "cells" / "cc_inv_1" / "cc_inv_1.cdl").read_text()
        ctx = tuple(pex.pins_of(ctx_text, "cc_inv_1", "cc_inv_1.cdl")[0])
    try:
        netlist = pex.extract(cell, tapped, cdl, Path(work) / "pex", context_pins=ctx)
    except RuntimeError as e:  # a netlist the bench cannot wire (pins missing) or no netlist at all
        raise NoVerdict(f"{cell}: no simulation verdict, the extraction of {tapped} gave no netlist the "
                        f"bench can connect: {e}") from e
    pins, info = pex.pins_of(text, cell, cdl)
    ports = list(pins) + [p for p in ctx if p not in pins]
    check_ports(cell, netlist, ports)
    inputs = [p for p in pins if info.get(p) == "I"]
    outputs = [p for p in pins if info.get(p) == "O"]
    b = bench.Bench(cell, netlist, ports, inputs, outputs)
    if kind == "logic" and RESET_PIN in inputs:
        # A cell with a reset: one reset state (reset high, other inputs low), then every transition
        # of the other inputs with the reset low.
        r = inputs.index(RESET_PIN)
        others = [i for i in range(len(inputs)) if i != r]
        walk = stimulus.all_transitions(len(others))
        spread = lambda s: sum(((s >> j) & 1) << others[j] for j in range(len(others)))
        b.states = [1 << r] + [spread(s) for s in walk]
        b.expected = stimulus.verilog_expect(cell, model, inputs, outputs, b.states, Path(work) / "verilog")
    elif kind == "logic":
        b.states = stimulus.all_transitions(len(inputs))
        b.expected = stimulus.verilog_expect(cell, model, inputs, outputs, b.states, Path(work) / "verilog")
    return kind, b


def check_ports(cell, netlist, ports):
    """The extracted subckt must have exactly the ports the bench wires, each on a device: a pin
    the extraction lost (an open or a short merged it away) leaves the bench nothing to drive or
    read, which is no verdict, never a wrong output."""
    text = Path(netlist).read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise NoVerdict(f"{cell}: no .subckt {cell} line in the extracted netlist {netlist}")
    if m.group(1).split() != list(ports):
        raise NoVerdict(f"{cell}: the extracted netlist {netlist} has ports {m.group(1).split()}, the bench "
                        f"wires {list(ports)}")
    nets = {t for line in text.splitlines() if line[:1] in "XCMRxcmr" for t in line.split()[1:5]}
    lost = [p for p in ports if p not in nets]
    if lost:
        raise NoVerdict(f"{cell}: the extracted netlist {netlist} lacks pins {lost} on any device")


def run(preps, corner, work):
    """preps: [(kind, Bench)]. Returns {cell: result} at one corner (one ngspice session for all
    logic cells, one small DC run per tie/rails cell)."""
    work = Path(work) / corner["name"]
    logic = [b for k, b in preps if k == "logic"]
    out = bench.logic(logic, corner, work / "logic") if logic else {}
    for k, b in preps:
        if k == "tie":
            if len(b.outputs) != 1:
                raise NoVerdict(f"{b.cell}: a tie cell with outputs {b.outputs}, the bench checks exactly one")
            high = bench_is_high(b, work / "verilog")
            out[b.cell] = bench.tie_dc(b.cell, b.netlist, b.ports, b.outputs[0], high, corner, work / b.cell)
        elif k == "rails":
            out[b.cell] = bench.rails_dc(b.cell, b.netlist, b.ports, corner, work / b.cell)
    for k, b in preps:
        out[b.cell]["kind"] = k
    return out


def bench_is_high(b, work):
    """A tie cell's constant, from its Verilog model."""
    model = ROOT / "cells" / b.cell / f"{b.cell}.v"
    v = stimulus.verilog_expect(b.cell, model, [], b.outputs, [0], work)[0][b.outputs[0]]
    if v not in (0, 1):
        raise NoVerdict(f"{b.cell}: its model {model} gives {b.outputs[0]} = {v!r}, not a constant 0 or 1")
    return v == 1
