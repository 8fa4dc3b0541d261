# run by klayout -zz -rd gds=IN -rd png=OUT -rd lyp=LAYER_PROPERTIES -r doc/plot_layout.py
import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image_with_options(png, 900, 600, 0, 0, 0, pya.DBox(), True)
