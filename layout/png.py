# ----------------------------------------------------------------------------
# png.py  datasheet picture of one drawn cell
# ----------------------------------------------------------------------------

import klayout.lay as lay

# gds, png, PDK_ROOT from -rd
view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(f"{PDK_ROOT}/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()

# in the cell's proportions
box = view.cellview(0).cell.bbox()
width = 900
view.save_image(png, width, int(width * box.height() / box.width()) + 40)
