# The drawn core's picture for the docs (docs/core_layout.png): durac_cores, durac_ota and
# durac_miller side by side, from build/layout/*.gds, in the kit's layer colours.
# Run by `make picture`:  klayout -zz -r layout/core_png.py -rd dir=build/layout -rd out=docs/core_layout.png
import os

import pya

ly = pya.Layout()
top = ly.create_cell("durac_core_view")
x = 0.0
for name in ["durac_cores", "durac_ota", "durac_miller"]:
    one = pya.Layout()
    one.read(f"{dir}/{name}.gds")
    dst = ly.create_cell(name)
    dst.copy_tree(one.cell(name))
    box = dst.dbbox()
    top.insert(pya.DCellInstArray(dst.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
    x += box.width() + 15.0
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.show_layout(ly, False)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
view.select_cell(top.cell_index(), 0)
view.max_hier()
view.zoom_fit()
view.save_image(out, 1400, 560)
