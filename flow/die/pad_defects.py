# Why the kit's pad cell does not match the kit's own CDL in the kit LVS (KLayout batch), for the
# single-pad check of `make die-lvs`:
#   klayout -b -r flow/die/pad_defects.py -rd gds=PAD.gds -rd cell=NAME -rd cdl=IO.cdl -rd lvsdb=RUN.lvsdb
# Prints one line per finding (`DEFECT <kind>: <text>`), measured from the three inputs:
#  - rppd: poly resistor bodies (GatPoly and SalBlock and pSD and EXTBlock, the deck's rppd layers)
#    with no PolyRes 128/0 over them: the deck (res_derivations.lvs: polyres_mk = polyres_drw and
#    extblock_drw ...) then extracts no resistor and the GatPoly joins its two ends (the kit's own rppd
#    pcell, rppd_code.py, draws PolyRes over the body);
#  - ptap1: substrate ties written in the CDL as subcircuit calls `X.. a b / ptap1 ..` (the deck's
#    reader makes devices only of R lines, the form of the kit's xschem ptap1 symbol: `R.. a b ptap1
#    A= P=`; a call of the undefined circuit is flattened away), and their A/Perim against the tie the
#    deck extracts in the same cell (lvsdb);
#  - split: a layout circuit whose pin label names two nets that are not connected inside the cell (the
#    CDL has one), and CDL pins the layout cell has no label for.
import re
import pya

layout = pya.Layout()
layout.read(gds)
top = layout.cell(cell)
cells = {top.name} | {layout.cell(i).name for i in top.called_cells()}


def region(c, ln, dt):
    li = layout.find_layer(ln, dt)
    return pya.Region(c.shapes(li)) if li is not None else pya.Region()


for c in sorted((layout.cell(n) for n in cells), key=lambda c: c.name):
    body = region(c, 5, 0) & region(c, 28, 0) & region(c, 14, 0) & region(c, 111, 0)
    if body.is_empty():
        continue
    bare = body - region(c, 128, 0)
    if not bare.is_empty():
        b = bare.bbox()
        print(f"DEFECT rppd: {c.name}: {bare.merged().count()} rppd body ({b.width() * layout.dbu:.2f} x "
              f"{b.height() * layout.dbu:.2f} um at {b.left * layout.dbu:.2f},{b.bottom * layout.dbu:.2f}) "
              f"without PolyRes 128/0: not extracted, its two ends shorted")

# CDL: ptap1 lines per subcircuit
text = open(cdl).read()
sub, cdl_taps, pins = None, {}, {}
for line in text.splitlines():
    f = line.split()
    if not f:
        continue
    if f[0].upper() == ".SUBCKT":
        sub = f[1]
        pins[sub] = f[2:]
    elif f[0].upper().startswith(".ENDS"):
        sub = None
    elif sub and "ptap1" in f:
        a = re.search(r"\bA=(\S+)", line)
        p = re.search(r"\bPerim=(\S+)", line)
        cdl_taps.setdefault(sub, []).append((f[0], "/" in f, a.group(1) if a else "?", p.group(1) if p else "?"))
if "*.GLOBAL sub!" in text and not re.search(r"^\.GLOBAL", text, re.M | re.I):
    print("DEFECT global: the CDL declares its substrate net only as the comment `*.GLOBAL sub!`: "
          "each subcircuit's sub! is a local net to the deck's reader")

lvs = pya.LayoutVsSchematic()
lvs.read(lvsdb)
nl = lvs.netlist()
for name in sorted(cells):
    c = nl.circuit_by_name(name)
    if c is None:
        continue
    taps = [d for d in c.each_device() if d.device_class().name == "ptap1"]
    for inst, xform, a, p in cdl_taps.get(name, []):
        got = "; ".join(f"A={d.parameter('A'):.4g}p P={d.parameter('P'):.4g}u" for d in taps) or "none"
        print(f"DEFECT ptap1: {name}: CDL {inst}" + (" is a subcircuit call (dropped by the reader)" if xform else "")
              + f", A={a} Perim={p} (a square of that area); the layout's tie: {got}")
    names = [c.net_for_pin(p).name for p in c.each_pin() if c.net_for_pin(p) is not None]
    dup = sorted({n for n in names if n and names.count(n) > 1})
    if dup:
        print(f"DEFECT split: {name}: label(s) {', '.join(dup)} on nets not connected inside the cell "
              f"(pins {', '.join(n or '-' for n in names)}; CDL pins {' '.join(pins.get(name, []))})")
    missing = [p for p in pins.get(name, []) if p not in names and p.lower() not in ("sub!",)]
    if missing and dup:
        print(f"DEFECT split: {name}: CDL pin(s) {', '.join(missing)} have no label in the layout cell")
