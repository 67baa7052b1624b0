# ============================================================================
# threshold.py   Vth of the cell's device sizes at study corners
# ============================================================================
import argparse
import csv
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spice
from .cell import read_params
from .devices import LayoutError

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "study" / "vth.sp"
PARAMS = ROOT / "cells" / "dr_csl_saff" / "params.toml"
OUT = ROOT / "build" / "study" / "vth"

DRAIN = 0.05            # V, abs(Vds) of every sweep
CRITERION = 100e-9      # A per square of W / L
JOBS = 3                # ngspice runs at once on the shared machine

SIGN = {"sg13_lv_nmos": +1, "sg13_lv_pmos": -1}
COLUMN = {"sg13_lv_nmos": "id_n", "sg13_lv_pmos": "id_p"}
HEADER = ["v-sweep", "id_n", "id_p"]
FIGURES = ("points", "supply", "vds_n", "vds_p", "width_um", "length_um")

# The architecture's threshold table is given for 1 um / 0.13 um devices, so
# that size is measured even when the cell no longer uses it.
REFERENCE = [("sg13_lv_nmos", 1.0, 0.13), ("sg13_lv_pmos", 1.0, 0.13)]


class ThresholdError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    corner: str
    model: str
    w: float
    l: float
    vth_cc: float
    vth_gm: float


# ---------------------------------------------------------------- sizes -----
def sizes(path=PARAMS, reference=True):
    """Distinct (model, width of one finger, length) of the cell's transistors, in um."""
    try:
        _, devices = read_params(path)
    except LayoutError as error:
        raise ThresholdError(str(error)) from None
    found = set(REFERENCE) if reference else set()
    for device in devices.values():
        if device["model"] in SIGN:
            found.add((device["model"], round(device["w"] / device["fingers"], 4), device["l"]))
    return sorted(found)


