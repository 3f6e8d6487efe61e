# Merge a routed DEF with our cells' GDS (or several GDS files, space-separated) (KLayout batch):
#   klayout -zz -r flow/merge.py -rd def=IN.def -rd top=TOP -rd lefs="tech.lef cc_cells.lef" \
#           -rd gds=cc_cells.gds -rd map=flow/sg13g2_def.map -rd out=OUT.gds
# The DEF's routing, vias and pins come from the DEF (through the layer map); every placed cell is
# replaced by the cell of the same name from our GDS, never by its LEF abstract: a cell the GDS
# lacks, or that is empty there, stops the merge with its name (exit 1).
import os
import sys
import pya

in_def = os.path.abspath(globals()["def"])   # `def` is a Python keyword: read it from globals

opts = pya.LoadLayoutOptions()
cfg = opts.lefdef_config
cfg.map_file = os.path.abspath(map)
cfg.lef_files = [os.path.abspath(f) for f in lefs.split()]
cfg.read_lef_with_def = False
cfg.dbu = 0.001
cfg.produce_cell_outlines = False
cfg.produce_placement_blockages = False
cfg.produce_regions = False
# net_labels=1: every routed net's name also becomes a text label (X/25) on one of its wires, so that an
# extraction of the merged layout names the nets after the routed netlist (the ring flow's).
NET_LABELS = globals().get("net_labels", "0") == "1"
if NET_LABELS:
    cfg.produce_net_names = True
    cfg.net_property_name = "net"
opts.lefdef_config = cfg

layout = pya.Layout()
layout.read(in_def, opts)
top_cell = layout.cell(top)
if top_cell is None:
    print(f"[ERROR] DEF has no cell {top}")
    sys.exit(1)

# The cells the DEF places (LEF abstracts for now); KLayout names via cells VIA_*.
placed = set()
for inst in top_cell.each_inst():
    placed.add(inst.cell.name)
macros = sorted(n for n in placed if not n.startswith("VIA_"))
for name in macros:
    layout.cell(name).clear()

# Our GDS: cells of the same name receive its geometry.
gds_files = gds.split()          # one GDS, or several separated by spaces (the die: ours, kit, pads)
gds_names = set()
for g in gds_files:
    gds_layout = pya.Layout()
    gds_layout.read(g)
    gds_names |= {c.name for c in gds_layout.each_cell() if not c.is_empty()}
missing = [n for n in macros if n not in gds_names]
if missing:
    for n in missing:
        print(f"[ERROR] cell {n} is placed in the DEF but has no (or an empty) cell in {gds}")
    sys.exit(1)
for g in gds_files:
    layout.read(g)

if NET_LABELS:
    # One label per net, on the first of its routing shapes (Metal1..Metal5 drawing) that holds its own
    # centre; the label goes on the metal's text datatype (25), which Magic and the LVS deck read.
    metals = [8, 10, 30, 50, 67]
    labelled = set()
    for num in metals:
        li = layout.find_layer(num, 0)
        if li is None:
            continue
        text_li = layout.layer(num, 25)
        for sh in top_cell.shapes(li).each():
            name = sh.property("net")
            if name is None or name in labelled:
                continue
            poly = sh.polygon
            if poly is None:
                continue
            c = poly.bbox().center()
            if not poly.inside(c):
                continue
            top_cell.shapes(text_li).insert(pya.Text(str(name), pya.Trans(c)))
            labelled.add(name)
    print(f"[INFO] labelled {len(labelled)} nets")

out_layout = pya.Layout()
out_layout.dbu = layout.dbu
new_top = out_layout.create_cell(top)
new_top.copy_tree(layout.cell(top))
empty = [c.name for c in out_layout.each_cell() if c.is_empty() and c.name != top]
if empty:
    print(f"[ERROR] empty cells after the merge: {' '.join(sorted(empty))}")
    sys.exit(1)
out_layout.write(out)
print(f"[INFO] merged {len(macros)} masters from {gds} into {out}")
