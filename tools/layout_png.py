"""Layout picture

Draws a GDS file to a small PNG with KLayout's Python module and the kit's layer colours.
"""

import argparse
import os
from pathlib import Path

import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=800)
    arguments = parser.parse_args(argv)

    if not arguments.gds.is_file():
        raise SystemExit(f"error: {arguments.gds} is missing; run make layout first")
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not properties.is_file():
        raise SystemExit(f"error: the kit's layer properties {properties} are missing")

    # Show every layer of the top cell at full depth
    print(f"drawing {arguments.gds} to {arguments.png}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(arguments.gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()

    # Keep the cell's aspect ratio, within reason
    box = view.active_cellview().cell.dbbox()
    height = max(200, min(arguments.width, round(arguments.width * box.height() / box.width())))

    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(arguments.png), arguments.width, height)


if __name__ == "__main__":
    main()
