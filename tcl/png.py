# png.py -- KLayout: a PNG of a GDS with the kit's layer colours.
# klayout -zz -rd gds=IN -rd png=OUT -rd lyp=LYP -r png.py
import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
box = view.active_cellview().layout().top_cell().dbbox()
width = 1000
height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
view.save_image(png, width, height)
