# klayout -zz -rd gds=build/layout/lna_core.gds -rd png=doc/lna_core.png -r layout/render.py
import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 960, 600)
