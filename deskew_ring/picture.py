# ============================================================================
# picture.py   datasheet pictures of built cells from GDS
# ============================================================================
import argparse
import os
import sys
from pathlib import Path

import klayout.db as kdb
import klayout.lay as klay

from .layers import LAYERS

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"
OUT = ROOT / "build" / "doc"

LONG_SIDE = 1200        # px
MARGIN = 0.03           # of the boundary's long side, each edge
OVERSAMPLING = 2

BACKGROUND = "#ffffff"
INK = 0x000000

# KLayout built-in stipples
SOLID             = 0
HOLLOW            = 1
DOTTED            = 2
COARSE_DOTS       = 3
LIGHT_LEFT_HATCH  = 5
LIGHT_RIGHT_HATCH = 9
LIGHT_CROSS_HATCH = 13

# bottom to top, as KLayout paints its layer list
STYLE = [
    # layer        colour    stipple            outline
    ("NWell",      0xb8a000, COARSE_DOTS,       1),
    ("pSD",        0xe07000, COARSE_DOTS,       1),
    ("Activ",      0x00a000, DOTTED,            1),
    ("SalBlock",   0x707070, HOLLOW,            1),
    ("PolyRes",    0x9000c0, LIGHT_CROSS_HATCH, 1),
    ("GatPoly",    0xd00000, LIGHT_LEFT_HATCH,  1),
    ("Cont",       0x202020, SOLID,             1),
    ("Metal1",     0x1050ff, LIGHT_RIGHT_HATCH, 1),
    ("Via1",       0xff00c0, SOLID,             1),
    ("Metal2",     0xe0a000, LIGHT_LEFT_HATCH,  1),
    ("Metal1.pin", INK,      HOLLOW,            1),
    ("Metal2.pin", INK,      HOLLOW,            1),
    ("prBoundary", INK,      HOLLOW,            4),
]


class PictureError(RuntimeError):
    pass


# ---------------------------------------------------------------- layout ----
def read_cell(path, name):
    """Layout of path and its top cell called name."""
    path = Path(path)
    if not path.is_file():
        raise PictureError(f"{path}: no such GDS file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise PictureError(f"{path}: unreadable GDS ({error})") from None
    tops = [cell.name for cell in layout.top_cells()]
    if name not in tops:
        raise PictureError(f"{path}: top cell is {', '.join(tops) or 'missing'}, not {name}")
    return layout, layout.cell(name)


def boundary(layout, cell):
    """prBoundary box of cell in um."""
    layer, datatype = LAYERS["prBoundary"]
    index = layout.find_layer(layer, datatype)
    if index is None:
        raise PictureError(f"{cell.name}: no prBoundary {layer}/{datatype}")
    box = cell.dbbox_per_layer(index)
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise PictureError(f"{cell.name}: empty prBoundary {layer}/{datatype}")
    return box


def frame(box, long_side=LONG_SIDE):
    """Target box with margin and its pixel size, square pixels."""
    margin = MARGIN * max(box.width(), box.height())
    target = box.enlarged(margin, margin)
    scale = long_side / max(target.width(), target.height())
    width = max(1, round(target.width() * scale))
    height = max(1, round(target.height() * scale))

    # box matched to the rounded pixel count so pixels stay square
    centre = target.center()
    half_width = width / scale / 2
    half_height = height / scale / 2
    target = kdb.DBox(centre.x - half_width, centre.y - half_height,
                      centre.x + half_width, centre.y + half_height)
    return target, width, height


# ---------------------------------------------------------------- render ----
def styled_view(layout, cell):
    view = klay.LayoutView()
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-font", "0")
    view.set_config("default-font-size", "4")
    view.set_config("apply-text-trans", "false")
    view.set_config("show-properties-as-text", "false")
    view.set_config("cell-box-visible", "false")

    index = view.show_layout(layout, False)
    view.select_cell(cell.cell_index(), index)
    view.clear_layers()
    for name, colour, stipple, outline in STYLE:
        layer, datatype = LAYERS[name]
        node = klay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.name = name
        node.frame_color = colour
        node.fill_color = colour
        node.dither_pattern = stipple
        node.width = outline
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    return view


def draw(gds, name, png, long_side=LONG_SIDE):
    """Picture of top cell name of gds written to png; returns its pixel size."""
    png = Path(png)
    layout, cell = read_cell(gds, name)
    target, width, height = frame(boundary(layout, cell), long_side)
    view = styled_view(layout, cell)
    view.zoom_box(target)
    pixels = view.get_pixels_with_options(width, height, 1, OVERSAMPLING, 0, target)
    if pixels.width() != width or pixels.height() != height:
        raise PictureError(f"{name}: rendered {pixels.width()} x {pixels.height()} px, not {width} x {height}")

    # Written under a temporary name and renamed, so a failed write never
    # leaves a partial picture under the final name.
    png.parent.mkdir(parents=True, exist_ok=True)
    partial = png.with_name(f".{png.name}.partial")
    try:
        pixels.write_png(str(partial))
        if partial.stat().st_size == 0:
            raise PictureError(f"{partial}: empty PNG")
        os.replace(partial, png)
    finally:
        partial.unlink(missing_ok=True)
    return width, height


# ---------------------------------------------------------------- command ---
def main(argv=None):
    parser = argparse.ArgumentParser(prog="deskew_ring.picture")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", default=str(GDS))
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--long-side", type=int, default=LONG_SIDE)
    args = parser.parse_args(argv)
    if args.long_side < 16:
        parser.error("--long-side must be at least 16 px")

    for name in args.cells:
        png = Path(args.out) / f"{name}.png"
        try:
            width, height = draw(Path(args.gds) / f"{name}.gds", name, png, args.long_side)
        except (PictureError, OSError) as error:
            # drop the picture of an earlier build so no stale one is left
            png.unlink(missing_ok=True)
            print(f"picture: {error}", file=sys.stderr)
            return 1
        print(f"{name}: {png} {width} x {height} px")
    return 0


if __name__ == "__main__":
    sys.exit(main())
