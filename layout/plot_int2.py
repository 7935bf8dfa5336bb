import os
import sys

import klayout.db as db
import klayout.lay as lay

src = sys.argv[1] if len(sys.argv) > 1 else "build/gds/int2.gds"
out = sys.argv[2] if len(sys.argv) > 2 else "doc/img/int2_layout.png"
if not os.path.exists(src):
    raise SystemExit(f"{src} is missing: run layout/int2.py first")

layout = db.Layout()
layout.read(src)
cell = layout.top_cell()
cell.transform(db.Trans(db.Trans.R270))   # turned a quarter: the array on the right
for li in layout.layer_indexes():
    if layout.get_info(li).datatype in (5, 4):
        cell.shapes(li).clear()
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
tmp = os.path.join(os.path.dirname(os.path.abspath(src)), "int2_plot.gds")
layout.write(tmp)

view = lay.LayoutView()
view.load_layout(tmp, 0)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
box = cell.dbbox()
width = 800
height = int(width * box.height() / box.width()) + 20
view.save_image(out, width, height)
os.remove(tmp)
print(f"{out}: {width} x {height} px, {os.path.getsize(out) // 1024} kB")
