# ============================================================================
# kitref.py   kit flip-flop sg13g2_dfrbp_1 dynamic figures at study corners
# ============================================================================
import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from time import monotonic

from . import spice
from .wiring import value as spice_value

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "study" / "kit_dfrbp.sp"
RATINGS = ROOT / "benches" / "ratings.sp"
OUT = ROOT / "build" / "study" / "kitref"

CELL = "sg13g2_dfrbp_1"
PINS = ("Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS")
LIBRARY = "sg13g2_stdcell"
LIBERTY = {
    "tt": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "ss": "sg13g2_stdcell_slow_1p08V_125C.lib",
}
CORNERS = ("tt", "ss")
CLOCKS = (500e6, 2e9)       # Hz
JOBS = 2                    # ngspice runs at once on the shared machine

FIGURES = ("clock_ff", "clock_capture_ff", "meter_ff", "rise_ps", "fall_ps", "clk_q_ps", "skew_ps", "power_uw")
CHARGE_TOLERANCE = 0.05     # of clock_ff
DELAY_RATIO = 1.5           # bench against the kit's Liberty, either way
UNLOADED = ("tt", 2e9)      # run again with no load to check the power
POWER_TOLERANCE = 0.2       # of cload VDD^2 fclk

VARIABLES = ("input_net_transition", "total_output_net_capacitance")

UNITS = {"ps": 1e-12, "ns": 1e-9, "ff": 1e-15, "pf": 1e-12}


class KitrefError(RuntimeError):
    pass


# ---------------------------------------------------------------- inputs ----
def kit_file(*parts):
    path = spice.kit_root().parent.parent / "libs.ref" / LIBRARY
    path = path.joinpath(*parts)
    if not path.is_file():
        raise KitrefError(f"{path}: not found")
    return path


def netlist(path=None):
    """The kit's standard-cell netlist, checked for the flip-flop and its pin order."""
    path = Path(path) if path else kit_file("spice", f"{LIBRARY}.spice")
    header = re.compile(rf"^\.subckt\s+{CELL}\s+(.*)$", re.I | re.M)
    try:
        found = header.findall(path.read_text())
    except FileNotFoundError:
        raise KitrefError(f"{path}: not found") from None
    if len(found) != 1:
        raise KitrefError(f"{path}: {len(found)} definitions of {CELL}, not one")
    pins = tuple(found[0].split())
    if pins != PINS:
        raise KitrefError(f"{path}: {CELL} pins are {' '.join(pins)}, not {' '.join(PINS)}")
    return path


def rated_load(path=RATINGS):
    """cload of the ratings deck, in F."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise KitrefError(f"{path}: not found") from None
    found = re.findall(r"^\.param\s+cload\s*=\s*(\S+)\s*$", text, re.I | re.M)
    if len(found) != 1:
        raise KitrefError(f"{path}: {len(found)} cload parameters, not one")
    try:
        load = spice_value(found[0])
    except ValueError:
        raise KitrefError(f"{path}: cload {found[0]!r} is not a SPICE number") from None
    if not load > 0:
        raise KitrefError(f"{path}: cload {found[0]} is not a load")
    return load


# ---------------------------------------------------------------- figures ---
def checked(found):
    """The bench's figures out of a run's; a missing or infinite one fails."""
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise KitrefError(f"figures missing: {', '.join(missing)}")
    bad = [name for name in FIGURES if not math.isfinite(found[name])]
    if bad:
        raise KitrefError(f"figures not finite: {', '.join(bad)}")
    return {name: found[name] for name in FIGURES}


def figures(output):
    """The bench's figures printed in an ngspice output; a garbled one fails."""
    try:
        return checked(spice.figures(output))
    except spice.SpiceError as error:
        raise KitrefError(str(error)) from None


# ---------------------------------------------------------------- Liberty ---
@dataclass(frozen=True)
class Group:
    kind: str
    arguments: tuple
    attributes: dict
    groups: tuple

    def find(self, kind, argument=None):
        return [group for group in self.groups
                if group.kind == kind and (argument is None or group.arguments[:1] == (argument,))]

    def one(self, kind, argument=None):
        found = self.find(kind, argument)
        if len(found) != 1:
            label = f"{kind} ({argument})" if argument else kind
            raise KitrefError(f"{self.kind} {' '.join(self.arguments)}: {len(found)} groups {label}, not one")
        return found[0]

    def attribute(self, name):
        values = self.attributes.get(name, [])
        if len(values) != 1:
            raise KitrefError(f"{self.kind} {' '.join(self.arguments)}: {len(values)} {name} attributes, not one")
        return values[0]


