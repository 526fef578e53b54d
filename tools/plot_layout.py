#!/usr/bin/env python3
"""PNG of a drawn cell from its GDS, in the PDK's KLayout layer colours."""
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# drawing layers from nwell to metal4 and the MIM top plate; implants, markers and cuts would hide the
# wiring in a small picture
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def layer_properties():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(pdk) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not path.is_file():
        raise SystemExit(f"{path}: no layer properties")
    return path


def draw(gds, png, width, title):
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"{gds}: {len(tops)} top cells, expected one")
    top = tops[0]
    if top.bbox().empty():
        raise SystemExit(f"{gds}: the top cell is empty")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.6")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties()))
    view.max_hier()

    shown = 0
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        key = (node.source_layer, node.source_datatype)
        node.visible = key in SHOWN or (key[1] == 16 and key[0] in (67, 68, 69, 70))
        shown += node.visible
        iterator.next()
    if not shown:
        raise SystemExit(f"{gds}: none of the drawn layers is in the layer properties")

    box = top.dbbox()
    margin = 0.04 * max(box.width(), box.height())
    view.zoom_box(box.enlarged(margin, margin))
    height = max(1, round(width * (box.height() + 2 * margin) / (box.width() + 2 * margin)))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    if title:
        annotate(png, f"{title}, {box.width():.2f} x {box.height():.2f} um")


def annotate(png, title):
    """Title line above the picture, with matplotlib, which the plots already need."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.image as image
    import matplotlib.pyplot as plt

    picture = image.imread(str(png))
    height, width = picture.shape[:2]
    dpi = 100
    figure = plt.figure(figsize=(width / dpi, (height + 40) / dpi), dpi=dpi)
    axes = figure.add_axes([0, 0, 1, height / (height + 40)])
    axes.imshow(picture)
    axes.set_axis_off()
    figure.text(0.01, 1 - 14 / (height + 40), title, fontsize=8, va="center")
    figure.savefig(str(png), dpi=dpi)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=900, help="picture width in pixels")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    if not args.gds.is_file():
        raise SystemExit(f"{args.gds}: no such GDS; run make layout")
    draw(args.gds, args.png, args.width, args.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
