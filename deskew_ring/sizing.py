# ============================================================================
# sizing.py   CSL-SAFF sizing conditions at study corners
# ============================================================================
import argparse
import csv
import math
import re
import shutil
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from time import monotonic

import numpy as np

from . import spice, threshold

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "dr_csl_saff" / "dr_csl_saff.spice"
BENCHES = ROOT / "benches" / "study"
OUT = ROOT / "build" / "study" / "sizing"

JOBS = 3                 # ngspice runs at once on the shared machine
RATED = ("tt", "ss")
FCLK = 2e9               # Hz
VDIFF = 25e-3            # V, D - DB of the decision runs
LEVELS = (0.10, 0.15, 0.20, 0.25, 0.30)
TOP = 0.30               # V, top of the common-mode range
LOSER_BELOW = 0.100      # V under Vthn
MODEL_CORNER = "tt"      # MP and MT margins against the model's Vdsat, where they are large
MODEL_TOLERANCE = 0.030  # V
RELEASE_RISE = 0.100     # V, rise of the held-low latch node that counts as its release
CARRIED = 0.100          # V, OUT - OUTB toward the decision that counts as carried
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")

# Devices behind each threshold. OUT and OUTB drive the gates of MN1, MN2, MS
# and MR, so their levels are held against the lowest of those thresholds.
# The latch's 2 Vthn is the series pair that holds the state in the sweep.
SENSE = ("XMN1", "XMN2", "XMS", "XMR")
HOLD = ("XMN4", "XMNC")
SOURCE = {"out": "XMP1", "outb": "XMP2"}
TAIL = "XMT"
SWITCHES = ("XMC1", "XMC2", "XMC3")
LATCH = ("XMPS1", "XMPS2", "XMS", "XMR", "XMN3", "XMN4", "XMNC", "XMQP", "XMQN", "XMQBP", "XMQBN")
REPLICA = "dr_csl_latch"
INVERTERS = ("XMQP", "XMQN", "XMQBP", "XMQBN")
OUTPUTS = "dr_csl_outputs"

WAVE = ("time", "clk", "d", "db", "out", "outb", "vb", "tail", "qn", "qbn", "q", "qb",
        "supply", "mp1_id", "mp2_id", "mt_id", "mp1_vdss", "mp2_vdss", "mt_vdss")
SWEEP = ("v-sweep", "qn", "qbn", "x", "mn3_id", "mn4_id", "mnc_id")
INVERTER_SWEEP = ("v-sweep", "q", "qb")

# Input cases of the predischarge bench: name, vcm, D - DB, CLK high
CASES = {
    "c10_p200": (0.10, +0.200, True),
    "c10_n200": (0.10, -0.200, True),
    "c10_p25":  (0.10, +0.025, True),
    "c10_n25":  (0.10, -0.025, True),
    "c30_p200": (0.30, +0.200, True),
    "c30_n200": (0.30, -0.200, True),
    "c30_p25":  (0.30, +0.025, True),
    "c30_n25":  (0.30, -0.025, True),
    "c20_0":    (0.20,  0.000, True),
    "c20_p25":  (0.20, +0.025, True),
    "c20_n25":  (0.20, -0.025, True),
    "c15_p25":  (0.15, +0.025, True),
    "c15_n25":  (0.15, -0.025, True),
    "c25_p25":  (0.25, +0.025, True),
    "c25_n25":  (0.25, -0.025, True),
    "held":     (0.20, +0.025, False),
}
REFERENCE = "c20_0"
NODES = ("clk", "d", "db", "out", "outb", "vb", "tail", "qn", "qbn", "supply")
SWITCH_CURRENTS = ("mc1", "mc2", "mc3")
BIAS_CURRENTS = ("mb1", "mp1", "mp2", "mt", "mps1", "mps2")
BIAS_TOLERANCE = 0.02    # of the supply current

SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(?:(meg|[fpnumkgt])[a-z]*)?$", re.I)


class SizingError(RuntimeError):
    pass


# ---------------------------------------------------------------- schematic -
@dataclass(frozen=True)
class Device:
    name: str
    nets: tuple
    model: str
    width: float        # um, all fingers
    length: float       # um
    fingers: int
    text: str           # source lines, continuations included

    @property
    def finger(self):
        return round(self.width / self.fingers, 6)


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise SizingError(f"{text!r} is not a SPICE number")
    value = float(match.group(1)) * SI.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise SizingError(f"{text!r} is not finite")
    return value


def read_schematic(path=SCHEMATIC):
    """Transistors of the cell's schematic by instance name."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise SizingError(f"{path}: not found") from None

    statements = []
    for line in lines:
        if line.startswith("+") and statements:
            statements[-1].append(line)
        elif line.strip() and not line.lstrip().startswith("*"):
            statements.append([line])

    devices = {}
    for statement in statements:
        fields = " ".join(part.lstrip("+") for part in statement).split()
        name = fields[0].upper()
        if not name.startswith("X"):
            continue
        words = [field for field in fields[1:] if "=" not in field]
        values = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
        if not words or words[-1] not in MOS:
            continue
        if len(words) != 5:
            raise SizingError(f"{path}: {name} needs four nets and a model")
        try:
            width, length = spice_number(values["w"]) * 1e6, spice_number(values["l"]) * 1e6
            fingers = int(spice_number(values.get("ng", "1")))
        except KeyError as missing:
            raise SizingError(f"{path}: {name} has no {missing.args[0]}") from None
        if width <= 0 or length <= 0 or fingers < 1:
            raise SizingError(f"{path}: {name} has size {width} / {length} um, {fingers} fingers")
        devices[name] = Device(name, tuple(word.upper() for word in words[:4]), words[4],
                               width, length, fingers, "\n".join(statement))
    return devices


def needed(devices, names):
    missing = [name for name in names if name not in devices]
    if missing:
        raise SizingError(f"schematic lacks {', '.join(missing)}")
    return [devices[name] for name in names]


def replica(devices):
    """The latch's own device lines as a subckt with OUT, OUTB, CLK, VB ports."""
    lines = [f".subckt {REPLICA} OUT OUTB CLK VB VDD VSS"]
    lines += [device.text for device in needed(devices, LATCH)]
    lines.append(f".ends {REPLICA}")
    return "\n".join(lines) + "\n"


def outputs(devices):
    """The output inverters' device lines as a subckt with QN, QBN, Q, QB ports."""
    lines = [f".subckt {OUTPUTS} QN QBN Q QB VDD VSS"]
    lines += [device.text for device in needed(devices, INVERTERS)]
    lines.append(f".ends {OUTPUTS}")
    return "\n".join(lines) + "\n"


def geometries(devices):
    names = SENSE + HOLD + tuple(SOURCE.values()) + (TAIL,)
    return sorted({(device.model, device.finger, device.length) for device in needed(devices, names)})


def switch_params(devices):
    params = {}
    for index, device in enumerate(needed(devices, SWITCHES), start=1):
        params.update({f"w{index}": f"{device.width:g}u", f"l{index}": f"{device.length:g}u",
                       f"ng{index}": device.fingers})
    return params


# ---------------------------------------------------------------- data ------
def read_table(path, columns):
    """Named columns of a wrdata file; a missing column, short row or garbled value raises."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise SizingError(f"{path}: not found") from None
    except UnicodeDecodeError:
        raise SizingError(f"{path}: not a text file") from None
    if not lines:
        raise SizingError(f"{path}: empty")
    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise SizingError(f"{path}: no column {', '.join(missing)}")
    if len(lines) < 3:
        raise SizingError(f"{path}: fewer than two data rows")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise SizingError(f"{path}: line {number} has {len(fields)} fields, not {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SizingError(f"{path}: line {number} is garbled: {' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in values):
            raise SizingError(f"{path}: line {number} holds a value that is not finite")
        rows.append(values)
    table = np.array(rows).T
    data = {name: table[header.index(name)] for name in columns}
    if np.any(np.diff(data[columns[0]]) <= 0):
        raise SizingError(f"{path}: {columns[0]} does not rise at every row")
    return data


# ---------------------------------------------------------------- waves -----
def crossings(time, values, level, rising):
    """Times at which values cross level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    above = values > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    start, stop = values[index], values[index + 1]
    return time[index] + (level - start) * (time[index + 1] - time[index]) / (stop - start)


def at(time, values, moment):
    return float(np.interp(moment, time, values))


