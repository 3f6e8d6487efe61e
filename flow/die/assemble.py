# Adds the seal ring (sealring.py's output) to the merged die (KLayout batch):
#   klayout -zz -r flow/die/assemble.py -rd die=MERGED.gds -rd seal=SEAL.gds -rd top=TOP -rd out=OUT.gds
# The seal ring's top cell is placed under the die's top cell at the origin (sealring.py draws it
# inside 0..width x 0..height).
import sys
import pya

layout = pya.Layout()
layout.read(die)
top_cell = layout.cell(top)
if top_cell is None:
    print(f"[ERROR] {die} has no cell {top}")
    sys.exit(1)
seal_layout = pya.Layout()
seal_layout.read(seal)
seal_top = seal_layout.top_cell()
target = layout.create_cell("sealring")
target.copy_tree(seal_top)
if target.is_empty():
    print(f"[ERROR] the seal ring {seal} is empty")
    sys.exit(1)
top_cell.insert(pya.CellInstArray(target.cell_index(), pya.Trans()))
bb = target.dbbox()
layout.write(out)
print(f"[INFO] seal ring {bb} added to {top} in {out}")