TOKEN = re.compile(r"""
    (?P<space>\s+ | \\[ \t]*\r?\n | /\*.*?\*/)
  | (?P<string>"[^"]*")
  | (?P<mark>[(){}:;,])
  | (?P<word>[^\s(){}:;,"\\]+)
""", re.X | re.S)


def tokens(text):
    items = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise KitrefError(f"Liberty line {line}: unreadable text {text[position:position + 20]!r}")
        position = match.end()
        if match.lastgroup == "space":
            continue
        word = match.group()
        items.append((match.lastgroup, word.strip('"') if match.lastgroup == "string" else word))
    return items


def parse_liberty(text):
    """The top group of a Liberty text with its attributes and groups."""
    items = tokens(text)
    position = 0

    def take(kind=None, word=None):
        nonlocal position
        if position >= len(items):
            raise KitrefError("Liberty text ends inside a statement")
        found = items[position]
        if (kind and found[0] != kind) or (word and found[1] != word):
            raise KitrefError(f"Liberty: expected {word or kind}, found {found[1]!r}")
        position += 1
        return found[1]

    def peek():
        return items[position][1] if position < len(items) else None

    def statement():
        name = take("word")
        if peek() == ":":
            take(word=":")
            parts = []
            while peek() != ";":
                parts.append(take())
            take(word=";")
            if not parts:
                raise KitrefError(f"Liberty: attribute {name} has no value")
            return name, " ".join(parts), None
        take(word="(")
        arguments = []
        while peek() != ")":
            if peek() == ",":
                take(word=",")
                continue
            arguments.append(take())
        take(word=")")
        if peek() == "{":
            take(word="{")
            attributes, groups = {}, []
            while peek() != "}":
                key, value, group = statement()
                if group is None:
                    attributes.setdefault(key, []).append(value)
                else:
                    groups.append(group)
            take(word="}")
            return name, None, Group(name, tuple(arguments), attributes, tuple(groups))
        take(word=";")
        return name, tuple(arguments), None

    _, _, top = statement()
    if top is None or position != len(items):
        raise KitrefError("Liberty: the text is not one group")
    return top


def unit(text):
    """A Liberty unit such as 1ns or 1pf, in seconds or farads."""
    match = re.fullmatch(r"\s*([\d.]+)\s*(ps|ns|ff|pf)\s*", text, re.I)
    if not match:
        raise KitrefError(f"Liberty unit {text!r} is not one of {', '.join(UNITS)}")
    return float(match.group(1)) * UNITS[match.group(2).lower()]


def numbers(text):
    try:
        values = [float(part) for part in text.split(",")]
    except ValueError:
        raise KitrefError(f"Liberty list {text[:40]!r} is garbled") from None
    if not values or not all(math.isfinite(value) for value in values):
        raise KitrefError(f"Liberty list {text[:40]!r} is garbled")
    return values


def table(library, group):
    """index_1, index_2 and rows of a two-variable lookup table, in library units."""
    if not group.arguments:
        raise KitrefError(f"{group.kind} table names no template")
    template = library.one("lu_table_template", group.arguments[0])
    variables = (template.attribute("variable_1"), template.attribute("variable_2"))
    if variables != VARIABLES:
        raise KitrefError(f"template {group.arguments[0]} runs over {', '.join(variables)}")
    source = group if "index_1" in group.attributes else template
    first = numbers(source.attribute("index_1")[0])
    second = numbers(source.attribute("index_2")[0])
    rows = [numbers(row) for row in group.attribute("values")]
    if len(rows) != len(first) or any(len(row) != len(second) for row in rows):
        raise KitrefError(f"{group.kind} table is {len(rows)} rows for {len(first)} x {len(second)} indices")
    for index in (first, second):
        if any(later <= earlier for earlier, later in zip(index, index[1:])):
            raise KitrefError(f"{group.kind} index does not rise")
    return first, second, rows


def along(index, values, point):
    """Linear interpolation inside an index; a point outside it fails."""
    if not index[0] <= point <= index[-1]:
        raise KitrefError(f"{point:.4g} lies outside the table ({index[0]:.4g} to {index[-1]:.4g})")
    for low, high, start, stop in zip(index, index[1:], values, values[1:]):
        if low <= point <= high:
            return start + (stop - start) * (point - low) / (high - low)
    return values[0]


