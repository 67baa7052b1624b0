# ============================================================================
# test_sizing.py   sizing judge on drawn waveforms and two kit runs
# ============================================================================
import dataclasses
import math
import shutil

import numpy as np
import pytest

from deskew_ring import sizing, spice
from deskew_ring.sizing import Decision, Result, SizingError

CASES = sizing.ROOT / "tests" / "cases" / "sizing"
CELL = CASES / "cell.spice"
VDD = 1.2
PERIOD = 500e-12
EDGE = 20e-12
STEP = 1e-12
PATTERN = [1, 0, 1, 1, 0, 0, 1, 0, 1]
VDSS = {"out": 0.10, "outb": 0.15, "tail": 0.20}


# ---------------------------------------------------------------- drawing ---
def trace(points, time):
    moments, levels = zip(*points)
    assert all(later > earlier for earlier, later in zip(moments, moments[1:]))
    return np.interp(time, moments, levels)


def drawn(bits=PATTERN, winner=0.90, loser=0.10, peak=0.60, pre=0.20, vb=0.50, tail=1.00,
          delay=120e-12, stuck=(), bumps=None, delays=None, bump_at=100e-12, lags=None):
    """Waveforms of an ideal cell: CLK high first, one bit per falling edge; Q lags its latch node by bit."""
    stop = (len(bits) + 0.5) * PERIOD + EDGE
    time = np.arange(0.0, stop + STEP / 2, STEP)

    clock = [(0.0, VDD)]
    for index in range(len(bits) + 1):
        fall, rise = (index + 0.5) * PERIOD, (index + 1) * PERIOD
        clock += [(fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0), (rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD)]

    data, out, outb = [(0.0, bits[0])], [(0.0, pre)], [(0.0, pre)]
    for index, bit in enumerate(bits):
        if index:
            data += [(index * PERIOD - EDGE / 2, bits[index - 1]), (index * PERIOD + EDGE / 2, bit)]
        fall, rise = (index + 0.5) * PERIOD, (index + 1) * PERIOD
        high, low = (winner, loser) if bit else (loser, winner)
        for node, final in ((out, high), (outb, low)):
            node += [(fall, pre), (fall + 40e-12, peak), (fall + 150e-12, final), (rise - EDGE / 2, final),
                     (rise + 50e-12, pre)]
    data.append((stop, bits[-1]))
    out.append((stop, pre))
    outb.append((stop, pre))

    # The latch starts opposite to the first bit, so decision 0 flips it.
    state = 1 - bits[0]
    qn, qbn = [(0.0, VDD * (1 - state))], [(0.0, VDD * state)]
    q, qb = [(0.0, VDD * state)], [(0.0, VDD * (1 - state))]
    for index, bit in enumerate(bits):
        if bit == state or index in stuck:
            continue
        moment = (index + 0.5) * PERIOD + (delays or {}).get(index, delay)
        qn += [(moment - EDGE / 2, VDD * (1 - state)), (moment + EDGE / 2, VDD * (1 - bit))]
        qbn += [(moment - EDGE / 2, VDD * state), (moment + EDGE / 2, VDD * bit)]
        moment += (lags or {}).get(bit, 0.0)
        q += [(moment - EDGE / 2, VDD * state), (moment + EDGE / 2, VDD * bit)]
        qb += [(moment - EDGE / 2, VDD * (1 - state)), (moment + EDGE / 2, VDD * (1 - bit))]
        state = bit
    for node, level in ((qn, 1 - state), (qbn, state), (q, state), (qb, 1 - state)):
        node.append((stop, VDD * level))

    wave = {"time": time, "clk": trace(clock, time)}
    level = trace(data, time)
    wave["d"] = 0.2 + 0.0125 * (2 * level - 1)
    wave["db"] = 0.2 - 0.0125 * (2 * level - 1)
    wave["out"], wave["outb"] = trace(out, time), trace(outb, time)
    wave["qn"], wave["qbn"] = trace(qn, time), trace(qbn, time)
    wave["q"], wave["qb"] = trace(q, time), trace(qb, time)
    wave["vb"] = np.full_like(time, vb)
    wave["tail"] = np.full_like(time, tail)
    wave["mp1_vdss"] = np.full_like(time, VDSS["out"])
    wave["mp2_vdss"] = np.full_like(time, VDSS["outb"])
    wave["mt_vdss"] = np.full_like(time, VDSS["tail"])
    for (index, node), size in (bumps or {}).items():
        centre = (index + 0.5) * PERIOD + bump_at
        wave[node] = wave[node] + size * np.clip(1 - np.abs(time - centre) / 20e-12, 0, None)
    return wave


def decision(fall=250e-12, trip=None, kind="flip"):
    return Decision(index=1, rise=fall - PERIOD / 2, fall=fall, end=fall + PERIOD / 2 - EDGE / 2,
                    read=fall + PERIOD - EDGE / 2, next_fall=fall + PERIOD, bit=1, kind=kind, trip=trip, right=True)


def flat(time, **levels):
    return {"time": time, **{name: np.full_like(time, value) for name, value in levels.items()}}


# ---------------------------------------------------------------- tables ----
def test_table_reads_named_columns():
    data = sizing.read_table(CASES / "good.dat", ("time", "out"))

    assert list(data) == ["time", "out"]
    assert data["time"] == pytest.approx([0.0, 1e-12, 2e-12])


@pytest.mark.parametrize("case, message", [
    ("no_out", "no column out"),
    ("empty", "empty"),
    ("header_only", "fewer than two data rows"),
    ("garbled", "line 3 is garbled"),
    ("short_row", "line 3 has 2 fields"),
    ("not_finite", "not finite"),
    ("time_backwards", "does not rise"),
    ("absent", "not found"),
])
def test_bad_table_fails(case, message):
    with pytest.raises(SizingError, match=message):
        sizing.read_table(CASES / f"{case}.dat", ("time", "clk", "out"))


@pytest.mark.parametrize("case, columns, message", [
    ("no_qbn", sizing.WAVE, "no column qbn"),
    ("no_qb", sizing.INVERTER_SWEEP, "no column qb"),
])
def test_wave_without_a_release_column_fails(case, columns, message):
    with pytest.raises(SizingError, match=message):
        sizing.read_table(CASES / f"{case}.dat", columns)


# ---------------------------------------------------------------- schematic -
def test_schematic_sizes_and_continuation():
    devices = sizing.read_schematic(CELL)

    assert devices["XMT"].finger == 0.8 and devices["XMT"].length == 0.5
    assert devices["XMPS2"].width == pytest.approx(4.8) and devices["XMPS2"].fingers == 6
    assert devices["XMC3"].nets == ("OUT", "CLK", "OUTB", "VSS")
    assert "XRB" not in devices


@pytest.mark.parametrize("case, message", [
    ("no_width", "XMN4 has no w"),
    ("garbled_width", "not a SPICE number"),
    ("absent", "not found"),
])
def test_bad_schematic_fails(case, message):
    with pytest.raises(SizingError, match=message):
        sizing.read_schematic(CASES / f"{case}.spice")


def test_missing_device_fails():
    devices = sizing.read_schematic(CASES / "no_mnc.spice")

    with pytest.raises(SizingError, match="lacks XMNC"):
        sizing.replica(devices)


def test_replica_keeps_the_device_lines():
    text = sizing.replica(sizing.read_schematic(CELL))
    source = CELL.read_text()

    assert text.startswith(".subckt dr_csl_latch OUT OUTB CLK VB VDD VSS\n")
    body = text.splitlines()[1:-1]
    assert [line.split()[0] for line in body if not line.startswith("+")] == list(sizing.LATCH)
    assert all(line in source.splitlines() for line in body)


def test_switch_sizes_from_the_schematic():
    params = sizing.switch_params(sizing.read_schematic(CELL))

    assert params == {"w1": "0.6u", "l1": "0.26u", "ng1": 2, "w2": "0.6u", "l2": "0.26u", "ng2": 2,
                      "w3": "0.5u", "l3": "0.13u", "ng3": 1}


# ---------------------------------------------------------------- decisions -
def test_decisions_follow_the_pattern():
    found = sizing.decisions(drawn(), VDD, EDGE)

    assert [item.bit for item in found] == PATTERN
    assert [item.kind for item in found] == ["first", "flip", "flip", "repeat", "flip", "repeat", "flip",
                                             "flip", "flip"]
    assert all(item.right for item in found)
    assert found[0].rise is None
    for item in found:
        if item.index:
            assert item.rise == pytest.approx(item.index * PERIOD, abs=1e-15)
        assert item.fall == pytest.approx((item.index + 0.5) * PERIOD, abs=1e-15)
        assert item.end == pytest.approx((item.index + 1) * PERIOD - EDGE / 2, abs=1e-15)
        assert item.read == pytest.approx((item.index + 1.5) * PERIOD - EDGE / 2, abs=1e-15)
        if item.kind == "flip":
            assert item.trip - item.fall == pytest.approx(120e-12, abs=1e-15)


def test_decision_not_taken_is_wrong():
    found = sizing.decisions(drawn(stuck={4}), VDD, EDGE)

    assert [item.index for item in found if not item.right] == [4]
    assert found[4].trip is None


def test_repeat_window_ends_at_the_mean_flip_delay():
    rows, delay = sizing.judge_wave(drawn(), VDD, EDGE, 0.4, 0.4, 0.4)

    assert delay == pytest.approx(120e-12, abs=1e-15)
    repeat = next(row for row in rows if row["kind"] == "repeat")
    assert repeat["window_end"] - repeat["fall"] == pytest.approx(120e-12, abs=1e-15)
    assert rows[0]["kind"] == "first" and "saturation_margin" not in rows[0]
    assert repeat["predischarge_level"] == pytest.approx(0.20)


def test_flip_window_ends_at_its_own_trip():
    rows, delay = sizing.judge_wave(drawn(delays={2: 150e-12, 4: 100e-12}), VDD, EDGE, 0.4, 0.4, 0.4)

    assert rows[2]["window_end"] - rows[2]["fall"] == pytest.approx(150e-12, abs=1e-15)
    assert rows[4]["window_end"] - rows[4]["fall"] == pytest.approx(100e-12, abs=1e-15)
    flips = [120e-12] * 4 + [150e-12, 100e-12]
    assert delay == pytest.approx(np.mean(flips), abs=1e-15)
    assert rows[3]["window_end"] - rows[3]["fall"] == pytest.approx(delay, abs=1e-15)


def test_no_flip_trips_fails():
    with pytest.raises(SizingError, match="no flip tripped"):
        sizing.judge_wave(drawn(stuck=set(range(len(PATTERN)))), VDD, EDGE, 0.4, 0.4, 0.4)


