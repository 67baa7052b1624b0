# ============================================================================
# test_csl_stop.py   csl_stop figures from a behavioural flip-flop
# ============================================================================
import re
import tomllib
from pathlib import Path

import pytest

from deskew_ring import spice

import standin

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "csl_stop.sp"
CASES = ROOT / "tests" / "cases" / "stop"
VDD = 1.2
RAMP = 0.002            # ns, each stand-in step

MEASURES = re.findall(r"^meas\s+tran\s+(\w+)", DECK.read_text(), re.M)
FIGURES = MEASURES + ["held_low", "held_high"]

# ns at the rated 2 GHz with CLK edges of 20 ps and stops of 20 ns
PERIOD   = 0.5
EDGE     = 0.02
SET_LOW  = 2.5 * PERIOD - EDGE / 2           # decision 2 read, 1.24
END_LOW  = 2 * PERIOD + 20 - EDGE / 2        # first stop ends, 20.99
SET_HIGH = END_LOW + PERIOD                  # decision 3 read, 21.49
END_HIGH = 2.5 * PERIOD + 40 - EDGE / 2      # second stop ends, 41.24
MIDDLE   = {"low": 11.0, "high": 31.0}
DECISION = {"low": 0.85, "high": 21.1}       # holds.toml steps of decisions 2 and 3


# ---------------------------------------------------------------- stand-in --
def trace(steps):
    """Breakpoints (ns, V) from the level at 0, each step reached over RAMP."""
    (_, start), *rest = sorted(steps)
    points = [(0.0, start)]
    for time, volts in rest:
        points += [(time - RAMP, points[-1][1]), (time, volts)]
    return points


def stand_in(case):
    lines = [".subckt dr_csl_saff CLK D DB Q QB VDD VSS"]
    for node in ("q", "qb"):
        if node in case:
            wave = "  ".join(f"{time:g}n {volts}" for time, volts in trace(case[node]))
            lines.append(f"V{node}  {node.upper()}  VSS  pwl({wave})")
    lines.append(".ends dr_csl_saff")
    return "\n".join(lines) + "\n"


def probe(q, qb):
    """Stand-in whose outputs show expressions of the bench's own sources."""
    return "\n".join([
        ".subckt dr_csl_saff CLK D DB Q QB VDD VSS",
        f"Bq   Q   VSS  V = {q}",
        f"Bqb  QB  VSS  V = {qb}",
        ".ends dr_csl_saff",
    ]) + "\n"


def load(case):
    return tomllib.loads((CASES / f"{case}.toml").read_text())


def moved(steps, old, new):
    return [[new if time == old else time, volts] for time, volts in steps]


# ---------------------------------------------------------------- run -------
def simulate(folder, cell, vdd=VDD):
    return standin.simulate(DECK, folder, cell, vdd=vdd)


def judged(output):
    return standin.judged(output, FIGURES)


def held(folder, case, vdd=VDD):
    found = judged(simulate(folder, stand_in(case), vdd))
    return found["held_low"], found["held_high"]


# ---------------------------------------------------------------- holds -----
def test_capture_and_hold(tmp_path):
    found = judged(simulate(tmp_path, stand_in(load("holds"))))

    assert found["supply"] == pytest.approx(VDD)
    assert found["q_end_low"] == pytest.approx(0) and found["qb_end_low"] == pytest.approx(VDD)
    assert found["q_end_high"] == pytest.approx(VDD) and found["qb_end_high"] == pytest.approx(0)
    assert (found["held_low"], found["held_high"]) == (1, 1)


# Q low at the end of the first stop is what the second decision must flip,
# so a cell that loses the low state fails both holds.
@pytest.mark.parametrize("case, expected", [
    ("flips_low", (0, 0)),
    ("flips_high", (1, 0)),
    ("outputs_fall", (0, 0)),
    ("outputs_fall_high", (1, 0)),
    ("late_low", (0, 1)),
    ("late_high", (1, 0)),
])
def test_lost_or_late_state(tmp_path, case, expected):
    assert held(tmp_path, load(case)) == expected


@pytest.mark.parametrize("node", ["q", "qb"])
@pytest.mark.parametrize("volts", [0.0, VDD])
def test_stuck_output_fails(tmp_path, node, volts):
    case = load("holds")
    case[node] = [[0, volts]]

    assert held(tmp_path, case) == (0, 0)


def test_undriven_output_fails(tmp_path):
    # a floating Q settles at 0 V with no error, so only the flip catches it
    assert held(tmp_path, load("q_undriven")) == (0, 0)


