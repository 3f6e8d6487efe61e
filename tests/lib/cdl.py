"""The cells' CDL files (written from the circuit), and the tapped wrapper netlist the LVS of one cell uses."""
import re
import sys
from pathlib import Path


from .tech import ROOT

sys.path.insert(0, str(ROOT))
from char.pex import pins_of  # noqa: E402

CELLS = ROOT / "cells"


def cdl_path(cell):
    p = CELLS / cell / f"{cell}.cdl"
    if not p.is_file():
        raise SystemExit(f"{cell}: CDL (written from the circuit) missing: {p}")
    return p


def subckt_pins(text, cell, path="CDL"):
    """The .SUBCKT pin list (the one parser, shared with the benches: char/pex.py)."""
    try:
        return pins_of(text, cell, path)[0]
    except RuntimeError as e:
        raise SystemExit(str(e))


def devices(text, cell, where="CDL"):
    """(transistors, MOS capacitors) of one .SUBCKT (a capacitor: drain = source = bulk); ValueError
    naming `where` when the CDL has no .SUBCKT `cell`."""
    m = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\b.*?^\.ENDS", text, re.M | re.S | re.I)
    if not m:
        raise ValueError(f"{where}: no .SUBCKT {cell}")
    found = re.findall(r"^M\S*\s+(\S+)\s+\S+\s+(\S+)\s+(\S+)\s", m.group(0), re.M)
    caps = sum(1 for d, s, b in found if d == s == b)
    return len(found) - caps, caps


def has_devices(text):
    return re.search(r"^\s*[MX]", text, re.M | re.I) is not None


def tapped_netlist(cell, tap="cc_tap", context="cc_inv_1", cell_cdl=None):
    """The cell between two taps, as the generator assembles <cell>_tapped, plus the CDLs it uses.
    A cell without devices sits beside an inverter (the context), as in the layout."""
    path = cell_cdl or cdl_path(cell)
    text = Path(path).read_text()
    pins = subckt_pins(text, cell, path)
    parts = [text] + [cdl_path(c).read_text() for c in (tap, context) if c != cell]
    tap_pins = subckt_pins(cdl_path(tap).read_text(), tap)
    row = [f"XT0 {' '.join(tap_pins)} {tap}"]
    top_pins = list(pins)
    if not has_devices(text):
        ctx_pins = subckt_pins(cdl_path(context).read_text(), context)
        row.append(f"XK {' '.join(ctx_pins)} {context}")
        top_pins += [p for p in ctx_pins if p not in top_pins]
    row += [f"XC {' '.join(pins)} {cell}", f"XT1 {' '.join(tap_pins)} {tap}"]
    parts.append(f".SUBCKT {cell}_tapped {' '.join(top_pins)}\n" + "\n".join(row) + "\n.ENDS\n")
    return "\n".join(parts)
