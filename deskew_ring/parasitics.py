# ============================================================================
# parasitics.py   wiring table and wired schematic of dr_csl_saff
# ============================================================================
import argparse
import csv
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import spice, wiring
from .wiring import WiringError

ROOT = Path(__file__).resolve().parent.parent
CELL = wiring.CELL
NETLIST = ROOT / "build" / "extracted" / "dr_csl_saff.spice"
SCHEMATIC = ROOT / "cells" / "dr_csl_saff" / "dr_csl_saff.spice"
TABLE = ROOT / "cells" / "dr_csl_saff" / "wiring.csv"
SCALE = ROOT / "cells" / "dr_csl_saff" / "wiring_scale.toml"
WIRED = ROOT / "build" / "wired" / "dr_csl_saff.spice"
COMMAND = "python3 -m deskew_ring.parasitics"

FEMTO = wiring.FEMTO
RAILS = ("VDD", "VSS")
UNNAMED = "net_"                # Magic's name for a node without a label
RESISTOR = "rppd"
GROUND = "0"
HEADER = ["first", "second", "capacitance_ff"]
DECIMALS = 5                    # fF, Magic writes capacitors to 0.01 aF
PREFIX = "Cwire"


class ParasiticsError(RuntimeError):
    pass


def shown(path):
    """A path relative to the repository when it lies inside it."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def read_text(path, what):
    return spice.text_file(path, ParasiticsError, what)


def element_nodes(fields, where):
    """Nets of one element line, of a kind that a cell netlist holds."""
    kind = fields[0][0].lower()
    if kind == "c":
        found = fields[1:3]
    elif kind in "xmrlvid":
        found = wiring.nodes(fields)
    else:
        raise ParasiticsError(f"{where}: element {fields[0]} is of a kind that is not read")
    if len(found) < 2:
        raise ParasiticsError(f"{where}: element {fields[0]} has fewer than two nodes")
    return found


# ---------------------------------------------------------------- schematic -
@dataclass(frozen=True)
class Schematic:
    path: Path
    lines: tuple
    ends: int
    ports: tuple
    nets: tuple
    names: frozenset

    def spelling(self, net):
        """The schematic's spelling of a net in any case, or None."""
        for name in self.nets:
            if name.lower() == net.lower():
                return name
        return None

    def rank(self, net):
        """Nets in order of appearance with the rails last."""
        return (net in RAILS, self.nets.index(net))


def read_schematic(path, cell=CELL):
    """Ports, nets and the .ends line of one subcircuit of a schematic."""
    path = Path(path)
    text = read_text(path, "schematic")
    logical = wiring.logical_lines(text)

    start = ends = None
    ports = []
    nets = []
    names = set()
    for number, fields in logical:
        word = fields[0].lower()
        where = f"{path}: line {number}"
        inside = start is not None and ends is None

        if word == ".subckt":
            if inside:
                raise ParasiticsError(f"{where}: .subckt inside .subckt {cell}")
            if len(fields) > 1 and fields[1].lower() == cell.lower():
                if start is not None:
                    raise ParasiticsError(f"{where}: a second .subckt {cell}")
                start = number
                ports = [field for field in fields[2:] if "=" not in field]
                nets.extend(ports)
            continue
        if word == ".ends":
            if inside:
                ends = number - 1
            continue
        if not inside or word.startswith("."):
            continue

        names.add(fields[0].lower())
        for node in element_nodes(fields, where):
            if node.lower() not in (net.lower() for net in nets):
                nets.append(node)

    if start is None:
        raise ParasiticsError(f"{path}: no .subckt {cell}")
    if ends is None:
        raise ParasiticsError(f"{path}: .subckt {cell} has no .ends")
    missing = [rail for rail in RAILS if rail not in nets]
    if missing:
        raise ParasiticsError(f"{path}: .subckt {cell} has no rail {', '.join(missing)}")
    return Schematic(path, tuple(text.splitlines()), ends, tuple(ports), tuple(nets), frozenset(names))


# ---------------------------------------------------------------- table -----
@dataclass(frozen=True)
class Row:
    first: str
    second: str
    femtofarads: float