def test_one_falling_edge_fails():
    wave = drawn()
    keep = wave["time"] < 600e-12
    with pytest.raises(SizingError, match="1 falling CLK edges"):
        sizing.decisions({name: values[keep] for name, values in wave.items()}, VDD, EDGE)


# ---------------------------------------------------------------- clock-to-Q
# Q of the drawn cell crosses VDD/2 at the latch trip plus its lag, so a flip
# takes 120 ps plus the lag of its direction.
@pytest.mark.parametrize("rising, falling", [(30e-12, 10e-12), (10e-12, 30e-12)])
def test_clock_to_q_by_direction(rising, falling):
    rows, _ = sizing.judge_wave(drawn(lags={1: rising, 0: falling}), VDD, EDGE, 0.4, 0.4, 0.4)

    for item in rows:
        if item["kind"] != "flip":
            assert "clk_q" not in item
            continue
        lag = rising if item["bit"] else falling
        assert item["clk_q"] == pytest.approx(120e-12 + lag, abs=1e-15)
        assert item["q_cross"] == pytest.approx((item["decision"] + 0.5) * PERIOD + 120e-12 + lag, abs=1e-15)
    figures = sizing.clock_to_q({0.20: ({}, rows, 120e-12, None)})
    assert figures["clk_q_rise"] == pytest.approx(120e-12 + rising, abs=1e-15)
    assert figures["clk_q_fall"] == pytest.approx(120e-12 + falling, abs=1e-15)
    assert figures["clk_q"] == pytest.approx(140e-12, abs=1e-15)
    assert figures["clk_q_skew"] == pytest.approx(20e-12, abs=1e-15)
    assert (figures["clk_q_rise_flips"], figures["clk_q_fall_flips"]) == (3, 3)


# Flips to 1 are decisions 2, 6 and 8, flips to 0 are 1, 4 and 7
def test_clock_to_q_is_the_mean_over_the_flips():
    wave = drawn(delays={2: 150e-12, 4: 100e-12, 7: 90e-12})
    rows, _ = sizing.judge_wave(wave, VDD, EDGE, 0.4, 0.4, 0.4)
    figures = sizing.clock_to_q({0.20: ({}, rows, 0.0, None)})

    rising, falling = (150e-12 + 120e-12 + 120e-12) / 3, (120e-12 + 100e-12 + 90e-12) / 3
    assert figures["clk_q_rise"] == pytest.approx(rising, abs=1e-15)
    assert figures["clk_q_fall"] == pytest.approx(falling, abs=1e-15)
    assert figures["clk_q"] == pytest.approx((rising + falling) / 2, abs=1e-15)
    assert figures["clk_q_skew"] == pytest.approx(rising - falling, abs=1e-15)


# The read lies 490 ps after the falling edge, and Q of decision 1 (a flip to
# 0) crosses 120 ps plus its lag after it.
@pytest.mark.parametrize("lag, passed", [(369e-12, True), (371e-12, False)])
def test_q_must_cross_before_the_read(lag, passed):
    wave = drawn(lags={0: lag})

    if passed:
        rows, _ = sizing.judge_wave(wave, VDD, EDGE, 0.4, 0.4, 0.4)
        assert rows[1]["clk_q"] == pytest.approx(489e-12, abs=1e-15)
    else:
        with pytest.raises(SizingError, match="decision 1: Q does not fall through 0.6 V before the read"):
            sizing.judge_wave(wave, VDD, EDGE, 0.4, 0.4, 0.4)


@pytest.mark.parametrize("spoil", ["flat", "swapped"])
def test_q_that_never_crosses_fails(spoil):
    wave = drawn()
    if spoil == "flat":
        wave["q"] = np.full_like(wave["time"], VDD)
    else:
        wave["q"], wave["qb"] = wave["qb"], wave["q"]

    with pytest.raises(SizingError, match="decision 1: Q does not fall"):
        sizing.judge_wave(wave, VDD, EDGE, 0.4, 0.4, 0.4)


# ---------------------------------------------------------------- margins ---
# The winner rises to 0.90 V along a straight line from 0.60 V at 40 ps to
# 0.90 V at 150 ps, so at the trip (120 ps) it is at 0.60 + 0.3 * 80 / 110 V.
AT_TRIP = 0.60 + 0.30 * 80 / 110


@pytest.mark.parametrize("bit", [1, 0])
def test_saturation_margin_on_the_winner(bit):
    bits = [bit, 1 - bit, 1 - bit]
    rows, _ = sizing.judge_wave(drawn(bits), VDD, EDGE, 0.4, 0.4, 0.4)

    flip = rows[1]
    assert flip["saturation_margin"] == pytest.approx(0.5 + 0.4 - AT_TRIP, abs=1e-6)
    assert flip["saturation_side"] == ("outb" if bit else "out")


@pytest.mark.parametrize("offset, passed", [(+1e-3, True), (-1e-3, False)])
def test_saturation_margin_limit(offset, passed):
    vthp = AT_TRIP - 0.5 + offset
    rows, _ = sizing.judge_wave(drawn(), VDD, EDGE, vthp, vthp, 0.4)
    least = min(row["saturation_margin"] for row in rows if row["kind"] == "flip")

    assert least == pytest.approx(offset, abs=1e-6)
    assert sizing.passes({"saturation_margin": least}, "saturation_margin") is passed


@pytest.mark.parametrize("low_side", ["out", "outb"])
def test_saturation_margin_takes_the_lesser_side(low_side):
    time = np.linspace(0, 1e-9, 1001)
    wave = flat(time, vb=0.5, out=0.7, outb=0.7)
    # MP with the smaller abs(Vthp) leaves saturation first
    vthp = {"out": 0.40, "outb": 0.40}
    vthp[low_side] = 0.30

    margin, _, side = sizing.saturation_margin(wave, decision(), 100e-12, vthp["out"], vthp["outb"])

    assert margin == pytest.approx(0.10) and side == low_side


@pytest.mark.parametrize("bit", [1, 0])
def test_model_reading_on_the_side_of_the_least_margin(bit):
    rows, _ = sizing.judge_wave(drawn([bit, 1 - bit, 1 - bit]), VDD, EDGE, 0.4, 0.4, 0.4)

    side = rows[1]["saturation_side"]
    assert rows[1]["saturation_model"] == pytest.approx(VDD - AT_TRIP - VDSS[side], abs=1e-6)


def test_tail_model_reading_at_the_least_point():
    rows, _ = sizing.judge_wave(drawn(vb=0.5, tail=0.8), VDD, EDGE, 0.4, 0.4, 0.4)

    assert rows[1]["tail_model"] == pytest.approx(VDD - 0.8 - VDSS["tail"], abs=1e-9)


# MT: VB 0.50 V, abs(Vthp) 0.40 V and TAIL 0.80 V leave 0.10 V of margin, and
# a bump on TAIL of 0.10 V plus or minus 1 mV takes it just past zero. Decision 4
# flips at 120 ps and its CLK rose 250 ps before the falling edge. A bump is a
# triangle 20 ps either side of its centre.
@pytest.mark.parametrize("size, passed", [(0.099, True), (0.101, False)])
def test_tail_margin_limit_in_the_window(size, passed):
    wave = drawn(vb=0.5, tail=0.8, bumps={(4, "tail"): size}, bump_at=60e-12)
    rows, _ = sizing.judge_wave(wave, VDD, EDGE, 0.4, 0.4, 0.4)

    assert rows[4]["tail_margin"] == pytest.approx(0.1 - size, abs=1e-9)
    assert (rows[4]["tail_margin"] > 0) is passed


@pytest.mark.parametrize("bump_at, judged, rise", [
    (150e-12, 0.10, 0.10),      # after the trip, CLK still low
    (200e-12, 0.10, 0.10),      # hold, until CLK rises
    (90e-12, -0.05, -0.05),     # evaluation before the trip
    (25e-12, -0.05, -0.05),     # starts 5 ps after the falling edge
    (-25e-12, 0.10, -0.05),     # ends 5 ps before the falling edge
    (-100e-12, 0.10, -0.05),    # pre-discharge
])
def test_tail_window_runs_from_the_falling_edge_to_the_trip(bump_at, judged, rise):
    wave = drawn(vb=0.5, tail=0.8, bumps={(4, "tail"): 0.15}, bump_at=bump_at)
    rows, _ = sizing.judge_wave(wave, VDD, EDGE, 0.4, 0.4, 0.4)

    assert rows[4]["tail_margin"] == pytest.approx(judged, abs=1e-9)
    assert rows[4]["tail_rise"] == pytest.approx(rise, abs=1e-9)
    cycle = rows[3] if bump_at < 0 else rows[4]
    assert cycle["tail_cycle"] == pytest.approx(-0.05, abs=1e-9)
    if bump_at < 0:
        assert rows[3]["tail_margin"] == pytest.approx(0.10, abs=1e-9)


# The judged rows of a drawn run at the top of the range, through to the verdict
@pytest.mark.parametrize("bump_at, passed", [(-100e-12, True), (-25e-12, True), (25e-12, False),
                                             (90e-12, False), (150e-12, True)])
def test_tail_negative_only_before_the_falling_edge_passes(bump_at, passed):
    wave = drawn(vb=0.5, tail=0.8, bumps={(4, "tail"): 0.15}, bump_at=bump_at)
    rows, _ = sizing.judge_wave(wave, VDD, EDGE, 0.4, 0.4, 0.4)
    figures = figures_of(result(sizing.read_schematic(CELL), top=rows))

    assert sizing.conditions(figures)["tail"] is passed
    assert figures["tail_margin_030"] == pytest.approx(figures["tail_margin"])
    assert figures["tail_range_levels"] == (5 if passed else 4)
    if bump_at < 0:
        assert figures["tail_rise"] == pytest.approx(-0.05, abs=1e-9)


# Winner: 0.60 V at 40 ps to 0.90 V at 150 ps, so AT_TRIP at the 120 ps trip.
# With TAIL at 0.85 V the winner settles above TAIL after the trip (the hold
# case), which is judged as a pass.
@pytest.mark.parametrize("bit", [1, 0])
def test_winner_above_tail_only_after_the_trip_passes(bit):
    rows, _ = sizing.judge_wave(drawn([bit, 1 - bit, bit], tail=0.85), VDD, EDGE, 0.4, 0.4, 0.4)

    assert rows[1]["winner_over_tail"] == pytest.approx(AT_TRIP - 0.85, abs=1e-6)
    assert rows[1]["winner_over_tail_end"] == pytest.approx(0.90 - 0.85, abs=1e-9)
    assert rows[1]["winner_time"] == pytest.approx(rows[1]["trip"], abs=1e-15)


