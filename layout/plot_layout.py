"""Layout plot"""

import sys
from pathlib import Path

import klayout.lay as lay


def plot(gds, png, layers, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()

    # Keep the height in proportion to the block's outline
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(str(png), width, min(height, 3 * width))
    print(f"wrote {png} ({width} x {min(height, 3 * width)})")


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_layout.py BLOCK.gds LAYERS.lyp OUT.png")
    gds, layers, png = map(Path, sys.argv[1:])
    if not gds.is_file():
        sys.exit(f"no layout: {gds}")
    if not layers.is_file():
        sys.exit(f"no layer properties: {layers}")
    plot(gds, png, layers)


if __name__ == "__main__":
    main()
