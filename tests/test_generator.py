# ============================================================================
# test_generator.py   layout generator read back from GDS and LEF
# ============================================================================
import re
import shutil
import subprocess
import sys
import tomllib
from collections import Counter, namedtuple
from pathlib import Path

import gdstk
import klayout.db as kdb
import pytest

from deskew_ring import rules as rule_table
from deskew_ring.cell import build_block, read_params

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "params"
SAFF = ROOT / "cells" / "dr_csl_saff" / "params.toml"
TOLERANCE = 5        # nm

# generator layer set and the kit's stack above Metal2
ALLOWED = {
    (1, 0),      # Activ
    (5, 0),      # GatPoly
    (6, 0),      # Cont
    (8, 0),      # Metal1
    (8, 2),      # Metal1 pin
    (10, 0),     # Metal2
    (10, 2),     # Metal2 pin
    (14, 0),     # pSD
    (19, 0),     # Via1
    (28, 0),     # SalBlock
    (31, 0),     # NWell
    (111, 0),    # EXTBlock
    (128, 0),    # PolyRes
    (189, 4),    # prBoundary
}
UPPER = {
    29:  "Via2",
    30:  "Metal3",
    49:  "Via3",
    50:  "Metal4",
    66:  "Via4",
    67:  "Metal5",
    125: "TopVia1",
    126: "TopMetal1",
    133: "TopVia2",
    134: "TopMetal2",
}
METAL_LAYERS = {"Metal1": [(8, 0), (8, 2)], "Metal2": [(10, 0), (10, 2)]}

Finger = namedtuple("Finger", "kind gate source drain x y")


# ---------------------------------------------------------------- builds ----
def run_cli(tree, cell, out):
    return subprocess.run([sys.executable, "-m", "deskew_ring", cell, "--out", str(out)],
                          cwd=tree, capture_output=True, text=True)


