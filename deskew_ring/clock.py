# ============================================================================
# clock.py   clock charge of dr_csl_saff by part, MC1 sink width
# ============================================================================
import argparse
import csv
import math
import re
import shutil
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import sizing, spice, wiring

ROOT = Path(__file__).resolve().parent.parent
CELL = "dr_csl_saff"
BENCH = ROOT / "benches" / "csl_dynamic.sp"
RATINGS = ROOT / "benches" / "ratings.sp"
BUDGET = ROOT / "cells" / CELL / "clock_budget.toml"
OUT = ROOT / "build" / "study" / "clock"
RATED = ("tt", "ss")
JOBS = 3                      # ngspice runs at once on the shared machine
PORTS = ("clk", "d", "db", "q", "qb", "vdd", "vss")
FEMTO = 1e-15
MICRO = 1e-6

# ---------------------------------------------------------------- bench -----
EDGES = (2, 3, 4, 5)          # rising edges of clock_ff, in periods
WAVE = "wave.txt"
CONSTANTS = ("period_s", "edge_s")
FIGURES = ("supply", "charge2", "charge3", "charge4", "charge5", "current", "clock_ff", "power_uw")
STIMULUS = ("v(clk)", "i(vclk)", "i(vdd)")
SAME_RUN = 1e-6               # clock_ff of the bench against its instrumented copy

# Devices on CLK by the nets of their drain and source
CLOCKED = {
    "MC1": frozenset({"out", "vss"}),
    "MC2": frozenset({"outb", "vss"}),
    "MC3": frozenset({"out", "outb"}),
    "MNC": frozenset({"x", "vss"}),
}

# Gate charge runs: drain and source move from the window start to the edge,
# the gate swings, then drain and source move to the window end. The kit's
# sg13_lv devices use the quasi-static PSP model outside rfmode, so 50 ps
# ramps give the charge of a slow sweep.
RAMPS = (0.0, 10e-12, 60e-12, 210e-12, 260e-12)
GATE_RAMP = (110e-12, 160e-12)
PHASES = (("before", 0.0, 100e-12), ("swing", 100e-12, 200e-12), ("after", 200e-12, 300e-12))
STOP = 300e-12

# ---------------------------------------------------------------- budget ----
PARTS = ("wiring", "gates", "miller", "total")
# The Miller part is the difference of separate runs, and the drains of the
# clocked devices fall while CLK rises, so it should not be negative. Down to
# this much below zero it is printed as found; beyond it the parts do not add up.
SHORTFALL = 0.1               # fF

# ---------------------------------------------------------------- sink ------
SINK = "XMC1"
SOURCE = "mp1"                # Id, into OUT
TAIL = "mt"                   # Is, half of it through MI2 into OUT
MOST = 32                     # fingers tried by the sink bench


class ClockError(RuntimeError):
    pass