@pytest.mark.parametrize("bump_at, over", [(90e-12, 0.60 + 0.30 * 50 / 110 + 0.20 - 0.85),
                                           (150e-12, AT_TRIP - 0.85)])
def test_winner_bump_counts_only_before_the_trip(bump_at, over):
    winner = "out" if PATTERN[4] else "outb"
    wave = drawn(tail=0.85, bumps={(4, winner): 0.20}, bump_at=bump_at)
    rows, _ = sizing.judge_wave(wave, VDD, EDGE, 0.4, 0.4, 0.4)

    assert rows[4]["winner_over_tail"] == pytest.approx(over, abs=1e-6)
    assert (rows[4]["winner_over_tail"] < 0) is (bump_at > 120e-12)


@pytest.mark.parametrize("offset", [+1e-3, -1e-3])
def test_winner_limit(offset):
    rows, _ = sizing.judge_wave(drawn(tail=AT_TRIP + offset), VDD, EDGE, 0.4, 0.4, 0.4)
    worst = max(row["winner_over_tail"] for row in rows if row["kind"] != "first")

    assert worst == pytest.approx(-offset, abs=1e-6)


@pytest.mark.parametrize("higher", ["out", "outb"])
def test_peak_is_the_lower_output(higher):
    time = np.linspace(0, 1e-9, 1001)
    wave = flat(time, out=0.2, outb=0.2)
    bump = np.clip(1 - np.abs(time - 300e-12) / 40e-12, 0, None)
    wave["out"] = wave["out"] + 0.5 * bump
    wave["outb"] = wave["outb"] + 0.5 * bump
    wave[higher] = wave[higher] + 0.2 * bump

    assert sizing.common_mode_peak(wave, decision()) == pytest.approx(0.7, abs=1e-9)


@pytest.mark.parametrize("winner_side", ["out", "outb"])
def test_end_levels_in_both_orders(winner_side):
    time = np.linspace(0, 1e-9, 1001)
    wave = flat(time, out=0.15, outb=0.15, tail=0.95)
    wave[winner_side] = np.full_like(time, 0.97)

    loser, winner, tail = sizing.end_levels(wave, decision())

    assert (loser, winner, tail) == pytest.approx((0.15, 0.97, 0.95))


@pytest.mark.parametrize("higher", ["out", "outb"])
def test_predischarge_level_before_the_edge(higher):
    time = np.linspace(0, 1e-9, 1001)
    wave = flat(time, out=0.20, outb=0.20)
    wave[higher] = np.where(time < 250e-12, 0.23, 0.60)

    assert sizing.predischarge_level(wave, decision(), EDGE) == pytest.approx(0.23)


# A bump 25 ps after the edge starts inside the clock edge, so the held level
# must be read before the edge.
@pytest.mark.parametrize("bump_at", [100e-12, 25e-12])
@pytest.mark.parametrize("node, other", [("q", "qb"), ("qb", "q")])
def test_glitch_takes_the_larger_excursion(node, other, bump_at):
    bumps = {(3, node): -0.030, (3, other): +0.010}
    rows, _ = sizing.judge_wave(drawn(bumps=bumps, bump_at=bump_at), VDD, EDGE, 0.4, 0.4, 0.4)

    assert rows[3]["kind"] == "repeat"
    assert rows[3]["glitch"] == pytest.approx(0.030, abs=1e-9)
    assert rows[5]["glitch"] == pytest.approx(0.0, abs=1e-9)
    assert rows[4]["glitch"] is None


def test_window_outside_the_run_fails():
    time = np.linspace(0, 1e-9, 1001)
    with pytest.raises(SizingError, match="outside the run"):
        sizing.common_mode_peak(flat(time, out=0.2, outb=0.2), decision(fall=800e-12))


# ---------------------------------------------------------------- release ---
# The held-low latch node rises from 0.20 V at the falling edge (250 ps) by
# rise over the next 60 ps, so it is 100 mV up 20 ps after the edge for a rise
# of 0.30 V. OUT and OUTB rise together to 0.60 V by 40 ps after the edge,
# then part by split over 40 ps, so they are 100 mV apart 50 ps after the
# edge for a split of 0.40 V. CLK starts to rise 240 ps after the edge.
def opening(rise=0.30, split=0.40, bit=1, low="qn", start=0.0):
    time = np.arange(0.0, 600e-12 + STEP / 2, STEP)
    fall = 250e-12
    released = trace([(0.0, 0.20), (fall + start, 0.20), (fall + start + 60e-12, 0.20 + rise),
                      (600e-12, 0.20 + rise)], time)
    common = trace([(0.0, 0.20), (fall, 0.20), (fall + 40e-12, 0.60), (600e-12, 0.60)], time)
    apart = trace([(0.0, 0.0), (fall + 40e-12, 0.0), (fall + 80e-12, split), (600e-12, split)], time)
    sign = 1 if bit else -1
    wave = {"time": time, "out": common + sign * apart / 2, "outb": common - sign * apart / 2}
    held = np.full_like(time, VDD)
    wave["qn"], wave["qbn"] = (released, held) if low == "qn" else (held, released)
    return wave


def decided(bit):
    return dataclasses.replace(decision(), bit=bit)


@pytest.mark.parametrize("low", ["qn", "qbn"])
@pytest.mark.parametrize("bit", [1, 0])
def test_release_before_the_decision_is_carried(bit, low):
    found = sizing.release(opening(bit=bit, low=low), decided(bit), VDD)

    assert found["release_node"] == low
    assert found["release_held"] == pytest.approx(0.20)
    assert found["release_time"] == pytest.approx(20e-12, abs=1e-15)
    assert found["carried_time"] == pytest.approx(50e-12, abs=1e-15)
    assert found["release_margin"] == pytest.approx(30e-12, abs=1e-15)
    assert found["release_top"] == pytest.approx(0.20 + 0.30 * 50 / 60, abs=1e-9)


def test_held_node_that_never_rises_is_no_release():
    found = sizing.release(opening(rise=0.0), decided(1), VDD)

    assert found["release_time"] is None
    assert found["release_margin"] is None
    assert found["carried_time"] == pytest.approx(50e-12, abs=1e-15)
    assert found["release_top"] == pytest.approx(0.20)


def test_release_after_the_decision_is_carried_is_negative():
    found = sizing.release(opening(start=60e-12), decided(1), VDD)

    assert found["release_time"] == pytest.approx(80e-12, abs=1e-15)
    assert found["release_margin"] == pytest.approx(-30e-12, abs=1e-15)
    assert found["release_top"] == pytest.approx(0.20)


@pytest.mark.parametrize("rise, start, moment", [
    (0.099, 0.0, None),
    (0.101, 0.0, 60e-12 * 0.100 / 0.101),
    (0.30, 221e-12, None),
    (0.30, 219e-12, 239e-12),
])
def test_release_limits(rise, start, moment):
    found = sizing.release(opening(rise=rise, start=start), decided(1), VDD)

    if moment is None:
        assert found["release_time"] is None
    else:
        assert found["release_time"] == pytest.approx(moment, abs=1e-15)


@pytest.mark.parametrize("split, carried", [(0.099, False), (0.101, True)])
def test_carried_limit(split, carried):
    found = sizing.release(opening(split=split), decided(1), VDD)

    assert found["release_time"] == pytest.approx(20e-12, abs=1e-15)
    if carried:
        assert found["carried_time"] == pytest.approx(40e-12 + 40e-12 * 0.100 / 0.101, abs=1e-15)
    else:
        assert found["carried_time"] is None
        assert found["release_margin"] is None and found["release_top"] is None


@pytest.mark.parametrize("bit", [1, 0])
def test_outputs_apart_against_the_decision_are_not_carried(bit):
    found = sizing.release(opening(bit=1 - bit), decided(bit), VDD)

    assert found["carried_time"] is None
    assert found["release_margin"] is None


def test_latch_without_a_state_fails():
    wave = opening()
    wave["qbn"] = wave["qn"].copy()

    with pytest.raises(SizingError, match="decision 1: QN 0.200 V and QBN 0.200 V at the falling edge hold no state"):
        sizing.release(wave, decided(1), VDD)


# The drawn cell parts OUT and OUTB by 0.8 V over 110 ps from 40 ps after the
# edge, so they carry the decision after 53.75 ps. A flip's held-low node
# jumps to VDD over 20 ps from 110 ps, 100 mV up at 111.67 ps. A repeat's
# held-low node never rises.
def test_judged_rows_carry_the_release():
    rows, _ = sizing.judge_wave(drawn(), VDD, EDGE, 0.4, 0.4, 0.4)

    assert "release_time" not in rows[0]
    for item in rows[1:]:
        assert item["carried_time"] == pytest.approx(53.75e-12, abs=1e-15)
        assert item["release_top"] == pytest.approx(0.0, abs=1e-9)
        if item["kind"] == "flip":
            assert item["release_node"] == ("qbn" if item["bit"] else "qn")
            assert item["release_time"] == pytest.approx(110e-12 + EDGE / 12, abs=1e-15)
            assert item["release_margin"] == pytest.approx(53.75e-12 - 110e-12 - EDGE / 12, abs=1e-15)
        else:
            assert item["release_node"] == ("qn" if item["bit"] else "qbn")
            assert item["release_time"] is None and item["release_margin"] is None


def released(index, kind="repeat", margin=None, top=0.50, node="qn", carried=80e-12):
    """A judged window with its release margin, highest level and released node."""
    found = row(index, kind, release_node=node, release_top=top, carried_time=carried, release_margin=margin,
                release_time=None if margin is None else carried - margin)
    if carried is None:
        found.update(release_top=None, release_margin=None)
    return found


SWITCHING = {"switch_qn": 0.59, "switch_qbn": 0.54}


@pytest.mark.parametrize("order", [0, 1])
def test_release_margin_worst_in_both_orders(order):
    windows = [released(3, margin=30e-12), released(5, margin=50e-12)]
    if order:
        windows.reverse()
    runs = {0.20: ({}, [row(0, "first", release_margin=90e-12)] + windows, 1e-10, None)}

    found = sizing.release_summary(runs, SWITCHING)

    assert found["release_margin"] == pytest.approx(50e-12)
    assert (found["release_vcm"], found["release_decision"], found["release_kind"]) == (0.20, 5, "repeat")
    assert found["release_time"] == pytest.approx(30e-12) and found["carried_time"] == pytest.approx(80e-12)
    assert (found["release_judged"], found["release_windows"], found["release_not_carried"]) == (2, 2, 0)


