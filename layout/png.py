# ----------------------------------------------------------------------------
# png.py  datasheet picture of one drawn cell
# ----------------------------------------------------------------------------
# klayout -zz -rd gds=CELL.gds -rd png=CELL.png -r layout/png.py

import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(f"{PDK_ROOT}/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()

# picture in the cell's own proportions
box = view.cellview(0).cell.bbox()
width = 900
view.save_image(png, width, int(width * box.height() / box.width()) + 40)