def case_tree(folder, stem):
    """Copy of the package with one case as its only cell.

    The command line reads a cell only from cells/<cell>/params.toml beside
    the package, so a case is built from a copy of the package and rules.
    """
    tree = folder / "tree"
    shutil.copytree(ROOT / "deskew_ring", tree / "deskew_ring", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "rules", tree / "rules")
    (tree / "cells" / stem).mkdir(parents=True)
    shutil.copy(CASES / f"{stem}.toml", tree / "cells" / stem / "params.toml")
    return tree


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Cell name -> out folder, each cell built once on the command line."""
    folders = {}

    def build(cell):
        if cell not in folders:
            folder = tmp_path_factory.mktemp(cell)
            tree = ROOT if cell == "dr_csl_saff" else case_tree(folder, cell)
            result = run_cli(tree, cell, folder / "out")
            assert result.returncode == 0, result.stderr
            folders[cell] = folder / "out"
        return folders[cell]

    return build


@pytest.fixture(scope="module")
def saff_block():
    params, devices = read_params(SAFF)
    return params, devices, build_block(params, devices, rule_table.load())


# ---------------------------------------------------------------- GDS -------
def read_layout(path):
    layout = kdb.Layout()
    layout.read(str(path))
    assert round(layout.dbu * 1000, 6) == 1, f"{path}: database unit {layout.dbu} um, expected 1 nm"
    return layout


def extract(path, named_rects=()):
    """MOS fingers read from the GDS, one per gate over Activ.

    Nets take their names from the Metal2 pin labels. named_rects (Metal1
    rectangles carrying a net) name the unlabelled nets through a probe at
    each rectangle's centre. The rppd body is cut out of the poly so that
    the resistor does not join its two ends.
    """
    layout = read_layout(path)
    top = layout.top_cell()
    extraction = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))

    def layer(number, datatype, name):
        return extraction.make_polygon_layer(layout.layer(number, datatype), name)

    activ   = layer(1, 0, "activ")
    poly    = layer(5, 0, "poly")
    cont    = layer(6, 0, "cont")
    metal1  = layer(8, 0, "metal1")
    pin1    = layer(8, 2, "pin1")
    metal2  = layer(10, 0, "metal2")
    pin2    = layer(10, 2, "pin2")
    psd     = layer(14, 0, "psd")
    via1    = layer(19, 0, "via1")
    polyres = layer(128, 0, "polyres")
    text2   = extraction.make_text_layer(layout.layer(10, 2), "text2")

    # devices
    wire = poly - polyres
    channel = poly & activ
    pgate, ngate = channel & psd, channel - psd
    diffusion = activ - poly
    pdiff, ndiff = diffusion & psd, diffusion - psd
    for name, region in (("wire", wire), ("pgate", pgate), ("ngate", ngate), ("pdiff", pdiff), ("ndiff", ndiff)):
        extraction.register(region, name)
    extraction.extract_devices(kdb.DeviceExtractorMOS3Transistor("PMOS"), {"SD": pdiff, "G": pgate, "P": wire})
    extraction.extract_devices(kdb.DeviceExtractorMOS3Transistor("NMOS"), {"SD": ndiff, "G": ngate, "P": wire})

    # connectivity
    for region in (wire, pdiff, ndiff, metal1, metal2, pin2):
        extraction.connect(region)
    for lower, upper in ((pgate, wire), (ngate, wire), (wire, cont), (pdiff, cont), (ndiff, cont), (cont, metal1),
                         (metal1, pin1), (metal1, via1), (via1, metal2), (metal2, pin2), (pin2, text2)):
        extraction.connect(lower, upper)
    extraction.extract_netlist()

    # net names
    names = {}
    for rect in named_rects:
        net = extraction.probe_net(metal1, kdb.Point((rect.x0 + rect.x1) // 2, (rect.y0 + rect.y1) // 2))
        assert net is not None, f"no Metal1 net at {rect}"
        names.setdefault(net.cluster_id, set()).add(rect.net)

    def name_of(net):
        found = set(names.get(net.cluster_id, set()))
        if net.name:
            found.add(net.name)
        assert len(found) <= 1, f"one net in the GDS carries the names {sorted(found)}"
        return found.pop() if found else net.expanded_name()

    circuit = extraction.netlist().circuit_by_name(top.name)
    fingers = []
    for device in circuit.each_device():
        source, gate, drain = (name_of(device.net_for_terminal(terminal)) for terminal in ("S", "G", "D"))
        centre = device.trans.disp
        fingers.append(Finger(device.device_class().name, gate, source, drain,
                              round(centre.x * 1000), round(centre.y * 1000)))
    assert fingers, f"{path}: no gate over Activ"
    return fingers


def is_dummy(finger):
    return finger.gate == finger.source == finger.drain


def assign(fingers, devices):
    """Device name -> its fingers, found by gate net and diffusion nets."""
    kinds = {"sg13_lv_nmos": "NMOS", "sg13_lv_pmos": "PMOS"}
    keys = {(kinds[d["model"]], d["g"], frozenset((d["s"], d["d"]))): name
            for name, d in devices.items() if d["model"] in kinds}
    assert len(keys) == sum(d["model"] in kinds for d in devices.values()), "two devices share their nets"
    owned = {name: [] for name in keys.values()}
    for finger in fingers:
        if is_dummy(finger):
            continue
        key = (finger.kind, finger.gate, frozenset((finger.source, finger.drain)))
        assert key in keys, f"finger {finger} belongs to no device"
        owned[keys[key]].append(finger)
    return owned


def layer_pairs(path):
    library = gdstk.read_gds(str(path))
    found = set()
    for cell in library.cells:
        found |= {(polygon.layer, polygon.datatype) for polygon in cell.polygons}
        found |= {(label.layer, label.texttype) for label in cell.labels}
        for path_shape in cell.paths:
            found |= set(zip(path_shape.layers, path_shape.datatypes))
    return found


def metal_region(layout, metal):
    region = kdb.Region()
    for number, datatype in METAL_LAYERS[metal]:
        index = layout.find_layer(number, datatype)
        if index is not None:
            region += kdb.Region(layout.top_cell().begin_shapes_rec(index))
    return region.merged()


# ---------------------------------------------------------------- LEF -------
def to_nm(text):
    return round(float(text) * 1000)


def read_lef(path):
    """SIZE, pin shapes and obstructions of a one-macro LEF, in nm.

    Every line must be one of the statements the generator writes, so a
    line that is not understood fails the read.
    """
    size = None
    pins = {}
    obstructions = {}
    section = None
    shapes = None
    simple = re.compile(r"^(VERSION .*|BUSBITCHARS .*|DIVIDERCHAR .*|MACRO \S+|CLASS \S+ ;|ORIGIN 0 0 ;|"
                        r"SYMMETRY [XY R90 ]+;|DIRECTION (INPUT|OUTPUT|INOUT) ;|USE \S+ ;|SHAPE \S+ ;|PORT|"
                        r"END( \S+)?|END LIBRARY)$")
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        line = raw.strip()
        words = line.split()
        if not line:
            continue
        if words[0] == "SIZE" and len(words) == 5 and words[2] == "BY" and words[4] == ";":
            size = (to_nm(words[1]), to_nm(words[3]))
        elif words[0] == "PIN" and len(words) == 2:
            section = pins.setdefault(words[1], {})
        elif line == "OBS":
            section = obstructions
        elif words[0] == "LAYER" and len(words) == 3 and words[2] == ";" and section is not None:
            shapes = section.setdefault(words[1], kdb.Region())
        elif words[0] == "RECT" and len(words) == 6 and words[5] == ";" and shapes is not None:
            shapes.insert(kdb.Box(*(to_nm(value) for value in words[1:5])))
        elif words[0] == "POLYGON" and words[-1] == ";" and len(words) % 2 == 0 and shapes is not None:
            values = [to_nm(value) for value in words[1:-1]]
            shapes.insert(kdb.Polygon([kdb.Point(x, y) for x, y in zip(values[::2], values[1::2])]))
        elif simple.match(line):
            if words[0] == "END":
                shapes = None
                if line == "END" and section is obstructions or len(words) == 2 and words[1] in pins:
                    section = None
        else:
            raise AssertionError(f"{path}:{number}: line not understood: {line}")
    assert size is not None, f"{path}: no SIZE"
    return size, pins, obstructions


# ---------------------------------------------------------------- pairs -----
def params_path(cell):
    return SAFF if cell == "dr_csl_saff" else CASES / f"{cell}.toml"


def saff_pairs():
    params = tomllib.loads(SAFF.read_text())
    devices = {entry["name"]: entry for entry in params["device"]}
    pairs = [tuple(group["pair"]) for row in params["row"] for group in row["groups"] if "pair" in group]
    return [pair for pair in pairs if devices[pair[0]]["fingers"] == devices[pair[1]]["fingers"]]


def test_block_lists_every_pair(saff_block):
    params, _, block = saff_block
    listed = [tuple(group["pair"]) for row in params["row"] for group in row["groups"] if "pair" in group]
    assert listed and block.pairs == listed


@pytest.mark.parametrize("pair", saff_pairs(), ids="/".join)
def test_equal_pair_shares_centroid(saff_block, pair):
    _, devices, block = saff_block
    first, second = pair
    for name in pair:
        assert block.fingers[name] == devices[name]["fingers"], name
    for axis in (0, 1):
        assert abs(block.centroids[first][axis] - block.centroids[second][axis]) <= TOLERANCE, \
            f"{first} at {block.centroids[first]}, {second} at {block.centroids[second]}"


# ---------------------------------------------------------------- routing ---
def wiring(block, net):
    """Metal1 and Metal2 area in um2 and the Via1 count of one net."""
    area = {}
    for metal in ("Metal1", "Metal2"):
        area[metal] = sum((r.x1 - r.x0) * (r.y1 - r.y0) for r in block.canvas.on(metal) if r.net == net) / 1e6
    tracks = [r for r in block.canvas.on("Metal2") if r.net == net]
    vias = [v for v in block.canvas.on("Via1")
            if any(t.x0 <= v.x0 and v.x1 <= t.x1 and t.y0 <= v.y0 and v.y1 <= t.y1 for t in tracks)]
    return area["Metal1"], area["Metal2"], len(vias)


# MC3 (OUT to OUTB) stands alone on the axis, so OUT and OUTB get Metal1 of
# other lengths. Listed as a miss in signoff/pending; the wiring bench
# judges the capacitances.
ROUTED_APART = {("OUT", "OUTB")}


@pytest.mark.parametrize("pair", [pytest.param(pair, marks=pytest.mark.xfail(
    tuple(pair) in ROUTED_APART, reason="miss:generator_matched_metal", strict=True))
    for pair in tomllib.loads(SAFF.read_text())["matched"]], ids="/".join)
def test_matched_nets_routed_alike(saff_block, pair):
    _, _, block = saff_block
    first, second = (wiring(block, net) for net in pair)
    assert first[2] > 0
    assert first[0] == pytest.approx(second[0], abs=1e-6)
    assert first[1] == pytest.approx(second[1], abs=1e-6)
    assert first[2] == second[2]


@pytest.fixture(scope="module")
def saff_fingers(built, saff_block):
    _, devices, block = saff_block
    fingers = extract(built("dr_csl_saff") / "gds" / "dr_csl_saff.gds", block.canvas.on("Metal1"))
    return assign(fingers, devices)


def centre(fingers):
    return (sum(f.x for f in fingers) / len(fingers), sum(f.y for f in fingers) / len(fingers))


def test_gds_finger_counts_match_params(saff_fingers, saff_block):
    _, devices, _ = saff_block
    counts = {name: len(fingers) for name, fingers in saff_fingers.items()}
    expected = {name: device["fingers"] for name, device in devices.items() if device["model"] != "rppd"}
    assert expected and counts == expected


@pytest.mark.parametrize("pair", saff_pairs(), ids="/".join)
def test_equal_pair_centroid_in_gds(saff_fingers, pair):
    first, second = (centre(saff_fingers[name]) for name in pair)
    for axis in (0, 1):
        assert abs(first[axis] - second[axis]) <= TOLERANCE, f"{pair}: {first} against {second}"


def saff_mirrored():
    params = tomllib.loads(SAFF.read_text())
    return [tuple(group["devices"]) for row in params["row"] for group in row["groups"]
            if group.get("split") and len(group.get("devices", [])) == 2]


def saff_axis(centres):
    """x of the cell's axis, where every split pair has its centroid."""
    params = tomllib.loads(SAFF.read_text())
    names = [name for row in params["row"] for group in row["groups"]
             if group.get("split") and "pair" in group for name in group["pair"]]
    assert names, "no split pair marks the axis"
    return sum(centres[name][0] for name in names) / len(names)


