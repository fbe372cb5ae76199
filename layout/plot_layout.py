"""Picture of the molt_amp layout."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 800


def main(gds, png):
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell("molt_amp")
    if top is None:
        sys.exit(f"plot_layout: {gds} has no cell molt_amp")
    box = top.dbbox()
    print(f"plot_layout: molt_amp is {box.width():.2f} um wide and {box.height():.2f} um high, "
          f"{box.width() * box.height():.0f} um2")

    # Show every level with the kit's colours
    view = lay.LayoutView()
    view.load_layout(gds, True)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk/ihp-sg13g2")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if properties.exists():
        view.load_layer_props(str(properties))
    else:
        print(f"plot_layout: {properties} not found, default colours used")
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_box(box.enlarged(2, 2))

    # Write the picture
    height = round(WIDTH * (box.height() + 4) / (box.width() + 4))
    view.save_image(png, WIDTH, height)
    print(f"plot_layout: wrote {png}, {WIDTH} x {height} px, {Path(png).stat().st_size / 1000:.0f} kB")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py GDS PNG")
    main(*sys.argv[1:])