@dataclass(frozen=True)
class Reference:
    corner: str
    transition: float       # s
    rise: float             # s, CLK rising to Q rising
    fall: float             # s, CLK rising to Q falling
    clock_rise: float       # F, CLK pin capacitance
    clock_fall: float       # F


def reference(text, corner, load):
    """Clock-to-Q of the flip-flop from its Liberty at the given load, and its CLK pin capacitance."""
    library = parse_liberty(text)
    where = spice.corner(corner)
    try:
        voltage = float(library.attribute("nom_voltage"))
        temperature = float(library.attribute("nom_temperature"))
    except ValueError:
        raise KitrefError("Liberty nominal voltage or temperature is garbled") from None
    if not (math.isclose(voltage, where.vdd) and math.isclose(temperature, where.temp)):
        raise KitrefError(f"Liberty is for {voltage} V, {temperature} C, corner {corner} is "
                          f"{where.vdd} V, {where.temp} C")
    second = unit(library.attribute("time_unit"))
    farad = unit("".join(library.attribute("capacitive_load_unit")))

    cell = library.one("cell", CELL)
    arcs = [timing for timing in cell.one("pin", "Q").find("timing")
            if timing.attributes.get("related_pin") == ["CLK"]
            and timing.attributes.get("timing_type") == ["rising_edge"]]
    if len(arcs) != 1:
        raise KitrefError(f"{CELL}: {len(arcs)} rising CLK to Q arcs, not one")

    # Rows are read at the fastest input transition, the one nearest the 20 ps
    # CLK edge of the bench.
    delays, fastest = {}, set()
    for kind in ("cell_rise", "cell_fall"):
        transitions, loads, rows = table(library, arcs[0].one(kind))
        delays[kind] = along(loads, rows[0], load / farad) * second
        fastest.add(transitions[0])
    if len(fastest) != 1:
        raise KitrefError(f"{CELL}: the rise and fall tables start at different input transitions")

    clock = cell.one("pin", "CLK")
    try:
        pins = [float(clock.attribute(name)) * farad for name in ("rise_capacitance", "fall_capacitance")]
    except ValueError:
        raise KitrefError(f"{CELL}: CLK capacitance is garbled") from None
    return Reference(corner, fastest.pop() * second, delays["cell_rise"], delays["cell_fall"], *pins)


# ---------------------------------------------------------------- checks ----
def judge(corner, clock, found, kit):
    """Faults of one run: the clock charge against its second readings, the delays against the Liberty."""
    label = f"{corner} {clock / 1e6:g} MHz"
    faults = []
    base = found["clock_ff"]
    if not base > 0:
        faults.append(f"{label}: clock_ff {base:.4g} fF is not a charge drawn")
    else:
        for name in ("meter_ff", "clock_capture_ff"):
            if abs(found[name] / base - 1) > CHARGE_TOLERANCE:
                faults.append(f"{label}: {name} {found[name]:.4g} fF disagrees with clock_ff {base:.4g} fF")
    for name, liberty in (("rise_ps", kit.rise), ("fall_ps", kit.fall)):
        ratio = found[name] * 1e-12 / liberty
        if not 1 / DELAY_RATIO <= ratio <= DELAY_RATIO:
            faults.append(f"{label}: {name} {found[name]:.1f} ps is {ratio:.3g} times the Liberty's "
                          f"{liberty * 1e12:.1f} ps")
    if (found["rise_ps"] > found["fall_ps"]) != (kit.rise > kit.fall):
        faults.append(f"{label}: the slower Q edge is not the Liberty's")
    return faults


def load_power(corner, clock, load):
    """Power drawn from VDD by the loads on Q and Q_N, in uW."""
    # Each output flips once a period and rises every second one, so the two
    # together draw cload VDD^2 a period.
    return load * spice.corner(corner).vdd ** 2 * clock * 1e6


def judge_power(corner, clock, load, loaded, unloaded):
    """Faults of the loaded less the unloaded power against the load's own."""
    expected = load_power(corner, clock, load)
    drawn = loaded - unloaded
    if abs(drawn / expected - 1) > POWER_TOLERANCE:
        return [f"{corner} {clock / 1e6:g} MHz: the load draws {drawn:.2f} uW, not {expected:.2f} uW"]
    return []


# ---------------------------------------------------------------- runs ------
@dataclass
class Study:
    load: float                                     # F
    kits: dict
    results: dict = field(default_factory=dict)     # (corner, clock) at the rated load
    unloaded: dict = field(default_factory=dict)    # (corner, clock) with no load
    seconds: dict = field(default_factory=dict)     # (corner, clock, load)
    faults: list = field(default_factory=list)