# The latch pairs are drawn as mirror images about the axis, not common-centroid
@pytest.mark.parametrize("pair", saff_mirrored(), ids="/".join)
def test_split_devices_mirrored_in_gds(saff_fingers, pair):
    centres = {name: centre(fingers) for name, fingers in saff_fingers.items() if fingers}
    axis = saff_axis(centres)
    first, second = (centres[name] for name in pair)
    assert len(saff_fingers[pair[0]]) == len(saff_fingers[pair[1]]), pair
    assert abs(first[0] + second[0] - 2 * axis) <= TOLERANCE, f"{pair}: {first} against {second}, axis {axis}"
    assert abs(first[1] - second[1]) <= TOLERANCE, f"{pair}: {first} against {second}"


def test_reported_centroid_x_matches_gds(saff_fingers, saff_block):
    _, _, block = saff_block
    for name, fingers in saff_fingers.items():
        assert abs(block.centroids[name][0] - centre(fingers)[0]) <= TOLERANCE, name


def test_reported_centroid_y_matches_gds(saff_fingers, saff_block):
    _, _, block = saff_block
    for name, fingers in saff_fingers.items():
        assert abs(block.centroids[name][1] - centre(fingers)[1]) <= TOLERANCE, \
            f"{name}: reported y {block.centroids[name][1]}, drawn y {centre(fingers)[1]}"