def span(time, values, start, stop):
    """Values inside [start, stop] with both ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise SizingError(f"window {start:.4g} s to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    return np.concatenate(([at(time, values, start)], values[inside], [at(time, values, stop)]))


def lowest(time, values, start, stop):
    """Least value over a window and its time."""
    inside = (time > start) & (time < stop)
    moments = np.concatenate(([start], time[inside], [stop]))
    series = span(time, values, start, stop)
    index = int(np.argmin(series))
    return float(series[index]), float(moments[index])


def highest(time, values, start, stop):
    """Greatest value over a window and its time."""
    value, moment = lowest(time, -np.asarray(values, dtype=float), start, stop)
    return -value, moment


def first_reach(time, values, level, start, stop):
    """First time in [start, stop] at which values reach level from below, or None."""
    inside = (time > start) & (time < stop)
    moments = np.concatenate(([start], time[inside], [stop]))
    series = span(time, values, start, stop)
    if series[0] >= level:
        return start
    found = crossings(moments, series, level, rising=True)
    return float(found[0]) if len(found) else None


@dataclass
class Decision:
    index: int
    rise: float | None  # CLK rising through vdd/2, opening the pre-discharge phase
    fall: float         # CLK falling through vdd/2
    end: float          # end of the sensing window, where CLK starts to rise
    read: float         # where the next falling edge starts
    next_fall: float
    bit: int            # 1 when D > DB at the falling edge
    kind: str           # first, flip or repeat
    trip: float | None  # falling latch node through vdd/2, flips only
    right: bool


def decisions(wave, vdd, edge):
    """Decisions of a run from its CLK, data and latch waveforms."""
    time = wave["time"]
    half = vdd / 2
    falls = crossings(time, wave["clk"], half, rising=False)
    rises = crossings(time, wave["clk"], half, rising=True)
    if len(falls) < 2:
        raise SizingError(f"{len(falls)} falling CLK edges, a decision needs two")

    found = []
    before = rises[rises < falls[0]]
    rise = float(before[-1]) if len(before) else None
    for index, (fall, next_fall) in enumerate(zip(falls, falls[1:])):
        between = rises[(rises > fall) & (rises < next_fall)]
        if len(between) != 1:
            raise SizingError(f"{len(between)} rising CLK edges between falling edges {index} and {index + 1}")
        difference = at(time, wave["d"], fall) - at(time, wave["db"], fall)
        if difference == 0:
            raise SizingError(f"decision {index}: D equals DB at the falling edge")
        bit = int(difference > 0)
        read = next_fall - edge / 2
        q, qb = at(time, wave["q"], read), at(time, wave["qb"], read)
        right = (q > half > qb) if bit else (qb > half > q)

        if index == 0:
            kind = "first"
        else:
            kind = "flip" if bit != found[-1].bit else "repeat"
        trip = None
        if kind == "flip":
            node = wave["qn"] if bit else wave["qbn"]
            times = crossings(time, node, half, rising=False)
            times = times[(times > fall) & (times <= read)]
            trip = float(times[0]) if len(times) else None
        found.append(Decision(index, rise, float(fall), float(between[0] - edge / 2), float(read),
                              float(next_fall), bit, kind, trip, bool(right)))
        rise = float(between[0])
    return found


def trip_delay(found):
    """Mean delay from the falling edge to the latch trip over the flips."""
    delays = [decision.trip - decision.fall for decision in found if decision.trip is not None]
    if not delays:
        raise SizingError("no flip tripped the latch")
    return float(np.mean(delays))


def output_crossing(wave, decision, vdd):
    """Q through vdd/2 on a flip before the read, rising on a decision to 1 and falling on a 0."""
    times = crossings(wave["time"], wave["q"], vdd / 2, rising=bool(decision.bit))
    times = times[(times > decision.fall) & (times <= decision.read)]
    if not len(times):
        raise SizingError(f"decision {decision.index}: Q does not {'rise' if decision.bit else 'fall'} "
                          f"through {vdd / 2:.4g} V before the read")
    return float(times[0])


def window_end(decision, delay):
    return decision.trip if decision.trip is not None else decision.fall + delay


def saturation_margin(wave, decision, delay, vthp_out, vthp_outb):
    """Least VB + abs(Vthp) - Vdrain of MP1 and MP2 up to the latch trip, its time and side."""
    time = wave["time"]
    stop = window_end(decision, delay)
    out_margin, out_time = lowest(time, wave["vb"] + vthp_out - wave["out"], decision.fall, stop)
    outb_margin, outb_time = lowest(time, wave["vb"] + vthp_outb - wave["outb"], decision.fall, stop)
    if out_margin <= outb_margin:
        return out_margin, out_time, "out"
    return outb_margin, outb_time, "outb"


def tail_margin(wave, vthp_tail, start, stop):
    """Least VB + abs(Vthp) - V(TAIL) over a window, and its time."""
    return lowest(wave["time"], wave["vb"] + vthp_tail - wave["tail"], start, stop)


# MT is judged from the falling edge until the trip, as MP1, MP2 and the
# winner are. Its least margin from the CLK rise lies a few ps into the
# pre-discharge, while TAIL still falls from the hold state in which the winner
# conducts back into TAIL after the decision is taken. The tail current only
# matters to the next decision from the end of the pre-discharge.
def tail_window(decision, delay):
    return decision.fall, window_end(decision, delay)


# Backward conduction of the winner's input device is judged only until the
# trip, because once the latch has the decision the winner settles above TAIL
# for as long as CLK stays low (the hold case).
def winner_over_tail(wave, decision, delay):
    """Greatest max(V(OUT), V(OUTB)) - V(TAIL) from the falling edge until the latch trip."""
    upper = np.maximum(wave["out"], wave["outb"])
    return highest(wave["time"], upper - wave["tail"], decision.fall, window_end(decision, delay))


def model_margin(wave, node, column, moment, vdd):
    """Vsd - Vdsat of a pMOS source at VDD, from the model's own Vdsat."""
    time = wave["time"]
    return vdd - at(time, wave[node], moment) - at(time, wave[column], moment)


def common_mode_peak(wave, decision):
    """Greatest min(V(OUT), V(OUTB)) over the evaluation."""
    time = wave["time"]
    lower = np.minimum(wave["out"], wave["outb"])
    rise = decision.end
    return float(np.max(span(time, lower, decision.fall, rise)))


def end_levels(wave, decision):
    """Loser, winner and V(TAIL) where the sensing window ends."""
    time = wave["time"]
    out, outb = at(time, wave["out"], decision.end), at(time, wave["outb"], decision.end)
    return min(out, outb), max(out, outb), at(time, wave["tail"], decision.end)


def predischarge_level(wave, decision, edge):
    """Higher of V(OUT) and V(OUTB) where the falling edge starts."""
    time = wave["time"]
    start = decision.fall - edge / 2
    return max(at(time, wave["out"], start), at(time, wave["outb"], start))


def glitch(wave, decision, edge):
    """Largest excursion of Q or QB from the level held before the edge."""
    time = wave["time"]
    held = decision.fall - edge / 2
    worst = 0.0
    for name in ("q", "qb"):
        values = span(time, wave[name], decision.fall, decision.read)
        worst = max(worst, float(np.max(np.abs(values - at(time, wave[name], held)))))
    return worst


# MNC turns off at the falling edge, so the latch node held low starts to rise
# through its load at once, while OUT and OUTB first rise together. Both are
# searched until CLK starts to rise, where MNC holds the latch again.
def release(wave, decision, vdd):
    """Release of the held-low latch node against the decision carried by OUT and OUTB, times after the edge."""
    time = wave["time"]
    levels = {name: at(time, wave[name], decision.fall) for name in ("qn", "qbn")}
    node = min(levels, key=levels.get)
    if not min(levels.values()) < vdd / 2 < max(levels.values()):
        raise SizingError(f"decision {decision.index}: QN {levels['qn']:.3f} V and QBN {levels['qbn']:.3f} V "
                          "at the falling edge hold no state")

    released = first_reach(time, wave[node], levels[node] + RELEASE_RISE, decision.fall, decision.end)
    toward = wave["out"] - wave["outb"] if decision.bit else wave["outb"] - wave["out"]
    carried = first_reach(time, toward, CARRIED, decision.fall, decision.end)

    found = {"release_node": node, "release_held": levels[node], "release_time": None, "carried_time": None,
             "release_margin": None, "release_top": None}
    if released is not None:
        found["release_time"] = released - decision.fall
    if carried is not None:
        found["carried_time"] = carried - decision.fall
        if carried > decision.fall:
            found["release_top"] = highest(time, wave[node], decision.fall, carried)[0]
        else:
            found["release_top"] = levels[node]
    if released is not None and carried is not None:
        found["release_margin"] = carried - released
    return found


