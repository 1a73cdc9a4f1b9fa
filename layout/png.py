"""A picture of the drawn core: klayout -zz -rd out=doc/core_layout.png -r layout/png.py

Reads build/layout/core.gds with the kit's layer colours. Set width (pixels) with -rd width=N.
"""

import os
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
gds = ROOT / "build" / "layout" / "core.gds"
out = ROOT / globals().get("out", "doc/core_layout.png")
pixels = int(globals().get("width", 900))

view = pya.LayoutView()
view.load_layout(str(gds), False)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
box = view.active_cellview().cell.dbbox().enlarged(2, 2)
height = int(pixels * box.height() / box.width())
view.zoom_box(box)
view.save_image(str(out), pixels, height)
print(f"{out.relative_to(ROOT)}: {pixels} x {height} px, {out.stat().st_size // 1024} kB", flush=True)
