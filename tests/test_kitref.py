# ============================================================================
# test_kitref.py   kit flip-flop runner: figures, Liberty and checks
# ============================================================================
import re

import pytest

from deskew_ring import kitref, spice
from deskew_ring.kitref import KitrefError, Reference

CASES = kitref.ROOT / "tests" / "cases" / "kitref"
LIBERTY = (CASES / "dfrbp.lib").read_text()
LOAD = 5e-15

# Tail of an ngspice output of the bench at tt and 500 MHz
OUTPUT = """Circuit: * kit_dfrbp: sg13g2_dfrbp_1 clock load, clock-to-Q, skew and power
capture5            =  -4.49726e-15 from=  8.50000e-09 to=  9.50000e-09
meter_at            =  2.424541e-09
current             =  -2.310900e-05 from=  3.000000e-09 to=  1.100050e-08
clock_ff = 3.7494116667e+00
clock_capture_ff = 3.7477377083e+00
meter_ff = 3.7067350000e+00
rise_ps = 1.8516000000e+02
fall_ps = 1.6570833333e+02
clk_q_ps = 1.7543416667e+02
skew_ps = 1.9451666667e+01
power_uw = 2.7730800000e+01
"""

GOOD = {
    "clock_ff":         3.75,
    "clock_capture_ff": 3.75,
    "meter_ff":         3.75,
    "rise_ps":          250.0,
    "fall_ps":          230.0,
    "clk_q_ps":         240.0,
    "skew_ps":          20.0,
    "power_uw":         28.0,
}
KIT = Reference("tt", 18.6e-12, 200e-12, 180e-12, 3e-15, 2.5e-15)


def patched(old, new, text=LIBERTY):
    assert old in text
    return text.replace(old, new, 1)


def faults(**changes):
    return kitref.judge("tt", 500e6, {**GOOD, **changes}, KIT)


# ---------------------------------------------------------------- figures ---
def test_figures_parsed():
    found = kitref.figures(OUTPUT)

    assert list(found) == list(kitref.FIGURES)
    assert found["clock_ff"] == pytest.approx(3.7494116667)
    assert found["rise_ps"] == pytest.approx(185.16)
    assert found["power_uw"] == pytest.approx(27.7308)


@pytest.mark.parametrize("name", kitref.FIGURES)
def test_missing_figure_fails(name):
    output = "\n".join(line for line in OUTPUT.splitlines() if not line.startswith(f"{name} ="))

    with pytest.raises(KitrefError, match=name):
        kitref.figures(output)


@pytest.mark.parametrize("value", ["1.85.2e2", "--", "nan", "inf"])
def test_garbled_figure_fails(value):
    output = OUTPUT.replace("rise_ps = 1.8516000000e+02", f"rise_ps = {value}")

    with pytest.raises(KitrefError):
        kitref.figures(output)


def test_deck_prints_every_figure():
    text = kitref.BENCH.read_text()
    printed = re.search(r"^print\s+(.*)$", text, re.M).group(1).split()

    assert text.startswith("* kit_dfrbp:")
    assert sorted(printed) == sorted(kitref.FIGURES)


# ---------------------------------------------------------------- inputs ----
def test_rated_load():
    assert kitref.rated_load() == pytest.approx(5e-15)


@pytest.mark.parametrize("text", [
    ".param fclk = 2g\n",
    ".param cload = 5f\n.param cload = 6f\n",
    ".param cload = 5ff5\n",
    ".param cload = 0\n",
])
def test_bad_rated_load_fails(tmp_path, text):
    path = tmp_path / "ratings.sp"
    path.write_text("* ratings\n" + text)

    with pytest.raises(KitrefError):
        kitref.rated_load(path)


def test_kit_netlist_pins():
    assert kitref.netlist().name == "sg13g2_stdcell.spice"


