# ============================================================================
# test_csl_dynamic.py   csl_dynamic figures from stand-ins and the schematic
# ============================================================================
import re
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from deskew_ring import spice

import standin

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "csl_dynamic.sp"
RATINGS = ROOT / "benches" / "ratings.sp"
SCHEMATIC = ROOT / "cells" / "dr_csl_saff" / "dr_csl_saff.spice"
CASES = ROOT / "tests" / "cases" / "dynamic"
VDD = 1.2
PERIOD = 500.0          # ps at the rated 2 GHz
GLITCH_AT = 200.0       # ps after CLK falls
GLITCH_EDGE = 10.0      # ps

FIGURES = ["supply", "rise_ps", "fall_ps", "clk_q_ps", "skew_ps", "glitch_mv", "clock_ff", "power_uw"]
BITS = (1, 0, 1, 0, 1, 0, 0, 0, 1, 1, 1)
RISES = (3, 5, 9)
FALLS = (2, 4, 6)
REPEATS = (7, 8, 10, 11)


# ---------------------------------------------------------------- stand-in --
def ramp_delays(case):
    if "delay_ps" in case:
        return case["delay_ps"]
    return [case["rise_ps"] if bit else case["fall_ps"] for bit in case["bits"]]


def trace(levels, delays, slew, glitches):
    """Breakpoints (ps, V) from mid-supply, one ramp centred delay after each CLK fall."""
    points = [(0.0, VDD / 2)]
    for index, (volts, delay) in enumerate(zip(levels, delays)):
        middle = (index + 0.5) * PERIOD + delay
        points += [(middle - slew / 2, points[-1][1]), (middle + slew / 2, volts)]

    # triangles on the held level, clear of every ramp
    for decision, millivolts in glitches:
        start = (decision - 0.5) * PERIOD + GLITCH_AT
        held = levels[decision - 1]
        points += [(start, held), (start + GLITCH_EDGE, held + millivolts / 1e3), (start + 2 * GLITCH_EDGE, held)]
    return sorted(points)


def stand_in(case, glitches=()):
    bits = case["bits"]
    levels = {
        "q":  [VDD * bit for bit in bits],
        "qb": [VDD * (1 - bit) for bit in bits],
    }

    lines = [".subckt dr_csl_saff CLK D DB Q QB VDD VSS"]
    for node in ("q", "qb"):
        bumps = [(decision, millivolts) for where, decision, millivolts in glitches if where == node]
        points = trace(levels[node], ramp_delays(case), case["slew_ps"], bumps)
        wave = "  ".join(f"{time:g}p {volts:.6g}" for time, volts in points)
        lines.append(f"V{node}  {node.upper()}  VSS  pwl({wave})")
    lines += case.get("devices", [])
    lines.append(".ends dr_csl_saff")
    return "\n".join(lines) + "\n"


def load(case):
    return tomllib.loads((CASES / f"{case}.toml").read_text())


# ---------------------------------------------------------------- run -------
def simulate(folder, subckt):
    return standin.simulate(DECK, folder, subckt)


def judged(output):
    return standin.judged(output, FIGURES)


def measured(folder, case, glitches=()):
    return judged(simulate(folder, stand_in(case, glitches)))


# ---------------------------------------------------------------- delays ----
@pytest.mark.parametrize("case", ["rise_slower", "fall_slower"])
def test_clock_to_q(tmp_path, case):
    known = load(case)
    found = measured(tmp_path, known)
    rise, fall = known["rise_ps"], known["fall_ps"]

    assert found["rise_ps"] == pytest.approx(rise, abs=0.5)
    assert found["fall_ps"] == pytest.approx(fall, abs=0.5)
    assert found["clk_q_ps"] == pytest.approx((rise + fall) / 2, abs=0.5)
    assert found["skew_ps"] == pytest.approx(abs(rise - fall), abs=0.5)
    assert found["glitch_mv"] == pytest.approx(0, abs=0.01)
    assert found["clock_ff"] == pytest.approx(0, abs=0.01)
    assert found["power_uw"] == pytest.approx(0, abs=0.01)


def test_clock_to_q_is_mean_of_flips(tmp_path):
    found = measured(tmp_path, load("uneven"))

    assert found["rise_ps"] == pytest.approx(50, abs=0.5)
    assert found["fall_ps"] == pytest.approx(30, abs=0.5)
    assert found["clk_q_ps"] == pytest.approx(40, abs=0.5)
    assert found["skew_ps"] == pytest.approx(20, abs=0.5)