# ---------------------------------------------------------------- waves -----
def read_wave(path, columns):
    """Time and one row per vector of a wrdata file."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise ClockError(f"{path}: not written") from None

    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * columns:
            raise ClockError(f"{path}: line {number} has {len(fields)} fields, not {2 * columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ClockError(f"{path}: line {number} is not numbers: {line.strip()}") from None
        if not all(np.isfinite(values)):
            raise ClockError(f"{path}: line {number} is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise ClockError(f"{path}: fewer than two points")

    data = np.array(rows)
    times = data[:, 0]
    if np.any(data[:, 0::2] != times[:, None]):
        raise ClockError(f"{path}: the vectors are on different time points")
    if np.any(np.diff(times) <= 0):
        raise ClockError(f"{path}: time does not increase")
    return times, data[:, 1::2].T


def level(times, values, at):
    if not times[0] <= at <= times[-1]:
        raise ClockError(f"{at:.4g} s lies outside the wave ({times[0]:.4g} to {times[-1]:.4g} s)")
    return float(np.interp(at, times, values))


def vector(net):
    return f"v({net})" if net in PORTS else f"v(xdut.{net})"


def edge_levels(found, times, waves, nets):
    """Each net's level at the start, middle and end of every rising edge's window."""
    period, edge_time = found["period_s"], found["edge_s"]
    levels = {}
    for edge in EDGES:
        moments = {"start": (edge - 0.25) * period, "edge": edge * period - edge_time / 2,
                   "end": (edge + 0.25) * period}
        levels[edge] = {state: {"clk": level(times, waves["v(clk)"], at)} |
                        {net: level(times, waves[vector(net)], at) for net in nets}
                        for state, at in moments.items()}
    return levels


# ---------------------------------------------------------------- netlist ---
def text_of(path):
    return spice.text_file(path, ClockError)


def statements(path):
    """Logical lines of a netlist as (line number, fields)."""
    try:
        return wiring.logical_lines(text_of(path))
    except wiring.WiringError as error:
        raise ClockError(f"{path}: {error}") from None


def clocked_devices(path, sizes=None):
    """Element lines of each device on CLK, found by the nets of its drain and
    source. With sizes (fingers and finger width in um by device) the lines are
    held to them, one line a finger, as Magic writes them."""
    found = {name: [] for name in CLOCKED}
    for number, fields in statements(path):
        kind = fields[0][0].lower()
        if kind in ".c":
            continue
        terminals = [net.lower() for net in wiring.nodes(fields)]
        if "clk" not in terminals:
            continue
        if kind != "x" or len(terminals) != 4 or terminals[1] != "clk" or terminals.count("clk") != 1:
            raise ClockError(f"{path}: line {number}: CLK on other than a gate: {' '.join(fields)}")
        pair = frozenset((terminals[0], terminals[2]))
        name = next((name for name, nets in CLOCKED.items() if nets == pair), None)
        if name is None:
            raise ClockError(f"{path}: line {number}: CLK gate between {' and '.join(sorted(pair))}")
        found[name].append(fields)

    missing = [name for name, lines in found.items() if not lines]
    if missing:
        raise ClockError(f"{path}: no {', '.join(missing)} on CLK")
    for name, (fingers, width) in (sizes or {}).items():
        widths = [wiring.value(field[2:]) for fields in found[name] for field in fields
                  if field.lower().startswith("w=")]
        if len(found[name]) != fingers or len(widths) != fingers:
            raise ClockError(f"{path}: {name} has {len(found[name])} fingers, not {fingers}")
        if any(abs(each - width * 1e-6) > 1e-12 for each in widths):
            raise ClockError(f"{path}: {name} fingers are {widths}, not {width} um")
    return found


def clock_wiring(path, cell=CELL):
    """The netlist's own capacitors with CLK at one end, in F, by name."""
    found = {}
    inside = seen = False
    for number, fields in statements(path):
        word = fields[0].lower()
        where = f"{path}: line {number}"
        if word == ".subckt":
            if seen:
                raise ClockError(f"{where}: a second .subckt")
            if len(fields) < 2 or fields[1].lower() != cell:
                raise ClockError(f"{where}: .subckt is not {cell}")
            inside = seen = True
            continue
        if word == ".ends":
            if not inside:
                raise ClockError(f"{where}: .ends without a .subckt")
            inside = False
            continue
        if word.startswith("."):
            continue
        if not inside:
            raise ClockError(f"{where}: element {fields[0]} outside .subckt {cell}")
        if word[0] != "c":
            continue
        if len(fields) != 4:
            raise ClockError(f"{where}: capacitor is not NAME NODE NODE VALUE: {' '.join(fields)}")
        try:
            farads = wiring.value(fields[3])
        except ValueError:
            raise ClockError(f"{where}: capacitor value {fields[3]!r} is not a number") from None
        if farads < 0:
            raise ClockError(f"{where}: capacitor {fields[0]} is negative")
        if "clk" in (fields[1].lower(), fields[2].lower()):
            found[fields[0]] = farads
    if not seen:
        raise ClockError(f"{path}: no .subckt {cell}")
    if inside:
        raise ClockError(f"{path}: .subckt {cell} has no .ends")
    return found


