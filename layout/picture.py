# =============================================================================
# picture.py  --  residue amplifier layout picture
# =============================================================================

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()

# picture height follows the cell's aspect
bounds = view.cellview(0).layout().top_cell().dbbox()
width = 1400
height = int(width * bounds.height() / bounds.width()) + 60
view.save_image(png, width, height)
