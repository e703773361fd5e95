# The layout's picture for doc/: the GDS that `make layout` wrote, drawn with the kit's layer colours (sg13g2.lyp),
# every level of the hierarchy shown, 1200 pixels wide. Run by `make layout-png`:
#   klayout -zz -r layout/png.py -rd gds=build/layout/pfd_cp_vcdl.gds -rd out=doc/pfd_cp_vcdl_layout.png
import os

import pya

gds = globals().get("gds") or "build/layout/pfd_cp_vcdl.gds"
out = globals().get("out") or "doc/pfd_cp_vcdl_layout.png"
lyp = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, "sg13g2")
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
box = view.box()
width = 1200
height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
view.save_image(out, width, height)
print(f"wrote {out} ({width} x {height} px) from {gds}")