def judge_wave(wave, vdd, edge, vthp_out, vthp_outb, vthp_tail):
    """Per-decision figures of one run; the first decision only counts as right or wrong."""
    found = decisions(wave, vdd, edge)
    delay = trip_delay(found)
    rows = []
    for decision in found:
        row = {"decision": decision.index, "bit": decision.bit, "kind": decision.kind,
               "right": decision.right, "rise": decision.rise, "fall": decision.fall,
               "next_fall": decision.next_fall, "trip": decision.trip}
        if decision.kind != "first":
            stop = window_end(decision, delay)
            margin, moment, side = saturation_margin(wave, decision, delay, vthp_out, vthp_outb)
            tail, tail_time = tail_margin(wave, vthp_tail, *tail_window(decision, delay))
            tail_rise, tail_rise_time = tail_margin(wave, vthp_tail, decision.rise, stop)
            over, over_time = winner_over_tail(wave, decision, delay)
            loser, winner, tail_level = end_levels(wave, decision)
            row.update({
                "window_end": stop,
                "predischarge_level": predischarge_level(wave, decision, edge),
                "saturation_margin": margin, "saturation_time": moment, "saturation_side": side,
                "saturation_model": model_margin(wave, side, "mp1_vdss" if side == "out" else "mp2_vdss",
                                                 moment, vdd),
                "tail_margin": tail, "tail_time": tail_time,
                "tail_model": model_margin(wave, "tail", "mt_vdss", tail_time, vdd),
                "tail_rise": tail_rise, "tail_rise_time": tail_rise_time,
                "tail_cycle": tail_margin(wave, vthp_tail, decision.fall, decision.next_fall)[0],
                "winner_over_tail": over, "winner_time": over_time,
                "peak": common_mode_peak(wave, decision),
                "loser": loser, "winner": winner, "winner_over_tail_end": winner - tail_level,
                "glitch": glitch(wave, decision, edge) if decision.kind == "repeat" else None,
            })
            row.update(release(wave, decision, vdd))
        # A flip whose Q has not crossed by the read raises, so the whole run
        # is left out with its error rather than counted as one wrong decision.
        if decision.kind == "flip":
            moment = output_crossing(wave, decision, vdd)
            row.update({"q_cross": moment, "clk_q": moment - decision.fall})
        rows.append(row)
    return rows, delay


# ---------------------------------------------------------------- sweeps ----
def half_current_level(sweep, current):
    """Sweep level at which a holding current first falls to half its starting value."""
    sweep = np.asarray(sweep, dtype=float)
    current = np.asarray(current, dtype=float)
    hold = current[0]
    if not hold > 0:
        raise SizingError(f"the holding current starts at {hold:.4g} A, so the latch does not hold")
    below = np.flatnonzero(current < hold / 2)
    if not len(below) or below[0] == 0:
        raise SizingError("the holding current never falls to half its starting value")
    index = below[0]
    target = hold / 2
    fraction = (current[index - 1] - target) / (current[index - 1] - current[index])
    return float(sweep[index - 1] + fraction * (sweep[index] - sweep[index - 1]))


def falling_level(sweep, node, level):
    """Sweep level at which node first falls through level."""
    found = crossings(sweep, node, level, rising=False)
    if not len(found):
        raise SizingError(f"the latch node never falls through {level:.4g} V")
    return float(found[0])


def judge_sweeps(high, low, vdd):
    """Trip levels of the replica with CLK high and with CLK low."""
    half = vdd / 2
    if not (high["qn"][0] > half > high["qbn"][0]):
        raise SizingError(f"CLK high: the sweep starts at QN {high['qn'][0]:.3f} V, "
                          f"QBN {high['qbn'][0]:.3f} V, not holding QN high")
    if not low["qn"][0] > half:
        raise SizingError(f"CLK low: the sweep starts at QN {low['qn'][0]:.3f} V, not high")
    return {
        "trip_high": half_current_level(high["v-sweep"], high["mn4_id"]),
        "trip_high_flip": falling_level(high["v-sweep"], high["qn"], half),
        "trip_low": falling_level(low["v-sweep"], low["qn"], half),
    }


def switching_level(sweep, output, vdd):
    """Input level at which an inverter's output first falls through vdd/2."""
    if not output[0] > vdd / 2 > output[-1]:
        raise SizingError(f"the inverter output runs from {output[0]:.3f} V to {output[-1]:.3f} V, "
                          f"not through {vdd / 2:.4g} V downward")
    return float(crossings(sweep, output, vdd / 2, rising=False)[0])


# ---------------------------------------------------------------- runs ------
class Runner:
    """ngspice runs of one study, at most JOBS at once, each timed."""

    def __init__(self, out, jobs):
        self.out = Path(out)
        self.slots = threading.Semaphore(jobs)
        self.seconds = {}
        self.lock = threading.Lock()

    def timed(self, key, action, *args, **kwargs):
        with self.slots:
            start = monotonic()
            result = action(*args, **kwargs)
            with self.lock:
                self.seconds[key] = monotonic() - start
        return result

    def bench(self, key, name, where, folder, outputs=(), **kwargs):
        folder = self.out / folder
        for output in outputs:
            (folder / output).unlink(missing_ok=True)
        return self.timed(key, spice.run, BENCHES / f"{name}.sp", where, folder, **kwargs), folder


def thresholds_of(runner, corner, devices, given=None):
    """Vth (constant current) of every geometry the conditions use, keyed by geometry."""
    if given is not None:
        return given[corner]
    found = {}
    for model, finger, length in geometries(devices):
        key = (corner, "vth", f"{model}_{finger:g}_{length:g}")
        row = runner.timed(key, threshold.measure, corner, model, finger, length, runner.out / "vth")
        found[(model, finger, length)] = row.vth_cc
    return found


def vth(table, device):
    try:
        return table[(device.model, device.finger, device.length)]
    except KeyError:
        raise SizingError(f"no threshold for {device.name} ({device.model}, "
                          f"{device.finger:g} / {device.length:g} um)") from None


def run_predischarge(runner, corner, cell):
    expected = [f"{node}_{case}" for case in CASES for node in NODES]
    expected += [f"{name}_{case}" for case, (_, _, high) in CASES.items() if high
                 for name in SWITCH_CURRENTS + BIAS_CURRENTS]
    expected.append("supply_held_early")
    figures, _ = runner.bench((corner, "predischarge", ""), "predischarge", spice.corner(corner),
                              f"{corner}/predischarge", cells=[cell], expected=expected)
    vdd = spice.corner(corner).vdd
    for case, (level, difference, high) in CASES.items():
        d, db, clock = figures[f"d_{case}"], figures[f"db_{case}"], figures[f"clk_{case}"]
        if not (math.isclose(d - db, difference, abs_tol=1e-6) and math.isclose((d + db) / 2, level, abs_tol=1e-6)
                and math.isclose(clock, vdd if high else 0.0, abs_tol=1e-6)):
            raise SizingError(f"{corner} predischarge case {case}: D {d}, DB {db}, CLK {clock} "
                              f"are not the case's {level} V, {difference} V, CLK {'high' if high else 'low'}")
    return figures


def run_decisions(runner, corner, cell, level, fclk):
    folder = f"{corner}/decisions_{round(level * 100):03d}"
    figures, path = runner.bench((corner, "decisions", f"{level:.2f}"), "decisions", spice.corner(corner), folder,
                                 outputs=["decisions.dat"], cells=[cell],
                                 params={"fclk": f"{fclk:g}", "vcm": f"{level:g}", "vdiff": f"{VDIFF:g}"},
                                 expected=["points", "rail", "clock_hz", "edge_ps", "load_ff", "out_end6",
                                           "outb_end6", "tail_end6", "peak6", "pre6", "trip6", "over6",
                                           "over_fall6", "over_trip6", "gap6", "gap_open6", "gap_trip6",
                                           "gap_sense6", "gap_fall6",
                                           "q_held5", "q_low5", "q_high5", "qb_held5", "qb_low5", "qb_high5",
                                           "q_rise6", "clk_fall6"])
    wave = read_table(path / "decisions.dat", WAVE)
    if len(wave["time"]) != figures["points"]:
        raise SizingError(f"{path}: {len(wave['time'])} rows written, {figures['points']:g} simulated")
    if not math.isclose(figures["clock_hz"], fclk, rel_tol=1e-9):
        raise SizingError(f"{path}: ran at {figures['clock_hz']:g} Hz, not {fclk:g} Hz")
    return figures, wave