# ---------------------------------------------------------------- uneven ----
UNEVEN = [
    # device  kind    gate  drain  rail   fingers
    ("MA",    "PMOS", "GA", "DA",  "VDD", 5),
    ("MB",    "PMOS", "GB", "DB",  "VDD", 4),
    ("MC",    "PMOS", "GC", "DC",  "VDD", 4),
    ("MD",    "PMOS", "GD", "DD",  "VDD", 5),
    ("ME",    "NMOS", "GE", "DE",  "VSS", 3),
    ("MF",    "NMOS", "GF", "DF",  "VSS", 2),
]


@pytest.fixture(scope="module")
def uneven_fingers(built):
    return extract(built("uneven_pairs") / "gds" / "uneven_pairs.gds")


@pytest.mark.parametrize("device, kind, gate, drain, rail, count", UNEVEN, ids=[row[0] for row in UNEVEN])
def test_uneven_pair_gate_count(uneven_fingers, device, kind, gate, drain, rail, count):
    gated = [f for f in uneven_fingers if f.gate == gate]
    assert len(gated) == count
    for finger in gated:
        assert finger.kind == kind and {finger.source, finger.drain} == {drain, rail}, finger


def test_uneven_pair_dummies(uneven_fingers):
    rails = {"PMOS": "VDD", "NMOS": "VSS"}
    dummies = [f for f in uneven_fingers if is_dummy(f)]
    assert {f.kind for f in dummies} == {"PMOS", "NMOS"}
    for finger in dummies:
        assert finger.gate == rails[finger.kind], finger
    assert len(uneven_fingers) == 23 + len(dummies)