@pytest.mark.parametrize("order", [0, 1])
def test_release_margin_worst_over_runs_in_both_orders(order):
    levels = (0.10, 0.30) if order else (0.30, 0.10)
    runs = {levels[0]: ({}, [released(3, margin=-10e-12)], 1e-10, None),
            levels[1]: ({}, [released(3, margin=-20e-12)], 1e-10, None)}

    found = sizing.release_summary(runs, SWITCHING)

    assert found["release_margin"] == pytest.approx(-10e-12)
    assert found["release_vcm"] == levels[0]


# QBN's inverter switches at 0.54 V, so QBN at 0.52 V has less headroom than
# QN at 0.55 V; the flip's headroom is the least but counts only in the first
# column.
@pytest.mark.parametrize("order", [0, 1])
def test_headroom_against_the_node_own_inverter_in_both_orders(order):
    windows = [released(3, top=0.55, node="qn"), released(5, top=0.52, node="qbn"),
               released(6, "flip", top=0.58, node="qn")]
    if order:
        windows.reverse()
    runs = {0.20: ({}, windows, 1e-10, None)}

    found = sizing.release_summary(runs, SWITCHING)

    assert found["release_top"] == pytest.approx(0.58)
    assert found["release_top_margin"] == pytest.approx(0.01)
    assert (found["release_top_decision"], found["release_top_kind"]) == (6, "flip")
    assert found["release_top_repeat"] == pytest.approx(0.52)
    assert found["release_switch_repeat"] == pytest.approx(0.54)
    assert found["release_top_repeat_margin"] == pytest.approx(0.02)
    assert found["release_top_repeat_decision"] == 5


def test_no_release_in_any_window_is_not_a_zero_margin():
    runs = {0.20: ({}, [released(3), released(5)], 1e-10, None)}

    found = sizing.release_summary(runs, SWITCHING)

    assert found["release_windows"] == 0 and found["release_judged"] == 2
    assert "release_margin" not in found
    assert sizing.release_columns(found) == ["no release", "", "", ""]


def test_windows_not_carried_are_counted():
    runs = {0.20: ({}, [released(3, margin=20e-12), released(5, margin=None, carried=None)], 1e-10, None)}

    found = sizing.release_summary(runs, SWITCHING)

    assert found["release_not_carried"] == 1
    assert found["release_margin"] == pytest.approx(20e-12) and found["release_decision"] == 3
    assert found["release_top_repeat_decision"] == 3


def test_no_window_carried_is_shown():
    runs = {0.20: ({}, [released(3, carried=None, margin=None)], 1e-10, None)}
    runs[0.20][1][0]["release_time"] = 20e-12

    found = sizing.release_summary(runs, SWITCHING)

    assert (found["release_windows"], found["release_not_carried"]) == (1, 1)
    assert sizing.release_columns(found) == ["not carried", "", "", ""]
    assert "release_top" not in found


def test_release_without_the_inverter_leaves_the_headroom_out():
    runs = {0.20: ({}, [released(3, margin=20e-12)], 1e-10, None)}

    found = sizing.release_summary(runs, None)

    assert found["release_margin"] == pytest.approx(20e-12)
    assert "release_top" not in found and "release_top_repeat" not in found


# ---------------------------------------------------------------- inverter --
def test_outputs_keep_the_inverter_lines():
    text = sizing.outputs(sizing.read_schematic(CELL))
    source = CELL.read_text()

    assert text.startswith(".subckt dr_csl_outputs QN QBN Q QB VDD VSS\n")
    body = text.splitlines()[1:-1]
    assert [line.split()[0] for line in body] == list(sizing.INVERTERS)
    assert all(line in source.splitlines() for line in body)


def test_outputs_need_every_inverter():
    devices = sizing.read_schematic(CELL)
    del devices["XMQBN"]

    with pytest.raises(SizingError, match="lacks XMQBN"):
        sizing.outputs(devices)


def test_switching_level_interpolates():
    sweep = np.linspace(0, 1.2, 1201)
    output = np.clip(1.2 - (sweep - 0.45) * 4, 0.0, 1.2)

    assert sizing.switching_level(sweep, output, VDD) == pytest.approx(0.60, abs=1e-9)


@pytest.mark.parametrize("output", [np.full(11, 1.2), np.linspace(0, 1.2, 11), np.full(11, 0.0)])
def test_inverter_that_does_not_switch_fails(output):
    with pytest.raises(SizingError, match="not through 0.6 V downward"):
        sizing.switching_level(np.linspace(0, 1.2, 11), output, VDD)


@pytest.mark.parametrize("second, passed", [(0.59 + 0.0009, True), (0.59 + 0.0011, False), (0.59 - 0.0009, True),
                                            (0.59 - 0.0011, False)])
def test_switching_level_against_meas(second, passed):
    found = Result("ss", inverter={"switch_qn": 0.59, "switch_qbn": 0.59, "switch_qn_meas": 0.59,
                                   "switch_qbn_meas": second})
    checks = sizing.agreement(found, {})

    assert [check.name for check in checks] == ["Q inverter switching level, judge against meas",
                                                "QB inverter switching level, judge against meas"]
    assert checks[0].passed and checks[1].passed is passed


# ---------------------------------------------------------------- sweeps ----
def test_half_current_level_interpolates():
    sweep = np.linspace(0, 1.2, 1201)
    current = np.where(sweep < 0.5, 60e-6, np.maximum(60e-6 - (sweep - 0.5) * 300e-6, 1e-9))

    assert sizing.half_current_level(sweep, current) == pytest.approx(0.6, abs=1e-9)


@pytest.mark.parametrize("current, message", [
    (np.full(11, 60e-6), "never falls"),
    (np.zeros(11), "does not hold"),
])
def test_half_current_failures(current, message):
    with pytest.raises(SizingError, match=message):
        sizing.half_current_level(np.linspace(0, 1.2, 11), current)


def sweep_pair(qn_start=1.2, qbn_start=0.25):
    sweep = np.linspace(0, 1.2, 1201)
    qn = np.where(sweep < 0.64, qn_start, 0.1)
    hold = np.where(sweep < 0.64, 60e-6, 1e-11)
    high = {"v-sweep": sweep, "qn": qn, "qbn": np.where(sweep < 0.64, qbn_start, 1.2), "mn4_id": hold}
    low = {"v-sweep": sweep, "qn": np.clip(1.2 - (sweep - 0.5) * 4, 0.05, 1.2)}
    return high, low


def test_trip_levels():
    high, low = sweep_pair()

    found = sizing.judge_sweeps(high, low, VDD)

    assert found["trip_high"] == pytest.approx(0.6395, abs=1e-3)
    assert found["trip_low"] == pytest.approx(0.65, abs=1e-9)


def test_sweep_from_the_wrong_state_fails():
    with pytest.raises(SizingError, match="not holding QN high"):
        sizing.judge_sweeps(*sweep_pair(qn_start=0.25, qbn_start=1.2), VDD)


# ---------------------------------------------------------------- corner ----
def thresholds(devices, sense=0.45, latch_input=0.46):
    table = {}
    for name in sizing.SENSE + sizing.HOLD + tuple(sizing.SOURCE.values()) + (sizing.TAIL,):
        device = devices[name]
        table[(device.model, device.finger, device.length)] = 0.40 if device.model.endswith("pmos") else 0.46
    mn1, ms = devices["XMN1"], devices["XMS"]
    table[(mn1.model, mn1.finger, mn1.length)] = sense
    table[(ms.model, ms.finger, ms.length)] = latch_input
    return table


# Source currents summing to 250.006 uA against a supply of 250 uA
BIAS = {"mb1": 20e-6, "mp1": 40e-6, "mp2": 42e-6, "mt": 100e-6, "mps1": 48e-6, "mps2": 6e-9}


def point(level=0.20):
    found = {}
    for case, (_, _, high) in sizing.CASES.items():
        found.update({f"out_{case}": level, f"outb_{case}": level - 0.01, f"supply_{case}": 250e-6,
                      f"vb_{case}": 0.5})
        if high:
            found.update({f"{name}_{case}": value for name, value in BIAS.items()})
    found["supply_held_early"] = 250e-6
    return found


def row(index, kind="flip", **values):
    fall = (index + 0.5) * PERIOD
    base = {"decision": index, "kind": kind, "bit": PATTERN[index], "right": True, "rise": index * PERIOD,
            "fall": fall, "predischarge_level": 0.21, "saturation_margin": 0.05, "saturation_side": "out",
            "saturation_model": 0.04, "tail_margin": 0.05, "tail_time": fall + 50e-12, "tail_model": 0.04,
            "tail_rise": 0.04, "tail_rise_time": fall - 200e-12, "tail_cycle": -0.02, "winner_over_tail": -0.05,
            "winner_over_tail_end": 0.02, "peak": 0.55, "loser": 0.10, "glitch": 0.02 if kind == "repeat" else None,
            "clk_q": 150e-12 if kind == "flip" else None, "release_node": "qn", "release_held": 0.23,
            "release_time": 20e-12, "carried_time": 80e-12, "release_margin": 60e-12, "release_top": 0.50}
    base.update(values)
    if base["clk_q"] is not None:
        base.setdefault("q_cross", fall + base["clk_q"])
    return base


# Decision 1 flips to 0 and decision 6 to 1
def rows():
    return [row(0, "first"), row(1), row(2, "repeat"), row(6)]


def result(devices, top=None, **values):
    found = Result("tt", vth=thresholds(devices), predischarge=point(),
                   latch={"trip_high": 0.95, "trip_high_flip": 0.95, "trip_low": 0.68},
                   switches={"r_mc1": 1500.0, "r_mc2": 1500.0, "r_mc3": 1200.0},
                   inverter={"switch_qn": 0.59, "switch_qbn": 0.59, "switch_qn_meas": 0.59, "switch_qbn_meas": 0.59})
    found.decisions = {level: ({}, rows(), 100e-12, None) for level in sizing.LEVELS}
    if top is not None:
        found.decisions[sizing.TOP] = ({}, top, 100e-12, None)
    for name, value in values.items():
        setattr(found, name, value)
    return found


def figures_of(found):
    devices = sizing.read_schematic(CELL)
    return sizing.corner_figures(found, devices)


def test_healthy_corner_passes_every_condition():
    devices = sizing.read_schematic(CELL)
    figures = sizing.corner_figures(result(devices), devices)

    assert sizing.conditions(figures) == {key: True for key in sizing.KEYS}
    assert sizing.all_right(figures)
    assert all(figures.get(key) is not None for key in sizing.REQUIRED)
    assert figures["vthn_hold_pair"] == pytest.approx(0.92)
    assert figures["trip_over_2vthn"] == pytest.approx(0.95 - 0.92)
    assert figures["decisions"] == 20 and figures["right"] == 20