def run_latch(runner, corner, replica_path, cell, vb, vpre):
    names = ["latch_high", "latch_low", "cell_high", "cell_low"]
    figures, path = runner.bench((corner, "latch_trip", ""), "latch_trip", spice.corner(corner), f"{corner}/latch_trip",
                                 outputs=[f"{name}.dat" for name in names], cells=[replica_path, cell],
                                 params={"vb": f"{vb:.6g}", "vpre": f"{vpre:.6g}"},
                                 expected=["points_high", "clock_high", "vb_high", "outb_high", "cell_vb_high",
                                           "points_low", "clock_low", "vb_low", "outb_low", "cell_vb_low"])
    sweeps = {name: read_table(path / f"{name}.dat", SWEEP) for name in names}
    vdd = spice.corner(corner).vdd
    checks = [("CLK high", vdd, figures["clock_high"]), ("CLK low", 0.0, figures["clock_low"]),
              ("VB", vb, figures["vb_high"]), ("OUTB", vpre, figures["outb_high"])]
    checks += [(f"{name} sweep end", vdd, sweep["v-sweep"][-1]) for name, sweep in sweeps.items()]
    for name, wanted, got in checks:
        if not math.isclose(wanted, got, abs_tol=1e-5):
            raise SizingError(f"{path}: {name} is {got:g}, not {wanted:g}")
    found = judge_sweeps(sweeps["latch_high"], sweeps["latch_low"], vdd)
    cell_found = judge_sweeps(sweeps["cell_high"], sweeps["cell_low"], vdd)
    found.update({f"cell_{key}": value for key, value in cell_found.items()})
    found["cell_vb"] = figures["cell_vb_high"]
    return found


# The study writes this bench beside the outputs subckt, which it cuts from
# the schematic under study as it cuts the latch replica. One source drives
# both inverters.
INVERTER_BENCH = f"""* inverter: dr_csl_saff output inverters swept on their inputs
* ============================================================================
* inverter.sp   output inverter switching levels, written by deskew_ring.sizing
* ============================================================================

Vdd   VDD  0  {{vdd}}
Vss   VSS  0  0
Vin   IN   0  0
Xout  IN IN Q QB VDD VSS  {OUTPUTS}

.csparam rail = {{vdd}}

.control
set wr_singlescale
set wr_vecnames
dc Vin 0 $&rail 1m
let half = rail / 2
let q    = v(q)
let qb   = v(qb)
wrdata inverter.dat q qb
meas dc q_switch  when q=$&half fall=1
meas dc qb_switch when qb=$&half fall=1
let points    = length(q)
let sweep_end = v(in)[points - 1]
let supply    = v(vdd)[0]
print points
print supply
print sweep_end
.endc

.end
"""


def run_inverter(runner, corner, bench, cell):
    path = runner.out / corner / "inverter"
    (path / "inverter.dat").unlink(missing_ok=True)
    figures = runner.timed((corner, "inverter", ""), spice.run, bench, spice.corner(corner), path, cells=[cell],
                           expected=["q_switch", "qb_switch", "points", "supply", "sweep_end"])
    sweep = read_table(path / "inverter.dat", INVERTER_SWEEP)
    vdd = spice.corner(corner).vdd
    if len(sweep["v-sweep"]) != figures["points"]:
        raise SizingError(f"{path}: {len(sweep['v-sweep'])} rows written, {figures['points']:g} simulated")
    for name, got in (("supply", figures["supply"]), ("sweep end", figures["sweep_end"]),
                      ("written sweep end", sweep["v-sweep"][-1])):
        if not math.isclose(got, vdd, abs_tol=1e-5):
            raise SizingError(f"{path}: {name} is {got:g}, not {vdd:g}")
    return {"switch_qn": switching_level(sweep["v-sweep"], sweep["q"], vdd),
            "switch_qbn": switching_level(sweep["v-sweep"], sweep["qb"], vdd),
            "switch_qn_meas": figures["q_switch"], "switch_qbn_meas": figures["qb_switch"]}


def run_switches(runner, corner, devices, vout, voutb):
    params = switch_params(devices)
    params.update({"vout": f"{vout:.6g}", "voutb": f"{voutb:.6g}", "vpre": f"{(vout + voutb) / 2:.6g}"})
    figures, _ = runner.bench((corner, "on_resistance", ""), "on_resistance", spice.corner(corner),
                              f"{corner}/on_resistance", params=params,
                              expected=["gate", "r_mc1", "r_mc2", "r_mc3", "vds_mc1", "vds_mc3", "level"])
    return figures


# ---------------------------------------------------------------- study -----
@dataclass
class Result:
    corner: str
    vth: dict | None = None
    predischarge: dict | None = None
    runs: dict = field(default_factory=dict)        # vcm: (figures, wave)
    decisions: dict = field(default_factory=dict)   # vcm: (figures, rows, delay, wave)
    latch: dict | None = None
    switches: dict | None = None
    inverter: dict | None = None
    errors: list = field(default_factory=list)


def snapshot(schematic, out):
    """A copy of the schematic, so every run of a study sees one set of sizes."""
    out.mkdir(parents=True, exist_ok=True)
    copy = out / Path(schematic).name
    try:
        shutil.copyfile(schematic, copy)
    except FileNotFoundError:
        raise SizingError(f"{schematic}: not found") from None
    return copy


def study(corners=RATED + ("ss_cold",), out=OUT, fclk=FCLK, jobs=JOBS, schematic=SCHEMATIC, given=None):
    """Every bench at every corner; a run that fails leaves its figures out and its error listed."""
    for name in corners:
        spice.corner(name)
    if not 1 <= jobs <= JOBS:
        raise SizingError(f"{jobs} parallel runs asked, 1 to {JOBS} allowed")
    if not fclk > 0:
        raise SizingError(f"clock frequency {fclk} Hz")
    out = Path(out)
    cell = snapshot(schematic, out)
    devices = read_schematic(cell)
    replica_path = out / f"{REPLICA}.spice"
    replica_path.write_text(replica(devices))
    outputs_path = out / f"{OUTPUTS}.spice"
    outputs_path.write_text(outputs(devices))
    inverter_path = out / "inverter.sp"
    inverter_path.write_text(INVERTER_BENCH)
    needed(devices, SENSE + HOLD + tuple(SOURCE.values()) + (TAIL,) + SWITCHES)

    runner = Runner(out, jobs)
    results = {name: Result(name) for name in corners}

    def guarded(result, label, action, *args):
        try:
            return action(*args)
        except (SizingError, spice.SpiceError, threshold.ThresholdError) as error:
            result.errors.append(f"{label}: {error}")
            return None

    # Every run is a pool task and the slots keep JOBS ngspice processes at
    # most; the threshold runs of a corner share one task.
    with ThreadPoolExecutor(max_workers=jobs * 2) as pool:
        first = []
        for name, result in results.items():
            first.append((result, "vth", pool.submit(guarded, result, "thresholds", thresholds_of,
                                                      runner, name, devices, given)))
            first.append((result, "predischarge", pool.submit(guarded, result, "predischarge", run_predischarge,
                                                               runner, name, cell)))
            first.append((result, "inverter", pool.submit(guarded, result, "inverter", run_inverter, runner, name,
                                                           inverter_path, outputs_path)))
            for level in LEVELS:
                first.append((result, level, pool.submit(guarded, result, f"decisions at {level:.2f} V",
                                                          run_decisions, runner, name, cell, level, fclk)))
        for result, what, future in first:
            value = future.result()
            if what in ("vth", "predischarge", "inverter"):
                setattr(result, what, value)
            elif value is not None:
                result.runs[what] = value

        second = []
        for name, result in results.items():
            if result.predischarge is None:
                continue
            point = result.predischarge
            vb = point[f"vb_{REFERENCE}"]
            vout, voutb = point[f"out_{REFERENCE}"], point[f"outb_{REFERENCE}"]
            second.append((result, "latch", pool.submit(guarded, result, "latch_trip", run_latch, runner, name,
                                                         replica_path, cell, vb, (vout + voutb) / 2)))
            second.append((result, "switches", pool.submit(guarded, result, "on_resistance", run_switches, runner,
                                                            name, devices, vout, voutb)))
        for result, what, future in second:
            setattr(result, what, future.result())

    for result in results.values():
        if result.vth is None:
            continue
        vdd = spice.corner(result.corner).vdd
        for level, (figures, wave) in sorted(result.runs.items()):
            try:
                rows, delay = judge_wave(wave, vdd, figures["edge_ps"] * 1e-12,
                                         vth(result.vth, devices[SOURCE["out"]]),
                                         vth(result.vth, devices[SOURCE["outb"]]),
                                         vth(result.vth, devices[TAIL]))
            except SizingError as error:
                result.errors.append(f"decisions at {level:.2f} V: {error}")
                continue
            result.decisions[level] = (figures, rows, delay, wave)
    return results, devices, runner.seconds


def verdicts(corners=RATED, out=OUT, fclk=FCLK, jobs=JOBS, schematic=SCHEMATIC):
    """Pass or fail of every judged condition by corner and key; an incomplete or inconsistent study raises."""
    results, devices, _ = study(corners, out, fclk, jobs, schematic)
    every, _, faults = assess(results, devices)
    if faults:
        raise SizingError("; ".join(faults))
    return {name: conditions(figures) for name, figures in every.items()}


# ---------------------------------------------------------------- judge -----
def worst(runs, key, pick):
    """Worst value of a figure over the judged decisions of every run, with its vcm and decision."""
    found = [(row[key], level, row["decision"]) for level, (_, rows, _, _) in sorted(runs.items())
             for row in rows if row["kind"] != "first" and row.get(key) is not None]
    if not found:
        return None
    value = pick(item[0] for item in found)
    return next(item for item in found if item[0] == value)


