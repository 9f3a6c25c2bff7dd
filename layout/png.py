# png.py - a picture of the drawn pump for the docs (doc/plots/cp_layout.png), from the GDS that
# layout/cp.py writes, in the kit's layer colours:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -rd gds=build/layout/cp.gds \
#       -rd png=doc/plots/cp_layout.png -r layout/png.py
import os
import pya

lyp = os.path.join(os.environ["PDK_ROOT"] if "PDK_ROOT" in os.environ else "/opt/pdk",
                   "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
bb = view.active_cellview().layout().top_cell().dbbox()
view.save_image(png, 700, int(700 * bb.height() / bb.width()) + 10)
print("wrote", png)
