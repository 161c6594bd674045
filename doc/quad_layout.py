# Picture of the quad's layout for the design notes, drawn from build/layout/quad.gds
import os
import pya

SOURCE = "build/layout/quad.gds"
PICTURE = "doc/quad_layout.png"
LAYER_PROPERTIES = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(SOURCE, True)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.zoom_fit()
view.save_image(PICTURE, 900, 700)