# ---------------------------------------------------------------- bench -----
def once(pattern, replacement, text, name):
    changed, count = re.subn(pattern, replacement, text, flags=re.M)
    if count != 1:
        raise ClockError(f"{name}: {pattern!r} found {count} times, not once")
    return changed


def instrumented(vectors, bench=BENCH):
    """The bench with ratings.sp by its path, more nets saved, its figures printed and waves written."""
    title, _, body = Path(bench).read_text().partition("\n")
    body = once(r"^\.include\s+ratings\.sp\s*$", f".include {RATINGS}", body, Path(bench).name)
    body = once(r"^(tran\s.*)$", rf"save {' '.join(vectors)}\n\1", body, Path(bench).name)
    # a print that mixes the const and tran plots prefixes every name with its plot
    printed = f"print {' '.join(FIGURES)}\nprint {' '.join(CONSTANTS)}"
    body = once(r"^\.endc\s*$", f"{printed}\nwrdata {WAVE} {' '.join(vectors)}\n.endc", body, Path(bench).name)
    return f"{title}\n{body}"


# ---------------------------------------------------------------- gates -----
def pwl(points):
    return "pwl(" + "  ".join(f"{moment:.4g} {volts:.6g}" for moment, volts in points) + ")"


def gate_deck(name, fingers, levels, vdd):
    """One device's fingers alone, a copy for each edge, and the gate charge of each phase."""
    lines = [f"* clock: {name} gate charge at rising edges {EDGES[0]} to {EDGES[-1]}"]
    names = []
    for edge in EDGES:
        states = levels[edge]
        for fields in fingers:
            copy = f"{fields[0]}_{edge}".lower()
            gate = f"g_{copy}"
            terminals = []
            for position, net in enumerate(fields[1:5]):
                net = net.lower()
                if position == 1:
                    terminals.append(gate)
                    continue
                node = f"{net}_{copy}"
                if node not in terminals:
                    volts = (states["start"][net], states["start"][net], states["edge"][net],
                             states["edge"][net], states["end"][net])
                    lines.append(f"V{node}  {node}  0  {pwl(zip(RAMPS, volts))}")
                terminals.append(node)
            lines.append(f"V{gate}  {gate}  0  {pwl([(0, 0), (GATE_RAMP[0], 0), (GATE_RAMP[1], vdd)])}")
            lines.append(f"X{copy}  {'  '.join(terminals)}  {'  '.join(fields[5:])}")
            for phase, start, stop in PHASES:
                names.append((f"{phase}_{copy}", f"meas tran {phase}_{copy} integ i(v{gate}) "
                                                 f"from={start:.4g} to={stop:.4g}"))
    lines += [".control", f"tran 0.2p {STOP:.4g}"] + [line for _, line in names]
    lines += ["print " + " ".join(name for name, _ in names), ".endc", ".end"]
    return "\n".join(lines) + "\n", [name for name, _ in names]


def gate_charges(folder, devices, levels, vdd, where):
    """Gate charge in C by device, edge and phase, one ngspice run per device."""
    charges = {}
    for name, fingers in devices.items():
        run = Path(folder) / name.lower()
        run.mkdir(parents=True, exist_ok=True)
        text, names = gate_deck(name, fingers, levels, vdd)
        (run / "gate.sp").write_text(text)
        found = spice.run(run / "gate.sp", where, run / "run", expected=names)
        for edge in EDGES:
            for phase, _, _ in PHASES:
                # ngspice counts current into the source's positive node
                charges[name, edge, phase] = -sum(found[f"{phase}_{fields[0]}_{edge}".lower()]
                                                  for fields in fingers)
    return charges


