# Plot of the drawn core for the docs, with the kit's layer colours.
# Run as: klayout -zz -r layout/plot_layout.py -rd gds=build/gds/meerkat_opamp.gds -rd png=doc/layout.png

import os

import pya

gds = globals().get("gds") or "build/gds/meerkat_opamp.gds"
png = globals().get("png") or "doc/layout.png"

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 760)
