# Renders the drawn core to doc/layout.png, a generated file (make layout-png)
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1600
window = [float(value) for value in sys.argv[4:8]] if len(sys.argv) > 7 else None

# layer, colour, dither pattern
layers = [
    ((31, 0), 0x40c040, 7),    # NWell
    ((1, 0), 0x00a000, 1),     # Activ
    ((5, 0), 0xd00000, 1),     # GatPoly
    ((128, 0), 0xff8000, 1),   # PolyRes
    ((8, 0), 0x0000ff, 5),     # Metal1
    ((10, 0), 0xff00ff, 5),    # Metal2
    ((30, 0), 0x00c0c0, 5),    # Metal3
    ((50, 0), 0xc0c000, 5),    # Metal4
    ((67, 0), 0x808080, 3),    # Metal5
    ((36, 0), 0x804000, 9),    # MIM
    ((126, 0), 0xffa0a0, 3),   # TopMetal1
    ((134, 0), 0xa000a0, 3),   # TopMetal2
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, False)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour, pattern in layers:
    props = lay.LayerProperties()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = pattern
    view.insert_layer(view.end_layers(), props)
box = db.DBox(*window) if window else view.cellview(0).cell.dbbox().enlarged(2.0)
height = int(width * box.height() / box.width())
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
