# ============================================================================
# junctions.py   MOS junctions of Magic's extracted netlist
# ============================================================================
import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import sizing, spice, wiring

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "dr_csl_saff.spice"
SCHEMATIC = sizing.SCHEMATIC
DEVICES = "MK1,MK2"

RAILS = ("vdd", "vss")
MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$", re.I)
JUNCTIONS = ("ad", "as", "pd", "ps")
FACTOR = 2.0            # source area against drain area of one extracted device
SAME_WIDTH = 1e-6       # um, extracted widths against the schematic
NONE = "no MOS off the rails has drain and source on one net"


class JunctionError(RuntimeError):
    pass


@dataclass(frozen=True)
class Mos:
    name: str
    drain: str
    gate: str
    source: str
    width: float              # um
    length: float             # um
    drain_area: float         # um2
    source_area: float        # um2
    drain_perimeter: float    # um
    source_perimeter: float   # um

    @property
    def shorted(self):
        return self.drain.lower() == self.source.lower() and self.drain.lower() not in RAILS


# ---------------------------------------------------------------- netlist ---
def words(line):
    """Instance name, nodes and key=value parameters of one X line."""
    parts = line.split()
    keys = {}
    nodes = []
    for part in parts[1:]:
        if "=" in part:
            key, _, value = part.partition("=")
            if not value:
                raise JunctionError(f"garbled parameter {part!r} in: {line.strip()}")
            keys[key.lower()] = value
        else:
            nodes.append(part)
    return parts[0], nodes, keys


def number(name, keys, key, scale):
    try:
        return wiring.value(keys[key]) / scale
    except ValueError:
        raise JunctionError(f"{name}: {key}={keys[key]} is not a number") from None


def device(line):
    """The MOS of one X line, or None for any other subcircuit."""
    name, nodes, keys = words(line)
    if not nodes or not MOS.match(nodes[-1]):
        return None
    if len(nodes) != 5:
        raise JunctionError(f"{name} needs four nets and a model: {line.strip()}")
    missing = [key for key in ("w", "l") + JUNCTIONS if key not in keys]
    if missing:
        raise JunctionError(f"{name} has no {', '.join(missing)}: {line.strip()}")
    drain, gate, source, _, _ = nodes
    return Mos(name, drain, gate, source,
               number(name, keys, "w", 1e-6), number(name, keys, "l", 1e-6),
               number(name, keys, "ad", 1e-12), number(name, keys, "as", 1e-12),
               number(name, keys, "pd", 1e-6), number(name, keys, "ps", 1e-6))


def read_netlist(path):
    """Every MOS of the netlist, in the order of its lines."""
    path = Path(path)
    text = spice.text_file(path, JunctionError)
    if not any(line.strip().lower().startswith(".subckt") for line in text.splitlines()):
        raise JunctionError(f"{path}: no subcircuit")

    found = []
    for line in text.replace("\n+", " ").splitlines():
        if line[:1].upper() == "X":
            mos = device(line)
            if mos is not None:
                found.append(mos)
    return found


# ---------------------------------------------------------------- checks ----
def shorted(devices):
    return [mos for mos in devices if mos.shorted]


def within(drain_area, source_area, factor=FACTOR):
    """Both junctions drawn and neither more than factor times the other."""
    if drain_area <= 0 or source_area <= 0:
        return False
    return max(drain_area, source_area) <= factor * min(drain_area, source_area)


def schematic_device(drawn, name, schematic):
    key = name.upper() if name.upper().startswith("X") else "X" + name.upper()
    if key not in drawn:
        raise JunctionError(f"{schematic}: no device {name}")
    return drawn[key]


def matched(devices, drawn):
    """Extracted devices of one schematic device, by its gate and drain nets.
    Magic may swap drain and source, so the drain is sought on either."""
    drain, gate = drawn.nets[0].lower(), drawn.nets[1].lower()
    found = [mos for mos in devices
             if mos.gate.lower() == gate and drain in (mos.drain.lower(), mos.source.lower())]
    label = f"{drawn.name[1:]} (gate {drawn.nets[1]}, drain {drawn.nets[0]})"
    if not found:
        raise JunctionError(f"{label} matches no MOS of the netlist")
    width = sum(mos.width for mos in found)
    if abs(width - drawn.width) > SAME_WIDTH:
        names = " ".join(mos.name for mos in found)
        raise JunctionError(f"{label} matches {names}, {width:g} um wide against {drawn.width:g} um drawn")
    return found


# ---------------------------------------------------------------- report ----
def shorted_table(devices):
    if not devices:
        return [NONE]
    lines = ["MOS off the rails with drain and source on one net",
             "",
             f"{'device':8s}{'drain':8s}{'gate':8s}{'w':>7s}{'l':>7s}{'ad':>9s}{'as':>9s}{'pd':>8s}{'ps':>8s}"]
    for mos in devices:
        lines.append(f"{mos.name:8s}{mos.drain:8s}{mos.gate:8s}{mos.width:7.3g}{mos.length:7.3g}"
                     f"{mos.drain_area:9.4g}{mos.source_area:9.4g}"
                     f"{mos.drain_perimeter:8.4g}{mos.source_perimeter:8.4g}")
    return lines


def named_table(rows):
    lines = [f"Named devices by gate and drain in the schematic, as within a factor of {FACTOR:g} of ad",
             "",
             f"{'device':8s}{'line':8s}{'drain':8s}{'gate':8s}{'source':8s}{'w':>7s}{'ad':>9s}{'as':>9s}"
             f"{'pd':>8s}{'ps':>8s}{'as/ad':>8s}  within"]
    for name, mos in rows:
        ratio = f"{mos.source_area / mos.drain_area:8.3g}" if mos.drain_area > 0 else f"{'-':>8s}"
        verdict = "yes" if within(mos.drain_area, mos.source_area) else "no"
        lines.append(f"{name:8s}{mos.name:8s}{mos.drain:8s}{mos.gate:8s}{mos.source:8s}{mos.width:7.3g}"
                     f"{mos.drain_area:9.4g}{mos.source_area:9.4g}"
                     f"{mos.drain_perimeter:8.4g}{mos.source_perimeter:8.4g}{ratio}  {verdict}")
    return lines


# ---------------------------------------------------------------- command ---
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m deskew_ring.junctions")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--schematic", default=str(SCHEMATIC))
    parser.add_argument("--devices", default=DEVICES,
                        help="schematic devices whose junctions are set beside their drain's")
    args = parser.parse_args(argv)
    names = [name.strip() for name in args.devices.split(",") if name.strip()]

    try:
        devices = read_netlist(args.netlist)
        drawn = sizing.read_schematic(args.schematic) if names else {}
        rows = [(name.upper(), mos) for name in names
                for mos in matched(devices, schematic_device(drawn, name, args.schematic))]
    except (JunctionError, sizing.SizingError) as error:
        print(f"junctions: {error}", file=sys.stderr)
        return 1

    # A shorted device is a figure of the layout, not a failure of the check
    lines = [f"netlist   {args.netlist}"]
    if rows:
        lines.append(f"schematic {args.schematic}")
    lines += ["w and l in um, areas in um2, perimeters in um", ""] + shorted_table(shorted(devices))
    if rows:
        lines += [""] + named_table(rows)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
