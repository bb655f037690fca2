"""Picture of the drawn core: doc/layout.png from build/gds/wisla_core.gds.

    python3 layout/plot.py [GDS] [PNG] [WIDTH_PX]

KLayout's layout view in batch (the klayout package from PyPI), main layers only, no hierarchy
shown; the PNG is kept small (palette colours) for the repository.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "gds", "wisla_core.gds")
png = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "doc", "layout.png")
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1000

# layer, colour, dither pattern index (from the bottom up)
SHOWN = [((31, 0), 0x8fbc8f, 9, "NWell"), ((1, 0), 0x2e8b57, 2, "Activ"), ((5, 0), 0xd04040, 2, "GatPoly"),
         ((128, 0), 0xff8c00, 2, "PolyRes"), ((8, 0), 0x4060ff, 5, "Metal1"), ((10, 0), 0xc0a000, 5, "Metal2"),
         ((30, 0), 0x20b0b0, 5, "Metal3"), ((50, 0), 0xb040b0, 5, "Metal4"), ((67, 0), 0x808080, 5, "Metal5"),
         ((126, 0), 0x603000, 7, "TopMetal1"), ((134, 0), 0x00a0ff, 11, "TopMetal2"), ((36, 0), 0xff4080, 3, "MIM")]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds)
view.max_hier()
style = {f"{layer}/{datatype}@1": (colour, dither, name) for (layer, datatype), colour, dither, name in SHOWN}
it = view.begin_layers()
while not it.at_end():
    props = it.current().dup()
    if props.source in style:
        colour, dither, name = style[props.source]
        props.name = name
        props.fill_color = props.frame_color = 0xff000000 | colour
        props.dither_pattern = dither
        props.visible = True
    else:
        props.visible = False
    view.set_layer_properties(it, props)
    it.next()
view.zoom_fit()
box = view.cellview(0).layout().top_cell().dbbox()
height = int(width * box.height() / box.width())
os.makedirs(os.path.dirname(png), exist_ok=True)
view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)
print(f"{png}: {width} x {height} px, {box.width():.1f} x {box.height():.1f} um")
