"""The datasheet: every adder, and our XOR2/XNOR2/INV/BUF, beside the kit's equivalents in the
same test bed (inputs through kit sg13g2_buf_1, outputs into sg13g2_buf_1, every input-to-input
transition, one ngspice session per corner). Ours are Magic-extracted between taps; the kit's cells
are Magic-extracted from the kit GDS; the kit full adder is what Yosys/ABC maps a behavioural full
adder to (tests/cases/full_adder.v), wired from those extracted kit cells.
Per cell and corner: transitions right, worst delay (cell input 50% to the later output 50%),
average supply power over the sequence, PDP. Writes build/reports/datasheet.md.

    python3 -m char.datasheet [--corners tt,ss,ff]
"""
import argparse
import json
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))
from lib import kit  # noqa: E402
from lib.tech import Tech  # noqa: E402

from . import bench, pex, simulate  # noqa: E402

WORK = ROOT / "build" / "datasheet"
# Our cell -> the kit cell a designer would use instead (output pin renamed as the kit names it).
KIT_PEERS = {"cc_xor2_1": ("sg13g2_xor2_1", {"Y": "X"}), "cc_xnor2_1": ("sg13g2_xnor2_1", {}),
             "cc_inv_1": ("sg13g2_inv_1", {}), "cc_buf_1": ("sg13g2_buf_1", {"Y": "X"})}
KIT_FA = "kit_fa_yosys"


def kit_netlist(cell):
    """Magic extraction of a kit cell from the kit's GDS (read only, into build/); subckt <cell>_pex."""
    work = WORK / "kit"
    work.mkdir(parents=True, exist_ok=True)
    path = work / f"{cell}_pex.spice"
    if not path.is_file():
        (work / "ext.tcl").write_text(
            f"gds read {kit.STDCELL / 'gds' / 'sg13g2_stdcell.gds'}\nload {cell}\nselect top cell\nextract path .\n"
            f"extract all\next2spice lvs\next2spice cthresh 0\next2spice -o {cell}.spice\nquit -noprompt\n")
        raw = work / f"{cell}.spice"
        raw.unlink(missing_ok=True)  # a netlist left by an earlier run is no proof that this one worked
        try:  # a hang guard only: an extraction takes seconds
            r = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(pex.MAGICRC), "ext.tcl"], cwd=work,
                               capture_output=True, text=True, timeout=pex.HANG_S)
        except subprocess.TimeoutExpired:
            raise RuntimeError(f"{cell}: Magic extraction of the kit cell still running after {pex.HANG_S} s (hang guard)")
        except FileNotFoundError:
            raise RuntimeError(f"{cell}: magic not on PATH (needed to extract the kit cell)") from None
        if r.returncode != 0 or not raw.is_file():
            raise RuntimeError(f"{cell}: Magic extraction of the kit cell failed (exit {r.returncode}, "
                               f"{work}/ext.tcl): {r.stderr[-400:]}")
        # Renamed: the kit's schematic of the cell is loaded too (for the bench's buffers).
        path.write_text(raw.read_text().replace(f".subckt {cell} ", f".subckt {cell}_pex "))
    head = next((l for l in path.read_text().splitlines() if l.startswith(f".subckt {cell}_pex ")), None)
    if head is None:
        raise RuntimeError(f"{cell}: no .subckt {cell}_pex line in {path}")
    return path, head.split()[2:]


def kit_full_adder():
    """Yosys/ABC's kit-cell full adder as a subckt of extracted kit cells: (netlist, ports, cells)."""
    lib = kit.STDCELL / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    src = ROOT / "tests" / "cases" / "full_adder.v"
    js = WORK / "kit_fa.json"
    WORK.mkdir(parents=True, exist_ok=True)
    r = subprocess.run(["yosys", "-q", "-p", f"read_verilog {src}; synth -top full_adder -flatten; "
                        f"abc -liberty {lib}; opt_clean; write_json {js}"], capture_output=True, text=True)
    if r.returncode != 0 or not js.is_file():
        raise RuntimeError(f"yosys could not map {src}: {r.stderr[-500:]}")
    try:
        mod = json.loads(js.read_text())["modules"]["full_adder"]
    except (ValueError, KeyError) as e:
        raise RuntimeError(f"yosys wrote no module full_adder into {js}: {e}") from None
    names = {"a": "A", "b": "B", "ci": "CI", "s": "S", "co": "CO"}
    net = {}
    for p, d in mod["ports"].items():
        net[d["bits"][0]] = names[p]
    lines, used, includes = [], [], []
    for i, (inst, c) in enumerate(sorted(mod["cells"].items())):
        path, ports = kit_netlist(c["type"])
        includes.append(path)
        used.append(c["type"])
        conn = []
        for p in ports:
            if p in ("VDD", "VSS"):
                conn.append(p)
                continue
            bit = c["connections"][p][0]
            conn.append({"0": "VSS", "1": "VDD"}.get(str(bit), net.get(bit, f"n{bit}")))
        lines.append(f"X{i} {' '.join(conn)} {c['type']}_pex")
    ports = ["A", "B", "CI", "CO", "S", "VDD", "VSS"]
    out = WORK / f"{KIT_FA}.spice"
    out.write_text("".join(f".include {p}\n" for p in sorted(set(includes))) +
                   f".subckt {KIT_FA} {' '.join(ports)}\n" + "\n".join(lines) + "\n.ends\n")
    return out, ports, used


