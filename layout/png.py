# Renders a layout to a small PNG with the kit's layer colours (make layout).
#   klayout -zz -r layout/png.py -rd gds=build/layout/lna_core.gds -rd png=doc/lna_core_layout.png
import os
import pya

tech = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(tech)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 900, 760)
print("written", png)