def held_gates(charges, names, vdd):
    """Each device's gate swing with drain and source at the edge, mean of the edges, in F per volt."""
    return {name: float(np.mean([charges[name, edge, "swing"] for edge in EDGES])) / vdd for name in names}


# ---------------------------------------------------------------- budget ----
def read_budget(path=BUDGET):
    """Charge per volt allowed to each part, in fF."""
    try:
        table = tomllib.loads(text_of(path))
    except tomllib.TOMLDecodeError as error:
        raise ClockError(f"{path}: {error}") from None
    budget = table.get("clock_ff")
    if not isinstance(budget, dict) or set(table) != {"clock_ff"}:
        raise ClockError(f"{path}: holds one table [clock_ff] and nothing else")
    missing = [part for part in PARTS if part not in budget]
    extra = [part for part in budget if part not in PARTS]
    if missing or extra:
        raise ClockError(f"{path}: parts missing {missing or 'none'}, unknown {extra or 'none'}")
    for part, value in budget.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ClockError(f"{path}: {part} = {value!r} is not a positive number of fF")
    return {part: float(budget[part]) for part in PARTS}


def split(total, wiring_ff, gates_ff):
    """The four parts in fF, the Miller charge being what the others leave of the total."""
    miller = total - wiring_ff - gates_ff
    if miller < -SHORTFALL:
        raise ClockError(f"the parts do not add up: wiring {wiring_ff:.3f} fF and gates {gates_ff:.3f} fF "
                         f"exceed the total {total:.3f} fF by {-miller:.3f} fF")
    return {"wiring": wiring_ff, "gates": gates_ff, "miller": miller, "total": total}


def within(parts, budget):
    return {part: parts[part] <= budget[part] for part in PARTS}


# ---------------------------------------------------------------- sink ------
def least_fingers(currents, needed):
    """Fewest fingers whose current reaches the needed one, from counts 1, 2, ... in order."""
    counts = sorted(currents)
    if not counts or counts != list(range(1, len(counts) + 1)):
        raise ClockError(f"finger counts {counts} are not 1 to {len(counts)}")
    if not needed > 0:
        raise ClockError(f"current to sink {needed:g} A is not positive")
    for count in counts:
        if currents[count] >= needed:
            return count
    raise ClockError(f"{counts[-1]} fingers sink {currents[counts[-1]] * 1e6:.2f} uA, "
                     f"less than {needed * 1e6:.2f} uA")


def widest(widths):
    """Corner whose width is the largest, and that width."""
    if not widths:
        raise ClockError("no corner to draw from")
    corner = max(widths, key=lambda name: (widths[name], name))
    return corner, widths[corner]


@dataclass
class Sink:
    source: float             # A, Id
    tail: float               # A, Is
    level: float              # V, pre-discharge level of the operating point
    inside: float             # A, MC1 in the cell at the operating point
    target: float             # V, drain level of the search
    finger: float             # um
    length: float             # um
    drawn: int                # fingers of MC1 in the netlist
    currents: dict = field(default_factory=dict)      # A by finger count
    fingers: int = 0

    @property
    def needed(self):
        return self.source + self.tail / 2

    @property
    def width(self):
        return round(self.fingers * self.finger, 6)


def sink_point(point):
    """Id, Is, the pre-discharge level and MC1's own current at the balanced input with CLK high."""
    case = sizing.REFERENCE
    source, tail = point[f"{SOURCE}_{case}"], point[f"{TAIL}_{case}"]
    if not (source > 0 and tail > 0):
        raise ClockError(f"operating point {case}: Id {source:g} A and Is {tail:g} A are not both positive")
    return source, tail, (point[f"out_{case}"] + point[f"outb_{case}"]) / 2, point[f"mc1_{case}"]


# ---------------------------------------------------------------- runs ------
@dataclass
class Result:
    name: str
    total: float | None = None          # fF, clock_ff of the bench
    copy_total: float | None = None     # fF, clock_ff of the instrumented copy
    gates: dict | None = None           # F per volt by device
    sink: Sink | None = None
    errors: list = field(default_factory=list)