@pytest.mark.parametrize("text", [
    ".subckt sg13g2_dfrbp_1 Q_N Q CLK D RESET_B VDD VSS\n.ends\n",
    ".subckt sg13g2_dfrbp_2 Q Q_N CLK D RESET_B VDD VSS\n.ends\n",
    ".subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS\n.ends\n" * 2,
])
def test_bad_netlist_fails(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)

    with pytest.raises(KitrefError):
        kitref.netlist(path)


# ---------------------------------------------------------------- Liberty ---
def test_case_liberty():
    kit = kitref.reference(LIBERTY, "tt", LOAD)

    assert kit.transition == pytest.approx(20e-12)
    assert (kit.rise, kit.fall) == (pytest.approx(250e-12), pytest.approx(220e-12))
    assert (kit.clock_rise, kit.clock_fall) == (pytest.approx(3e-15), pytest.approx(2.5e-15))


@pytest.mark.parametrize("load, rise", [(1e-15, 200e-12), (17e-15, 400e-12)])
def test_table_ends(load, rise):
    assert kitref.reference(LIBERTY, "tt", load).rise == pytest.approx(rise)


@pytest.mark.parametrize("load", [0.999e-15, 17.001e-15])
def test_load_outside_table_fails(load):
    with pytest.raises(KitrefError, match="outside"):
        kitref.reference(LIBERTY, "tt", load)


def test_time_unit_scales():
    text = patched('time_unit : "1ns";', 'time_unit : "1ps";')

    assert kitref.reference(text, "tt", LOAD).rise == pytest.approx(0.25e-12)


def test_other_corner_fails():
    with pytest.raises(KitrefError, match="corner ss"):
        kitref.reference(LIBERTY, "ss", LOAD)


@pytest.mark.parametrize("old, new", [
    ("variable_1 : input_net_transition;", "variable_1 : total_output_net_capacitance;"),
    ('"0.2, 0.3, 0.4", \\', '"0.2, 0.3", \\'),
    ('"0.2, 0.3, 0.4", \\', '"0.2, 0.3, x", \\'),
    ('index_2 ("0.001, 0.009, 0.017");\n  }', 'index_2 ("0.001, 0.017, 0.009");\n  }'),
    ("cell (sg13g2_dfrbp_1)", "cell (sg13g2_dfrbp_4)"),
    ('related_pin : "RESET_B";\n        timing_type : clear;',
     'related_pin : "CLK";\n        timing_type : rising_edge;'),
    ("rise_capacitance : 0.003;", "rise_capacitance : 3fF;"),
    ("fall_capacitance : 0.0025;", ""),
    ('time_unit : "1ns";', 'time_unit : "1us";'),
    ("nom_voltage : 1.2;", "nom_voltage : high;"),
    ("library (kitref_case) {", "library (kitref_case) { \\ x"),
])
def test_bad_liberty_fails(old, new):
    with pytest.raises(KitrefError):
        kitref.reference(patched(old, new), "tt", LOAD)


def test_unclosed_liberty_fails():
    with pytest.raises(KitrefError):
        kitref.reference(LIBERTY.rstrip().removesuffix("}"), "tt", LOAD)


@pytest.mark.parametrize("corner, rise, fall", [
    # first row of the kit tables at 1 fF and 23.4 fF, read from the library text
    ("tt", (0.189861, 0.248624), (0.172332, 0.223679)),
    ("ss", (0.293439, 0.385307), (0.269918, 0.354287)),
])
def test_kit_liberty_by_hand(corner, rise, fall):
    kit = kitref.reference(kitref.kit_file("lib", kitref.LIBERTY[corner]).read_text(), corner, LOAD)
    share = (5.0 - 1.0) / (23.4 - 1.0)

    assert kit.transition == pytest.approx(18.6e-12)
    assert kit.rise == pytest.approx((rise[0] + share * (rise[1] - rise[0])) * 1e-9)
    assert kit.fall == pytest.approx((fall[0] + share * (fall[1] - fall[0])) * 1e-9)


# ---------------------------------------------------------------- checks ----
def test_good_run_passes():
    assert faults() == []


