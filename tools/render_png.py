# Render a GDS top cell to PNG with the kit's layer properties.
#   klayout -zz -r tools/render_png.py -rd gds=IN.gds -rd out=OUT.png [-rd cell=TOP] [-rd width=800]
import os
import pya

gds = globals().get("gds") or os.environ["gds"]
out = globals().get("out")
cell = globals().get("cell")
width = int(globals().get("width") or 800)
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
if cell:
    view.select_cell(view.active_cellview().layout().cell(cell).cell_index(), 0)
view.max_hier()
view.zoom_fit()
bbox = view.active_cellview().cell.dbbox()
h = max(200, int(width * bbox.height() / max(bbox.width(), 1e-9)))
view.save_image(out, width, min(h, 4000))
