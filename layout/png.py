# png.py - a picture of a layout for the docs, in the kit's layer colours: the drawn pump
# (doc/plots/cp_layout.png, from the GDS that layout/cp.py writes; make layout-png)
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -rd gds=build/layout/cp.gds \
#       -rd png=doc/plots/cp_layout.png -r layout/png.py
# and the logic's routed layout (doc/plots/logic_layout.png; make flow-png), which passes
# -rd texts=0 (its pin and net labels hide the cells) and -rd width=N (pixels, default 700)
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
view.set_config("text-visible", "false" if globals().get("texts", "1") == "0" else "true")
view.zoom_fit()
bb = view.active_cellview().layout().top_cell().dbbox()
w = int(globals().get("width", "700"))
view.save_image(png, w, int(w * bb.height() / bb.width()) + 10)
print("wrote", png)
