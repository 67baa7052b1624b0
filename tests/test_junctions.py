# ============================================================================
# test_junctions.py   MOS junctions of Magic's extracted netlist
# ============================================================================
import pytest

from deskew_ring import devices, junctions, rules, sizing
from deskew_ring.junctions import JunctionError

CASES = junctions.ROOT / "tests" / "cases" / "junctions"
SCHEMATIC = CASES / "schematic.spice"


def listed(capsys, *arguments):
    status = junctions.main(["--schematic", str(SCHEMATIC)] + list(arguments))
    return status, capsys.readouterr()


def named(netlist, name):
    drawn = junctions.schematic_device(sizing.read_schematic(SCHEMATIC), name, SCHEMATIC)
    return [mos.name for mos in junctions.matched(junctions.read_netlist(netlist), drawn)]


# ---------------------------------------------------------------- netlist ---
def test_shorted_devices_off_the_rails_listed():
    found = junctions.shorted(junctions.read_netlist(CASES / "shorted.spice"))

    assert [mos.name for mos in found] == ["X11", "X32", "X56"]
    assert [(mos.drain, mos.gate) for mos in found] == [("qn", "outb"), ("qn", "outb"), ("qbn", "out")]


def test_rail_devices_not_listed(capsys):
    status, printed = listed(capsys, "--netlist", str(CASES / "shorted.spice"), "--devices", "")
    names = [line.split()[0] for line in printed.out.splitlines() if line.startswith("X")]

    assert status == 0
    assert names == ["X11", "X32", "X56"]
    assert junctions.NONE not in printed.out


def test_junctions_in_um():
    x11 = junctions.read_netlist(CASES / "shorted.spice")[2]

    assert (x11.width, x11.length) == pytest.approx((0.6, 0.13))
    assert (x11.drain_area, x11.source_area) == pytest.approx((0.204, 12.0519))
    assert (x11.drain_perimeter, x11.source_perimeter) == pytest.approx((1.88, 120.18))


def test_drain_junction_against_hand_figure():
    """An end finger's drain is its width by the strip end that the generator draws."""
    end = devices.strip_end(rules.load()) / 1000
    x11 = junctions.read_netlist(CASES / "shorted.spice")[2]

    assert x11.drain_area == pytest.approx(0.6 * end, rel=1e-6)
    assert x11.drain_perimeter == pytest.approx(2 * (0.6 + end), rel=1e-6)


@pytest.mark.parametrize("case", ["private", "no_shorted"])
def test_private_sources_list_none(capsys, case):
    status, printed = listed(capsys, "--netlist", str(CASES / f"{case}.spice"), "--devices", "")

    assert status == 0
    assert junctions.NONE in printed.out
    assert not [line for line in printed.out.splitlines() if line.startswith("X")]


# ---------------------------------------------------------------- faults ----
@pytest.mark.parametrize("case, message", [
    ("garbled", "garbled parameter 'ad='"),
    ("no_area", "X11 has no ad"),
    ("bad_number", "as=12.0519x is not a number"),
    ("no_bulk", "needs four nets and a model"),
    ("no_subckt", "no subcircuit"),
    ("missing", "not found"),
])
def test_bad_netlist_fails(capsys, case, message):
    with pytest.raises(JunctionError, match=message):
        junctions.read_netlist(CASES / f"{case}.spice")

    status, printed = listed(capsys, "--netlist", str(CASES / f"{case}.spice"))
    assert status == 1
    assert message in printed.err and printed.out == ""


# ---------------------------------------------------------------- named -----
@pytest.mark.parametrize("case", ["mk_first", "mk_last"])
def test_named_devices_matched_by_gate_and_drain(case):
    assert named(CASES / f"{case}.spice", "MK1") == ["X2", "X45"]
    assert named(CASES / f"{case}.spice", "MK2") == ["X23", "X51"]
    assert named(CASES / f"{case}.spice", "MS") == ["X10", "X38"]


def test_named_device_with_drain_on_the_source_side():
    assert named(CASES / "private.spice", "MK1") == ["X11", "X32"]


def test_named_table(capsys):
    status, printed = listed(capsys, "--netlist", str(CASES / "mk_last.spice"))
    rows = {line.split()[1]: line.split() for line in printed.out.splitlines() if line.startswith("MK")}

    assert status == 0
    assert sorted(rows) == ["X2", "X23", "X45", "X51"]
    assert rows["X2"][0] == "MK1" and rows["X23"][0] == "MK2"
    assert [rows[name][-1] for name in ("X2", "X45", "X23", "X51")] == ["no"] * 4


def test_named_private_sources_within(capsys):
    status, printed = listed(capsys, "--netlist", str(CASES / "private.spice"))
    verdicts = [line.split()[-1] for line in printed.out.splitlines() if line.startswith("MK")]

    assert status == 0
    assert verdicts == ["yes"] * 4


@pytest.mark.parametrize("case, name, message", [
    ("no_shorted", "MK1", "matches no MOS"),
    ("extra_finger", "MK1", "1.8 um wide against 1.2 um drawn"),
    ("wide_finger", "MK1", "against 1.2 um drawn"),
    ("mk_first", "MK9", "no device MK9"),
])
def test_bad_named_device_fails(capsys, case, name, message):
    status, printed = listed(capsys, "--netlist", str(CASES / f"{case}.spice"), "--devices", name)

    assert status == 1
    assert message in printed.err


def test_missing_schematic_fails(capsys, tmp_path):
    status = junctions.main(["--netlist", str(CASES / "mk_first.spice"),
                             "--schematic", str(tmp_path / "none.spice")])

    assert status == 1
    assert "not found" in capsys.readouterr().err


# ---------------------------------------------------------------- factor ----
@pytest.mark.parametrize("drain, source, inside", [
    (0.2,   0.4,   True),
    (0.4,   0.2,   True),
    (0.2,   0.401, False),
    (0.401, 0.2,   False),
    (0.2,   0.0,   False),
    (0.0,   0.2,   False),
    (0.0,   0.0,   False),
])
def test_within_factor(drain, source, inside):
    assert junctions.within(drain, source) is inside