def judged_rows(rows):
    return [row for row in rows if row["kind"] != "first"]


def row_of(runs, level, index):
    return next(row for row in runs[level][1] if row["decision"] == index)


def case_name(level, bit):
    return f"c{round(level * 100)}_{'p' if bit else 'n'}{round(VDIFF * 1e3)}"


def predischarge_figures(point, vthn):
    """DC levels with CLK high at every input case, printed beside the transient level."""
    high = [case for case, (_, _, clock_high) in CASES.items() if clock_high]
    levels = {case: max(point[f"out_{case}"], point[f"outb_{case}"]) for case in high}
    case = max(levels, key=levels.get)
    return {
        "dc_max": levels[case], "dc_max_case": case,
        "dc_min": min(min(point[f"out_{name}"], point[f"outb_{name}"]) for name in high),
        "depth": vthn - (point[f"out_{REFERENCE}"] + point[f"outb_{REFERENCE}"]) / 2,
    }


def bias_figures(point):
    """Currents of the pMOS sources at the reference point, and their sum once every one is read."""
    found = {f"current_{name}": point[f"{name}_{REFERENCE}"] for name in BIAS_CURRENTS
             if f"{name}_{REFERENCE}" in point}
    if len(found) == len(BIAS_CURRENTS):
        found["current_sum"] = sum(found.values())
    return found


def clock_to_q(runs):
    """Mean clock-to-Q of rising and of falling Q over the flips of every run, their mean and skew."""
    delays = {1: [], 0: []}
    for level, (_, rows, _, _) in sorted(runs.items()):
        for row in rows:
            if row["kind"] != "flip":
                continue
            if row.get("clk_q") is None:
                raise SizingError(f"vcm {level:.2f} decision {row['decision']}: a flip without a clock-to-Q")
            delays[row["bit"]].append(row["clk_q"])
    figures = {}
    for name, bit in (("rise", 1), ("fall", 0)):
        if delays[bit]:
            figures[f"clk_q_{name}"] = float(np.mean(delays[bit]))
            figures[f"clk_q_{name}_flips"] = len(delays[bit])
    if delays[1] and delays[0]:
        figures["clk_q"] = (figures["clk_q_rise"] + figures["clk_q_fall"]) / 2
        figures["clk_q_skew"] = abs(figures["clk_q_rise"] - figures["clk_q_fall"])
    return figures


def tail_range(runs):
    """Judged MT margin at each vcm, and how many levels from the bottom hold it."""
    margins = {}
    for level in LEVELS:
        if level not in runs:
            return margins, None
        margins[level] = min(row["tail_margin"] for row in judged_rows(runs[level][1]))
    held = 0
    for level in LEVELS:
        if not margins[level] > 0:
            break
        held += 1
    return margins, held


# A released node that rises on a flip moves the right way, and only on a
# repeat would its crossing of the inverter's level glitch Q or QB, so the
# repeats are given apart from every window.
def release_summary(runs, switching):
    """Greatest release margin over the judged windows, and the least headroom of a released node to its inverter."""
    windows = [(level, row) for level, (_, rows, _, _) in sorted(runs.items()) for row in judged_rows(rows)]
    figures = {
        "release_judged": len(windows),
        "release_windows": sum(row.get("release_time") is not None for _, row in windows),
        "release_not_carried": sum(row.get("carried_time") is None for _, row in windows),
    }
    found = [(row["release_margin"], level, row) for level, row in windows if row.get("release_margin") is not None]
    if found:
        margin, level, row = max(found, key=lambda item: item[0])
        figures.update({"release_margin": margin, "release_vcm": level, "release_decision": row["decision"],
                        "release_kind": row["kind"], "release_time": row["release_time"],
                        "carried_time": row["carried_time"]})
    if switching is None:
        return figures

    for suffix, kinds in (("", ("flip", "repeat")), ("_repeat", ("repeat",))):
        found = [(switching[f"switch_{row['release_node']}"] - row["release_top"], level, row) for level, row in windows
                 if row["kind"] in kinds and row.get("release_top") is not None]
        if not found:
            continue
        margin, level, row = min(found, key=lambda item: item[0])
        figures.update({f"release_top{suffix}": row["release_top"],
                        f"release_switch{suffix}": switching[f"switch_{row['release_node']}"],
                        f"release_top{suffix}_margin": margin, f"release_top{suffix}_vcm": level,
                        f"release_top{suffix}_decision": row["decision"], f"release_top{suffix}_kind": row["kind"]})
    return figures


def corner_figures(result, devices):
    """Every judged and printed figure of one corner; None where a run failed."""
    figures = {}
    table = result.vth
    if table is not None:
        vthn = min(vth(table, device) for device in needed(devices, SENSE))
        figures.update({
            "vthn_sense": vthn,
            "vthn_hold_pair": sum(vth(table, device) for device in needed(devices, HOLD)),
            "vthp_out": vth(table, devices[SOURCE["out"]]),
            "vthp_outb": vth(table, devices[SOURCE["outb"]]),
            "vthp_tail": vth(table, devices[TAIL]),
        })
    point = result.predischarge
    if point is not None:
        figures.update({
            "supply_high": point[f"supply_{REFERENCE}"], "supply_low": point["supply_held"],
            "supply_low_early": point["supply_held_early"], "vb": point[f"vb_{REFERENCE}"],
            "vpre": (point[f"out_{REFERENCE}"] + point[f"outb_{REFERENCE}"]) / 2,
        })
        figures.update(bias_figures(point))
        if table is not None:
            found = predischarge_figures(point, figures["vthn_sense"])
            figures.update({f"predischarge_{key}": value for key, value in found.items()})

    runs = result.decisions
    if runs and table is not None:
        for key, pick, name in (("predischarge_level", max, "predischarge"),
                                ("saturation_margin", min, "saturation"),
                                ("winner_over_tail", max, "winner"),
                                ("loser", max, "loser")):
            found = worst(runs, key, pick)
            if found is None:
                raise SizingError("no decision past the first in any run")
            value, level, index = found
            figures.update({key: value, f"{name}_vcm": level, f"{name}_decision": index})
        figures.update({
            "winner_over_tail_end": worst(runs, "winner_over_tail_end", max)[0],
            "peak": worst(runs, "peak", max)[0],
            "right": sum(row["right"] for _, rows, _, _ in runs.values() for row in rows),
            "decisions": sum(len(rows) for _, rows, _, _ in runs.values()),
        })
        glitches = worst(runs, "glitch", max)
        if glitches is not None:
            figures["glitch"] = glitches[0]
        figures["predischarge_margin"] = figures["vthn_sense"] - figures["predischarge_level"]
        figures["loser_margin"] = figures["vthn_sense"] - LOSER_BELOW - figures["loser"]
        figures["winner_margin"] = -figures["winner_over_tail"]
        if point is not None:
            row = row_of(runs, figures["predischarge_vcm"], figures["predischarge_decision"])
            case = case_name(figures["predischarge_vcm"], row["bit"])
            if f"out_{case}" not in point:
                raise SizingError(f"no DC case {case} for the pre-discharge level of decision {row['decision']}")
            figures["predischarge_dc"] = max(point[f"out_{case}"], point[f"outb_{case}"])
            figures["predischarge_dc_case"] = case
            figures["predischarge_settling"] = figures["predischarge_level"] - figures["predischarge_dc"]

        row = row_of(runs, figures["saturation_vcm"], figures["saturation_decision"])
        figures["saturation_side"] = row["saturation_side"]
        figures["saturation_model"] = row.get("saturation_model")

        if TOP in runs:
            rows = judged_rows(runs[TOP][1])
            least = min(rows, key=lambda row: row["tail_margin"])
            early = min(rows, key=lambda row: row["tail_rise"])
            phase = "evaluation" if early["tail_rise_time"] >= early["fall"] else "pre-discharge"
            figures.update({
                "tail_margin": least["tail_margin"], "tail_decision": least["decision"],
                "tail_after": least["tail_time"] - least["fall"], "tail_model": least.get("tail_model"),
                "tail_rise": early["tail_rise"], "tail_rise_decision": early["decision"], "tail_rise_phase": phase,
                "tail_rise_after": early["tail_rise_time"] - (early["fall"] if phase == "evaluation"
                                                               else early["rise"]),
                "tail_cycle": min(row["tail_cycle"] for row in rows),
            })
        margins, held = tail_range(runs)
        figures.update({f"tail_margin_{round(level * 100):03d}": value for level, value in margins.items()})
        if held is not None:
            figures["tail_range_levels"] = held
            if held:
                figures["tail_range_top"] = LEVELS[held - 1]
    if runs:
        figures.update(clock_to_q(runs))
    if result.inverter is not None:
        figures.update({key: result.inverter[key] for key in ("switch_qn", "switch_qbn")})
    if runs:
        figures.update(release_summary(runs, result.inverter))
    if result.latch is not None:
        figures.update(result.latch)
        if "peak" in figures:
            figures["latch_margin"] = figures["trip_low"] - figures["peak"]
            figures["trip_high_over_peak"] = figures["trip_high"] - figures["peak"]
        if "vthn_hold_pair" in figures:
            figures["trip_over_2vthn"] = figures["trip_high"] - figures["vthn_hold_pair"]
    if result.switches is not None:
        figures.update({f"r_{name}": result.switches[f"r_{name}"] for name in SWITCH_CURRENTS})
    return figures