def benches(names):
    ours = [n for n in names if n.startswith("cc_fa_")] + [n for n in KIT_PEERS if n in names]
    out, kit_of = [], {}
    for n in ours:
        _, b = simulate.prepare(n, ROOT / "build" / "cells", WORK / "ours")
        out.append(b)
        if n in KIT_PEERS:
            kc, ren = KIT_PEERS[n]
            path, ports = kit_netlist(kc)
            outs = [ren.get(o, o) for o in b.outputs]
            kb = bench.Bench(kc + "_pex", path, ports, b.inputs, outs, b.states,
                             [{ren.get(o, o): v for o, v in e.items()} for e in b.expected])
            out.append(kb)
            kit_of[n] = kb.cell
    fa = next((b for b in out if b.cell.startswith("cc_fa_")), None)
    used = []
    if fa is not None:
        path, ports, used = kit_full_adder()
        out.append(bench.Bench(KIT_FA, path, ports, fa.inputs, fa.outputs, fa.states, fa.expected))
    return out, kit_of, used


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corners", default="tt,ss,ff")
    a = ap.parse_args()
    try:
        return write(a.corners.split(","))
    except RuntimeError as e:  # a bench or extraction that could not run: no datasheet, named
        print(f"datasheet: {e}", file=sys.stderr)
        return 1


def area_of(areas, cell):
    if cell not in areas:
        raise RuntimeError(f"{cell}: no size in our LEF or the kit's")
    w, h = areas[cell]
    return w * h


def write(corners):
    tech = Tech()
    names = subprocess.run([str(ROOT / "build" / "cinder-gen"), "--list"], capture_output=True, text=True,
                           check=True).stdout.split()
    t0 = time.time()
    bs, kit_of, fa_cells = benches(names)
    areas = kit.lef_sizes(ROOT / "build" / "cells" / "cc_cells.lef")
    areas.update(kit.lef_sizes())
    area = {b.cell: area_of(areas, b.cell.removesuffix("_pex")) for b in bs if b.cell != KIT_FA}
    area[KIT_FA] = sum(area_of(areas, c) for c in fa_cells)
    lines = ["# Datasheet: adders and logic cells against the kit, same bench", "",
             "Written by `char/datasheet.py` (make datasheet) from this run. Bench: inputs through kit "
             "sg13g2_buf_1, each output into a kit sg13g2_buf_1, every input-to-input transition (56 for an adder), "
             f"{bench.PERIOD_NS} ns per state, one ngspice session per corner. Ours: Magic extraction between taps; "
             "kit cells: Magic extraction of the kit GDS. Worst delay: first changing cell input at 50% to the "
             "later output at 50%. Power: the cell's own supply averaged over the whole sequence. "
             f"`{KIT_FA}`: Yosys/ABC's map of tests/cases/full_adder.v onto the kit ({', '.join(fa_cells)}).", ""]
    failed = []
    for cname in corners:
        corner = dict(tech.corners[cname], name=cname)
        res = bench.logic(bs, corner, WORK / cname)
        lines += [f"## {cname}: {corner['lib']}, {corner['vdd']} V, {corner['temp']:g} C", "",
                  "| cell | transitions right | worst delay (ps) | avg power (uW) | PDP (fJ) | area (um2) |",
                  "|---|---|---|---|---|---|"]
        for b in bs:
            r = res[b.cell]
            d, p = r["cell_delay_max"], r["power_avg"]
            right = r["transitions"] - len({m[0] for m in r["mismatches"]})
            if not r["ok"]:
                failed.append(f"{b.cell} at {cname}" + (f" ({'; '.join(r['no_crossing'][:3])})" if r["no_crossing"] else ""))
            # No worst delay (an edge that never crossed 50%) is no figure, never a smaller one.
            delay = "no figure" if d is None else f"{d * 1e12:.1f}"
            pdp = "no figure" if d is None else f"{d * p * 1e15:.3f}"
            lines.append(f"| {b.cell} | {right}/{r['transitions']} | {delay} | {p * 1e6:.3f} | "
                         f"{pdp} | {area[b.cell]:.2f} |")
        lines.append("")
    lines.append(f"Wall time: {time.time() - t0:.0f} s.")
    out = ROOT / "build" / "reports" / "datasheet.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    print(out.read_text())
    if failed:
        print(f"datasheet: wrong transitions in {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
