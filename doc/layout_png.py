# Generates doc/CELL.png from build/layout/CELL.gds: $PYTHON_EXE doc/layout_png.py CELL
import os
import sys

import klayout.lay as lay


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: layout_png.py CELL")
    cell = sys.argv[1]
    gds = f"build/layout/{cell}.gds"
    png = f"doc/{cell}.png"
    if not os.path.isfile(gds):
        sys.exit(f"{gds} is missing: run make layout first")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(layers)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    # width in pixels; the height follows the cell's aspect ratio
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)
    width = 1600
    height = max(200, int(width * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image(png, width, height)
    print(f"wrote {png}")


if __name__ == "__main__":
    main()
