# ============================================================================
# test_csl_offset.py   csl_offset search on a latch and the schematic
# ============================================================================
import re
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from deskew_ring import spice

import standin

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "csl_offset.sp"
RATINGS = ROOT / "benches" / "ratings.sp"
SCHEMATIC = ROOT / "cells" / "dr_csl_saff" / "dr_csl_saff.spice"
LATCH = ROOT / "tests" / "cases" / "csl_offset" / "latch.spice"
UNDECIDED_LATCH = ROOT / "tests" / "cases" / "csl_offset" / "undecided.spice"
RESOLVE = ROOT / "benches" / "csl_resolve.sp"
VDD = 1.2

AGREE = 0.1             # mV
INJECTED = 60.0         # mV, in series with the cell's D
SPAN = 100.0            # mV, at the rated 50 mVpp sensitivity
STEPS = 14
BAND = 10.0             # mV, undecided either side of 0 mV
EDGE = 0.5              # mV

FIGURES = ("span_mv", "step_mv", "margin_v", "rise_mv", "fall_mv", "search_mv", "hysteresis_mv")
NO_SWITCH = "Error: csl_offset found no switching point"
MISSED = "Error: csl_offset setting decision missed"
EDGE_MISSED = "Error: csl_offset edge check missed"
ERROR = re.compile(r"^\s*error\b", re.I | re.M)
UNDECIDED = re.compile(r"^\s*error\b.*undecided", re.I | re.M)
INSTANCE = "Xdut  CLK D DB Q QB VDD VSS  dr_csl_saff\n"

# Faults patched into a copy of the latch, as (original, replacement)
FAULTS = {
    "q_short":         [("Bq    Q   VSS  v = v(P)", "Bq    Q   VSS  v = 0.9 * v(P)")],
    "qb_short":        [("Bqb   QB  VSS  v = v(VDD) - v(P)", "Bqb   QB  VSS  v = 0.9 * (v(VDD) - v(P))")],
    "swapped":         [("Bq    Q   VSS  v = v(P)", "Bq    Q   VSS  v = v(VDD) - v(P)"),
                        ("Bqb   QB  VSS  v = v(VDD) - v(P)", "Bqb   QB  VSS  v = v(P)")],
    "q_high":          [("Bq    Q   VSS  v = v(P)", "Bq    Q   VSS  v = v(VDD)")],
    "q_high_qb_low":   [("Bq    Q   VSS  v = v(P)", "Bq    Q   VSS  v = v(VDD)"),
                        ("Bqb   QB  VSS  v = v(VDD) - v(P)", "Bqb   QB  VSS  v = 0")],
    "q_missing":       [("Bq    Q   VSS  v = v(P)\n", "")],
    "q_word":          [("Bq    Q   VSS  v = v(P)", "Bq    Q   VSS  v = high")],
    "q_garbled":       [("Bq    Q   VSS  v = v(P)", "Bq    Q   VSS  v = 1.2.0")],
}

# The latch's master and slave clocks swapped, so that it captures on the
# rising edge of CLK
RISING = [("Sm    C   M    CLK  VSS  clocked", "Sm    C   M    CS   VSS  clocked"),
          ("Ss    MB  S    CS   VSS  clocked", "Ss    MB  S    CLK  VSS  clocked")]


def delayed(picoseconds):
    """The latch's master clocked through a matched delay line."""
    return [("Sm    C   M    CLK  VSS  clocked\n",
             "Sm    C   M    CLKD VSS  clocked\n"
             f"Tclk  CLK VSS  CLKD VSS  z0=50 td={picoseconds:g}p\n"
             "Rclk  CLKD VSS 50\n")]


# ---------------------------------------------------------------- stand-in --
def patched(text, changes):
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    return text


def latch(offset_mv, hysteresis_mv, fault=None, rising=False, delay=None):
    text = patched(LATCH.read_text(), FAULTS[fault]) if fault else LATCH.read_text()
    if rising:
        text = patched(text, RISING)
    if delay is not None:
        text = patched(text, delayed(delay))
    return (f".param latch_offset = {offset_mv:g}m\n"
            f".param latch_hysteresis = {hysteresis_mv:g}m\n" + text)


def simulate(folder, cell, ratings=None):
    return standin.simulate(DECK, folder, cell, ratings)


def searched(folder, cell, ratings=None):
    output = simulate(folder, cell, ratings)
    assert not ERROR.search(output)
    return spice.figures(output, FIGURES)


def rejected(folder, cell, ratings=None):
    output = simulate(folder, cell, ratings)
    assert "search_mv" not in spice.figures(output)
    assert ERROR.search(output)
    return output