def test_zero_margin_fails():
    assert not sizing.passes({"latch_margin": 0.0}, "latch_margin")
    assert not sizing.passes({"latch_margin": None}, "latch_margin")
    assert not sizing.passes({}, "latch_margin")


@pytest.mark.parametrize("sense, latch_input", [(0.44, 0.47), (0.47, 0.44)])
def test_vthn_is_the_lowest_of_the_sense_devices(sense, latch_input):
    devices = sizing.read_schematic(CELL)
    found = result(devices)
    found.vth = thresholds(devices, sense, latch_input)

    assert sizing.corner_figures(found, devices)["vthn_sense"] == pytest.approx(0.44)


# Limits: the healthy row with one figure set just past its limit, either side
@pytest.mark.parametrize("key, figure, limit_value, sense", [
    ("predischarge_level", "predischarge_margin", 0.45, -1),
    ("saturation_margin", "saturation_margin", 0.0, +1),
    ("tail_margin", "tail_margin", 0.0, +1),
    ("loser", "loser_margin", 0.45 - 0.100, -1),
    ("winner_over_tail", "winner_margin", 0.0, -1),
])
@pytest.mark.parametrize("side", [+1, -1])
def test_window_limits(key, figure, limit_value, sense, side):
    devices = sizing.read_schematic(CELL)
    top = [row(0, "first"), row(1, **{key: limit_value + side * 1e-3}), row(2, "repeat")]
    figures = sizing.corner_figures(result(devices, top=top), devices)

    assert figures[figure] == pytest.approx(sense * side * 1e-3)
    assert sizing.passes(figures, figure) is (side * sense > 0)


@pytest.mark.parametrize("peak, passed", [(0.68 - 1e-3, True), (0.68 + 1e-3, False)])
def test_latch_limit_is_the_trip_with_clock_low(peak, passed):
    devices = sizing.read_schematic(CELL)
    top = [row(0, "first"), row(1, peak=peak), row(2, "repeat")]
    figures = sizing.corner_figures(result(devices, top=top), devices)

    assert figures["latch_margin"] == pytest.approx(0.68 - peak)
    assert figures["trip_high_over_peak"] == pytest.approx(0.95 - peak)
    assert sizing.passes(figures, "latch_margin") is passed


@pytest.mark.parametrize("level, passed", [(0.92 + 1e-3, True), (0.92 - 1e-3, False)])
def test_seed_paper_latch_limit(level, passed):
    devices = sizing.read_schematic(CELL)
    found = result(devices, latch={"trip_high": level, "trip_high_flip": level, "trip_low": 0.68})
    figures = sizing.corner_figures(found, devices)

    assert figures["trip_over_2vthn"] == pytest.approx(level - 0.92)
    assert sizing.passes(figures, "trip_over_2vthn") is passed
    assert sizing.passes(figures, "latch_margin")


@pytest.mark.parametrize("key, pick, name", [("predischarge_level", max, "predischarge"),
                                             ("loser", max, "loser"),
                                             ("winner_over_tail", max, "winner"),
                                             ("saturation_margin", min, "saturation")])
@pytest.mark.parametrize("order", [0, 1])
def test_worst_names_its_vcm_and_decision(key, pick, name, order):
    values = [0.11, 0.13] if order else [0.13, 0.11]
    found = result(sizing.read_schematic(CELL))
    found.decisions = {0.10: ({}, [row(0, "first"), row(1), row(2, "repeat", **{key: values[0]})], 1e-10, None),
                       0.30: ({}, [row(0, "first"), row(1, **{key: values[1]}), row(2, "repeat")], 1e-10, None)}
    for level in (0.10, 0.30):
        found.decisions[level][1][1 if level == 0.10 else 2][key] = 0.12
    figures = figures_of(found)

    assert figures[key] == pick(values)
    place = values.index(pick(values))
    assert figures[f"{name}_vcm"] == (0.10, 0.30)[place]
    assert figures[f"{name}_decision"] == (2, 1)[place]


@pytest.mark.parametrize("key, pick", [("peak", max), ("glitch", max), ("winner_over_tail_end", max)])
@pytest.mark.parametrize("order", [0, 1])
def test_worst_over_runs_in_both_orders(key, pick, order):
    values = [0.11, 0.13] if order else [0.13, 0.11]
    kind = "repeat" if key == "glitch" else "flip"
    found = result(sizing.read_schematic(CELL))
    found.decisions = {0.10: ({}, [row(0, "first"), row(1, kind, **{key: values[0]})], 1e-10, None),
                       0.30: ({}, [row(0, "first"), row(1, kind, **{key: values[1]})], 1e-10, None)}

    assert figures_of(found)[key] == pick(values)


@pytest.mark.parametrize("bit, case, level", [(1, "c20_p25", 0.18), (0, "c20_n25", 0.23)])
def test_settling_is_against_the_dc_level_of_the_same_input(bit, case, level):
    found = result(sizing.read_schematic(CELL))
    found.predischarge.update(out_c20_p25=0.18, outb_c20_p25=0.17, out_c20_n25=0.22, outb_c20_n25=0.23)
    found.decisions[0.20][1][1].update(bit=bit, predischarge_level=0.25)
    figures = figures_of(found)

    assert (figures["predischarge_vcm"], figures["predischarge_decision"]) == (0.20, 1)
    assert figures["predischarge_dc_case"] == case
    assert figures["predischarge_dc"] == pytest.approx(level)
    assert figures["predischarge_settling"] == pytest.approx(0.25 - level)
    assert figures["predischarge_margin"] == pytest.approx(0.45 - 0.25)


def test_every_decision_run_has_its_dc_cases():
    for level in sizing.LEVELS:
        for bit in (0, 1):
            case = sizing.case_name(level, bit)
            assert sizing.CASES[case][:2] == pytest.approx((level, (2 * bit - 1) * sizing.VDIFF))


def test_missing_dc_case_fails():
    found = result(sizing.read_schematic(CELL))
    found.decisions[0.35] = ({}, [row(0, "first"), row(1, predischarge_level=0.25)], 1e-10, None)

    with pytest.raises(SizingError, match="no DC case c35_n25"):
        figures_of(found)


@pytest.mark.parametrize("higher", ["out", "outb"])
def test_dc_predischarge_takes_the_higher_output(higher):
    found = point(0.20)
    found[f"{higher}_c30_n25"] = 0.33
    figures = sizing.predischarge_figures(found, 0.45)

    assert figures["dc_max"] == pytest.approx(0.33)
    assert figures["dc_max_case"] == "c30_n25"
    assert figures["depth"] == pytest.approx(0.45 - 0.195)


def test_tail_margin_only_at_the_top_of_the_range():
    found = result(sizing.read_schematic(CELL))
    found.decisions[0.10][1][1]["tail_margin"] = -0.2

    assert figures_of(found)["tail_margin"] == pytest.approx(0.05)
    del found.decisions[sizing.TOP]
    assert "tail_margin" not in figures_of(found)


@pytest.mark.parametrize("order", [0, 1])
def test_tail_least_names_its_decision_and_time(order):
    margins = [0.01, 0.02] if order else [0.02, 0.01]
    top = [row(0, "first"), row(1, tail_margin=margins[0], tail_time=1.5 * PERIOD + 30e-12, tail_model=-0.02),
           row(2, "repeat", tail_margin=margins[1], tail_time=2.5 * PERIOD + 40e-12, tail_model=-0.03)]
    figures = figures_of(result(sizing.read_schematic(CELL), top=top))

    index = 1 if order else 2
    assert figures["tail_margin"] == pytest.approx(0.01)
    assert figures["tail_decision"] == index
    assert figures["tail_after"] == pytest.approx((30e-12, 40e-12)[index - 1])
    assert figures["tail_model"] == pytest.approx((-0.02, -0.03)[index - 1])


@pytest.mark.parametrize("rise_time, phase, after", [(250e-12 + 30e-12, "evaluation", 30e-12),
                                                     (250e-12 - 30e-12, "pre-discharge", 220e-12)])
def test_tail_least_from_the_rise_names_its_phase(rise_time, phase, after):
    top = [row(0, "first"), row(1), row(2, "repeat")]
    top[1].update(tail_rise=-0.01, tail_rise_time=PERIOD + rise_time)
    figures = figures_of(result(sizing.read_schematic(CELL), top=top))

    assert figures["tail_rise_phase"] == phase
    assert figures["tail_rise_after"] == pytest.approx(after)
    assert figures["tail_rise_decision"] == 1


@pytest.mark.parametrize("key", ["tail_cycle", "tail_rise"])
@pytest.mark.parametrize("order", [0, 1])
def test_least_from_the_rise_and_over_the_cycle_are_printed_not_judged(key, order):
    values = [-0.03, -0.01] if order else [-0.01, -0.03]
    top = [row(0, "first"), row(1, **{key: values[0]}), row(2, "repeat", **{key: values[1]})]
    figures = figures_of(result(sizing.read_schematic(CELL), top=top))

    assert figures[key] == pytest.approx(-0.03)
    assert sizing.conditions(figures)["tail"]
    assert figures["tail_range_levels"] == 5


@pytest.mark.parametrize("margins, held, top", [
    ((0.02, 0.01, 0.001, 0.001, 0.001), 5, 0.30),
    ((0.02, 0.01, -0.001, 0.001, -0.01), 2, 0.15),
    ((-0.001, 0.01, 0.02, 0.03, 0.04), 0, None),
    ((0.02, 0.0, 0.02, 0.03, 0.04), 1, 0.10),
])
def test_common_mode_reach_of_the_tail_margin(margins, held, top):
    found = result(sizing.read_schematic(CELL))
    for level, margin in zip(sizing.LEVELS, margins):
        found.decisions[level] = ({}, [row(0, "first"), row(1, tail_margin=margin + 0.01),
                                       row(2, "repeat", tail_margin=margin)], 1e-10, None)
    figures = figures_of(found)

    assert figures["tail_range_levels"] == held
    assert figures.get("tail_range_top") == top
    assert figures["tail_margin_020"] == pytest.approx(margins[2])


def test_common_mode_reach_needs_every_level():
    found = result(sizing.read_schematic(CELL))
    del found.decisions[0.15]

    assert "tail_range_levels" not in figures_of(found)


def test_wrong_decision_fails():
    found = result(sizing.read_schematic(CELL))
    found.decisions[0.10][1][2]["right"] = False

    assert not sizing.all_right(figures_of(found))


