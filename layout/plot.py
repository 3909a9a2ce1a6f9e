import os
import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(os.environ["GDS"], 0)
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

box = view.cellview(0).layout().top_cell().dbbox()
height = 600
width = int(height * box.width() / box.height())
if width > 1600:
    width = 1600
    height = int(width * box.height() / box.width())
view.resize(width, height)
view.zoom_box(box)
view.save_image(os.environ["PNG"], width, height)