# ---------------------------------------------------------------- windows ---
def test_reads_lie_in_stops(tmp_path):
    found = judged(simulate(tmp_path, probe("V(CLK)", "V(CLK)")))

    # CLK is still high at the read before decision 2 and all through each
    # judged stretch
    for name in ["q_before_low", "qb_min_low", "q_end_low", "q_min_high", "q_end_high"]:
        assert found[name] == pytest.approx(VDD), name


def test_input_reverses_in_stops(tmp_path):
    found = judged(simulate(tmp_path, probe("V(D, DB)", "V(D, DB)")))

    # plus and minus half of sens_mvpp (50) inside each judged stretch
    assert found["q_before_low"] == pytest.approx(-0.025)
    assert found["qb_min_low"] == pytest.approx(-0.025)
    assert found["q_max_low"] == pytest.approx(+0.025)
    assert found["q_min_high"] == pytest.approx(-0.025)
    assert found["qb_max_high"] == pytest.approx(+0.025)


def test_common_mode_from_ratings(tmp_path):
    found = judged(simulate(tmp_path, probe("(V(D) + V(DB)) / 2", "V(D) - V(DB)")))

    assert found["q_before_low"] == pytest.approx(0.2)
    assert found["q_end_high"] == pytest.approx(0.2)


# The output that was high falls, reaching 0 V 5 ps before the end of a stop
# or leaving its level 5 ps after CLK starts to fall there.
@pytest.mark.parametrize("node, time, expected", [
    ("qb", END_LOW - 0.005,          (0, 0)),
    ("qb", END_LOW + 0.005 + RAMP,   (1, 1)),
    ("q",  END_HIGH - 0.005,         (1, 0)),
    ("q",  END_HIGH + 0.005 + RAMP,  (1, 1)),
])
def test_stop_end_limit(tmp_path, node, time, expected):
    case = load("holds")
    case[node] = case[node] + [[time, 0.0]]

    assert held(tmp_path, case) == expected


# Decisions 2 and 3 are read a period after their CLK falls, each reached
# 5 ps either side of the read.
@pytest.mark.parametrize("stop, read, offset, expected", [
    ("low",  SET_LOW,  -0.005, (1, 1)),
    ("low",  SET_LOW,  +0.005, (0, 1)),
    ("high", SET_HIGH, -0.005, (1, 1)),
    ("high", SET_HIGH, +0.005, (1, 0)),
])
def test_decision_read_limit(tmp_path, stop, read, offset, expected):
    case = load("holds")
    case = {node: moved(steps, DECISION[stop], read + offset) for node, steps in case.items()}

    assert held(tmp_path, case) == expected


# ---------------------------------------------------------------- limits ----
# A 0.2 ns excursion in the middle of a stop, 5 mV either side of half the
# supply that the deck reads.
@pytest.mark.parametrize("vdd", [1.2, 1.08])
@pytest.mark.parametrize("node, stop, offset, expected", [
    ("q",  "low",  +0.005, (0, 1)),
    ("q",  "low",  -0.005, (1, 1)),
    ("qb", "low",  -0.005, (0, 1)),
    ("qb", "low",  +0.005, (1, 1)),
    ("q",  "high", -0.005, (1, 0)),
    ("q",  "high", +0.005, (1, 1)),
    ("qb", "high", +0.005, (1, 0)),
    ("qb", "high", -0.005, (1, 1)),
])
def test_half_supply_limit(tmp_path, vdd, node, stop, offset, expected):
    case = load("holds")
    middle, decision = MIDDLE[stop], DECISION[stop]
    kept = dict((time, volts) for time, volts in case[node])[decision]
    case[node] = case[node] + [[middle - 0.1, vdd / 2 + offset], [middle + 0.1, kept]]

    assert held(tmp_path, case, vdd) == expected


# ---------------------------------------------------------------- faults ----
@pytest.fixture(scope="module")
def holds_output(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("stop"), stand_in(load("holds")))


@pytest.mark.parametrize("value", ["1.0O0000e+00", "nan", "1.000000e+00e"])
def test_garbled_figure_fails(holds_output, value):
    garbled = re.sub(r"^held_low = \S+", f"held_low = {value}", holds_output, flags=re.M)

    assert garbled != holds_output
    with pytest.raises(spice.SpiceError):
        judged(garbled)


def test_missing_figure_fails(holds_output):
    cut = holds_output.split("\nheld_low =")[0]

    with pytest.raises(spice.SpiceError, match="held_low"):
        judged(cut)


def test_garbled_stand_in_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        judged(simulate(tmp_path, stand_in(load("q_garbled"))))
