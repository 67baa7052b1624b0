# ============================================================================
# test_clock.py   clock charge by part and the MC1 sink width
# ============================================================================
import csv
import re
import tomllib

import pytest

from deskew_ring import clock, sizing, spice, wiring
from deskew_ring.clock import ClockError

ROOT = clock.ROOT
CASES = ROOT / "tests" / "cases" / "clock"
SCHEMATIC = ROOT / "cells" / "dr_csl_saff" / "dr_csl_saff.spice"
LIMITS = ROOT / "signoff" / "saff.limits.toml"
CONFIG = ROOT / "signoff" / "saff.toml"
CORNER = spice.corner("tt")

EPSILON0 = 8.8541878128e-12   # F/m
ADDED = 2.0                   # fF put on CLK in the wired copy of the schematic
ADDED_TOLERANCE = 0.01        # of ADDED
SAME_CURRENT = 0.005          # sink bench against MC1 inside the cell

# The gate charge per volt cannot exceed the fully inverted channel plus
# overlap, and the channel is inverted over more than half the swing.
HAND = (0.45, 1.0)            # simulated over hand figure

BUDGET = {"wiring": 2.2, "gates": 2.4, "miller": 1.0, "total": 6.0}


# ---------------------------------------------------------------- parts -----
def test_miller_is_total_less_the_others():
    parts = clock.split(5.0, 1.25, 3.0)

    assert parts["miller"] == pytest.approx(0.75)
    assert (parts["wiring"], parts["gates"], parts["total"]) == (1.25, 3.0, 5.0)


@pytest.mark.parametrize("part", clock.PARTS)
@pytest.mark.parametrize("offset, inside", [(+1e-6, False), (-1e-6, True), (0.0, True)])
def test_part_against_budget(part, offset, inside):
    parts = {name: value / 2 for name, value in BUDGET.items()}
    parts[part] = BUDGET[part] + offset
    verdicts = clock.within(parts, BUDGET)

    assert verdicts[part] is inside
    assert all(verdicts[name] for name in clock.PARTS if name != part)


@pytest.mark.parametrize("gates, fails", [(3.11, True), (3.09, False)])
def test_negative_miller_charge(gates, fails):
    if fails:
        with pytest.raises(ClockError):
            clock.split(4.0, 1.0, gates)
    else:
        assert clock.split(4.0, 1.0, gates)["miller"] == pytest.approx(-0.09)


# ---------------------------------------------------------------- budget ----
def test_budget_read():
    assert clock.read_budget(CASES / "budget.toml") == BUDGET


def test_cell_budget_within_locked_row():
    rows = {row["name"]: row for path in (LIMITS, CONFIG) for row in tomllib.loads(path.read_text())["spec"]}
    budget = clock.read_budget()

    assert budget["total"] <= rows["csl_clock_load"]["max"]
    assert budget["wiring"] <= rows["csl_wiring_clk"]["max"]


@pytest.mark.parametrize("name", ["garbled", "no_miller", "unknown", "text", "negative", "untitled", "missing"])
def test_bad_budget_fails(name):
    with pytest.raises(ClockError):
        clock.read_budget(CASES / f"budget_{name}.toml")


# ---------------------------------------------------------------- netlist ---
def test_clock_wiring_sums_capacitors_on_clk():
    found = clock.clock_wiring(CASES / "wired.spice")

    assert sorted(found) == ["Cw0", "Cw1", "Cw2"]
    assert sum(found.values()) == pytest.approx(2.0e-15)


def test_schematic_has_no_wiring():
    assert clock.clock_wiring(SCHEMATIC) == {}


@pytest.mark.parametrize("name", ["wired_garbled", "wired_other_cell", "wired_open", "missing"])
def test_bad_netlist_fails(name):
    with pytest.raises(ClockError):
        clock.clock_wiring(CASES / f"{name}.spice")


def test_clocked_devices_of_schematic():
    found = clock.clocked_devices(SCHEMATIC)

    assert {name: [fields[0] for fields in lines] for name, lines in found.items()} == {
        "MC1": ["XMC1"], "MC2": ["XMC2"], "MC3": ["XMC3"], "MNC": ["XMNC"]}


def test_clocked_device_missing_fails(tmp_path):
    text = "".join(line for line in SCHEMATIC.read_text().splitlines(keepends=True) if not line.startswith("XMC3"))
    (tmp_path / "cell.spice").write_text(text)

    with pytest.raises(ClockError):
        clock.clocked_devices(tmp_path / "cell.spice")


