# ==============================================================================
# picture.py   Layout picture for the datasheet, from the GDS
# ==============================================================================

# Run as: klayout -zz -r layout/picture.py -rd gds=GDS -rd lyp=LYP -rd png=PNG

import pya

HIDDEN = {(51, 0), (63, 0), (40, 0), (32, 0)}   # heat, text, substrate, buried layer

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()

layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    if (node.source_layer, node.source_datatype) in HIDDEN:
        node.visible = False
        view.set_layer_properties(layers, node)
    layers.next()

view.set_config("background-color", "#000000")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image_with_options(png, 900, 1000, 0, 0, 0, pya.DBox(), True)
