#!/usr/bin/env python3
import argparse
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

MARGIN_UM = 0.2

# drawn bottom to top, dither numbers are KLayout's built-in patterns
STYLES = [
    (["Activ.drawing"], "#2e9e3e", 3),
    (["GatPoly.drawing"], "#e0301e", 5),
    (["Metal1.drawing", "Metal1.pin"], "#1f4fe0", 9),
    (["Cont.drawing"], "#202020", 0),
    (["Metal2.drawing"], "#e08a00", 40),
    (["Via1.drawing"], "#a020c0", 12),
]

# the kit's own cells put their outline on the boundary purpose, so take either
BOUNDARY = ["prBoundary.boundary", "prBoundary.drawing"]
BOUNDARY_COLOR = "#000000"
HOLLOW = 1


class PictureError(Exception):
    pass


def kit_table(lyp):
    if not lyp.is_file():
        raise PictureError(f"kit layer table {lyp} not found")
    try:
        root = ElementTree.parse(lyp).getroot()
    except ElementTree.ParseError as error:
        raise PictureError(f"cannot parse kit layer table {lyp}: {error}")

    table = {}
    for node in root.iter("properties"):
        name = (node.findtext("name") or "").strip()
        match = re.match(r"\s*(\d+)/(\d+)", node.findtext("source") or "")
        if name and match:
            table.setdefault(name, (int(match[1]), int(match[2])))
    return table


def resolve(table, names, lyp):
    missing = [name for name in names if name not in table]
    if missing:
        raise PictureError(f"layer {missing[0]} is not in the kit layer table {lyp}")
    return [table[name] for name in names]


def add_layer(view, number, color, dither):
    node = lay.LayerPropertiesNode()
    node.source = f"{number[0]}/{number[1]}@1"
    node.fill_color = int(color.lstrip("#"), 16)
    node.frame_color = node.fill_color
    node.dither_pattern = dither
    node.width = 1
    view.insert_layer(view.end_layers(), node)


def open_view(gds):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("default-add-other-layers", "false")
    try:
        view.load_layout(str(gds), False)
    except RuntimeError as error:
        reason = str(error).split(" in LayoutViewBase")[0].splitlines()[0]
        raise PictureError(f"cannot read {gds}: {reason}")
    return view


def pick_cell(layout, name, gds):
    if name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise PictureError(f"{gds} has {len(tops)} top cells, name one with --cell")
        return tops[0]
    cell = layout.cell(name)
    if cell is None:
        raise PictureError(f"cell {name} not found in {gds}")
    return cell


def render(gds, cell_name, scale, layers, boundary):
    view = open_view(gds)
    cellview = view.cellview(0)
    layout = cellview.layout()
    cell = pick_cell(layout, cell_name, gds)
    cellview.cell = cell

    box = db.Box()
    for number in boundary:
        index = layout.find_layer(*number)
        if index is not None:
            box += cell.bbox_per_layer(index)
    if box.empty():
        raise PictureError(f"cell {cell.name} in {gds} has no prBoundary shape")

    # round the picture to whole pixels and widen the target box to match
    outline = box.to_dtype(layout.dbu)
    width = max(1, round((outline.width() + 2 * MARGIN_UM) * scale))
    height = max(1, round((outline.height() + 2 * MARGIN_UM) * scale))
    center = outline.center()
    half = db.DVector(width / scale / 2, height / scale / 2)
    target = db.DBox(center - half, center + half)

    view.clear_layers()
    for numbers, color, dither in layers:
        for number in numbers:
            add_layer(view, number, color, dither)
    for number in boundary:
        add_layer(view, number, BOUNDARY_COLOR, HOLLOW)

    view.max_hier()
    return view.get_pixels_with_options(width, height, 1, 1, 1, target)


def write_png(pixels, out):
    out.parent.mkdir(parents=True, exist_ok=True)
    temporary = out.with_name(f".{out.name}.{os.getpid()}.tmp")
    try:
        with open(temporary, "wb") as stream:
            stream.write(pixels.to_png_data())
        os.replace(temporary, out)
    finally:
        temporary.unlink(missing_ok=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a PNG picture of one cell layout.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--cell")
    parser.add_argument("--scale", type=float, default=120.0, help="pixels per um (120)")
    args = parser.parse_args(argv)

    try:
        if not args.scale > 0:
            raise PictureError(f"scale must be positive, got {args.scale:g}")
        if not args.gds.is_file():
            raise PictureError(f"GDS {args.gds} not found")
        if not os.environ.get("PDK_ROOT"):
            raise PictureError("PDK_ROOT is not set")

        lyp = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
        table = kit_table(lyp)
        layers = [(resolve(table, names, lyp), color, dither) for names, color, dither in STYLES]
        boundary = resolve(table, BOUNDARY, lyp)

        pixels = render(args.gds, args.cell, args.scale, layers, boundary)
        write_png(pixels, args.out)
    except (PictureError, OSError) as error:
        print(f"cell_picture: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