def test_unknown_threshold_fails():
    devices = sizing.read_schematic(CELL)
    found = result(devices)
    del found.vth[(devices["XMT"].model, devices["XMT"].finger, devices["XMT"].length)]

    with pytest.raises(SizingError, match="no threshold for XMT"):
        sizing.corner_figures(found, devices)


def test_run_without_a_judged_decision_fails():
    found = result(sizing.read_schematic(CELL))
    found.decisions = {0.10: ({}, [row(0, "first")], 1e-10, None)}

    with pytest.raises(SizingError, match="no decision past the first"):
        figures_of(found)


# Unequal counts per run, so the mean over every flip differs from the mean of
# the run means (172.5 ps rising)
def test_clock_to_q_is_the_mean_over_every_run():
    found = result(sizing.read_schematic(CELL))
    found.decisions = {
        0.10: ({}, [row(0, "first"), row(1, clk_q=100e-12), row(2, clk_q=140e-12), row(6, clk_q=150e-12)], 1e-10,
               None),
        0.30: ({}, [row(0, "first"), row(1, clk_q=130e-12), row(6, clk_q=200e-12)], 1e-10, None),
    }
    figures = figures_of(found)

    assert figures["clk_q_rise"] == pytest.approx(490e-12 / 3)
    assert figures["clk_q_fall"] == pytest.approx(115e-12)
    assert figures["clk_q"] == pytest.approx((490e-12 / 3 + 115e-12) / 2)
    assert figures["clk_q_skew"] == pytest.approx(490e-12 / 3 - 115e-12)
    assert (figures["clk_q_rise_flips"], figures["clk_q_fall_flips"]) == (3, 2)
    assert sizing.conditions(figures) == sizing.conditions(figures_of(result(sizing.read_schematic(CELL))))


def test_flip_without_clock_to_q_fails():
    found = result(sizing.read_schematic(CELL))
    found.decisions[0.10][1][1]["clk_q"] = None

    with pytest.raises(SizingError, match="vcm 0.10 decision 1: a flip without a clock-to-Q"):
        figures_of(found)


# ---------------------------------------------------------------- agreement -
@pytest.mark.parametrize("corner, compared", [("tt", True), ("ss", False), ("ss_cold", False)])
def test_model_readings_are_compared_at_tt_only(corner, compared):
    found = result(sizing.read_schematic(CELL))
    found.corner = corner
    figures = figures_of(found)

    names = [check.name for check in sizing.model_checks(found, figures)]
    assert names == ([sizing.MP_MODEL, sizing.MT_MODEL] if compared else [])


# Healthy rows: MT margin 0.05 V against a model reading of 0.04 V
@pytest.mark.parametrize("model, passed", [(0.05 - 0.029, True), (0.05 - 0.031, False), (0.05 + 0.029, True),
                                           (0.05 + 0.031, False), (-0.05, False)])
def test_mt_model_comparison_limit(model, passed):
    top = [row(0, "first"), row(1, tail_model=model), row(2, "repeat")]
    found = result(sizing.read_schematic(CELL), top=top)

    check = next(check for check in sizing.model_checks(found, figures_of(found)) if check.name == sizing.MT_MODEL)
    assert (check.first, check.second) == pytest.approx((0.05, model))
    assert check.passed is passed


def meas_figures(**changes):
    found = {"out_end6": 0.10, "outb_end6": 0.90, "tail_end6": 0.95, "peak6": 0.55, "pre6": 0.21, "trip6": 3.37e-9,
             "over6": -0.05, "over_fall6": -0.7, "over_trip6": -0.06, "gap6": -0.35, "gap_open6": -0.30,
             "gap_trip6": -0.32, "gap_sense6": -0.33, "gap_fall6": -0.20, "q_held5": 0.0, "q_low5": 0.0,
             "q_high5": 0.02, "qb_held5": 1.2,
             "qb_low5": 1.19, "qb_high5": 1.2, "q_rise6": 3.40e-9, "clk_fall6": 3.25e-9}
    found.update(changes)
    return found


# MT: the bench's gap plus abs(Vthp) 0.40 V gives 0.07 V from the falling edge
# and 0.05 V from the CLK rise
def meas_rows(tail_margin=0.07, tail_rise=0.05):
    return [row(index, "repeat" if index == 5 else ("first" if index == 0 else "flip"), loser=0.10,
                winner_over_tail_end=-0.05, trip=3.37e-9, tail_margin=tail_margin, tail_rise=tail_rise)
            for index in range(9)]


def test_bench_measurements_agree_with_the_judge():
    found = result(sizing.read_schematic(CELL))
    found.decisions[0.20] = (meas_figures(), meas_rows(), 1e-10, None)

    checks = sizing.decision_checks(found, figures_of(found))
    assert len(checks) == 11 and all(check.passed for check in checks)


def test_swapped_mt_windows_disagree_with_the_bench():
    found = result(sizing.read_schematic(CELL))
    found.decisions[0.20] = (meas_figures(), meas_rows(tail_margin=0.05, tail_rise=0.07), 1e-10, None)

    failed = [check.name for check in sizing.decision_checks(found, figures_of(found)) if not check.passed]
    assert failed == ["MT margin from the falling edge until the trip of decision 6, judge against meas",
                      "MT margin from the CLK rise until the trip of decision 6, judge against meas"]


# Endpoints: meas max skips the window's ends, so a worse end value must win
@pytest.mark.parametrize("name, value, passed", [("over_trip6", -0.05 + 0.0009, True),
                                                 ("over_trip6", -0.05 + 0.0011, False),
                                                 ("over_trip6", -0.06, True),
                                                 ("gap_open6", -0.35 - 0.0009, True),
                                                 ("gap_trip6", -0.35 - 0.0011, False),
                                                 ("gap_fall6", -0.33 - 0.0009, True),
                                                 ("gap_fall6", -0.33 - 0.0011, False),
                                                 ("gap_sense6", -0.33 + 0.0011, False)])
def test_window_ends_of_the_bench_count(name, value, passed):
    found = result(sizing.read_schematic(CELL))
    found.decisions[0.20] = (meas_figures(**{name: value}), meas_rows(), 1e-10, None)

    checks = sizing.decision_checks(found, figures_of(found))
    assert all(check.passed for check in checks) is passed


def test_bench_pattern_change_fails():
    found = result(sizing.read_schematic(CELL))
    rows_ = meas_rows()
    rows_[5].update(kind="flip", clk_q=150e-12)
    found.decisions[0.20] = (meas_figures(), rows_, 1e-10, None)

    with pytest.raises(SizingError, match="not a repeat and a flip"):
        sizing.decision_checks(found, figures_of(found))


def test_decision_6_to_0_fails():
    found = result(sizing.read_schematic(CELL))
    rows_ = meas_rows()
    rows_[6]["bit"] = 0
    found.decisions[0.20] = (meas_figures(), rows_, 1e-10, None)

    with pytest.raises(SizingError, match="not a decision to 1"):
        sizing.decision_checks(found, figures_of(found))


# Drawn decision 6: CLK falls at 3.25 ns and Q rises 120 + 30 ps later. The
# falling Q of decision 7 (3.88 ns) and the next CLK rise (3.50 ns) are the
# readings of a swapped edge.
Q_RISE = "Q rising through VDD/2 on decision 6, judge against meas"
CLK_Q = "clock-to-Q of decision 6, judge against meas"


@pytest.mark.parametrize("changes, q_passed, delay_passed", [
    ({}, True, True),
    ({"q_rise6": 3.40e-9 + 0.9e-12}, True, True),
    ({"q_rise6": 3.40e-9 - 1.1e-12}, False, False),
    ({"clk_fall6": 3.25e-9 + 1.1e-12}, True, False),
    ({"clk_fall6": 3.25e-9 - 0.9e-12}, True, True),
    ({"q_rise6": 3.88e-9}, False, False),
    ({"clk_fall6": 3.50e-9}, True, False),
])
def test_clock_to_q_of_decision_6_against_the_bench(changes, q_passed, delay_passed):
    rows_, delay = sizing.judge_wave(drawn(lags={1: 30e-12, 0: 10e-12}), VDD, EDGE, 0.4, 0.4, 0.4)
    found = result(sizing.read_schematic(CELL))
    found.decisions[0.20] = (meas_figures(**{"q_rise6": 3.40e-9, "clk_fall6": 3.25e-9, **changes}), rows_, delay,
                             None)
    checks = {check.name: check for check in sizing.decision_checks(found, figures_of(found))}

    assert checks[Q_RISE].first == pytest.approx(3.40e-9, abs=1e-15)
    assert checks[CLK_Q].first == pytest.approx(150e-12, abs=1e-15)
    assert checks[Q_RISE].passed is q_passed
    assert checks[CLK_Q].passed is delay_passed


# ---------------------------------------------------------------- exit ------
def compared(*args):
    return [sizing.Agreement("tt", sizing.MP_MODEL, 0.10, 0.11, 0.03, "V"),
            sizing.Agreement("tt", sizing.MT_MODEL, 0.05, 0.04, 0.03, "V"),
            sizing.Agreement("tt", sizing.SUPPLY_SUM, 250.006e-6, 250e-6, 5e-6, "A")]


def corners(devices):
    results = {}
    for name in ("tt", "ss", "ss_cold"):
        results[name] = result(devices)
        results[name].corner = name
    return results


WRONG_LATCH = {"trip_high": 0.90, "trip_high_flip": 0.90, "trip_low": 0.68}


def spoil(results, corner, change):
    """One corner's results with figures of the top run's decision 1 or whole benches replaced."""
    change = dict(change)
    for key in ("peak", "tail_margin", "predischarge_level", "right"):
        if key in change:
            results[corner].decisions[sizing.TOP][1][1][key] = change.pop(key)
    for key, value in change.items():
        setattr(results[corner], key, value)


def run_main(monkeypatch, tmp_path, changes, *options):
    devices = sizing.read_schematic(CELL)
    results = corners(devices)
    for corner, change in changes:
        spoil(results, corner, change)
    monkeypatch.setattr(sizing, "study", lambda *args, **kwargs: (results, devices, {}))
    monkeypatch.setattr(sizing, "agreement", compared)
    return sizing.main(["--out", str(tmp_path), *options])


