"""Re-simulates one arc of a cell from its Liberty entry with a bench of its own (one transition,
ngspice .meas, a fine time step) and returns the table value and the measured delay. Shares no code
with the characterisation's measurement path beyond the extracted netlist and the deck header."""
import re
from pathlib import Path

from . import bench, nldm

RESET_PIN = "R"


def _side_state(when):
    """{pin: 0/1} from a `when` string like "A&!B"."""
    out = {}
    for lit in filter(None, (when or "").split("&")):
        out[lit.lstrip("!")] = 0 if lit.startswith("!") else 1
    return out


def pick_arc(lib, cell, numbers, i=None, j=None):
    """The cell's first timing group, its cell_rise at grid point (i, j) (by default the middle of
    the table): (related pin, output, sense, side state, slew ns, load pF, table delay ns)."""
    c = lib.find("cell", cell)
    if not c:
        raise RuntimeError(f"{cell}: not in the Liberty file")
    for pin in c[0].find("pin"):
        for t in pin.find("timing"):
            tab = t.find("cell_rise")[0]
            idx1 = numbers(tab.attr("index_1"))[0]
            idx2 = numbers(tab.attr("index_2"))[0]
            vals = numbers(tab.attr("values"))
            a = len(idx1) // 2 if i is None else i
            b = len(idx2) // 2 if j is None else j
            return (t.attr("related_pin"), pin.args[0], t.attr("timing_sense"), _side_state(t.attr("when")),
                    idx1[a], idx2[b], vals[a][b])
    return None


def measure(cell, netlist, ports, arc, corner, work):
    rel, out, sense, side, slew, load, _ = arc
    vdd = corner["vdd"]
    node = lambda p: {"VDD": "vdd", "VSS": "0"}.get(p, f"n_{p.lower()}")
    rise_in = sense == "positive_unate"
    ramp = nldm.ramp(slew)
    lines = []
    for p in ports:
        if p in ("VDD", "VSS") or p == out:
            continue
        if p == RESET_PIN:
            lines.append(f"V_{p} {node(p)} 0 PWL(0 {vdd} 1n {vdd} 1.05n 0)")
        elif p == rel:
            v0, v1 = (0, vdd) if rise_in else (vdd, 0)
            lines.append(f"V_{p} {node(p)} 0 PWL(0 0 2n 0 2.02n {v0} 4n {v0} {4 + ramp:.6g}n {v1})")
        elif p in ports and side.get(p, 0):
            lines.append(f"V_{p} {node(p)} 0 PWL(0 0 2n 0 2.02n {vdd})")
        else:
            lines.append(f"V_{p} {node(p)} 0 0")
    lines.append(f"Cl {node(out)} 0 {load}p")
    lines.append(f"X0 {' '.join(node(p) for p in ports)} {cell}")
    edge = "RISE" if rise_in else "FALL"
    deck = (bench._header(corner, [netlist]) + "\n".join(lines) + "\n.control\nset noaskquit\ntran 1p 9n\n"
            f"meas tran d TRIG v({node(rel)}) VAL={vdd / 2} {edge}=1 TD=3.9n "
            f"TARG v({node(out)}) VAL={vdd / 2} RISE=1 TD=3.9n\n.endc\n.end\n")
    vals = bench._run(deck, work, what=f"{cell}: the re-simulated arc {rel}->{out} at {corner['name']}", expect=["d"])
    return vals["d"] * 1e9