# ---------------------------------------------------------------- sink ------
ONE = 50e-6
CURRENTS = {1: ONE, 2: 2 * ONE, 3: 3 * ONE}


@pytest.mark.parametrize("needed, fingers", [
    (ONE * (1 + 1e-6), 2),
    (ONE * (1 - 1e-6), 1),
    (ONE, 1),
    (2 * ONE * (1 + 1e-6), 3),
])
def test_least_fingers(needed, fingers):
    assert clock.least_fingers(CURRENTS, needed) == fingers


@pytest.mark.parametrize("currents, needed", [
    (CURRENTS, 3 * ONE * (1 + 1e-6)),
    ({1: ONE, 3: 3 * ONE}, ONE / 2),
    ({2: ONE, 3: 3 * ONE}, ONE / 2),
    ({}, ONE),
    (CURRENTS, 0.0),
])
def test_least_fingers_fails(currents, needed):
    with pytest.raises(ClockError):
        clock.least_fingers(currents, needed)


@pytest.mark.parametrize("widths, expected", [
    ({"tt": 0.9, "ss": 1.2}, ("ss", 1.2)),
    ({"ss": 1.2, "tt": 0.9}, ("ss", 1.2)),
    ({"tt": 1.2, "ss": 0.9}, ("tt", 1.2)),
    ({"ss": 0.9, "tt": 1.2}, ("tt", 1.2)),
])
def test_widest_corner_drawn(widths, expected):
    assert clock.widest(widths) == expected


def test_no_corner_to_draw_fails():
    with pytest.raises(ClockError):
        clock.widest({})


@pytest.mark.parametrize("source, tail", [(-40e-6, 130e-6), (40e-6, -130e-6), (0.0, 130e-6)])
def test_sink_point_needs_currents_from_the_supply(source, tail):
    case = sizing.REFERENCE
    point = {f"mp1_{case}": source, f"mt_{case}": tail, f"out_{case}": 0.2, f"outb_{case}": 0.2,
             f"mc1_{case}": 100e-6}

    with pytest.raises(ClockError):
        clock.sink_point(point)


def test_sink_point_level_is_mean_of_outputs():
    case = sizing.REFERENCE
    point = {f"mp1_{case}": 40e-6, f"mt_{case}": 130e-6, f"out_{case}": 0.20, f"outb_{case}": 0.22,
             f"mc1_{case}": 100e-6}

    assert clock.sink_point(point) == pytest.approx((40e-6, 130e-6, 0.21, 100e-6))


# ---------------------------------------------------------------- command ---
@pytest.mark.parametrize("netlist, budget", [
    (CASES / "missing.spice", CASES / "budget.toml"),
    (SCHEMATIC, CASES / "budget_garbled.toml"),
    (SCHEMATIC, CASES / "budget_no_miller.toml"),
    (SCHEMATIC, CASES / "budget_missing.toml"),
    (CASES / "wired_garbled.spice", CASES / "budget.toml"),
])
def test_missing_or_garbled_input_fails(tmp_path, netlist, budget):
    code = clock.main(["--netlist", str(netlist), "--budget", str(budget), "--out", str(tmp_path), "--corners", "tt"])

    assert code == 1
    assert not (tmp_path / "clock.txt").exists()


def test_unknown_corner_fails(tmp_path):
    code = clock.main(["--netlist", str(SCHEMATIC), "--out", str(tmp_path), "--corners", "tt,nokit"])

    assert code == 1


# ---------------------------------------------------------------- kit runs --
def model_card(text, name, key):
    """Leading number of one parameter of a .model card."""
    start = text.index(f".model {name} ")
    card = text[start:text.index(".model", start + 1)]
    match = re.search(rf"\b{key}\s*=\s*'?\s*([0-9.eE+-]+)", card)
    return float(match.group(1))


def corner_factor(text, section, name):
    body = re.search(rf"^\.LIB {section}\n(.*?)^\.ENDL {section}", text, re.M | re.S | re.I).group(1)
    return float(re.search(rf"\.param {name}\s*=\s*([0-9.]+)", body).group(1))


