# Layout picture

import os

import pya

gds = globals().get("gds", "build/layout/cesro_core.gds")
png = globals().get("png", "build/layout/cesro_core.png")
width = int(globals().get("width", "640"))
height = int(globals().get("height", "1200"))

view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, width, height)
print(f"wrote {png}")
