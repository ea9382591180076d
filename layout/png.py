# wc_core layout picture: KLayout in batch mode (klayout -b -r layout/png.py -rd gds=... -rd png=... -rd lyp=...).
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 900, 800)