@pytest.mark.parametrize("name", ["meter_ff", "clock_capture_ff"])
@pytest.mark.parametrize("scale, failing", [(1.051, True), (1.049, False), (0.949, True), (0.951, False)])
def test_clock_charge_limit(name, scale, failing):
    found = faults(**{name: GOOD["clock_ff"] * scale})

    assert bool(found) == failing
    assert all(name in line for line in found)


def test_clock_charge_sign_fails():
    assert faults(clock_ff=-3.75, clock_capture_ff=-3.75, meter_ff=-3.75)


@pytest.mark.parametrize("changes, failing", [
    ({"rise_ps": 200 * 1.501}, True),
    ({"rise_ps": 200 * 1.499}, False),
    ({"fall_ps": 180 / 1.501, "rise_ps": 200.0}, True),
    ({"fall_ps": 180 / 1.499, "rise_ps": 200.0}, False),
])
def test_delay_ratio_limit(changes, failing):
    found = faults(**changes)

    assert bool(found) == failing
    assert all("times the Liberty" in line for line in found)


@pytest.mark.parametrize("rise, fall, kit_rise, kit_fall, failing", [
    (250.0, 230.0, 200e-12, 180e-12, False),
    (230.0, 250.0, 200e-12, 180e-12, True),
    (230.0, 250.0, 180e-12, 200e-12, False),
    (250.0, 230.0, 180e-12, 200e-12, True),
])
def test_slower_edge(rise, fall, kit_rise, kit_fall, failing):
    kit = Reference("tt", 18.6e-12, kit_rise, kit_fall, 3e-15, 2.5e-15)
    found = kitref.judge("tt", 500e6, {**GOOD, "rise_ps": rise, "fall_ps": fall}, kit)

    assert found == (["tt 500 MHz: the slower Q edge is not the Liberty's"] if failing else [])


def test_load_power_by_hand():
    assert kitref.load_power("tt", 2e9, 5e-15) == pytest.approx(5e-15 * 1.2 ** 2 * 2e9 * 1e6)
    assert kitref.load_power("ss", 5e8, 5e-15) == pytest.approx(5e-15 * 1.08 ** 2 * 5e8 * 1e6)


@pytest.mark.parametrize("scale, failing", [(1.201, True), (1.199, False), (0.799, True), (0.801, False)])
def test_load_power_limit(scale, failing):
    drawn = 14.4 * scale

    assert bool(kitref.judge_power("tt", 2e9, 5e-15, 100.0 + drawn, 100.0)) == failing


# ---------------------------------------------------------------- runner ----
def fake(broken=None, changes=None):
    def simulate(corner, clock, folder, cell, load):
        if (corner, clock, load > 0) == broken:
            raise spice.SpiceError(f"{folder}: ngspice exited 1")
        power = 20.0 + kitref.load_power(corner, clock, load)
        return {**GOOD, "power_uw": power, **(changes or {})}, 1.0
    return simulate


def test_runner_prints_every_run(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(kitref, "simulate", fake())

    assert kitref.main(["--out", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split() == ["figure", "tt", "500", "MHz", "tt", "2000", "MHz", "ss", "500", "MHz",
                                "ss", "2000", "MHz"]
    assert lines[-1].split() == ["tt", "2000", "34.40", "20.00", "14.40", "14.40", "1.0"]


def test_failed_run_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(kitref, "simulate", fake(broken=("ss", 2e9, True)))

    assert kitref.main(["--out", str(tmp_path)]) == 1
    printed = capsys.readouterr()
    assert "ss 2000 MHz, 5 fF: " in printed.err
    assert "tt 2000 MHz" in printed.out and "ss 2000 MHz" not in printed.out


def test_failed_unloaded_run_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(kitref, "simulate", fake(broken=("tt", 2e9, False)))

    assert kitref.main(["--out", str(tmp_path)]) == 1
    assert "the load power was not compared" in capsys.readouterr().err


def test_failed_check_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(kitref, "simulate", fake(changes={"meter_ff": 1.0}))

    assert kitref.main(["--out", str(tmp_path)]) == 1
    assert capsys.readouterr().err.count("meter_ff") == 4
