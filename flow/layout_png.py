"""Picture of the routed assembler."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 600


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path, help="the flow's 6_final.gds")
    parser.add_argument("png", type=Path)
    arguments = parser.parse_args(argv)
    if not arguments.gds.is_file():
        sys.exit(f"layout_png: no layout {arguments.gds}")
    layers = Path(os.environ["FLOW_HOME"]) / "platforms" / "sky130hd" / "sky130hd.lyp"

    # Load the layout with the platform's layer colours
    print(f"layout_png: drawing {arguments.gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(arguments.gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()

    # Keep the picture's proportions those of the die
    box = view.active_cellview().cell.dbbox()
    height = round(WIDTH * box.height() / box.width())
    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(arguments.png), WIDTH, height)
    print(f"layout_png: wrote {arguments.png} ({WIDTH} x {height} px, die {box.width():.1f} x {box.height():.1f} um)")


if __name__ == "__main__":
    main()
