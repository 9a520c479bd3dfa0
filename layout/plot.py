import os

import klayout.lay as lay

gds = globals().get("gds", "build/layout/slicer.gds")
png = globals().get("png", "doc/plots/slicer_layout.png")
size = int(globals().get("size", "500"))

view = lay.LayoutView()
view.load_layout(gds, True)
properties = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# show only the layers that carry the drawing
shown = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (14, 0), (19, 0), (29, 0), (30, 0), (31, 0), (8, 25), (10, 25)}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    layer.next()

box = view.active_cellview().cell.dbbox()
height = int(size * box.height() / box.width())
view.save_image(png, size, height)