def run_total(runner, where, netlist, out):
    folder = Path(out) / where.name / "dynamic"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(RATINGS, folder / RATINGS.name)
    found = runner.timed((where.name, "csl_dynamic"), spice.run, BENCH, where, folder, cells=(netlist,),
                         expected=("clock_ff",), allowed=spice.may_fail("csl_dynamic"))
    return found["clock_ff"]


def run_gates(runner, where, netlist, devices, out):
    """Levels from the bench with more nets saved, then each device's gate charge."""
    folder = Path(out) / where.name / "levels"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    nets = sorted({net.lower() for fingers in devices.values() for fields in fingers
                   for net in wiring.nodes(fields)} - {"clk"})
    vectors = STIMULUS + tuple(vector(net) for net in nets)
    (folder / "bench.sp").write_text(instrumented(vectors))
    found = runner.timed((where.name, "levels"), spice.run, folder / "bench.sp", where, folder, cells=(netlist,),
                         expected=FIGURES + CONSTANTS, allowed=spice.may_fail("csl_dynamic"))
    times, waves = read_wave(folder / WAVE, len(vectors))
    levels = edge_levels(found, times, dict(zip(vectors, waves)), nets)
    charges = runner.timed((where.name, "gates"), gate_charges, Path(out) / where.name / "gates", devices,
                           levels, found["supply"], where)
    return found, held_gates(charges, devices, found["supply"])


def run_sink(runner, where, netlist, out, target=None, most=MOST):
    device = sizing.needed(sizing.read_schematic(netlist), [SINK])[0]
    point = sizing.run_predischarge(runner, where.name, netlist)
    source, tail, pre, inside = sink_point(point)
    sink = Sink(source, tail, pre, inside, pre if target is None else target, device.finger, device.length,
                device.fingers)
    found, _ = runner.bench((where.name, "sink", ""), "sink", where, f"{where.name}/sink",
                            params={"finger": f"{sink.finger:g}u", "length": f"{sink.length:g}u",
                                    "level": f"{sink.target:.6g}", "most": most},
                            expected=["gate", "drain"] + [f"id_{count}" for count in range(1, most + 1)])
    if not (math.isclose(found["gate"], where.vdd, abs_tol=1e-6)
            and math.isclose(found["drain"], sink.target, abs_tol=1e-6)):
        raise ClockError(f"{where.name} sink: gate {found['gate']:g} V and drain {found['drain']:g} V "
                         f"are not {where.vdd:g} V and {sink.target:g} V")
    sink.currents = {count: found[f"id_{count}"] for count in range(1, most + 1)}
    sink.fingers = least_fingers(sink.currents, sink.needed)
    return sink


def study(netlist, corners=RATED, out=OUT, target=None, most=MOST, jobs=JOBS):
    """Every corner's parts and sink, runs sharing jobs ngspice slots."""
    devices = clocked_devices(netlist)
    runner = sizing.Runner(out, jobs)
    results = {name: Result(name) for name in corners}

    def guarded(result, label, action, *args):
        try:
            return action(*args)
        except (ClockError, spice.SpiceError, sizing.SizingError) as error:
            result.errors.append(f"{label}: {error}")
            return None

    with ThreadPoolExecutor(3 * len(corners)) as pool:
        pending = []
        for name, result in results.items():
            where = spice.corner(name)
            pending += [
                (result, "total", pool.submit(guarded, result, "csl_dynamic", run_total, runner, where, netlist, out)),
                (result, "gates", pool.submit(guarded, result, "gate charge", run_gates, runner, where, netlist,
                                              devices, out)),
                (result, "sink", pool.submit(guarded, result, "sink", run_sink, runner, where, netlist, out,
                                             target, most)),
            ]
        for result, what, job in pending:
            value = job.result()
            if value is None:
                continue
            if what == "total":
                result.total = value
            elif what == "gates":
                found, gates = value
                result.gates = gates
                result.copy_total = found["clock_ff"]
            else:
                result.sink = value

    for result in results.values():
        if result.total is not None and result.gates is not None and \
                not math.isclose(result.copy_total, result.total, rel_tol=SAME_RUN):
            result.errors.append(f"clock_ff {result.total:.6g} fF of the bench and {result.copy_total:.6g} fF "
                                 f"of its instrumented copy differ")
    return results, runner.seconds