# Judged conditions: key, title and the figure that is their margin; the
# decisions have no margin, every one must be right
CONDITIONS = [
    ("predischarge", "pre-discharge level at the falling edge below Vthn", "predischarge_margin"),
    ("saturation",   "MP1, MP2 saturated until the latch trips", "saturation_margin"),
    ("latch",        "latch trip with CLK low above the SA common-mode peak", "latch_margin"),
    ("latch_paper",  "latch input level where MN3, MN4 and MNC stop conducting above 2 Vthn (seed paper)",
                     "trip_over_2vthn"),
    ("tail",         f"MT saturated from the falling edge until the latch trips at vcm {TOP:.2f} V", "tail_margin"),
    ("winner",       "winner below TAIL until the latch trips", "winner_margin"),
    ("loser",        "loser below Vthn - 100 mV at the end of the window", "loser_margin"),
    ("decisions",    "decisions read right before the next falling edge", None),
]
KEYS = tuple(key for key, _, _ in CONDITIONS)
TITLES = {key: title for key, title, _ in CONDITIONS}


def passes(figures, margin):
    value = figures.get(margin)
    return value is not None and value > 0


def all_right(figures):
    return figures.get("decisions") is not None and figures["right"] == figures["decisions"] > 0


def conditions(figures):
    """Pass or fail of every judged condition of one corner, by key."""
    return {key: all_right(figures) if margin is None else passes(figures, margin)
            for key, _, margin in CONDITIONS}


def open_items(text):
    """Condition keys of a comma-separated list; an unknown key raises."""
    keys = {key.strip() for key in text.split(",") if key.strip()}
    unknown = sorted(keys - set(KEYS))
    if unknown:
        raise SizingError(f"unknown condition {', '.join(unknown)}; the keys are {', '.join(KEYS)}")
    return keys


def exit_faults(verdicts, rated, opened):
    """Failed conditions at the rated corners that are not open, and open ones that pass at every rated corner."""
    faults = []
    for name in rated:
        faults += [f"{name}: {key} fails: {TITLES[key]}" for key, passed in verdicts[name].items()
                   if not passed and key not in opened]
    for key in sorted(opened):
        if all(verdicts[name][key] for name in rated):
            faults.append(f"open item {key} is stale: {TITLES[key]} passes at every rated corner")
    return faults


# ---------------------------------------------------------------- agreement -
@dataclass(frozen=True)
class Agreement:
    corner: str
    name: str
    first: float
    second: float
    tolerance: float
    unit: str

    @property
    def passed(self):
        return abs(self.first - self.second) <= self.tolerance


def agreement(result, figures):
    """Each kind of figure read a second way at one point."""
    corner = result.corner
    checks = []
    point, switches, latch = result.predischarge, result.switches, result.latch

    if point is not None and switches is not None:
        for index, node in enumerate(("out", "outb"), start=1):
            cell = point[f"{node}_{REFERENCE}"] / point[f"mc{index}_{REFERENCE}"]
            checks.append(Agreement(corner, f"R(MC{index}) alone against V/Id in the cell, {REFERENCE}",
                                    switches[f"r_mc{index}"], cell, 0.01 * cell, "ohm"))
        cell = (point["out_c20_p25"] - point["outb_c20_p25"]) / point["mc3_c20_p25"]
        checks.append(Agreement(corner, "R(MC3) alone against (OUT - OUTB)/Id in the cell, c20_p25",
                                switches["r_mc3"], cell, 0.05 * cell, "ohm"))

    if result.inverter is not None:
        for node, label in (("qn", "Q"), ("qbn", "QB")):
            checks.append(Agreement(corner, f"{label} inverter switching level, judge against meas",
                                    result.inverter[f"switch_{node}"], result.inverter[f"switch_{node}_meas"],
                                    0.001, "V"))

    if latch is not None:
        for key, label in (("trip_high", "CLK high"), ("trip_low", "CLK low")):
            checks.append(Agreement(corner, f"latch trip with {label}, replica against the cell with OUT forced",
                                    latch[key], latch[f"cell_{key}"], 0.005, "V"))

    # Pre-discharge has not settled at ss and ss_cold at the rated clock (the
    # settling column), so the DC and transient supplies are compared at tt only.
    runs = result.decisions
    if point is not None and corner == MODEL_CORNER:
        for level in (0.10, 0.30):
            if level not in runs:
                continue
            run_figures, rows, _, wave = runs[level]
            last = judged_rows(rows)[-1]
            case = case_name(level, last["bit"])
            start = last["fall"] - run_figures["edge_ps"] * 1e-12 / 2
            supply = point[f"supply_{case}"]
            checks.append(Agreement(corner, f"supply with CLK high, DC {case} against the transient",
                                    supply, at(wave["time"], wave["supply"], start), 0.05 * supply, "A"))

    # Every static branch of the cell draws from VDD through one of the six
    # pMOS sources, except the output inverters, whose static current is near
    # zero with Q and QB at the rails.
    if corner == MODEL_CORNER and figures.get("current_sum") is not None and figures.get("supply_high") is not None:
        checks.append(bias_check(corner, figures))

    if 0.20 in runs:
        checks += decision_checks(result, figures)
    if runs:
        checks += model_checks(result, figures)
    return checks


SUPPLY_SUM = f"IB + Id1 + Id2 + Is + IL1 + IL2 against the supply, DC {REFERENCE}"


def bias_check(corner, figures):
    supply = figures["supply_high"]
    return Agreement(corner, SUPPLY_SUM, figures["current_sum"], supply, BIAS_TOLERANCE * supply, "A")


def decision_checks(result, figures):
    """Judge against the bench's own measurements of decisions 5 and 6 at vcm 0.20."""
    corner = result.corner
    run_figures, rows, _, _ = result.decisions[0.20]
    by_index = {row["decision"]: row for row in rows}
    if by_index.get(5, {}).get("kind") != "repeat" or by_index.get(6, {}).get("kind") != "flip":
        raise SizingError("decisions 5 and 6 at vcm 0.20 are not a repeat and a flip, as the bench measures them")
    row = by_index[6]
    if row["bit"] != 1:
        raise SizingError("decision 6 at vcm 0.20 is not a decision to 1, as the bench measures a rising Q")
    ends = run_figures["out_end6"], run_figures["outb_end6"]
    checks = [
        Agreement(corner, "pre-discharge level of decision 6, judge against meas", row["predischarge_level"],
                  run_figures["pre6"], 0.001, "V"),
        Agreement(corner, "latch trip of decision 6, judge against meas", row["trip"], run_figures["trip6"],
                  1e-12, "s"),
        Agreement(corner, "winner - TAIL until the trip of decision 6, judge against meas", row["winner_over_tail"],
                  max(run_figures[name] for name in ("over6", "over_fall6", "over_trip6")), 0.001, "V"),
        Agreement(corner, "loser at the end of decision 6, judge against meas", row["loser"], min(ends), 0.001, "V"),
        Agreement(corner, "winner - TAIL at the end of decision 6, judge against meas", row["winner_over_tail_end"],
                  max(ends) - run_figures["tail_end6"], 0.001, "V"),
        Agreement(corner, "common-mode peak of decision 6, judge against meas", row["peak"], run_figures["peak6"],
                  0.001, "V"),
        Agreement(corner, "Q rising through VDD/2 on decision 6, judge against meas", row["q_cross"],
                  run_figures["q_rise6"], 1e-12, "s"),
        Agreement(corner, "clock-to-Q of decision 6, judge against meas", row["clk_q"],
                  run_figures["q_rise6"] - run_figures["clk_fall6"], 1e-12, "s"),
    ]
    if figures.get("vthp_tail") is not None:
        gap = min(run_figures[name] for name in ("gap_sense6", "gap_fall6", "gap_trip6"))
        checks.append(Agreement(corner,
                                "MT margin from the falling edge until the trip of decision 6, judge against meas",
                                row["tail_margin"], gap + figures["vthp_tail"], 0.001, "V"))
        gap = min(run_figures[name] for name in ("gap6", "gap_open6", "gap_trip6"))
        checks.append(Agreement(corner, "MT margin from the CLK rise until the trip of decision 6, judge against meas",
                                row["tail_rise"], gap + figures["vthp_tail"], 0.001, "V"))
    meas = max(max(run_figures[f"{name}_held5"] - run_figures[f"{name}_low5"],
                   run_figures[f"{name}_high5"] - run_figures[f"{name}_held5"]) for name in ("q", "qb"))
    checks.append(Agreement(corner, "glitch of decision 5, judge against meas", by_index[5]["glitch"], meas, 0.001,
                            "V"))
    return checks