def test_mc3_gate_charge_against_hand(tmp_path):
    """MC3 alone, drain and source at 0 V, gate from 0 to VDD."""
    models = spice.kit_root() / "models"
    card = (models / "sg13g2_moslv_parm.lib").read_text()
    corners = (models / "cornerMOSlv.lib").read_text()
    oxide = model_card(card, "sg13g2_lv_nmos_psp", "toxo") * corner_factor(corners, "mos_tt", "sg13g2_lv_nmos_toxo")
    overlap_oxide = (model_card(card, "sg13g2_lv_nmos_psp", "toxovo")
                     * corner_factor(corners, "mos_tt", "sg13g2_lv_nmos_toxovo"))
    permittivity = model_card(card, "sg13g2_lv_nmos_psp", "epsroxo") * EPSILON0
    overlap = model_card(card, "sg13g2_lv_nmos_psp", "lov")

    fingers = clock.clocked_devices(SCHEMATIC)["MC3"]
    sizes = {field.split("=")[0].lower(): wiring.value(field.split("=")[1]) for field in fingers[0] if "=" in field}
    width, length = sizes["w"], sizes["l"]
    hand = permittivity * (width * length / oxide + 2 * width * overlap / overlap_oxide)

    levels = {edge: {state: {"out": 0.0, "outb": 0.0, "vss": 0.0, "clk": 0.0} for state in ("start", "edge", "end")}
              for edge in clock.EDGES}
    charges = clock.gate_charges(tmp_path, {"MC3": fingers}, levels, CORNER.vdd, CORNER)
    simulated = clock.held_gates(charges, ["MC3"], CORNER.vdd)["MC3"]
    print(f"\nMC3 gate charge per volt: simulated {simulated * 1e15:.3f} fF, hand {hand * 1e15:.3f} fF")

    assert HAND[0] <= simulated / hand <= HAND[1]


def wired_copy(folder):
    path = folder / "dr_csl_saff.spice"
    text = SCHEMATIC.read_text().replace(".ends dr_csl_saff", f"Cadded  CLK  VSS  {ADDED}f\n.ends dr_csl_saff")
    path.write_text(text)
    return path


def read_csv(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


@pytest.fixture(scope="module")
def wired(tmp_path_factory):
    """The tool on the schematic with a capacitor added on CLK, and the bench on the schematic alone."""
    folder = tmp_path_factory.mktemp("clock")
    netlist = wired_copy(folder)
    code = clock.main(["--netlist", str(netlist), "--out", str(folder / "out"), "--corners", "tt",
                       "--budget", str(CASES / "budget.toml")])
    plain = clock.run_total(sizing.Runner(folder / "plain", 1), CORNER, SCHEMATIC, folder / "plain")
    return code, folder / "out", plain


def parts_of(out):
    return {row["part"]: row for row in read_csv(out / "clock.csv") if row["corner"] == "tt"}


def test_run_over_budget_exits_clean(wired):
    code, out, _ = wired
    parts = parts_of(out)

    assert code == 0
    assert parts["gates"]["within"] == "False"
    assert (out / "clock.txt").read_text().startswith("# python3 -m deskew_ring.clock ")


def test_added_capacitor_in_wiring_and_total(wired):
    _, out, plain = wired
    parts = parts_of(out)

    assert float(parts["wiring"]["charge_ff"]) == pytest.approx(ADDED, rel=1e-6)
    assert float(parts["total"]["charge_ff"]) - plain == pytest.approx(ADDED, rel=ADDED_TOLERANCE)


def test_parts_add_up(wired):
    _, out, _ = wired
    parts = {name: float(row["charge_ff"]) for name, row in parts_of(out).items()}

    assert parts["wiring"] + parts["gates"] + parts["miller"] == pytest.approx(parts["total"], rel=1e-5)
    assert parts["gates"] == pytest.approx(sum(parts[name] for name in clock.CLOCKED), rel=1e-5)
    assert parts["miller"] >= -clock.SHORTFALL


def test_sink_bench_against_cell(wired):
    """At the operating point's own level the bench's drawn count carries MC1's current in the cell."""
    _, out, _ = wired
    row, = read_csv(out / "sink.csv")

    assert float(row["target_v"]) == float(row["level_v"])
    assert float(row["drawn_ua"]) == pytest.approx(float(row["cell_ua"]), rel=SAME_CURRENT)
    assert float(row["sink_ua"]) == pytest.approx(float(row["id_ua"]) + float(row["is_ua"]) / 2, rel=1e-6)
    assert float(row["width_um"]) == pytest.approx(int(row["fingers"]) * float(row["finger_um"]))
    assert float(row["sinks_ua"]) >= float(row["sink_ua"])
    assert row["one_less_ua"] == "" or float(row["one_less_ua"]) < float(row["sink_ua"])