@pytest.mark.parametrize("change, status", [
    ({}, 0),
    ({"corner": "ss_cold", "peak": 0.70}, 0),
    ({"corner": "ss_cold", "tail_margin": -0.05}, 0),
    ({"corner": "ss", "peak": 0.70}, 1),
    ({"corner": "tt", "tail_margin": -0.001}, 1),
    ({"corner": "ss", "predischarge_level": 0.46}, 1),
    ({"corner": "tt", "latch": WRONG_LATCH}, 1),
    ({"corner": "tt", "right": False}, 1),
    ({"corner": "tt", "latch": None}, 1),
    ({"corner": "ss_cold", "switches": None}, 1),
    ({"corner": "ss_cold", "errors": ["decisions at 0.20 V: ngspice exited 1"]}, 1),
])
def test_exit_status(monkeypatch, tmp_path, change, status):
    change = dict(change)
    corner = change.pop("corner", None)

    assert run_main(monkeypatch, tmp_path, [(corner, change)] if corner else []) == status
    assert (tmp_path / "sizing.csv").is_file()


# Open conditions: failing ones are forgiven, passing ones are stale
@pytest.mark.parametrize("opened, changes, status, message", [
    ("tail", [("tt", {"tail_margin": -0.001})], 0, None),
    ("tail", [("ss", {"tail_margin": -0.001})], 0, None),
    ("tail", [], 1, "open item tail is stale"),
    ("tail", [("tt", {"tail_margin": +0.001})], 1, "open item tail is stale"),
    ("tail", [("ss_cold", {"tail_margin": -0.05})], 1, "open item tail is stale"),
    ("tail", [("tt", {"tail_margin": -0.001}), ("ss", {"predischarge_level": 0.46})], 1,
     "ss: predischarge fails"),
    ("latch_paper,tail", [("tt", {"latch": WRONG_LATCH}), ("ss", {"tail_margin": -0.001})], 0, None),
    (" latch_paper , tail ", [("tt", {"latch": WRONG_LATCH}), ("ss", {"tail_margin": -0.001})], 0, None),
    ("latch_paper,tail", [("tt", {"latch": WRONG_LATCH})], 1, "open item tail is stale"),
    ("decisions", [("ss", {"right": False})], 0, None),
    ("latch,latch_paper", [("tt", {"latch": None})], 1, "tt: figures missing"),
    ("tail", [("tt", {"tail_margin": -0.001}), ("ss_cold", {"errors": ["vth: ngspice exited 1"]})], 1,
     "ss_cold: vth"),
])
def test_open_conditions(monkeypatch, tmp_path, capsys, opened, changes, status, message):
    assert run_main(monkeypatch, tmp_path, changes, "--open", opened) == status

    printed = capsys.readouterr()
    if message:
        assert message in printed.err
    else:
        assert printed.err == ""


def test_failing_open_condition_is_marked_open(monkeypatch, tmp_path, capsys):
    run_main(monkeypatch, tmp_path, [("ss", {"tail_margin": -0.001}), ("tt", {"peak": 0.70})], "--open", "tail")

    printed = capsys.readouterr().out
    block = printed[printed.index("MT saturation"):].split("\n\n")[0]
    rows_ = {line.split()[0]: line.split() for line in block.splitlines()[2:]}
    assert rows_["ss"][4:7] == ["+50", "ps", "open"] and rows_["tt"][6] == "pass"
    block = printed[printed.index("Latch: trip"):].split("\n\n")[0]
    assert block.splitlines()[2].split() == ["tt", "0.6800", "0.7000", "-0.0200", "FAIL"]


def test_unknown_open_key_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(sizing, "study", lambda *args, **kwargs: pytest.fail("study ran"))

    assert sizing.main(["--out", str(tmp_path), "--open", "tail,nokey"]) == 1
    assert "unknown condition nokey" in capsys.readouterr().err