@dataclass(frozen=True)
class Table:
    cell: str
    rows: tuple
    left_out: int
    left_out_femtofarads: float

    def load(self, net):
        """Every capacitor of the table with net at one end, in fF."""
        return sum(row.femtofarads for row in self.rows if net in (row.first, row.second))

    def total(self):
        return sum(row.femtofarads for row in self.rows)


def roles(path):
    """How each node of the extraction is connected, apart from capacitors:
    'port', 'resistor' (an end of an rppd segment), 'float' (Magic's
    resistor to node 0 on a floating node) or 'device'."""
    found = {}
    inside = False
    for number, fields in wiring.logical_lines(read_text(path, "netlist")):
        word = fields[0].lower()
        if word == ".subckt":
            inside = True
            for port in fields[2:]:
                if "=" not in port:
                    found.setdefault(port.lower(), set()).add("port")
            continue
        if word == ".ends":
            inside = False
            continue
        if not inside or word.startswith(".") or word.startswith("c"):
            continue

        nodes = [node.lower() for node in element_nodes(fields, f"{path}: line {number}")]
        model = fields[len(nodes) + 1].lower() if word.startswith("x") else ""
        if model == RESISTOR:
            marks = [(nodes[0], "resistor"), (nodes[1], "resistor")] + [(node, "device") for node in nodes[2:]]
        elif word.startswith("r") and GROUND in nodes[:2]:
            marks = [(node, "float") for node in nodes[:2] if node != GROUND]
        else:
            marks = [(node, "device") for node in nodes]
        for node, role in marks:
            found.setdefault(node, set()).add(role)
    return found


def resistor_nodes(netlist, connections):
    """Unnamed nodes that belong to the rppd resistor alone: the ends of its
    inner segments, and the floating bodies of the segments, which couple to
    those ends."""
    inner = {node for node, marks in connections.items()
             if node.startswith(UNNAMED) and marks == {"resistor"}}
    bodies = set()
    for item in netlist.capacitors:
        for node, other in ((item.first, item.second), (item.second, item.first)):
            if (node.startswith(UNNAMED) and other in inner
                    and connections.get(node, {"float"}) <= {"float"}):
                bodies.add(node)
    return inner | bodies


def build_table(netlist_path, schematic, cell=CELL):
    """Capacitors of the extraction summed by pair of schematic nets."""
    netlist = wiring.read_netlist(netlist_path, cell)
    connections = roles(netlist_path)
    resistor = resistor_nodes(netlist, connections)

    nodes = set(connections)
    nodes.update(item.first for item in netlist.capacitors)
    nodes.update(item.second for item in netlist.capacitors)
    unknown = sorted(node for node in nodes - resistor if schematic.spelling(node) is None)
    if unknown:
        raise ParasiticsError(f"{netlist_path}: node {', '.join(unknown)} is neither a net of "
                              f"{schematic.path} nor a node of the bias resistor")

    pairs = {}
    left_out = []
    for item in netlist.capacitors:
        if item.farads < 0:
            raise ParasiticsError(f"{netlist_path}: capacitor {item.name} is negative ({item.farads:g} F)")
        if item.first in resistor or item.second in resistor:
            left_out.append(item.farads)
            continue
        first, second = sorted((schematic.spelling(item.first), schematic.spelling(item.second)),
                               key=schematic.rank)
        if first == second:
            raise ParasiticsError(f"{netlist_path}: capacitor {item.name} has both ends on {first}")
        pairs[first, second] = pairs.get((first, second), 0.0) + item.farads

    seen = {net for pair in pairs for net in pair}
    missing = [net for net in schematic.nets if net not in RAILS and net not in seen]
    if missing:
        raise ParasiticsError(f"{netlist_path}: {', '.join(missing)}: "
                              f"{'a net' if len(missing) == 1 else 'nets'} that the extraction lacks")

    rows = tuple(Row(first, second, farads / FEMTO)
                 for (first, second), farads in sorted(pairs.items(),
                                                       key=lambda item: tuple(map(schematic.rank, item[0]))))
    return Table(netlist.cell, rows, len(left_out), sum(left_out) / FEMTO)


