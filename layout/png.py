# Picture of the drawn core: metals, poly, active and the bipolar marks, with the kit's colours.
import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(input, True)
view.load_layer_props(layers)
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (31, 0), (128, 0), (33, 0)}
node = view.begin_layers()
while not node.at_end():
    entry = node.current()
    entry.visible = (entry.source_layer, entry.source_datatype) in shown
    node.next()
view.max_hier()
view.zoom_fit()
view.save_image(output, int(width), int(height))
