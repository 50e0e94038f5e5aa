import os
import pya

source = os.environ.get("GDS", "build/layout/frontend.gds")
output = os.environ.get("PNG", "doc/frontend_layout.png")
size = int(os.environ.get("SIZE", "800"))

view = pya.LayoutView()
view.load_layout(source, "sg13g2")
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()

# the T-coil outlines are on the annotation layer, hidden by the kit's properties
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    if props.source_layer == 63 and props.source_datatype == 0:
        props.visible = True
        props.frame_color = 0x202020
        props.fill_color = 0x202020
        props.dither_pattern = 1
        view.set_layer_properties(it, props)
    it.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
box = view.box()
view.save_image(output, size, int(size * box.height() / box.width()))
print(f"written {output}")