# ---------------------------------------------------------------- glitch ----
# Q and QB are held at 0 and 1 through decisions 7 and 8, and at 1 and 0
# through decisions 10 and 11. Each row is (node, decision, mV) glitches and
# the largest.
@pytest.mark.parametrize("glitches, largest", [
    # Q against QB
    ([("q", 8, +45), ("qb", 11, +30)], 45),
    ([("q", 10, -30), ("qb", 7, -45)], 45),
    # one hold against the other
    ([("q", 7, +20), ("q", 10, -35)], 35),
    ([("q", 7, +35), ("q", 10, -20)], 35),
    ([("qb", 8, -35), ("qb", 11, +20)], 35),
    ([("qb", 8, -20), ("qb", 11, +35)], 35),
    # up against down within one hold
    ([("q", 7, +25), ("q", 8, -40)], 40),
    ([("q", 7, +40), ("q", 8, -25)], 40),
    ([("q", 10, +25), ("q", 11, -40)], 40),
    ([("q", 10, +40), ("q", 11, -25)], 40),
    ([("qb", 7, +25), ("qb", 8, -40)], 40),
    ([("qb", 7, +40), ("qb", 8, -25)], 40),
    ([("qb", 10, +25), ("qb", 11, -40)], 40),
    ([("qb", 10, +40), ("qb", 11, -25)], 40),
])
def test_glitch_is_largest(tmp_path, glitches, largest):
    found = measured(tmp_path, load("rise_slower"), glitches)

    assert found["glitch_mv"] == pytest.approx(largest, abs=0.05)


# ---------------------------------------------------------------- loads -----
def test_clock_charge(tmp_path):
    found = measured(tmp_path, load("clock_load"))

    assert found["clock_ff"] == pytest.approx(4.0, rel=0.01)
    assert found["power_uw"] == pytest.approx(0, abs=0.01)


def test_supply_power(tmp_path):
    # 100 uA at 1.2 V
    found = measured(tmp_path, load("supply_load"))

    assert found["power_uw"] == pytest.approx(120, rel=0.01)
    assert found["clock_ff"] == pytest.approx(0, abs=0.01)


# ---------------------------------------------------------------- faults ----
def test_stuck_output_fails(tmp_path):
    output = simulate(tmp_path, stand_in(load("stuck")))
    found = spice.figures(output)

    assert "failed!" in output and "Error" in output
    assert [name for name in ("rise_ps", "fall_ps", "clk_q_ps", "skew_ps", "glitch_mv") if name in found] == []
    assert "clock_ff" in found and "power_uw" in found
    with pytest.raises(spice.SpiceError):
        judged(output)


@pytest.fixture(scope="module")
def good_output(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("dynamic"), stand_in(load("rise_slower")))


@pytest.mark.parametrize("value", ["3.75O000e+01", "nan", "-inf", "3.750000e+01ps"])
def test_garbled_figure_fails(good_output, value):
    garbled = re.sub(r"^clk_q_ps = \S+", f"clk_q_ps = {value}", good_output, flags=re.M)

    assert garbled != good_output
    with pytest.raises(spice.SpiceError):
        judged(garbled)


def test_missing_figure_fails(good_output):
    cut = good_output.split("\nclock_ff =")[0]

    with pytest.raises(spice.SpiceError, match="clock_ff"):
        judged(cut)


# ---------------------------------------------------------------- schematic -
def crossings(time, volts, level):
    """(time, rising) of every crossing of level, linearly interpolated."""
    found = []
    for index in range(len(time) - 1):
        before, after = volts[index], volts[index + 1]
        if (before < level) != (after < level):
            moment = time[index] + (level - before) * (time[index + 1] - time[index]) / (after - before)
            found.append((float(moment), bool(after > before)))
    return found


def clock_to_q(time, clock, q, half):
    """Delays (s) of Q after each CLK fall, keyed by decision, with their sense."""
    falls = [moment for moment, rising in crossings(time, clock, half) if not rising]
    assert len(falls) == len(BITS)
    ends = falls[1:] + [time[-1]]
    outputs = crossings(time, q, half)
    found = {}
    for decision, (start, stop) in enumerate(zip(falls, ends), 1):
        flips = [(moment, rising) for moment, rising in outputs if start < moment < stop]
        found[decision] = [(moment - start, rising) for moment, rising in flips]
    return found


def test_clock_to_q_on_schematic(tmp_path):
    # One tt run of the schematic, with CLK and Q written out after the
    # transient so that the crossings are read again here.
    bench = tmp_path / "csl_dynamic.sp"
    text = DECK.read_text()
    assert text.count("\ntran ") == 1
    bench.write_text(re.sub(r"^(tran .*)$", r"\1\nwrdata clk_q.dat v(clk) v(q)", text, flags=re.M))
    folder = tmp_path / "run"
    folder.mkdir()
    shutil.copy(RATINGS, folder / "ratings.sp")

    found = spice.run(bench, spice.corner("tt"), folder, cells=[SCHEMATIC], expected=FIGURES)
    columns = np.loadtxt(folder / "clk_q.dat")
    time, clock, q = columns[:, 0], columns[:, 1], columns[:, 3]
    delays = clock_to_q(time, clock, q, found["supply"] / 2)

    for decision in RISES + FALLS:
        assert [rising for _, rising in delays[decision]] == [decision in RISES]
    for decision in REPEATS:
        assert delays[decision] == []
    rise = np.mean([delays[decision][0][0] for decision in RISES]) * 1e12
    fall = np.mean([delays[decision][0][0] for decision in FALLS]) * 1e12

    print(f"clock-to-Q from the waveform: rise {rise:.3f} ps, fall {fall:.3f} ps; bench {found['rise_ps']:.3f} ps, {found['fall_ps']:.3f} ps")
    assert found["rise_ps"] == pytest.approx(rise, abs=1)
    assert found["fall_ps"] == pytest.approx(fall, abs=1)
    assert found["clk_q_ps"] == pytest.approx((rise + fall) / 2, abs=1)