def undecided(band_mv):
    return f".param undecided_band = {band_mv:g}m\n" + UNDECIDED_LATCH.read_text()


def rated(sensitivity):
    return RATINGS.read_text().replace(".param sens_mvpp = 50\n", f".param sens_mvpp = {sensitivity}\n")


# ---------------------------------------------------------------- search ----
# A negative hysteresis puts rise_mv below fall_mv, which the deck must report
# as it is rather than in order. An offset of exactly 0 is avoided, because the
# first step would then leave the latch at mid-supply.
@pytest.mark.parametrize("offset, hysteresis", [
    (7.3, 1.2),
    (-7.3, 1.2),
    (-41.6, 3.5),
    (12.9, -2.4),
    (0.37, 0.0),
])
def test_known_offset_found(tmp_path, offset, hysteresis):
    found = searched(tmp_path, latch(offset, hysteresis))

    assert found["span_mv"] == pytest.approx(SPAN)
    assert found["step_mv"] == pytest.approx(2 * SPAN / 2 ** STEPS)
    assert found["margin_v"] == pytest.approx(VDD)
    assert found["rise_mv"] == pytest.approx(offset + hysteresis / 2, abs=AGREE)
    assert found["fall_mv"] == pytest.approx(offset - hysteresis / 2, abs=AGREE)
    assert found["search_mv"] == pytest.approx(offset, abs=AGREE)
    assert found["hysteresis_mv"] == pytest.approx(hysteresis, abs=AGREE)


# Q short of the rail weakens the decisions for Q = 1, and QB short of it those
# for Q = 0, which include the first step.
@pytest.mark.parametrize("fault", ["q_short", "qb_short"])
def test_weakest_margin_kept(tmp_path, fault):
    found = searched(tmp_path, latch(7.3, 1.2, fault))

    assert found["margin_v"] == pytest.approx(0.9 * VDD)
    assert found["search_mv"] == pytest.approx(7.3, abs=AGREE)


# ---------------------------------------------------------------- edge ------
# The same latches as test_known_offset_found, capturing on the rising edge.
# dr_csl_saff decides on the falling edge, so such a cell must fail the run
# rather than give its offset. Its searches alone still find the offset, so
# only the edge check fails it.
@pytest.mark.parametrize("offset, hysteresis", [(7.3, 1.2), (-41.6, 3.5)])
def test_rising_edge_capture_fails(tmp_path, offset, hysteresis):
    output = rejected(tmp_path, latch(offset, hysteresis, rising=True))

    assert output.count(EDGE_MISSED) == 2
    assert NO_SWITCH not in output and MISSED not in output


# The edge check returns the input to the setting value from 220 ps to 240 ps
# after the falling edge, so a master that closes 205 ps after it keeps the
# decision and one that closes 245 ps after it takes the setting value.
@pytest.mark.parametrize("delay, kept", [(205, True), (245, False)])
def test_edge_check_by_capture_delay(tmp_path, delay, kept):
    cell = latch(7.3, 1.2, delay=delay)
    if kept:
        assert searched(tmp_path, cell)["search_mv"] == pytest.approx(7.3, abs=AGREE)
    else:
        assert rejected(tmp_path, cell).count(EDGE_MISSED) == 2


# ---------------------------------------------------------------- span ------
@pytest.mark.parametrize("offset", [99.0, -99.0])
def test_offset_inside_span_found(tmp_path, offset):
    found = searched(tmp_path, latch(offset, 1.2))

    assert found["search_mv"] == pytest.approx(offset, abs=AGREE)


# 99.5 mV with 1.2 mV of hysteresis puts only rise_mv (or fall_mv) outside
@pytest.mark.parametrize("offset, hysteresis", [
    (101.0, 1.2),
    (-101.0, 1.2),
    (99.5, 1.2),
    (-99.5, 1.2),
    (150.0, 0.0),
])
def test_offset_outside_span_fails(tmp_path, offset, hysteresis):
    assert NO_SWITCH in rejected(tmp_path, latch(offset, hysteresis))


@pytest.mark.parametrize("sensitivity, offset, span, inside", [
    (49, 101.0, 100.0, False),
    (51, 101.0, 102.0, True),
    (60, -115.0, 120.0, True),
    (60, -121.0, 120.0, False),
])
def test_span_follows_rated_sensitivity(tmp_path, sensitivity, offset, span, inside):
    cell, ratings = latch(offset, 0.0), rated(sensitivity)
    if inside:
        found = searched(tmp_path, cell, ratings)
        assert found["span_mv"] == pytest.approx(span)
        assert found["search_mv"] == pytest.approx(offset, abs=AGREE)
    else:
        output = rejected(tmp_path, cell, ratings)
        assert f"within {span / 1e3:g} V" in output