def deck_parameters(clock, load):
    return {"fclk": f"{clock:g}", "cload": f"{load:g}"}


def simulate(corner, clock, folder, cell, load):
    started = monotonic()
    found = spice.run(BENCH, spice.corner(corner), folder, cells=[cell],
                      params=deck_parameters(clock, load), expected=FIGURES)
    return checked(found), monotonic() - started


def study(out, corners=CORNERS, clocks=CLOCKS):
    """Every corner and clock at the rated load, and the power check without load."""
    cell = netlist()
    load = rated_load()
    kits = {corner: reference(kit_file("lib", LIBERTY[corner]).read_text(), corner, load) for corner in corners}
    done = Study(load, kits)

    jobs = [(corner, clock, load) for corner in corners for clock in clocks] + [(*UNLOADED, 0.0)]

    def one(job):
        corner, clock, farads = job
        folder = Path(out) / f"{corner}_{clock / 1e6:g}mhz_{farads * 1e15:g}ff"
        try:
            return job, simulate(corner, clock, folder, cell, farads), None
        except (spice.SpiceError, KitrefError) as error:
            return job, None, str(error)

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        for job, result, error in pool.map(one, jobs):
            corner, clock, farads = job
            if error:
                done.faults.append(f"{corner} {clock / 1e6:g} MHz, {farads * 1e15:g} fF: {error}")
                continue
            found, done.seconds[job] = result
            if farads:
                done.results[corner, clock] = found
                done.faults += judge(corner, clock, found, kits[corner])
            else:
                done.unloaded[corner, clock] = found

    if UNLOADED in done.results and UNLOADED in done.unloaded:
        done.faults += judge_power(*UNLOADED, load, done.results[UNLOADED]["power_uw"],
                                   done.unloaded[UNLOADED]["power_uw"])
    else:
        done.faults.append(f"{UNLOADED[0]} {UNLOADED[1] / 1e6:g} MHz: the load power was not compared")
    return done


# ---------------------------------------------------------------- report ----
def tables(done):
    runs = [(corner, clock) for corner in CORNERS for clock in CLOCKS if (corner, clock) in done.results]
    lines = [f"{CELL} with {done.load * 1e15:g} fF on Q and Q_N. clock_ff is taken on the falling CLK edges, "
             "which do not capture, and clock_capture_ff on the rising edges.",
             f"{'figure':<18}" + "".join(f"{corner + ' ' + format(clock / 1e6, 'g') + ' MHz':>14}"
                                         for corner, clock in runs)]
    for name in FIGURES:
        lines.append(f"{name:<18}" + "".join(f"{done.results[run][name]:>14.2f}" for run in runs))
    lines.append(f"{'seconds':<18}" + "".join(f"{done.seconds[(*run, done.load)]:>14.1f}" for run in runs))

    lines += ["", f"Liberty of {CELL} at the same load and its fastest input transition",
              f"{'corner':<8}{'transition ps':>15}{'rise ps':>10}{'fall ps':>10}{'CLK rise fF':>13}{'CLK fall fF':>13}"]
    for corner, kit in done.kits.items():
        lines.append(f"{corner:<8}{kit.transition * 1e12:>15.1f}{kit.rise * 1e12:>10.1f}{kit.fall * 1e12:>10.1f}"
                     f"{kit.clock_rise * 1e15:>13.2f}{kit.clock_fall * 1e15:>13.2f}")

    lines += ["", "Load power, loaded less unloaded run, against cload VDD^2 fclk",
              f"{'corner':<8}{'MHz':>6}{'loaded uW':>11}{'unloaded uW':>13}{'drawn uW':>10}{'expected uW':>13}"
              f"{'seconds':>9}"]
    for run, found in done.unloaded.items():
        loaded = done.results.get(run, {}).get("power_uw", math.nan)
        lines.append(f"{run[0]:<8}{run[1] / 1e6:>6g}{loaded:>11.2f}{found['power_uw']:>13.2f}"
                     f"{loaded - found['power_uw']:>10.2f}{load_power(*run, done.load):>13.2f}"
                     f"{done.seconds[(*run, 0.0)]:>9.1f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="deskew_ring.kitref")
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    try:
        done = study(Path(args.out))
    except (spice.SpiceError, KitrefError) as error:
        print(f"kitref: {error}", file=sys.stderr)
        return 1
    print(tables(done))
    for line in done.faults:
        print(f"kitref: {line}", file=sys.stderr)
    return 1 if done.faults else 0


if __name__ == "__main__":
    sys.exit(main())