# tt: every run has a flip to 0 of 150 ps and one to 1 of 170 ps
def test_clock_to_q_is_printed_and_written(monkeypatch, tmp_path, capsys):
    devices = sizing.read_schematic(CELL)
    results = corners(devices)
    for _, rows_, _, _ in results["tt"].decisions.values():
        rows_[3]["clk_q"] = 170e-12
    monkeypatch.setattr(sizing, "study", lambda *args, **kwargs: (results, devices, {}))
    monkeypatch.setattr(sizing, "agreement", compared)

    assert sizing.main(["--out", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    block = printed[printed.index("Printed clock-to-Q"):].split("\n\n")[0]
    shown = {line.split()[0]: line.split()[1:] for line in block.splitlines()[2:]}
    assert shown["tt"] == ["170.0", "5", "150.0", "5", "160.0", "20.0"]
    assert shown["ss"] == ["150.0", "5", "150.0", "5", "150.0", "0.0"]
    written = (tmp_path / "sizing.csv").read_text().splitlines()
    assert "tt,summary,,clk_q_skew,2e-11" in written
    assert "tt,decisions,vcm 0.20 decision 6,clk_q,1.7e-10" in written


def test_clock_to_q_of_one_direction_leaves_the_study_incomplete(monkeypatch, tmp_path, capsys):
    devices = sizing.read_schematic(CELL)
    results = corners(devices)
    for _, rows_, _, _ in results["ss"].decisions.values():
        rows_.pop(3)
    monkeypatch.setattr(sizing, "study", lambda *args, **kwargs: (results, devices, {}))
    monkeypatch.setattr(sizing, "agreement", compared)

    assert sizing.main(["--out", str(tmp_path)]) == 1
    assert "ss: figures missing: clk_q_rise, clk_q, clk_q_skew" in capsys.readouterr().err


# ---------------------------------------------------------------- release ---
def release_table(printed):
    block = printed[printed.index("Release, not judged"):].split("\n\n")[0]
    return {line.split()[0]: line.split()[1:] for line in block.splitlines()[2:]}


# tt: decision 2 of vcm 0.25 releases 70 ps before its outputs carry it, and
# decision 6 of vcm 0.30 (a flip) rises to 0.57 V. Neither is judged.
def test_release_is_printed_and_written(monkeypatch, tmp_path, capsys):
    devices = sizing.read_schematic(CELL)
    results = corners(devices)
    results["tt"].decisions[0.25][1][2].update(release_time=10e-12, release_margin=70e-12)
    results["tt"].decisions[0.30][1][3].update(release_top=0.57)
    monkeypatch.setattr(sizing, "study", lambda *args, **kwargs: (results, devices, {}))
    monkeypatch.setattr(sizing, "agreement", compared)

    assert sizing.main(["--out", str(tmp_path)]) == 0
    shown = release_table(capsys.readouterr().out)
    assert shown["tt"] == ["15", "15", "0", "10.0", "80.0", "70.0", "0.25", "2", "repeat", "0.5700", "0.5900",
                           "0.0200", "0.30", "6", "flip", "0.5000", "0.0900", "0.10", "2", "repeat"]
    assert shown["ss"][3:9] == ["20.0", "80.0", "60.0", "0.10", "1", "flip"]
    written = (tmp_path / "sizing.csv").read_text().splitlines()
    assert "tt,summary,,release_margin,7e-11" in written
    assert "tt,summary,,release_top_margin,0.02" in written
    assert "tt,decisions,vcm 0.25 decision 2,release_time,1e-11" in written
    assert "ss,summary,,switch_qbn,0.59" in written


def test_corner_without_a_release_says_so(monkeypatch, tmp_path, capsys):
    devices = sizing.read_schematic(CELL)
    results = corners(devices)
    for _, rows_, _, _ in results["ss"].decisions.values():
        for item in rows_:
            item.update(release_time=None, release_margin=None)
    monkeypatch.setattr(sizing, "study", lambda *args, **kwargs: (results, devices, {}))
    monkeypatch.setattr(sizing, "agreement", compared)

    assert sizing.main(["--out", str(tmp_path)]) == 0
    shown = release_table(capsys.readouterr().out)
    assert shown["ss"][:6] == ["15", "0", "0", "no", "release", "0.5000"]


def test_corner_without_the_inverter_is_incomplete(monkeypatch, tmp_path, capsys):
    devices = sizing.read_schematic(CELL)
    results = corners(devices)
    results["ss"].inverter = None
    monkeypatch.setattr(sizing, "study", lambda *args, **kwargs: (results, devices, {}))
    monkeypatch.setattr(sizing, "agreement", compared)

    assert sizing.main(["--out", str(tmp_path)]) == 1
    assert "ss: figures missing: switch_qn, switch_qbn, release_top, release_top_repeat" in capsys.readouterr().err


# ---------------------------------------------------------------- bias ------
def bias_table(printed):
    block = printed[printed.index("Bias point with CLK high, case c20_0"):].split("\n\n")[0]
    lines = block.splitlines()
    return lines[1].split("  "), {line.split()[0]: line.split()[1:] for line in lines[2:]}


def test_bias_point_is_printed_and_written(monkeypatch, tmp_path, capsys):
    devices = sizing.read_schematic(CELL)
    results = corners(devices)
    results["ss"].predischarge.update(mt_c20_0=90e-6, mps1_c20_0=3e-9, mps2_c20_0=45e-6, vb_c20_0=0.45,
                                      supply_c20_0=197e-6)
    monkeypatch.setattr(sizing, "study", lambda *args, **kwargs: (results, devices, {}))
    monkeypatch.setattr(sizing, "agreement", compared)

    assert sizing.main(["--out", str(tmp_path)]) == 0
    header, shown = bias_table(capsys.readouterr().out)
    assert [cell.strip() for cell in header if cell.strip()] == ["corner", "IB MB1", "Id MP1", "Id MP2", "Is MT",
                                                                 "IL MPS1", "IL MPS2", "sum", "supply", "VB"]
    assert shown["tt"] == ["20.000", "40.000", "42.000", "100.000", "48.000", "0.006", "250.006", "250.000", "0.5000"]
    assert shown["ss"] == ["20.000", "40.000", "42.000", "90.000", "0.003", "45.000", "237.003", "197.000", "0.4500"]
    written = (tmp_path / "sizing.csv").read_text().splitlines()
    assert "ss,summary,,current_mps2,4.5e-05" in written
    assert "ss,summary,,current_sum,0.000237003" in written
    assert "tt,predischarge,c20_0,mps1,4.8e-05" in written


@pytest.mark.parametrize("name", sizing.BIAS_CURRENTS)
def test_missing_bias_current_leaves_the_corner_incomplete(monkeypatch, tmp_path, capsys, name):
    devices = sizing.read_schematic(CELL)
    results = corners(devices)
    del results["ss_cold"].predischarge[f"{name}_c20_0"]
    monkeypatch.setattr(sizing, "study", lambda *args, **kwargs: (results, devices, {}))
    monkeypatch.setattr(sizing, "agreement", compared)

    assert sizing.main(["--out", str(tmp_path)]) == 1
    assert f"ss_cold: figures missing: current_{name}\n" in capsys.readouterr().err
    figures = figures_of(results["ss_cold"])
    assert "current_sum" not in figures


def bias_checks(corner="tt", **currents):
    found = Result(corner, predischarge=point())
    found.predischarge.update({f"{name}_c20_0": value for name, value in currents.items()})
    return sizing.agreement(found, figures_of(found))


# Supply 250 uA, so 2% is 5 uA; MT moves the sum off the supply
@pytest.mark.parametrize("offset, passed", [(+4.7e-6, True), (+5.3e-6, False), (-4.7e-6, True), (-5.3e-6, False)])
def test_bias_sum_against_the_supply(offset, passed):
    checks = bias_checks(mt=100e-6 + offset)

    assert [check.name for check in checks] == [sizing.SUPPLY_SUM]
    assert checks[0].first == pytest.approx(250.006e-6 + offset, abs=1e-12)
    assert checks[0].second == pytest.approx(250e-6)
    assert checks[0].tolerance == pytest.approx(5e-6)
    assert checks[0].passed is passed


# A load current read with the wrong sign, and MB1 read twice over
@pytest.mark.parametrize("currents", [{"mps1": -48e-6}, {"mb1": 40e-6}])
def test_bias_sum_catches_a_sign_or_a_factor_of_2(currents):
    assert not bias_checks(**currents)[0].passed


@pytest.mark.parametrize("corner", ["ss", "ss_cold"])
def test_bias_sum_is_compared_at_tt_only(corner):
    assert bias_checks(corner) == []


def test_bias_sum_not_compared_fails(monkeypatch, tmp_path, capsys):
    devices = sizing.read_schematic(CELL)
    monkeypatch.setattr(sizing, "study", lambda *args, **kwargs: (corners(devices), devices, {}))
    monkeypatch.setattr(sizing, "agreement", lambda *args: compared()[:2])

    assert sizing.main(["--out", str(tmp_path)]) == 1
    assert "tt: the bias currents were not compared with the supply" in capsys.readouterr().err


def test_condition_keys():
    assert sizing.KEYS == ("predischarge", "saturation", "latch", "latch_paper", "tail", "winner", "loser",
                           "decisions")
    assert sizing.open_items("") == set()
    assert sizing.open_items("tail, latch_paper,,tail") == {"tail", "latch_paper"}


@pytest.mark.parametrize("figures, opened, shown", [
    ({"tail_margin": -0.01}, {"tail"}, "open"),
    ({"tail_margin": -0.01}, set(), "FAIL"),
    ({"tail_margin": 0.01}, {"tail"}, "pass"),
    ({}, {"tail"}, "MISSING"),
])
def test_result_column(figures, opened, shown):
    assert sizing.verdict(figures, "tail", opened) == shown


def verdicts_of(**failing):
    """Made-up verdicts of tt and ss: every key passes but the ones named with their failing corners."""
    return {corner: {key: corner not in failing.get(key, ()) for key in sizing.KEYS} for corner in ("tt", "ss")}


@pytest.mark.parametrize("failing, opened, faults", [
    ({}, set(), []),
    ({"tail": ("ss",)}, set(), ["ss: tail fails"]),
    ({"tail": ("ss",)}, {"tail"}, []),
    ({"tail": ("tt", "ss")}, {"tail"}, []),
    ({}, {"tail"}, ["open item tail is stale"]),
    ({"tail": ("ss",), "loser": ("tt",)}, {"tail"}, ["tt: loser fails"]),
    ({"tail": ("ss",)}, {"tail", "latch"}, ["open item latch is stale"]),
])
def test_exit_faults(failing, opened, faults):
    found = sizing.exit_faults(verdicts_of(**failing), ("tt", "ss"), opened)

    assert [fault.split(":")[0] if fault.startswith("open") else ":".join(fault.split(":")[:2]) for fault in found] \
        == faults


def test_verdicts_of_a_study(monkeypatch):
    devices = sizing.read_schematic(CELL)
    results = corners(devices)
    spoil(results, "ss", {"tail_margin": -0.001})
    monkeypatch.setattr(sizing, "study", lambda *args, **kwargs: (results, devices, {}))
    monkeypatch.setattr(sizing, "agreement", compared)

    found = sizing.verdicts()

    assert set(found) == {"tt", "ss", "ss_cold"}
    assert [key for key, passed in found["ss"].items() if not passed] == ["tail"]
    assert all(found["tt"].values())


@pytest.mark.parametrize("change, message", [
    ({"errors": ["predischarge: ngspice exited 1"]}, "ss: predischarge"),
    ({"switches": None}, "figures missing"),
])
def test_verdicts_of_an_incomplete_study_fail(monkeypatch, change, message):
    devices = sizing.read_schematic(CELL)
    results = corners(devices)
    spoil(results, "ss", change)
    monkeypatch.setattr(sizing, "study", lambda *args, **kwargs: (results, devices, {}))
    monkeypatch.setattr(sizing, "agreement", compared)

    with pytest.raises(SizingError, match=message):
        sizing.verdicts()


@pytest.mark.parametrize("second, status", [(1.0 + 1e-3, 0), (1.0 + 3e-3, 1)])
def test_second_reading_outside_its_tolerance_fails(monkeypatch, tmp_path, second, status):
    devices = sizing.read_schematic(CELL)
    results = {"tt": result(devices)}
    check = sizing.Agreement("tt", "level", 1.0, second, 0.002, "V")
    monkeypatch.setattr(sizing, "study", lambda *args, **kwargs: (results, devices, {}))
    monkeypatch.setattr(sizing, "agreement", lambda *args: compared() + [check])

    assert sizing.main(["--corners", "tt", "--rated", "tt", "--out", str(tmp_path)]) == status


@pytest.mark.parametrize("kept, message", [
    ((), "the MP margin was not compared"),
    ((sizing.MP_MODEL,), "the MT margin was not compared"),
    ((sizing.MT_MODEL,), "the MP margin was not compared"),
])
def test_missing_model_comparison_fails(monkeypatch, tmp_path, capsys, kept, message):
    devices = sizing.read_schematic(CELL)
    monkeypatch.setattr(sizing, "study", lambda *args, **kwargs: (corners(devices), devices, {}))
    monkeypatch.setattr(sizing, "agreement", lambda *args: [check for check in compared() if check.name in kept])

    assert sizing.main(["--out", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


def test_model_comparison_away_from_tt_does_not_count(monkeypatch, tmp_path, capsys):
    devices = sizing.read_schematic(CELL)
    elsewhere = [sizing.Agreement("ss", check.name, check.first, check.second, check.tolerance, check.unit)
                 for check in compared()]
    monkeypatch.setattr(sizing, "study", lambda *args, **kwargs: (corners(devices), devices, {}))
    monkeypatch.setattr(sizing, "agreement", lambda *args: elsewhere)

    assert sizing.main(["--out", str(tmp_path)]) == 1
    assert "tt: the MT margin was not compared" in capsys.readouterr().err


def test_rated_corner_must_be_studied(monkeypatch, tmp_path):
    monkeypatch.setattr(sizing, "study", lambda *args, **kwargs: pytest.fail("study ran"))

    assert sizing.main(["--corners", "tt", "--out", str(tmp_path)]) == 1


def test_candidate_schematic_is_studied(monkeypatch, tmp_path):
    devices = sizing.read_schematic(CELL)
    seen = []

    def study(corners_, out, fclk, jobs, schematic):
        seen.append(schematic)
        return corners(devices), devices, {}

    monkeypatch.setattr(sizing, "study", study)
    monkeypatch.setattr(sizing, "agreement", compared)

    assert sizing.main(["--schematic", str(CELL), "--out", str(tmp_path)]) == 0
    assert seen == [str(CELL)]


def test_missing_schematic_fails(tmp_path):
    assert sizing.main(["--schematic", str(CASES / "absent.spice"), "--out", str(tmp_path)]) == 1


# ---------------------------------------------------------------- kit -------
@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_predischarge_bench_at_tt(tmp_path):
    cell = sizing.snapshot(CELL, tmp_path)
    runner = sizing.Runner(tmp_path, 1)

    figures = sizing.run_predischarge(runner, "tt", cell)

    vdd = spice.corner("tt").vdd
    for case, (_, difference, high) in sizing.CASES.items():
        out, outb = figures[f"out_{case}"], figures[f"outb_{case}"]
        assert 10e-6 < figures[f"supply_{case}"] < 2e-3
        assert 0.2 < figures[f"vb_{case}"] < 0.9
        if high:
            assert 0.0 < outb < vdd / 2 and 0.0 < out < vdd / 2 < figures[f"tail_{case}"] < vdd
            assert math.copysign(1, out - outb) == math.copysign(1, difference) or difference == 0
            assert figures[f"mc1_{case}"] > 0 and figures[f"mc2_{case}"] > 0
            sources = [figures[f"{name}_{case}"] for name in sizing.BIAS_CURRENTS]
            assert all(current > 1e-6 for current in sources[:4])
            assert max(sources[4:]) > 1e-6 > min(sources[4:])
            assert sum(sources) == pytest.approx(figures[f"supply_{case}"], rel=0.02)
        else:
            assert out > outb + 0.3
    assert ("tt", "predischarge", "") in runner.seconds


# The release bench reads decision 1 (a flip to 0, QN held low) and decision 2
# (a repeat of 0, QBN held low) with meas on the run whose wave the judge reads.
def test_release_read_against_ngspice_meas(tmp_path):
    names = [f"{name}{index}" for index in (1, 2) for name in ("fall", "held", "release", "carried", "top", "top_end")]
    figures = spice.run(CASES / "release.sp", spice.corner("tt"), tmp_path, cells=[CELL], expected=names)
    wave = sizing.read_table(tmp_path / "release.dat", ("time", "clk", "d", "db", "out", "outb", "qn", "qbn", "q",
                                                        "qb"))
    found = sizing.decisions(wave, VDD, EDGE)

    assert [(item.kind, item.bit) for item in found] == [("first", 1), ("flip", 0), ("repeat", 0)]
    for index, node in ((1, "qn"), (2, "qbn")):
        item = found[index]
        read = sizing.release(wave, item, VDD)
        assert read["release_node"] == node
        assert item.fall == pytest.approx(figures[f"fall{index}"], abs=1e-12)
        assert read["release_held"] == pytest.approx(figures[f"held{index}"], abs=1e-4)
        assert item.fall + read["release_time"] == pytest.approx(figures[f"release{index}"], abs=1e-12)
        assert item.fall + read["carried_time"] == pytest.approx(figures[f"carried{index}"], abs=1e-12)
        assert read["release_top"] == pytest.approx(max(figures[f"top{index}"], figures[f"top_end{index}"]),
                                                    abs=1e-4)
        assert read["release_margin"] > 0