def write_table(path, table, netlist_path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        stream.write(f"# Generated by `{COMMAND} table` from the netlist that `signoff extract` writes "
                     f"({shown(netlist_path)}), cell {table.cell}.\n")
        stream.write(f"# The {table.left_out} capacitors at the inner and body nodes of the bias resistor are "
                     f"left out ({table.left_out_femtofarads:.{DECIMALS}f} fF in all), because those nodes "
                     f"carry DC only.\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(HEADER)
        writer.writerows([row.first, row.second, f"{row.femtofarads:.{DECIMALS}f}"] for row in table.rows)


def plain_number(text):
    """A plain number of the table, without a SPICE scale factor."""
    match = wiring.VALUE.fullmatch(text)
    if not match or match.group(2):
        raise ValueError(text)
    return wiring.value(text)


def read_table(path):
    """Rows of a wiring table, each pair once."""
    path = Path(path)
    text = read_text(path, "table")

    rows = []
    pairs = set()
    header = False
    for number, line in enumerate(text.splitlines(), start=1):
        where = f"{path}: line {number}"
        if line.startswith("#"):
            continue
        fields = next(csv.reader([line]), [])
        if not header:
            if fields != HEADER:
                raise ParasiticsError(f"{where}: header is not {','.join(HEADER)}")
            header = True
            continue

        if len(fields) != len(HEADER):
            raise ParasiticsError(f"{where}: {len(fields)} columns, not {len(HEADER)}")
        first, second, value = (field.strip() for field in fields)
        if not first or not second:
            raise ParasiticsError(f"{where}: a net name is empty")
        try:
            femtofarads = plain_number(value)
        except ValueError:
            raise ParasiticsError(f"{where}: capacitance {value!r} is not a finite number") from None
        if femtofarads < 0:
            raise ParasiticsError(f"{where}: capacitance {value} is negative")
        pair = frozenset((first.lower(), second.lower()))
        if len(pair) == 1:
            raise ParasiticsError(f"{where}: both ends on {first}")
        if pair in pairs:
            raise ParasiticsError(f"{where}: {first} and {second} are listed twice")
        pairs.add(pair)
        rows.append(Row(first, second, femtofarads))

    if not header:
        raise ParasiticsError(f"{path}: no header {','.join(HEADER)}")
    if not rows:
        raise ParasiticsError(f"{path}: no capacitors")
    return tuple(rows)


# ---------------------------------------------------------------- scale -----
@dataclass(frozen=True)
class Scale:
    default: float
    nets: dict
    reasons: dict


def positive(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ParasiticsError(f"{where}: scale {value!r} is not a positive finite number")
    return float(value)


def read_scale(path):
    """The default scale and the per-net scales of a scale file."""
    path = Path(path)
    try:
        found = tomllib.loads(read_text(path, "scale"))
    except tomllib.TOMLDecodeError as error:
        raise ParasiticsError(f"scale {path}: {error}") from None

    unknown = sorted(set(found) - {"default", "net"})
    if unknown:
        raise ParasiticsError(f"scale {path}: unknown key {', '.join(unknown)}")
    if "default" not in found:
        raise ParasiticsError(f"scale {path}: no default")
    default = positive(found["default"], f"scale {path}: default")

    entries = found.get("net", [])
    if not isinstance(entries, list):
        raise ParasiticsError(f"scale {path}: net is not a list of [[net]] tables")
    nets, reasons = {}, {}
    for index, entry in enumerate(entries, start=1):
        where = f"scale {path}: net entry {index}"
        if not isinstance(entry, dict) or set(entry) != {"name", "scale", "reason"}:
            raise ParasiticsError(f"{where}: needs exactly name, scale and reason")
        name, reason = entry["name"], entry["reason"]
        if not isinstance(name, str) or not name.strip():
            raise ParasiticsError(f"{where}: name is not a net name")
        if not isinstance(reason, str) or not reason.strip():
            raise ParasiticsError(f"{where}: reason is empty")
        if name.lower() in (net.lower() for net in nets):
            raise ParasiticsError(f"{where}: {name} is scaled twice")
        nets[name] = positive(entry["scale"], f"{where} ({name})")
        reasons[name] = reason
    return Scale(default, nets, reasons)


# ---------------------------------------------------------------- wiring ----
def factors(schematic, scale):
    """Scale of every schematic net; the rails take the default."""
    found = {net: scale.default for net in schematic.nets}
    for name, value in scale.nets.items():
        net = schematic.spelling(name)
        if net is None:
            raise ParasiticsError(f"scale entry for {name}, which is not a net of {schematic.path}")
        if net in RAILS:
            raise ParasiticsError(f"scale entry for the rail {net}; the rails take the default")
        found[net] = value
    return found


def wired_capacitors(schematic, rows, scale):
    """(name, first, second, femtofarads) of each row, scaled by the smaller
    scale of its two nets."""
    factor = factors(schematic, scale)
    capacitors = []
    for index, row in enumerate(rows):
        ends = [schematic.spelling(row.first), schematic.spelling(row.second)]
        for net, spelled in zip((row.first, row.second), ends):
            if spelled is None:
                raise ParasiticsError(f"table net {net} is not a net of .subckt {CELL} in {schematic.path}")
        name = f"{PREFIX}{index}"
        if name.lower() in schematic.names:
            raise ParasiticsError(f"{schematic.path}: already has an element {name}")
        capacitors.append((name, *ends, row.femtofarads * min(factor[ends[0]], factor[ends[1]])))
    return capacitors


def wired_text(schematic, rows, scale, table_path, scale_path):
    capacitors = wired_capacitors(schematic, rows, scale)
    widths = [max(len(item[column]) for item in capacitors) for column in range(3)]
    added = ["* ---------------------------------------------------------------- wiring ----"]
    added += [f"{name:{widths[0]}}  {first:{widths[1]}}  {second:{widths[2]}}  {femtofarads:.6g}f"
              for name, first, second, femtofarads in capacitors]

    first = (f"* Generated by `{COMMAND} schematic` from {shown(schematic.path)} with the wiring of "
             f"{shown(table_path)} scaled by {shown(scale_path)}")
    lines = list(schematic.lines)
    return "\n".join([first] + lines[:schematic.ends] + added + [""] + lines[schematic.ends:]) + "\n"


def write_wired(out, schematic_path=SCHEMATIC, table_path=TABLE, scale_path=SCALE):
    rows = read_table(table_path)
    scale = read_scale(scale_path)
    schematic = read_schematic(schematic_path)
    text = wired_text(schematic, rows, scale, table_path, scale_path)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return len(rows)


# ---------------------------------------------------------------- command ---
def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Wiring table and wired schematic of dr_csl_saff.")
    commands = parser.add_subparsers(dest="command", required=True)

    table = commands.add_parser("table", help="table of the wiring capacitors of the extracted netlist")
    table.add_argument("--netlist", default=str(NETLIST), help=f"extracted netlist (default: {shown(NETLIST)})")
    table.add_argument("--schematic", default=str(SCHEMATIC), help=f"schematic (default: {shown(SCHEMATIC)})")
    table.add_argument("--out", default=str(TABLE), help=f"table to write (default: {shown(TABLE)})")

    schematic = commands.add_parser("schematic", help="copy of the schematic with the scaled wiring")
    schematic.add_argument("--schematic", default=str(SCHEMATIC), help=f"source schematic (default: {shown(SCHEMATIC)})")
    schematic.add_argument("--table", default=str(TABLE), help=f"wiring table (default: {shown(TABLE)})")
    schematic.add_argument("--scale", default=str(SCALE), help=f"scale file (default: {shown(SCALE)})")
    schematic.add_argument("--out", default=str(WIRED), help=f"schematic to write (default: {shown(WIRED)})")
    options = parser.parse_args(argv)

    try:
        if options.command == "table":
            found = build_table(options.netlist, read_schematic(options.schematic))
            write_table(options.out, found, options.netlist)
            print(f"wrote {shown(options.out)}: {len(found.rows)} pairs, {found.total():.{DECIMALS}f} fF; "
                  f"{found.left_out} capacitors at the bias resistor left out, "
                  f"{found.left_out_femtofarads:.{DECIMALS}f} fF")
        else:
            count = write_wired(options.out, options.schematic, options.table, options.scale)
            print(f"wrote {shown(options.out)}: {count} capacitors")
    except (ParasiticsError, WiringError) as error:
        print(f"parasitics: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
