# One cell of a GDS library as its own top cell (KLayout batch), for the pad-cell LVS check:
#   klayout -zz -r flow/die/extract_cell.py -rd src=LIB.gds -rd cell=NAME -rd out=OUT.gds
import sys
import pya

lib = pya.Layout()
lib.read(src)
c = lib.cell(cell)
if c is None:
    print(f"[ERROR] {src} has no cell {cell}")
    sys.exit(1)
o = pya.Layout()
o.dbu = lib.dbu
o.create_cell(cell).copy_tree(c)
o.write(out)
