import os

import pya

# KLayout passes its -rd values as globals: gds, png, and optionally box "x1,y1,x2,y2" in um
gds = globals().get("gds", "build/gds/tus_int1.gds")
png = globals().get("png", "doc/tus_int1_layout.png")
width = int(globals().get("width", "900"))
height = int(globals().get("height", "1000"))
tech = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(tech)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
if "box" in globals():
    x1, y1, x2, y2 = (float(value) for value in box.split(","))
    view.zoom_box(pya.DBox(x1, y1, x2, y2))
else:
    view.zoom_fit()
view.save_image(png, width, height)