def test_saff_dummies_on_rails(built):
    """Every dummy of the cell is gated and tied to its rail, so none loads a signal net."""
    fingers = extract(built("dr_csl_saff") / "gds" / "dr_csl_saff.gds", saff_rects())
    dummies = [f for f in fingers if f.gate == f.source == f.drain]
    assert dummies, "no dummy drawn"
    rails = {"PMOS": "VDD", "NMOS": "VSS"}
    for finger in dummies:
        assert finger.gate == rails[finger.kind], finger


def saff_rects():
    params, devices = read_params(SAFF)
    return build_block(params, devices, rule_table.load()).canvas.on("Metal1")


# ---------------------------------------------------------------- layers ----
def test_layers_are_the_generator_set(built):
    found = layer_pairs(built("dr_csl_saff") / "gds" / "dr_csl_saff.gds")
    assert (8, 0) in found and (10, 0) in found
    assert found <= ALLOWED, f"layers outside the generator set: {sorted(found - ALLOWED)}"


def test_nothing_above_metal2(built):
    found = layer_pairs(built("dr_csl_saff") / "gds" / "dr_csl_saff.gds")
    assert found, "empty GDS"
    upper = sorted(f"{UPPER[layer]} {layer}/{datatype}" for layer, datatype in found if layer in UPPER)
    assert not upper, f"shapes above Metal2: {upper}"


# ---------------------------------------------------------------- Metal1 ----
# Drain stubs on the top slot of a channel under a gate bar of their own net
# and beside one of the other net of their pair
BAR_CASES = ["bar_same_net", "bar_other_net"]


def metal1_errors(path):
    """Metal1 spaces and notches below M1.b and widths below M1.a, as edge pairs."""
    table = rule_table.load()
    drawn = metal_region(read_layout(path), "Metal1")
    return drawn.space_check(table.nm("M1.b")), drawn.width_check(table.nm("M1.a"))


def centres(pairs):
    return [f"({pair.bbox().center().x}, {pair.bbox().center().y})" for pair in pairs.each()][:4]


@pytest.mark.parametrize("cell", ["dr_csl_saff", *BAR_CASES, "uneven_pairs", "wide_nmos"])
def test_metal1_space_and_width(built, cell):
    space, width = metal1_errors(built(cell) / "gds" / f"{cell}.gds")
    assert space.is_empty(), f"Metal1 closer than M1.b at {centres(space)} nm"
    assert width.is_empty(), f"Metal1 narrower than M1.a at {centres(width)} nm"


@pytest.mark.parametrize("cell", BAR_CASES)
def test_bar_cases_keep_their_nets(built, cell):
    params, devices = read_params(CASES / f"{cell}.toml")
    rects = build_block(params, devices, rule_table.load()).canvas.on("Metal1")
    fingers = assign(extract(built(cell) / "gds" / f"{cell}.gds", rects), devices)
    assert {name: len(found) for name, found in fingers.items()} == \
        {name: device["fingers"] for name, device in devices.items()}


# ---------------------------------------------------------------- abstract --
PORT_CELLS = [
    "dr_csl_saff",
    "uneven_pairs",
    "wide_nmos",
]


@pytest.mark.parametrize("cell", ["dr_csl_saff", "uneven_pairs", "wide_nmos"])
def test_lef_covers_metal(built, cell):
    out = built(cell)
    layout = read_layout(out / "gds" / f"{cell}.gds")
    _, pins, obstructions = read_lef(out / "lef" / f"{cell}.lef")
    for metal in METAL_LAYERS:
        drawn = metal_region(layout, metal)
        assert not drawn.is_empty(), f"no {metal} in the GDS"
        covered = kdb.Region()
        for shapes in [*pins.values(), obstructions]:
            covered += shapes.get(metal, kdb.Region())
        uncovered = drawn - covered.merged()
        assert uncovered.is_empty(), f"{metal} not in the LEF: {uncovered.area()} nm2 near {uncovered.bbox()}"


