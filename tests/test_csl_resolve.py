# ============================================================================
# test_csl_resolve.py   csl_resolve decisions from a behavioural flip-flop
# ============================================================================
import re
import tomllib
from pathlib import Path

import pytest

from deskew_ring import spice

import standin

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "csl_resolve.sp"
CASES = ROOT / "tests" / "cases" / "resolve"
COMPARATOR = CASES / "comparator.spice"
VDD = 1.2
PERIOD = 500.0          # ps at the rated 2 GHz

MEASURES = re.findall(r"^meas\s+tran\s+(\w+)", DECK.read_text(), re.M)
FIGURES = MEASURES + ["correct"]
RATED = ["sensitivity_mvpp", "fclk_ghz"]


# ---------------------------------------------------------------- stand-in --
def trace(levels, delays, slew):
    """Breakpoints (ps, V) from mid-supply, one ramp centred delay after each CLK fall."""
    points = [(0.0, VDD / 2)]
    for index, (volts, delay) in enumerate(zip(levels, delays)):
        middle = (index + 0.5) * PERIOD + delay
        points += [(middle - slew / 2, points[-1][1]), (middle + slew / 2, volts)]
    return points


def stand_in(case, settle=None):
    settle = settle or {}
    bits = case["bits"]
    levels = {
        "q":  [VDD * bit for bit in bits],
        "qb": [VDD * (1 - bit) for bit in bits],
    }
    for (node, decision), volts in settle.items():
        levels[node][decision - 1] = volts

    lines = [".subckt dr_csl_saff CLK D DB Q QB VDD VSS"]
    for node in case.get("drive", ["q", "qb"]):
        points = trace(levels[node], case["delay_ps"], case["slew_ps"])
        wave = "  ".join(f"{time:g}p {volts:.6g}" for time, volts in points)
        lines.append(f"V{node}  {node.upper()}  VSS  pwl({wave})")
    lines.append(".ends dr_csl_saff")
    return "\n".join(lines) + "\n"


def load(case):
    return tomllib.loads((CASES / f"{case}.toml").read_text())


# ---------------------------------------------------------------- run -------
def simulate(folder, subckt):
    return standin.simulate(DECK, folder, subckt)


def judged(output, expected=FIGURES):
    return standin.judged(output, expected)


def decided(folder, case, settle=None, expected=FIGURES):
    return judged(simulate(folder, stand_in(case, settle)), expected)


# ---------------------------------------------------------------- decisions -
def test_every_decision_right(tmp_path):
    found = decided(tmp_path, load("right"), expected=FIGURES + RATED)

    assert found["supply"] == pytest.approx(VDD)
    assert found["correct"] == 1
    assert found["sensitivity_mvpp"] == pytest.approx(50)
    assert found["fclk_ghz"] == pytest.approx(2)


def test_one_wrong_bit_fails(tmp_path):
    found = decided(tmp_path, load("one_wrong"))

    assert found["q6"] == pytest.approx(0) and found["qb6"] == pytest.approx(VDD)
    assert found["correct"] == 0
    assert [name for name in RATED if name in found] == []


# The read of decision 2 is 490 ps after CLK falls through mid-supply.
@pytest.mark.parametrize("case, read, expected", [
    ("in_time", VDD,     1),
    ("late",    VDD / 4, 0),
])
def test_late_decision_fails(tmp_path, case, read, expected):
    found = decided(tmp_path, load(case))

    assert found["q2"] == pytest.approx(read)
    assert found["correct"] == expected


# ---------------------------------------------------------------- limits ----
# Decision 2 is a 1 and decision 4 a 0, each read against 80 % and 20 % of
# the supply (0.96 V and 0.24 V).
@pytest.mark.parametrize("node, decision, volts, expected", [
    ("q",  2, 0.965, 1),
    ("q",  2, 0.955, 0),
    ("qb", 2, 0.235, 1),
    ("qb", 2, 0.245, 0),
    ("q",  4, 0.235, 1),
    ("q",  4, 0.245, 0),
    ("qb", 4, 0.965, 1),
    ("qb", 4, 0.955, 0),
])
def test_read_level_limit(tmp_path, node, decision, volts, expected):
    found = decided(tmp_path, load("right"), {(node, decision): volts})

    assert found[f"{node}{decision}"] == pytest.approx(volts)
    assert found["correct"] == expected


@pytest.mark.parametrize("node", ["q", "qb"])
@pytest.mark.parametrize("decision", range(1, 9))
def test_every_read_counts(tmp_path, node, decision):
    bit = load("right")["bits"][decision - 1]
    high = (node == "q") == (bit == 1)
    volts = 0.955 if high else 0.245

    assert decided(tmp_path, load("right"), {(node, decision): volts})["correct"] == 0


# ---------------------------------------------------------------- offset ----
# 50 mVpp is D - DB at +-25 mV, so a comparator whose offset is beyond 25 mV
# either way must miss a decision.
@pytest.mark.parametrize("offset, expected", [
    (+0.024, 1),
    (-0.024, 1),
    (+0.026, 0),
    (-0.026, 0),
])
def test_offset_at_rated_sensitivity(tmp_path, offset, expected):
    subckt = f".param offset = {offset}\n" + COMPARATOR.read_text()

    assert judged(simulate(tmp_path, subckt))["correct"] == expected


# ---------------------------------------------------------------- faults ----
def test_undriven_qb_fails(tmp_path):
    # a floating QB sits at 0 V with no error, so the zeros catch it
    found = decided(tmp_path, load("no_qb"))

    assert found["correct"] == 0


@pytest.fixture(scope="module")
def right_output(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("resolve"), stand_in(load("right")))


@pytest.mark.parametrize("value", ["1.0O0000e+00", "nan", "1.000000e+00e"])
def test_garbled_figure_fails(right_output, value):
    garbled = re.sub(r"^correct = \S+", f"correct = {value}", right_output, flags=re.M)

    assert garbled != right_output
    with pytest.raises(spice.SpiceError):
        judged(garbled)


def test_missing_figure_fails(right_output):
    cut = right_output.split("\ncorrect =")[0]

    with pytest.raises(spice.SpiceError, match="correct"):
        judged(cut)


def test_error_line_fails(right_output):
    with pytest.raises(spice.SpiceError):
        judged(right_output.replace("\ncorrect =", "\nError: measure q8 failed!\ncorrect =", 1))