# ---------------------------------------------------------------- report ----
def parts_of(result, wiring_ff):
    gates_ff = sum(result.gates.values()) / FEMTO
    return split(result.total, wiring_ff, gates_ff)


def charge_table(results, wiring_ff, budget):
    lines = ["Clock charge by part, fF of charge per volt of CLK swing",
             "",
             f"{'corner':8s}{'part':10s}{'charge':>9s}{'budget':>9s}  within"]
    rows = []
    for name, result in results.items():
        if result.total is None or result.gates is None:
            lines.append(f"{name:8s}{'not measured':>28s}")
            continue
        try:
            parts = parts_of(result, wiring_ff)
        except ClockError as error:
            result.errors.append(str(error))
            lines.append(f"{name:8s}{'parts do not add up':>28s}")
            continue
        verdicts = within(parts, budget)
        for part in PARTS:
            lines.append(f"{name:8s}{part:10s}{parts[part]:9.3f}{budget[part]:9.3f}  "
                         f"{'yes' if verdicts[part] else 'no'}")
            rows.append((name, part, parts[part], budget[part], verdicts[part]))
            if part == "gates":
                for device, farads in result.gates.items():
                    lines.append(f"{'':8s}{'  ' + device:10s}{farads / FEMTO:9.3f}")
                    rows.append((name, device, farads / FEMTO, "", ""))
    return lines, rows


SINK_COLUMNS = ("corner", "id_ua", "is_ua", "sink_ua", "level_v", "target_v", "finger_um", "length_um",
                "fingers", "width_um", "sinks_ua", "one_less_ua", "drawn", "drawn_ua", "cell_ua")


def sink_rows(results):
    """One row a corner: the current to sink, the count found and the drawn count's current beside the cell's."""
    rows = []
    for name, result in results.items():
        sink = result.sink
        if sink is None:
            continue
        fewer = sink.currents.get(sink.fingers - 1)
        drawn = sink.currents.get(sink.drawn)
        rows.append((name, sink.source / MICRO, sink.tail / MICRO, sink.needed / MICRO, sink.level, sink.target,
                     sink.finger, sink.length, sink.fingers, sink.width, sink.currents[sink.fingers] / MICRO,
                     None if fewer is None else fewer / MICRO, sink.drawn,
                     None if drawn is None else drawn / MICRO, sink.inside / MICRO))
    return rows


def sink_table(results):
    """The sink rows as text, and the width to draw once every corner has one."""
    def number(value, digits):
        return "-" if value is None else f"{value:.{digits}f}"

    lines = ["MC1 and MC2 from the current they sink, Vgs = VDD, currents in uA",
             "",
             f"{'corner':8s}{'Id':>9s}{'Is':>9s}{'to sink':>10s}{'level V':>9s}{'target V':>10s}{'finger um':>14s}"
             f"{'fingers':>9s}{'width um':>10s}{'sinks':>10s}{'one less':>10s}{'drawn':>7s}{'sinks':>10s}"
             f"{'in cell':>10s}"]
    rows = sink_rows(results)
    for row in rows:
        (name, source, tail, needed, pre, target, finger, length, fingers, width, sinks, fewer, drawn,
         drawn_sinks, inside) = row
        lines.append(f"{name:8s}{source:9.3f}{tail:9.3f}{needed:10.3f}{pre:9.4f}{target:10.4f}"
                     f"{f'{finger:g} / {length:g}':>14s}{fingers:9d}{width:10.3g}{sinks:10.3f}"
                     f"{number(fewer, 3):>10s}{drawn:7d}{number(drawn_sinks, 3):>10s}{inside:10.3f}")
    for name, result in results.items():
        if result.sink is None:
            lines.append(f"{name:8s}not measured")
    if rows and len(rows) == len(results):
        widths = {row[0]: row[9] for row in rows}
        corner, width = widest(widths)
        sink = results[corner].sink
        setting = " and ".join(name for name, each in widths.items() if each == width)
        lines += ["", f"MC1 and MC2 to draw: {sink.fingers} fingers of {sink.finger:g} / {sink.length:g} um, "
                      f"{width:g} um, set by {setting}"]
    return lines


