"""Render build/layout/cdac_half.gds to doc/cdac_half.png (run with $PYTHON_EXE, which has klayout)."""
import os
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "cdac_half.gds"
PNG = ROOT / "doc" / "cdac_half.png"
LAYERS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
SIZE = 900


def main():
    for path in (GDS, LAYERS):
        if not path.is_file():
            sys.exit(f"layout_png: {path} not found")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(PNG), SIZE, SIZE)

    size = PNG.stat().st_size
    print(f"wrote {PNG} ({size // 1024} kB)")
    if size > 200 * 1024:
        sys.exit("layout_png: the image is over 200 kB")


if __name__ == "__main__":
    main()
