# Picture of a GDS for the docs, drawn with the kit's layer colours
#   klayout -zz -r layout/plot_layout.py -rd gds=build/layout/dac_array.gds -rd png=doc/dac_array_layout.png
import os

import pya

gds = globals().get("gds", "build/layout/dac_array.gds")
png = globals().get("png", "doc/dac_array_layout.png")
size = int(globals().get("size", "640"))
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# Keep the aspect ratio of the cell so the picture has no wide margins.
box = view.cellview(0).cell.dbbox()
height = max(1, round(size * box.height() / box.width()))
view.save_image(png, size, height)
print(f"wrote {png} ({size} x {height} px)")
