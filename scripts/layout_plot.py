# Layout picture of ota_amp for the datasheet
import pya

gds = "build/layout/ota_amp.gds"
png = "doc/plots/ota_amp_layout.png"

# GDS layer, fill colour and stipple (0 solid, 5 and up hatched)
layers = [
    ((31, 0), 0xd8ecd0, 0),   # NWell
    ((1, 0), 0x3c9a3c, 0),    # Activ
    ((5, 0), 0xc83232, 0),    # GatPoly
    ((8, 0), 0x4060c8, 9),    # Metal1
    ((10, 0), 0xc0a020, 10),  # Metal2
    ((30, 0), 0x20a0a0, 11),  # Metal3
    ((50, 0), 0xa040c0, 12),  # Metal4
    ((67, 0), 0xe07020, 13),  # Metal5
    ((36, 0), 0x202020, 5),   # MIM
    ((126, 0), 0x808080, 14), # TopMetal1
]

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, False)
layout = view.cellview(index).layout()
view.clear_layers()
for (number, datatype), colour, stipple in layers:
    node = pya.LayerPropertiesNode()
    node.source = "%d/%d@%d" % (number, datatype, index + 1)
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = stipple
    node.width = 1
    view.insert_layer(view.end_layers(), node)
view.max_hier()
box = view.cellview(index).cell.dbbox().enlarged(2, 2)
view.zoom_box(box)
view.save_image_with_options(png, 560, 1180, 0, 0, 0, box, False)
print("wrote " + png)