MP_MODEL = "MP margin at its least, against Vsd - Vdsat of the model"
MT_MODEL = "MT margin at its least, against Vsd - Vdsat of the model"


# The threshold margin and the model's Vsd - Vdsat are two definitions of
# saturation and lie 11 to 32 mV apart at these biases, so they are compared
# at one corner only, closely enough to catch a factor of 2 or a swapped sense.
def model_checks(result, figures):
    """Margins at their least point against Vsd - Vdsat of the device model itself."""
    corner = result.corner
    checks = []
    if corner != MODEL_CORNER:
        return checks
    if figures.get("saturation_model") is not None:
        checks.append(Agreement(corner, MP_MODEL,
                                figures["saturation_margin"], figures["saturation_model"], MODEL_TOLERANCE, "V"))
    if figures.get("tail_model") is not None:
        checks.append(Agreement(corner, MT_MODEL,
                                figures["tail_margin"], figures["tail_model"], MODEL_TOLERANCE, "V"))
    return checks


# ---------------------------------------------------------------- report ----
def column(figures, key, scale=1.0, digits=4):
    value = figures.get(key)
    if value is None:
        return "missing"
    return f"{value * scale:.{digits}f}"


def verdict(figures, key, opened=()):
    """Result column of a condition: pass, FAIL, open (failing but listed open) or MISSING."""
    margin = next(margin for name, _, margin in CONDITIONS if name == key)
    if figures.get(margin or "decisions") is None:
        return "MISSING"
    if conditions(figures)[key]:
        return "pass"
    return "open" if key in opened else "FAIL"


def tables(every, opened=()):
    """Printed tables, one per condition and one of other figures; a row per corner."""
    blocks = []

    def block(title, header, rows):
        widths = [max(len(str(cell)) for cell in column_) for column_ in zip(header, *rows)]
        lines = [title]
        lines.append("  ".join(f"{cell:>{width}}" for cell, width in zip(header, widths)))
        lines += ["  ".join(f"{cell:>{width}}" for cell, width in zip(row, widths)) for row in rows]
        blocks.append("\n".join(lines))

    def text(figures, key):
        return str(figures.get(key, "missing"))

    def vcm(figures, key):
        return column(figures, key, digits=2)

    def result(figures, key):
        return verdict(figures, key, opened)

    def moment(figures, after, phase=None):
        if figures.get(after) is None:
            return "missing"
        prefix = f"{figures[phase]} " if phase else ""
        return f"{prefix}+{figures[after] * 1e12:.0f} ps"

    def reach(figures):
        held = figures.get("tail_range_levels")
        if held is None:
            return "missing"
        return "none" if held == 0 else f"{LEVELS[held - 1]:.2f}"

    block("Pre-discharge: max(V(OUT), V(OUTB)) at the falling edge < Vthn, worst decision at the rated clock (V); "
          "DC level of the same input beside it, settling = transient - DC",
          ["corner", "Vthn", "level", "vcm", "decision", "margin", "result", "DC level", "DC case", "settling"],
          [[name, column(f, "vthn_sense"), column(f, "predischarge_level"), vcm(f, "predischarge_vcm"),
            text(f, "predischarge_decision"), column(f, "predischarge_margin"), result(f, "predischarge"),
            column(f, "predischarge_dc"), text(f, "predischarge_dc_case"), column(f, "predischarge_settling")]
           for name, f in every.items()])
    block("Pre-discharge DC operating points with CLK high, every input case (V)",
          ["corner", "DC max", "case", "DC min", "depth c20_0"],
          [[name, column(f, "predischarge_dc_max"), text(f, "predischarge_dc_max_case"),
            column(f, "predischarge_dc_min"), column(f, "predischarge_depth")]
           for name, f in every.items()])
    block("MP1, MP2 saturation: VB + |Vthp| - V(drain) > 0 from the falling edge until the latch trips (V); "
          f"Vsd - Vdsat of the model at the same point, compared at {MODEL_CORNER} only",
          ["corner", "|Vthp| MP", "margin", "vcm", "decision", "side", "result", "Vsd - Vdsat"],
          [[name, column(f, "vthp_out"), column(f, "saturation_margin"), vcm(f, "saturation_vcm"),
            text(f, "saturation_decision"), text(f, "saturation_side").upper(), result(f, "saturation"),
            column(f, "saturation_model")]
           for name, f in every.items()])
    block("Latch: trip with CLK low (MNC off, OUTB at the pre-discharge level) > SA common-mode peak (V)",
          ["corner", "trip CLK low", "peak", "margin", "result"],
          [[name, column(f, "trip_low"), column(f, "peak"), column(f, "latch_margin"), result(f, "latch")]
           for name, f in every.items()])
    block("Latch, seed paper: level where MN3, MN4 and MNC stop conducting (CLK high, MN4 current halved) "
          "> 2 Vthn = Vthn(MN4) + Vthn(MNC) (V)",
          ["corner", "level", "2 Vthn", "VDD", "margin", "result", "level - peak"],
          [[name, column(f, "trip_high"), column(f, "vthn_hold_pair"), f"{spice.corner(name).vdd:.2f}",
            column(f, "trip_over_2vthn"), result(f, "latch_paper"), column(f, "trip_high_over_peak")]
           for name, f in every.items()])
    block(f"MT saturation: VB + |Vthp| - V(TAIL) > 0 from the falling edge until the latch trips at vcm {TOP:.2f} V "
          f"(V); Vsd - Vdsat of the model at the same point, compared at {MODEL_CORNER} only; the least from the "
          "CLK rise until the trip and over the whole cycle, not judged; the judged margin at each vcm",
          ["corner", "|Vthp| MT", "margin", "decision", "after fall", "result", "Vsd - Vdsat", "from the rise",
           "decision", "at", "whole cycle"]
          + [f"vcm {level:.2f}" for level in LEVELS] + ["holds to vcm"],
          [[name, column(f, "vthp_tail"), column(f, "tail_margin"), text(f, "tail_decision"),
            moment(f, "tail_after"), result(f, "tail"), column(f, "tail_model"), column(f, "tail_rise"),
            text(f, "tail_rise_decision"), moment(f, "tail_rise_after", "tail_rise_phase"), column(f, "tail_cycle")]
           + [column(f, f"tail_margin_{round(level * 100):03d}") for level in LEVELS] + [reach(f)]
           for name, f in every.items()])
    block("Winner: max(V(OUT), V(OUTB)) - V(TAIL) < 0 from the falling edge until the latch trips (V); "
          "end of the sensing window beside it",
          ["corner", "winner - TAIL", "vcm", "decision", "margin", "result", "at window end"],
          [[name, column(f, "winner_over_tail"), vcm(f, "winner_vcm"), text(f, "winner_decision"),
            column(f, "winner_margin"), result(f, "winner"), column(f, "winner_over_tail_end")]
           for name, f in every.items()])
    block("Loser: min(V(OUT), V(OUTB)) at the end of the sensing window < Vthn - 0.1 V, worst decision (V)",
          ["corner", "loser", "vcm", "decision", "Vthn - 0.1", "margin", "result"],
          [[name, column(f, "loser"), vcm(f, "loser_vcm"), text(f, "loser_decision"),
            "missing" if f.get("vthn_sense") is None else f"{f['vthn_sense'] - LOSER_BELOW:.4f}",
            column(f, "loser_margin"), result(f, "loser")]
           for name, f in every.items()])
    block("Decisions read right before the next falling edge, every run",
          ["corner", "right", "result"],
          [[name, "missing" if f.get("decisions") is None else f"{f['right']}/{f['decisions']}",
            result(f, "decisions")]
           for name, f in every.items()])
    block("Printed figures: glitch on a repeat, static supply, on-resistance at the pre-discharge level",
          ["corner", "glitch mV", "I CLK high uA", "I CLK low uA", "Vpre V", "R MC1 kohm", "R MC2 kohm",
           "R MC3 kohm"],
          [[name, column(f, "glitch", 1e3, 1), column(f, "supply_high", 1e6, 1), column(f, "supply_low", 1e6, 1),
            column(f, "vpre"), column(f, "r_mc1", 1e-3, 3), column(f, "r_mc2", 1e-3, 3), column(f, "r_mc3", 1e-3, 3)]
           for name, f in every.items()])
    block(f"Bias point with CLK high, case {REFERENCE} (uA, VB in V); one latch load carries the low latch node",
          ["corner", "IB MB1", "Id MP1", "Id MP2", "Is MT", "IL MPS1", "IL MPS2", "sum", "supply", "VB"],
          [[name] + [column(f, f"current_{source}", 1e6, 3) for source in BIAS_CURRENTS + ("sum",)]
           + [column(f, "supply_high", 1e6, 3), column(f, "vb")]
           for name, f in every.items()])
    block("Printed clock-to-Q: CLK falling through VDD/2 to Q through VDD/2 on every flip, mean over the flips "
          "of every run (ps)",
          ["corner", "Q rising", "flips", "Q falling", "flips", "clk_q", "skew"],
          [[name, column(f, "clk_q_rise", 1e12, 1), text(f, "clk_q_rise_flips"), column(f, "clk_q_fall", 1e12, 1),
            text(f, "clk_q_fall_flips"), column(f, "clk_q", 1e12, 1), column(f, "clk_q_skew", 1e12, 1)]
           for name, f in every.items()])
    block(f"Release, not judged: the held-low latch node {RELEASE_RISE * 1e3:.0f} mV above its level at the falling "
          f"edge, and OUT - OUTB {CARRIED * 1e3:.0f} mV toward the decision, searched until CLK rises (ps after the "
          "edge); margin = carried - release, greatest over the windows; the released node's highest level before "
          "the decision is carried against its output inverter's switching level (V), least headroom over every "
          "window and over the repeats; at = vcm, decision",
          ["corner", "windows", "released", "not carried", "release", "carried", "margin", "at", "highest",
           "switching", "headroom", "at", "repeat highest", "headroom", "at"],
          [[name, text(f, "release_judged"), text(f, "release_windows"), text(f, "release_not_carried")]
           + release_columns(f)
           + [column(f, "release_top"), column(f, "release_switch"), column(f, "release_top_margin"),
              where(f, "release_top"), column(f, "release_top_repeat"), column(f, "release_top_repeat_margin"),
              where(f, "release_top_repeat")]
           for name, f in every.items()])
    return "\n\n".join(blocks)


