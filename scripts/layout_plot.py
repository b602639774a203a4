# ------------------------------------------------------------------------------
# layout_plot.py   PNG of a drawn cell, for KLayout in batch
# ------------------------------------------------------------------------------
#
# usage: klayout -zz -r scripts/layout_plot.py -rd gds=GDS -rd png=PNG

import pya

# GDS layer and datatype, colour and fill pattern, lowest first
LAYERS = [
    ((66, 20), 0x9a9a9a, 5),    # poly
    ((67, 20), 0x3cb4b4, 1),    # li1
    ((68, 20), 0x3264dc, 9),    # met1
    ((69, 20), 0xc832c8, 0),    # met2
    ((70, 20), 0x28a028, 5),    # met3
    ((89, 44), 0xa01e1e, 1),    # capm
    ((71, 20), 0xe68c14, 0),    # met4
]

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
layout = view.active_cellview().layout()
view.clear_layers()
for (layer, datatype), colour, fill in LAYERS:
    properties = pya.LayerPropertiesNode()
    properties.source = "%d/%d@1" % (layer, datatype)
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = fill
    view.insert_layer(view.end_layers(), properties)
view.max_hier()
view.zoom_fit()
view.save_image(png, 640, 640)
