# LDO control core picture
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "ldo_core.gds"
PNG = ROOT / "doc" / "ldo_core_layout.png"
LAYERS = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Hide implants, markers and text so that devices and wires read clearly
HIDDEN = {(14, 0), (44, 0), (40, 0), (51, 0), (63, 0), (32, 0), (5, 2), (8, 2), (31, 2)}


def main():
    if not GDS.exists():
        sys.exit(f"{GDS.relative_to(ROOT)} is missing; run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.load_layout(str(GDS), True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False

    # Keep the picture's shape and stay under 400 kB
    extent = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = 1400
    width = int(height * extent.width() / extent.height())
    view.save_image_with_options(str(PNG), width, height, 1, 1, 0, extent, False)
    print(f"wrote {PNG.relative_to(ROOT)}, {PNG.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
