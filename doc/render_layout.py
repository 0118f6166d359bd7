import os
import pya

width = int(globals().get("width", 720))
layer_properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# implant, oxide, buried layer, substrate and thermal markers
markers = {7, 14, 32, 40, 44, 51, 63}
drawing, text = 0, 25

view = pya.LayoutView()
view.set_config("background-color", "#000000")
view.set_config("grid-visible", "false")
view.load_layout(gds, False)
view.load_layer_props(layer_properties)
view.max_hier()

# drawn shapes and port names only
entry = view.begin_layers()
while not entry.at_end():
    properties_node = entry.current()
    shown = properties_node.source_datatype == text
    shown |= properties_node.source_datatype == drawing and properties_node.source_layer not in markers
    properties_node.visible = shown
    entry.next()

box = view.active_cellview().cell.dbbox().enlarged(0.5)
view.zoom_box(box)
height = round(width * box.height() / box.width())
view.save_image(png, width, height)