@pytest.mark.parametrize("cell", PORT_CELLS)
def test_pins_on_metal2_at_edge(built, cell):
    out = built(cell)
    params = tomllib.loads(params_path(cell).read_text())
    layout = read_layout(out / "gds" / f"{cell}.gds")
    (width, height), pins, _ = read_lef(out / "lef" / f"{cell}.lef")
    boundary = kdb.Box(0, 0, width, height)
    drawn = metal_region(layout, "Metal2")
    assert set(pins) == set(params["ports"])
    for port, layers in pins.items():
        assert set(layers) == {"Metal2"}, f"{port} on {sorted(layers)}"
        shapes = layers["Metal2"]
        assert (shapes - drawn).is_empty(), f"{port} pin off the drawn Metal2"
        assert boundary.contains(shapes.bbox().p1) and boundary.contains(shapes.bbox().p2), f"{port} outside SIZE"
        edges = (shapes.bbox().left == 0, shapes.bbox().bottom == 0,
                 shapes.bbox().right == width, shapes.bbox().top == height)
        assert any(edges), f"{port} pin {shapes.bbox()} does not reach the boundary {boundary}"


# ---------------------------------------------------------------- refusals --
REFUSED = [
    # case                   stderr must contain
    ("not_toml",             "(at line"),
    ("width_negative",       "device MN has a garbled w"),
    ("field_missing",        "device MN needs exactly"),
    ("model_nokit",          "device MN has unknown model 'nokit_nmos'"),
    ("nmos_in_pmos_row",     "MN (sg13_lv_nmos) in a pmos row"),
    ("pmos_in_nmos_row",     "MP (sg13_lv_pmos) in a nmos row"),
    ("width_nan",            "device MN has a garbled w"),
    ("device_not_table",     "device"),
    ("net_not_string",       "device MN"),
    ("row_without_groups",   "groups"),
    ("flip_not_bool",        "may flip"),
    ("column_unknown",       "garbled group"),
    ("pin_edge_unknown",     "pins must give ports an edge"),
    ("split_one_strip",      "cannot be split"),
    ("pmos_below_nmos",      "pmos rows must lie above"),
    ("gap_below_act_b",      "strip gap 0.205 um is below Act.b"),
    ("gap_garbled",          "a strip gap must be a length in um"),
    ("space_negative",       "garbled group"),
    ("space_split_garbled",  "garbled group"),
    ("strips_not_dividing",  "MN does not divide into 3 strips"),
    ("strips_on_pair",       "garbled group"),
    ("streets_side_unknown", "streets must give nets a side"),
    ("between_not_pair",     "between must give a net a matched pair"),
    ("shield_not_list",      "shield must be a list of nets"),
]


def test_gap_at_act_b_builds(tmp_path):
    tree = case_tree(tmp_path, "gap_at_act_b")
    result = run_cli(tree, "gap_at_act_b", tmp_path / "out")
    assert result.returncode == 0, result.stderr
    layout = read_layout(tmp_path / "out" / "gds" / "gap_at_act_b.gds")
    # MN's two strips, each one finger of 0.5 um
    strips = sorted((box.left, box.right) for box in (polygon.bbox() for polygon in kdb.Region(
        layout.top_cell().begin_shapes_rec(layout.find_layer(1, 0))).merged().each()) if box.height() == 500)
    assert len(strips) == 2, strips
    assert strips[1][0] - strips[0][1] == rule_table.load().nm("Act.b")


def test_control_case_builds(tmp_path):
    tree = case_tree(tmp_path, "inverter")
    result = run_cli(tree, "inverter", tmp_path / "out")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "out" / "gds" / "inverter.gds").is_file()


@pytest.mark.parametrize("case, message", REFUSED)
def test_params_refused(tmp_path, case, message):
    tree = case_tree(tmp_path, case)
    out = tmp_path / "out"
    result = run_cli(tree, case, out)
    assert result.returncode != 0
    assert "Traceback" not in result.stderr, result.stderr
    assert result.stderr.startswith("deskew_ring: ") and message in result.stderr, result.stderr
    assert not list(out.rglob("*.gds")), "GDS written for a refused cell"
