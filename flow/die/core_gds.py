# The die without the kit's pad library, for the core LVS (KLayout batch):
#   klayout -zz -r flow/die/core_gds.py -rd src=DIE.gds -rd top=TOP -rd labels=LABELS.txt -rd out=CORE.gds
# Removes from the top cell every instance of a pad-library cell, bond pad or seal ring (the kit's pad
# cells do not match their own CDL in the kit LVS: measured, see flow/README.md), renames the top cell
# TOP_core and labels, where the routing meets each removed pad's core pin, the net (LABELS lines:
# `net layer/datatype[,layer/datatype..] x1 y1 x2 y2` in dbu, the pin box); a label goes on the text
# layer (datatype 25) of the first layer whose routing reaches into the box, at a point of it. A box the routing does not reach is an error.
import sys
import pya

layout = pya.Layout()
layout.read(src)
top_cell = layout.cell(top)
drop = ("sg13g2_IOPad", "sg13g2_Corner", "sg13g2_Filler", "bondpad", "sealring")
n = 0
for inst in list(top_cell.each_inst()):
    if inst.cell.name.startswith(drop):
        inst.delete()
        n += 1
top_cell.name = f"{top}_core"
missing = []
for line in open(labels):
    f = line.split()
    if not f:
        continue
    net, lds = f[0], f[1]
    box = pya.Box(*(int(v) for v in f[2:6]))
    hit = pya.Region()
    for ld in lds.split(","):
        lnum, dt = (int(v) for v in ld.split("/"))
        li = layout.find_layer(lnum, dt)
        if li is not None:
            hit = pya.Region(top_cell.shapes(li)) & pya.Region(box)
            if not hit.is_empty():
                break
    if hit.is_empty():
        missing.append(f"{net} on {lds} in {box}")
        continue
    poly = next(iter(hit.each()))
    c = poly.bbox().center()
    tl = layout.layer(lnum, 25)
    top_cell.shapes(tl).insert(pya.Text(net, pya.Trans(c)))
if missing:
    for m in missing:
        print(f"[ERROR] no routing to label: {m}")
    sys.exit(1)
layout.write(out)
print(f"[INFO] removed {n} pad-ring instances; {top}_core written to {out}")