def where(figures, key):
    """Window of a worst figure as vcm, decision and kind."""
    if figures.get(f"{key}_vcm") is None:
        return "missing"
    return f"{figures[f'{key}_vcm']:.2f} {figures[f'{key}_decision']} {figures[f'{key}_kind']}"


def release_columns(figures):
    """Release, carried, margin and window of the greatest margin, or why a corner has none."""
    if figures.get("release_margin") is not None:
        return [column(figures, "release_time", 1e12, 1), column(figures, "carried_time", 1e12, 1),
                column(figures, "release_margin", 1e12, 1), where(figures, "release")]
    if figures.get("release_windows") == 0:
        return ["no release", "", "", ""]
    if figures.get("release_windows") is not None:
        return ["not carried", "", "", ""]
    return ["missing", "", "", ""]


def agreement_table(checks):
    lines = ["Second readings (first, second, difference, tolerance)"]
    for check in checks:
        lines.append(f"{check.corner:<8} {check.name:<82} {check.first:>12.6g} {check.second:>12.6g} "
                     f"{check.first - check.second:>11.3g} {check.tolerance:>9.3g} {check.unit:<4} "
                     f"{'pass' if check.passed else 'FAIL'}")
    return "\n".join(lines)


def seconds_table(seconds):
    lines = ["Run times (s)"]
    for (corner, bench, case), value in sorted(seconds.items()):
        lines.append(f"{corner:<8} {bench:<14} {case:<26} {value:7.2f}")
    return "\n".join(lines)


def records(results, every):
    """Every figure as (corner, bench, case, name, value)."""
    rows = []
    for name, result in results.items():
        for key, value in every[name].items():
            rows.append((name, "summary", "", key, value))
        if result.vth is not None:
            for (model, finger, length), value in sorted(result.vth.items()):
                rows.append((name, "vth", f"{model} {finger:g}/{length:g} um", "vth_cc", value))
        if result.predischarge is not None:
            for key, value in result.predischarge.items():
                figure, case = key.split("_", 1)
                rows.append((name, "predischarge", case, figure, value))
        for level, (_, judged, delay, _) in sorted(result.decisions.items()):
            rows.append((name, "decisions", f"vcm {level:.2f}", "trip_delay", delay))
            for row in judged:
                for key, value in row.items():
                    if key != "decision" and value is not None:
                        rows.append((name, "decisions", f"vcm {level:.2f} decision {row['decision']}", key, value))
        for bench, found in (("latch_trip", result.latch), ("on_resistance", result.switches)):
            for key, value in (found or {}).items():
                rows.append((name, bench, "", key, value))
        for error in result.errors:
            rows.append((name, "error", "", "error", error))
    return rows


def write_csv(rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "bench", "case", "figure", "value"])
        for corner, bench, case, name, value in rows:
            if isinstance(value, float):
                value = f"{value:.6g}"
            writer.writerow([corner, bench, case, name, value])


# Figures without which a corner is incomplete
REQUIRED = ("predischarge_margin", "predischarge_settling", "saturation_margin", "saturation_model",
            "latch_margin", "trip_over_2vthn", "tail_margin", "tail_model", "tail_rise", "tail_cycle",
            "tail_range_levels",
            "loser_margin", "winner_margin", "winner_over_tail_end", "glitch", "supply_high", "supply_low",
            "vb", "current_mb1", "current_mp1", "current_mp2", "current_mt", "current_mps1", "current_mps2",
            "r_mc1", "r_mc2", "r_mc3", "clk_q_rise", "clk_q_fall", "clk_q", "clk_q_skew", "decisions",
            "switch_qn", "switch_qbn", "release_judged", "release_top", "release_top_repeat")


def assess(results, devices):
    """Figures and second readings of every corner, and what makes the study incomplete or inconsistent."""
    every, checks, faults = {}, [], []
    for name, result in results.items():
        try:
            every[name] = corner_figures(result, devices)
            checks += agreement(result, every[name])
        except SizingError as error:
            result.errors.append(f"judge: {error}")
            every.setdefault(name, {})

    for name, result in results.items():
        faults += [f"{name}: {error}" for error in result.errors]
        missing = [key for key in REQUIRED if every[name].get(key) is None]
        if missing:
            faults.append(f"{name}: figures missing: {', '.join(missing)}")
    faults += [f"{check.corner}: second reading disagrees: {check.name}" for check in checks if not check.passed]
    for label, name in (("MP", MP_MODEL), ("MT", MT_MODEL)):
        if not any(check.corner == MODEL_CORNER and check.name == name for check in checks):
            faults.append(f"{MODEL_CORNER}: the {label} margin was not compared with the model's Vdsat")
    if not any(check.corner == MODEL_CORNER and check.name == SUPPLY_SUM for check in checks):
        faults.append(f"{MODEL_CORNER}: the bias currents were not compared with the supply")
    return every, checks, faults


def main(argv=None):
    parser = argparse.ArgumentParser(prog="deskew_ring.sizing")
    parser.add_argument("--corners", default="tt,ss,ss_cold")
    parser.add_argument("--rated", default=",".join(RATED))
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--fclk", type=float, default=FCLK)
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--schematic", default=str(SCHEMATIC))
    parser.add_argument("--open", default="", metavar="KEY[,KEY...]",
                        help=f"conditions known to fail, judged but not gating: {', '.join(KEYS)}")
    args = parser.parse_args(argv)
    corners = [name.strip() for name in args.corners.split(",") if name.strip()]
    rated = [name.strip() for name in args.rated.split(",") if name.strip()]

    unstudied = [name for name in rated if name not in corners]
    if unstudied:
        print(f"sizing: rated corner {', '.join(unstudied)} is not among the studied corners", file=sys.stderr)
        return 1
    try:
        opened = open_items(args.open)
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1

    try:
        for name in corners:
            spice.corner(name)
        results, devices, seconds = study(corners, Path(args.out), args.fclk, args.jobs, args.schematic)
    except (SizingError, spice.SpiceError, threshold.ThresholdError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1

    every, checks, failed = assess(results, devices)
    print(tables(every, opened))
    print()
    print(agreement_table(checks))
    print()
    print(seconds_table(seconds))
    write_csv(records(results, every) +
              [(check.corner, "agreement", check.name, key, getattr(check, key))
               for check in checks for key in ("first", "second", "tolerance")], Path(args.out) / "sizing.csv")

    judged = {name: conditions(figures) for name, figures in every.items()}
    failed += exit_faults(judged, rated, opened)
    for line in failed:
        print(f"sizing: {line}", file=sys.stderr)
    return 1 if failed else 0

if __name__ == "__main__":
    sys.exit(main())