# ---------------------------------------------------------------- data ------
def read_sweep(path):
    """Sweep voltage and drain currents from the bench's wrdata file."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise ThresholdError(f"{path}: not found") from None
    except UnicodeDecodeError:
        raise ThresholdError(f"{path}: not a text file") from None
    if not lines:
        raise ThresholdError(f"{path}: empty")
    if lines[0] != HEADER:
        raise ThresholdError(f"{path}: header {' '.join(lines[0])!r} is not {' '.join(HEADER)!r}")
    if len(lines) == 1:
        raise ThresholdError(f"{path}: no data rows")

    table = []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ThresholdError(f"{path}: line {number} is garbled: {' '.join(fields)}") from None
        if len(values) != len(HEADER) or not all(math.isfinite(value) for value in values):
            raise ThresholdError(f"{path}: line {number} is garbled: {' '.join(fields)}")
        table.append(values)
    columns = np.array(table).T
    return columns[0], dict(zip(HEADER[1:], columns[1:]))


def magnitude(vgs, current, model):
    """abs(Id) of a sweep, checked for sign and for a rise at every step."""
    if model not in SIGN:
        raise ThresholdError(f"model {model} is not one of {', '.join(SIGN)}")
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(current, dtype=float)
    if vgs.ndim != 1 or vgs.shape != current.shape or len(vgs) < 3:
        raise ThresholdError(f"a sweep needs at least three (Vgs, Id) points, got {vgs.shape} and {current.shape}")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(current))):
        raise ThresholdError("the sweep holds a value that is not finite")
    if np.any(np.diff(vgs) <= 0):
        raise ThresholdError("abs(Vgs) does not rise at every step")

    size = SIGN[model] * current
    wrong = np.flatnonzero(size <= 0)
    if len(wrong):
        index = wrong[0]
        raise ThresholdError(f"{model}: drain current {current[index]:.4g} A at abs(Vgs) {vgs[index]:.4g} V "
                             f"has the wrong sign for this device type")
    falling = np.flatnonzero(np.diff(size) <= 0)
    if len(falling):
        index = falling[0] + 1
        raise ThresholdError(f"{model}: abs(Id) does not rise at abs(Vgs) {vgs[index]:.4g} V")
    return vgs, size


# ---------------------------------------------------------------- methods ---
def constant_current(vgs, current, model, width, length):
    """abs(Vgs) at which abs(Id) reaches 100 nA times W / L."""
    vgs, size = magnitude(vgs, current, model)
    if not (width > 0 and length > 0):
        raise ThresholdError(f"W / L of {width} / {length} um is not a size")
    target = CRITERION * width / length

    index = int(np.argmax(size >= target))
    if size[index] < target:
        raise ThresholdError(f"{model}: abs(Id) peaks at {size[-1]:.4g} A, below the criterion {target:.4g} A")
    if index == 0:
        raise ThresholdError(f"{model}: abs(Id) is {size[0]:.4g} A at the start of the sweep, "
                             f"already above the criterion {target:.4g} A")

    # log-linear between the bracketing points, exact on an exponential
    low, high = np.log(size[index - 1]), np.log(size[index])
    fraction = (np.log(target) - low) / (high - low)
    return float(vgs[index - 1] + fraction * (vgs[index] - vgs[index - 1]))


def max_gm(vgs, current, model, drain=DRAIN):
    """Tangent at the largest dId/dVgs extrapolated to Id = 0, less Vds / 2."""
    vgs, size = magnitude(vgs, current, model)
    gm = np.gradient(size, vgs)
    index = int(np.argmax(gm))
    if index in (0, len(gm) - 1):
        raise ThresholdError(f"{model}: gm is largest at the end of the sweep ({vgs[index]:.4g} V), "
                             f"so the sweep holds no maximum")
    return float(vgs[index] - size[index] / gm[index] - drain / 2)


# ---------------------------------------------------------------- runs ------
def folder_name(corner, model, width, length):
    return f"{corner}_{model}_{width:g}_{length:g}"


def measure(corner, model, width, length, out=OUT):
    """One bench run of one size at one corner, as a table row."""
    where = spice.corner(corner)
    if model not in SIGN:
        raise ThresholdError(f"model {model} is not one of {', '.join(SIGN)}")
    folder = Path(out) / folder_name(corner, model, width, length)
    data = folder / "vth.dat"

    # A sweep file left by an earlier run would be read if this run wrote none.
    data.unlink(missing_ok=True)
    figures = spice.run(BENCH, where, folder, params={"w": f"{width:g}u", "l": f"{length:g}u"},
                        expected=FIGURES)
    vgs, columns = read_sweep(data)

    checks = [
        ("points", len(vgs), figures["points"]),
        ("supply", where.vdd, figures["supply"]),
        ("nMOS drain bias", DRAIN, figures["vds_n"]),
        ("pMOS drain bias", DRAIN, figures["vds_p"]),
        ("width", width, figures["width_um"]),
        ("length", length, figures["length_um"]),
        ("sweep start", 0.0, vgs[0]),
        ("sweep end", where.vdd, vgs[-1]),
    ]
    for name, wanted, got in checks:
        if not math.isclose(wanted, got, rel_tol=1e-6, abs_tol=1e-9):
            raise ThresholdError(f"{folder}: {name} is {got:g}, not {wanted:g}")

    current = columns[COLUMN[model]]
    return Row(corner, model, width, length,
               constant_current(vgs, current, model, width, length),
               max_gm(vgs, current, model))


def extract(corners=tuple(spice.CORNERS), out=OUT, params=PARAMS, jobs=JOBS):
    """Both thresholds of every size at every corner."""
    for name in corners:
        spice.corner(name)
    if not 1 <= jobs <= JOBS:
        raise ThresholdError(f"{jobs} parallel runs asked, 1 to {JOBS} allowed")
    points = [(corner, *size) for corner in corners for size in sizes(params)]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(measure, *point, out) for point in points]
        return [future.result() for future in futures]


# ---------------------------------------------------------------- report ----
def write_csv(rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "model", "w_um", "l_um", "vth_cc_v", "vth_gm_v"])
        for row in rows:
            writer.writerow([row.corner, row.model, f"{row.w:g}", f"{row.l:g}",
                             f"{row.vth_cc:.5f}", f"{row.vth_gm:.5f}"])


def table(rows):
    lines = [f"{'corner':<9}{'model':<15}{'w (um)':>8}{'l (um)':>8}{'vth_cc (V)':>12}{'vth_gm (V)':>12}"]
    for row in rows:
        lines.append(f"{row.corner:<9}{row.model:<15}{row.w:>8.2f}{row.l:>8.2f}"
                     f"{row.vth_cc:>12.4f}{row.vth_gm:>12.4f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="deskew_ring.threshold")
    parser.add_argument("--corners", default=",".join(spice.CORNERS))
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--params", default=str(PARAMS))
    parser.add_argument("--jobs", type=int, default=JOBS)
    args = parser.parse_args(argv)
    corners = [name.strip() for name in args.corners.split(",")]
    try:
        rows = extract(corners, Path(args.out), args.params, args.jobs)
    except (ThresholdError, spice.SpiceError) as error:
        print(f"threshold: {error}", file=sys.stderr)
        return 1
    write_csv(rows, Path(args.out) / "vth.csv")
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
