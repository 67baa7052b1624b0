# ============================================================================
# test_picture.py   cell pictures drawn from small GDS files
# ============================================================================
import subprocess
import sys
from pathlib import Path

import gdstk
import klayout.lay as klay

from deskew_ring.layers import LAYERS
from deskew_ring.picture import STYLE

ROOT = Path(__file__).resolve().parent.parent
NAME = "probe"
WHITE = 0xffffff
COLOUR = {name: colour for name, colour, _, _ in STYLE}

# 10 x 5 um boundary, 0.3 um margin: 10.6 x 5.6 um at 1200 px on the long side
WIDTH = 1200
HEIGHT = 634
SCALE = 1200 / 10.6         # px per um
VIA = (7.0, 2.0, 8.0, 3.0)  # um, alone so its centre keeps its own colour


def write_gds(path, name=NAME, boundary=True):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    shapes = [
        ("NWell",    (0.0, 2.5), (10.0, 5.0)),
        ("pSD",      (0.5, 3.0), (4.0, 4.5)),
        ("Activ",    (0.5, 0.5), (4.0, 4.5)),
        ("GatPoly",  (2.0, 0.2), (2.5, 4.8)),
        ("Cont",     (1.0, 1.0), (1.2, 1.2)),
        ("Metal1",   (0.8, 0.8), (6.0, 1.5)),
        ("Metal2",   (5.0, 3.5), (9.5, 4.5)),
        ("Via1",     VIA[:2], VIA[2:]),
        ("PolyRes",  (5.0, 0.5), (6.0, 2.0)),
        ("SalBlock", (4.8, 0.3), (6.2, 2.2)),
    ]
    if boundary:
        shapes.append(("prBoundary", (0.0, 0.0), (10.0, 5.0)))
    for layer, corner, opposite in shapes:
        number, datatype = LAYERS[layer]
        cell.add(gdstk.rectangle(corner, opposite, layer=number, datatype=datatype))
    number, datatype = LAYERS["Metal1.pin"]
    cell.add(gdstk.Label("A", (1.0, 1.1), layer=number, texttype=datatype))
    library.write_gds(str(path))
    return path


def draw(gds_folder, out):
    return subprocess.run([sys.executable, "-m", "deskew_ring.picture", NAME,
                           "--gds", str(gds_folder), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)


def assert_fails(tmp_path, message):
    out = tmp_path / "doc"
    out.mkdir()
    stale = out / f"{NAME}.png"
    stale.write_bytes(b"picture of an earlier build")
    result = draw(tmp_path, out)
    assert result.returncode != 0
    assert message in result.stderr
    assert list(out.iterdir()) == []


# ---------------------------------------------------------------- picture ---
def test_picture_size_and_content(tmp_path):
    write_gds(tmp_path / f"{NAME}.gds")
    result = draw(tmp_path, tmp_path / "doc")
    assert result.returncode == 0, result.stderr

    pixels = klay.PixelBuffer.read_png(str(tmp_path / "doc" / f"{NAME}.png"))
    assert (pixels.width(), pixels.height()) == (WIDTH, HEIGHT)

    # y counts down from the top edge of the picture
    x = round(((VIA[0] + VIA[2]) / 2 + 0.3) * SCALE)
    y = round(HEIGHT - ((VIA[1] + VIA[3]) / 2 + 0.3) * SCALE)
    assert pixels.pixel(x, y) & WHITE == COLOUR["Via1"]
    assert pixels.pixel(2, 2) & WHITE == WHITE

    # the solid 1 x 1 um via, give or take its blended edge pixels
    colours = [pixels.pixel(column, row) & WHITE for row in range(HEIGHT) for column in range(WIDTH)]
    via = colours.count(COLOUR["Via1"])
    assert abs(via - SCALE ** 2) < 4 * SCALE
    assert len(colours) - colours.count(WHITE) > 2 * via


# ---------------------------------------------------------------- failures --
def test_missing_gds_fails(tmp_path):
    assert_fails(tmp_path, "no such GDS file")


def test_garbled_gds_fails(tmp_path):
    (tmp_path / f"{NAME}.gds").write_text("HEADER 600\nBGNLIB\n")
    assert_fails(tmp_path, "unreadable GDS")


def test_other_top_cell_fails(tmp_path):
    write_gds(tmp_path / f"{NAME}.gds", name="other")
    assert_fails(tmp_path, "top cell is other, not probe")


def test_missing_boundary_fails(tmp_path):
    write_gds(tmp_path / f"{NAME}.gds", boundary=False)
    assert_fails(tmp_path, "no prBoundary")
