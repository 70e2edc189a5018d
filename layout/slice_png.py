# Picture of the drawn slice for the docs: klayout -zz -r layout/slice_png.py
import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout("build/layout/chodroop_slice.gds", 0)
view.max_hier()

# metal3 tracks and metal2 stubs hide the devices at this scale, so they are drawn faint
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current()
    if (props.source_layer, props.source_datatype) in ((69, 20), (70, 20)):
        props.dither_pattern = 1
        props.transparent = True
    view.set_layer_properties(layers, props)
    layers.next()

view.zoom_fit()
view.save_image("doc/slice_layout.png", 1600, 320)
