# Generated picture of the divq layout: doc/divq_layout.png is written by
# $PYTHON_EXE layout/plot.py after make layout, and is never edited by hand.
"""Divq layout picture"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "divq.gds"
PNG = ROOT / "doc" / "divq_layout.png"
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

# Show the layers that tell the floorplan, from diffusion up to the capacitor plates
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (66, 13)}


def main():
    if not GDS.exists():
        sys.exit(f"plot: {GDS} is missing; run make layout first")
    print(f"plot: reading {GDS.relative_to(ROOT)}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(GDS), True)
    if LAYERS.exists():
        view.load_layer_props(str(LAYERS))
    view.max_hier()

    # Hide every layer outside the chosen set
    layout = view.cellview(0).layout()
    shown = 0
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        keep = info is not None and (info.layer, info.datatype) in SHOWN
        node.visible = keep
        shown += keep
    if not shown:
        sys.exit("plot: none of the chosen layers is in the layout")

    view.zoom_fit()
    PNG.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(PNG), 1400, 520)
    size = PNG.stat().st_size
    print(f"plot: wrote {PNG.relative_to(ROOT)}, {size // 1024} kB, {shown} layers")
    if size > 200 * 1024:
        sys.exit("plot: the picture is over 200 kB")


if __name__ == "__main__":
    main()
