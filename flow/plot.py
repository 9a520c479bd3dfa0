import os

import klayout.lay as lay

gds = globals().get("gds", "build/flow/results/ihp-sg13g2/lane_logic/base/6_final.gds")
png = globals().get("png", "doc/plots/logic_layout.png")
size = int(globals().get("size", "700"))

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["FLOW_HOME"], "platforms", "ihp-sg13g2", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# routing metals only, because the rails and fill of Metal1 hide the rest
shown = {(10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    layer.next()

box = view.active_cellview().cell.dbbox()
view.save_image(png, size, int(size * box.height() / box.width()))
