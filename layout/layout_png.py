# The drawn macro's picture for the docs (docs/layout.png): the eight leaves from build/layout/*.gds,
# in the kit's layer colours: the generator core (durac_cores, durac_ota, durac_miller) in the lower
# row, the leaves around it (durac_startup, durac_cascode_bias, durac_slope_mirror,
# durac_level_mirror, durac_test_sense) in the upper row, left to right in that order, all at one
# scale. Run by `make picture`:
#   klayout -zz -r layout/layout_png.py -rd dir=build/layout -rd out=docs/layout.png
import os

import pya

ROWS = [["durac_cores", "durac_ota", "durac_miller"],
        ["durac_startup", "durac_cascode_bias", "durac_slope_mirror", "durac_level_mirror", "durac_test_sense"]]
GAP = 15.0

ly = pya.Layout()
top = ly.create_cell("durac_layout_view")
y = 0.0
for row in ROWS:
    x, height = 0.0, 0.0
    for name in row:
        path = f"{dir}/{name}.gds"
        if not os.path.isfile(path):
            raise SystemExit(f"missing {path}: run make layout first")
        one = pya.Layout()
        one.read(path)
        dst = ly.create_cell(name)
        dst.copy_tree(one.cell(name))
        box = dst.dbbox()
        top.insert(pya.DCellInstArray(dst.cell_index(), pya.DTrans(x - box.left, y - box.bottom)))
        x += box.width() + GAP
        height = max(height, box.height())
    y += height + 2 * GAP
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.show_layout(ly, False)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
view.select_cell(top.cell_index(), 0)
view.max_hier()
view.zoom_fit()
view.save_image(out, 1400, 900)