def test_swapped_sense_fails(tmp_path):
    output = rejected(tmp_path, latch(7.3, 1.2, "swapped"))

    assert output.count(NO_SWITCH) == 2


# ---------------------------------------------------------------- undecided -
# Each of the 8 decisions of the resolve bench is plus or minus half of
# sens_mvpp, so 20 mVpp puts them on the band's edges.
@pytest.mark.parametrize("sensitivity, correct", [(19.8, 0), (20.2, 1)])
def test_band_edge_by_resolve(tmp_path, sensitivity, correct):
    output = standin.simulate(RESOLVE, tmp_path, undecided(BAND), rated(sensitivity))

    assert not ERROR.search(output)
    assert spice.figures(output, ["correct"])["correct"] == correct


# Inside the band Q and QB both stay near VSS at the read, as the cell does
# near its threshold at ss, and such a step is no decision. A search after
# Q = 0 must end where Q and QB first lie beyond 80 % and 20 % of the supply,
# and one after Q = 1 where they first lie beyond 20 % and 80 %, unless the
# run fails on the undecided steps.
@pytest.mark.xfail(strict=True, reason="miss:csl_offset_undecided")
def test_undecided_steps_not_counted(tmp_path):
    output = simulate(tmp_path, undecided(BAND))
    found = spice.figures(output)

    if UNDECIDED.search(output):
        assert not {"rise_mv", "fall_mv", "search_mv", "hysteresis_mv"} & found.keys()
    else:
        assert not ERROR.search(output)
        assert found["rise_mv"] == pytest.approx(BAND, abs=EDGE)
        assert found["fall_mv"] == pytest.approx(-BAND, abs=EDGE)


# The search as it stands takes Q > QB at the read for a decision, so it
# finds the sign threshold in the middle of the band.
def test_undecided_band_counted_as_decided(tmp_path):
    found = searched(tmp_path, undecided(BAND))

    assert found["rise_mv"] == pytest.approx(0.0, abs=AGREE)
    assert found["fall_mv"] == pytest.approx(0.0, abs=AGREE)
    assert found["search_mv"] == pytest.approx(0.0, abs=AGREE)


# ---------------------------------------------------------------- faults ----
# With QB still following the latch, Q > QB ties at every low decision and
# the searches find the offset, so only the read of the setting decision
# fails the run.
def test_q_stuck_high_fails(tmp_path):
    output = rejected(tmp_path, latch(7.3, 1.2, "q_high"))

    assert MISSED in output
    assert NO_SWITCH not in output


@pytest.mark.parametrize("fault", ["q_high_qb_low", "q_missing", "q_word", "q_garbled"])
def test_bad_output_fails(tmp_path, fault):
    rejected(tmp_path, latch(7.3, 1.2, fault))


@pytest.mark.parametrize("ratings", [
    rated("fifty"),
    RATINGS.read_text().replace(".param sens_mvpp = 50\n", ""),
    "",
])
def test_bad_ratings_fail(tmp_path, ratings):
    rejected(tmp_path, latch(7.3, 1.2), ratings)


# ---------------------------------------------------------------- schematic -
def schematic_run(folder, text):
    """search figures of one deck on the schematic at tt, and its seconds."""
    folder.mkdir(parents=True)
    shutil.copy(RATINGS, folder / "ratings.sp")
    bench = folder / "csl_offset.sp"
    bench.write_text(text)
    start = time.monotonic()
    found = spice.run(bench, spice.corner("tt"), folder, cells=[SCHEMATIC], expected=FIGURES)
    return found, time.monotonic() - start


def injected_deck():
    """The deck with the injected offset lowering the cell's D."""
    text = DECK.read_text()
    assert text.count(INSTANCE) == 1
    return text.replace(INSTANCE, f"Xdut  CLK DC DB Q QB VDD VSS  dr_csl_saff\n"
                                  f"Vvos  D    DC  dc {INJECTED:g}m\n")


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    root = tmp_path_factory.mktemp("csl_offset")
    decks = {"nominal": DECK.read_text(), "injected": injected_deck()}
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(schematic_run, root / name, text) for name, text in decks.items()}
        return {name: future.result() for name, future in futures.items()}


def test_injected_offset_adds_to_nominal(schematic):
    nominal, _ = schematic["nominal"]
    injected, _ = schematic["injected"]

    assert injected["search_mv"] - nominal["search_mv"] == pytest.approx(INJECTED, abs=AGREE)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SpiceError):
        schematic_run(tmp_path / "run", DECK.read_text())

    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(spice.SpiceError):
        schematic_run(tmp_path / "unset", DECK.read_text())
