# Picture of a drawn block for doc/figures: klayout -zz -r layout/figure.py -rd gds=... -rd png=... -rd lyp=...
import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()

# margin so that the port names at the edges stay in the picture
cell = view.active_cellview().cell
view.zoom_box(cell.dbbox().enlarged(2.5, 2.5))
view.save_image(png, 560, 620)
