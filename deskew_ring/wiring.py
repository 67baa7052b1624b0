# ============================================================================
# wiring.py   wiring capacitance by net of an extracted netlist
# ============================================================================
import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import spice

CELL = "dr_csl_saff"
FEMTO = 1e-15

SCALE = {
    "t":   1e12,
    "g":   1e9,
    "meg": 1e6,
    "k":   1e3,
    "mil": 25.4e-6,
    "m":   1e-3,
    "u":   1e-6,
    "n":   1e-9,
    "p":   1e-12,
    "f":   1e-15,
    "a":   1e-18,
}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?", re.I)

# Nets under the core's mirror, in the extraction's lower case. CLK, TAIL, X
# and VB map to themselves, and D, QN and Q swap with their partners.
OUTPUTS = ("out", "outb")
SELF_MAPPED = ("clk", "tail", "x", "vb")
SWAPPED = (("d", "db"), ("qn", "qbn"), ("q", "qb"))
LATCH = ("qn", "qbn")
REQUIRED = OUTPUTS + SELF_MAPPED + tuple(net for pair in SWAPPED for net in pair)


class WiringError(RuntimeError):
    pass


@dataclass(frozen=True)
class Capacitor:
    name: str
    first: str
    second: str
    farads: float


@dataclass(frozen=True)
class Netlist:
    cell: str
    nets: frozenset
    capacitors: tuple

    def load(self, net):
        """Every capacitor with net at one end, in F."""
        net = net.lower()
        return sum(item.farads for item in self.capacitors if net in (item.first, item.second))

    def coupling(self, first, second):
        """Sum of the capacitors between two nets, in F (0 for none)."""
        wanted = {first.lower(), second.lower()}
        return sum(item.farads for item in self.capacitors if {item.first, item.second} == wanted)

    def total(self):
        return sum(item.farads for item in self.capacitors)


# ---------------------------------------------------------------- parsing ---
def value(text):
    """A SPICE number with an optional scale factor, finite."""
    match = VALUE.fullmatch(text)
    if not match:
        raise ValueError(text)
    number = float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(number):
        raise ValueError(text)
    return number


def logical_lines(text):
    """(line number, fields) with '+' continuations joined and comments dropped."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise WiringError(f"line {number}: continuation with nothing before it")
            lines[-1][1].extend(stripped[1:].split())
            continue
        lines.append((number, stripped.split()))
    return lines


def nodes(fields):
    """Nets that an element line connects."""
    kind = fields[0][0].lower()
    if kind in "rlvid":
        return fields[1:3]
    if kind == "m":
        return fields[1:5]
    if kind == "x":
        # the last plain field is the subcircuit's name
        return [field for field in fields[1:] if "=" not in field][:-1]
    return []


def read_netlist(path, cell=CELL):
    """Capacitors and nets of the one subcircuit of an extracted netlist."""
    path = Path(path)
    lines = logical_lines(spice.text_file(path, WiringError))
    if not lines:
        raise WiringError(f"{path}: empty netlist")

    name = None
    closed = False
    nets = set()
    capacitors = []
    for number, fields in lines:
        word = fields[0].lower()
        where = f"{path}: line {number}"

        if word == ".subckt":
            if name is not None:
                raise WiringError(f"{where}: a second .subckt; the netlist must be flat")
            if len(fields) < 2:
                raise WiringError(f"{where}: .subckt without a name")
            if fields[1].lower() != cell.lower():
                raise WiringError(f"{where}: .subckt {fields[1]} is not {cell}")
            name = fields[1]
            nets.update(field.lower() for field in fields[2:] if "=" not in field)
            continue
        if word == ".ends":
            if name is None or closed:
                raise WiringError(f"{where}: .ends without a .subckt")
            closed = True
            continue
        if word.startswith("."):
            continue

        if name is None or closed:
            raise WiringError(f"{where}: element {fields[0]} outside .subckt {cell}")
        if word.startswith("c"):
            if len(fields) != 4:
                raise WiringError(f"{where}: capacitor is not NAME NODE NODE VALUE: {' '.join(fields)}")
            try:
                farads = value(fields[3])
            except ValueError:
                raise WiringError(f"{where}: capacitor value {fields[3]!r} is not a number") from None
            first, second = fields[1].lower(), fields[2].lower()
            capacitors.append(Capacitor(fields[0], first, second, farads))
            nets.update((first, second))
            continue
        nets.update(field.lower() for field in nodes(fields))

    if name is None:
        raise WiringError(f"{path}: no .subckt {cell}")
    if not closed:
        raise WiringError(f"{path}: .subckt {name} has no .ends")
    if not capacitors:
        raise WiringError(f"{path}: no capacitors in .subckt {name}")
    return Netlist(name, frozenset(nets), tuple(capacitors))


# ---------------------------------------------------------------- figures ---
def figures(netlist):
    """Wiring figures of the CSL-SAFF, in fF."""
    missing = [net for net in REQUIRED if net not in netlist.nets]
    if missing:
        raise WiringError(f".subckt {netlist.cell} has no net {', '.join(missing)}")

    load, coupling = netlist.load, netlist.coupling
    out, outb = OUTPUTS
    found = {
        "out_ff":       load(out),
        "outb_ff":      load(outb),
        "out_apart_ff": abs(load(out) - load(outb)),
    }
    for net in SELF_MAPPED:
        found[f"{net}_apart_ff"] = abs(coupling(net, out) - coupling(net, outb))
    for first, second in SWAPPED:
        found[f"{first}_pair_apart_ff"] = abs(coupling(first, out) + coupling(second, out)
                                              - coupling(first, outb) - coupling(second, outb))

    # MK1 and MK2 cancel the kickback in every decision, not on the paired
    # sum, so each latch node is held to OUT against OUTB on its own.
    for net in LATCH:
        found[f"{net}_out_apart_ff"] = abs(coupling(net, out) - coupling(net, outb))

    found["qn_ff"] = load("qn")
    found["qbn_ff"] = load("qbn")
    found["qn_apart_ff"] = abs(load("qn") - load("qbn"))
    found["clk_ff"] = load("clk")
    found["all_ff"] = netlist.total()
    return {name: farads / FEMTO for name, farads in found.items()}


# ---------------------------------------------------------------- command ---
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m deskew_ring.wiring",
                                     description="Wiring capacitance by net of an extracted netlist, in fF.")
    parser.add_argument("netlist", nargs="?", help="extracted netlist (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--cell", default=CELL, help=f"subcircuit to read (default: {CELL})")
    options = parser.parse_args(argv)

    try:
        path = options.netlist or os.environ.get("SIGNOFF_NETLIST")
        if not path:
            raise WiringError("no netlist: SIGNOFF_NETLIST is not set and no path was given")
        found = figures(read_netlist(path, options.cell))
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1

    for name, femtofarads in found.items():
        print(f"{name} = {femtofarads:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
