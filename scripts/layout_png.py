"""Render build/layout/CELL.gds to doc/CELL.png (run with $PYTHON_EXE, which has klayout)."""
import argparse
import os
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
LAYERS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
SIZE = 900


def main():
    parser = argparse.ArgumentParser(description="picture of a drawn block for doc/")
    parser.add_argument("cell", nargs="?", default="cdac_half")
    args = parser.parse_args()
    gds = ROOT / "build" / "layout" / f"{args.cell}.gds"
    png = ROOT / "doc" / f"{args.cell}.png"
    for path in (gds, LAYERS):
        if not path.is_file():
            sys.exit(f"layout_png: {path} not found")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), SIZE, SIZE)

    size = png.stat().st_size
    print(f"wrote {png} ({size // 1024} kB)")
    if size > 200 * 1024:
        sys.exit("layout_png: the image is over 200 kB")


if __name__ == "__main__":
    main()
