"""Picture of the drawn tank, from the GDS that `make layout` writes.

doc/plots/tank_layout.png is made by `make layout-plot`, which runs this with KLayout's Python module.
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/nokit")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

# implants, markers and cuts make a picture unreadable at this size
SHOWN = {(64, 20), (64, 18), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main(source=ROOT / "build" / "layout" / "tank.gds", target=ROOT / "doc" / "plots" / "tank_layout.png", width=900):
    source, target = Path(source), Path(target)
    if not source.exists():
        raise SystemExit(f"no layout at {source}; run make layout first")
    if not PROPERTIES.exists():
        raise SystemExit(f"no layer properties at {PROPERTIES}")
    view = lay.LayoutView()
    view.load_layout(str(source), True)
    view.load_layer_props(str(PROPERTIES))
    for layer in view.each_layer():
        info = db.LayerInfo.from_string(layer.source.split("@")[0])
        layer.visible = (info.layer, info.datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(1, round(width * box.height() / box.width()))
    target.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(target), width, height)
    print(f"wrote {target} ({width} by {height} pixels) from {source}")


if __name__ == "__main__":
    main(*sys.argv[1:])