def write_csv(header, rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(["" if value is None else f"{value:.6g}" if isinstance(value, float) else value
                          for value in row] for row in rows)


def seconds_table(seconds):
    return [f"{' '.join(part for part in key if part):24s}{value:7.1f} s" for key, value in sorted(seconds.items())]


# ---------------------------------------------------------------- command ---
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m deskew_ring.clock",
                                     description="Clock charge of dr_csl_saff by part and the MC1 width it sinks with.")
    parser.add_argument("--netlist", required=True, help="cell netlist to run (schematic or wiring schematic)")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--corners", default=",".join(RATED))
    parser.add_argument("--budget", default=str(BUDGET))
    parser.add_argument("--level", type=float, help="drain level of the sink search in V "
                                                    "(default: the pre-discharge level of the operating point)")
    parser.add_argument("--most", type=int, default=MOST, help="most fingers the sink bench tries")
    args = parser.parse_args(argv)

    out = Path(args.out)
    written = ("clock.txt", "clock.csv", "sink.csv")
    for name in written:
        (out / name).unlink(missing_ok=True)
    try:
        budget = read_budget(args.budget)
        corners = [name for name in args.corners.split(",") if name]
        if not corners:
            raise ClockError("no corner")
        for name in corners:
            spice.corner(name)
        if args.level is not None and not 0 < args.level < min(spice.corner(name).vdd for name in corners):
            raise ClockError(f"level {args.level} V is not inside the supply")
        if args.most < 1:
            raise ClockError(f"--most {args.most} is not a finger count")
        spice.kit_root()
        if shutil.which("ngspice") is None:
            raise ClockError("ngspice is not on PATH")
        text = text_of(args.netlist)
        out.mkdir(parents=True, exist_ok=True)
        netlist = out / "netlist.spice"
        netlist.write_text(text)
        wiring_ff = sum(clock_wiring(netlist).values()) / FEMTO
        sizing.needed(sizing.read_schematic(netlist), [SINK])
        results, seconds = study(netlist, corners, out, args.level, args.most)
    except (ClockError, spice.SpiceError, sizing.SizingError) as error:
        print(f"clock: {error}", file=sys.stderr)
        return 1

    charge, rows = charge_table(results, wiring_ff, budget)
    lines = [f"# python3 -m deskew_ring.clock --netlist {args.netlist} --out {args.out} --corners {args.corners}"
             + (f" --level {args.level}" if args.level is not None else ""),
             f"netlist {args.netlist}, copied to {netlist}", ""]
    lines += charge + [""] + sink_table(results) + ["", "Run times"] + seconds_table(seconds)
    errors = [f"{name}: {error}" for name, result in results.items() for error in result.errors]
    if errors:
        lines += ["", "Failed"] + errors
    text = "\n".join(lines) + "\n"
    (out / "clock.txt").write_text(text)
    write_csv(("corner", "part", "charge_ff", "budget_ff", "within"), rows, out / "clock.csv")
    write_csv(SINK_COLUMNS, sink_rows(results), out / "sink.csv")
    print(text, end="")

    # A part over its budget is a figure of the cell, so only a run that
    # failed or parts that do not add up set the exit status.
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
