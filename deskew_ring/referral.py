# ============================================================================
# referral.py   OUT node errors referred to the CSL-SAFF input
# ============================================================================
import argparse
import math
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import budget, spice, threshold, wiring
from .budget import BudgetError

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "csl_offset.sp"
CONFIG = ROOT / "signoff" / "saff.toml"
OUT = ROOT / "build" / "study" / "referral"

JOBS = 2                        # ngspice runs at once on the shared machine
EXTRA = budget.EXTRA            # fF, added from a node to VSS
SHIFT = budget.SHIFT            # V, delvto of MN1
CHARGE = 0.4                    # fC, drawn out of OUT at each falling edge of CLK
CHECKS = (-0.4, 0.2)            # fC, at the edge, for linearity
DELAYS = (0, 20, 40, 60, 80, 100, 130, 160, 190, 220)   # ps, pulse after the edge
LINEAR = 0.10                   # largest relative departure of a check charge
CHARGE_TOLERANCE = 0.01         # relative, delivered against asked charge
LAG_TOLERANCE = 1.0             # ps, pulse centre against its intended instant
COUPLINGS = (("clk", 0.3), ("x", 0.5), ("qn", 0.5))     # net and fF to OUT
COUPLING_TOLERANCE = 0.2        # of the load and charge terms' magnitudes
WORTH = 0.5                     # mV, input offset one wiring limit may be worth

# Internal nets are read through the instance, ports at the testbench
INSTANCE = "xdut"
PORTS = ("clk", "d", "db", "q", "qb")
SWING_NETS = wiring.OUTPUTS + wiring.SELF_MAPPED + tuple(net for pair in wiring.SWAPPED for net in pair)
WIRING_ROW = re.compile(r"^csl_wiring_\w+_(apart|pair|out)$")


class ReferralError(RuntimeError):
    pass


# ---------------------------------------------------------------- bench -----
def prepare(folder, bench=BENCH):
    """The bench with every relative include made absolute, since runs start in their own folder."""
    bench = Path(bench)
    try:
        text = bench.read_text()
    except FileNotFoundError:
        raise ReferralError(f"{bench}: not found") from None
    lines = []
    for line in text.splitlines():
        match = budget.INCLUDE.match(line)
        if match and not Path(match.group(1)).is_absolute():
            target = (bench.parent / match.group(1)).resolve()
            if not target.is_file():
                raise ReferralError(f"{bench}: included file {match.group(1)} not found")
            line = f".include {target}"
        lines.append(line)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / bench.name
    path.write_text("\n".join(lines) + "\n")
    return path


def netlist_part(bench):
    """The bench's title, stimulus and device, without its search."""
    text = Path(bench).read_text()
    blocks = re.findall(r"^\.control\b", text, re.M | re.I)
    if len(blocks) != 1:
        raise ReferralError(f"{bench}: expected one .control block, found {len(blocks)}")
    return re.split(r"^\.control\b", text, flags=re.M | re.I)[0]


# ---------------------------------------------------------------- copies ----
def copy_with_lines(folder, lines, schematic):
    """The schematic with extra lines just before its .ends."""
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(schematic).read_text().splitlines()
    ends = [index for index, line in enumerate(text) if line.strip().lower().startswith(".ends")]
    if len(ends) != 1:
        raise ReferralError(f"{schematic}: expected one .ends")
    text[ends[0]:ends[0]] = lines
    path = folder / Path(schematic).name
    path.write_text("\n".join(text) + "\n")
    return path


def charge_source(femtocoulombs, delay=0):
    """A pulse drawing the charge out of OUT over each falling edge of CLK, delay ps later."""
    # 1 ps ramps inside the edge keep the pulse centred on it, so the flat top
    # is 2 ps shorter than the edge and carries the charge over edge - 1 ps.
    start = "start - edge / 2" + (f" + {delay:g}p" if delay else "")
    return (f"Icharge OUT VSS pulse(0 {{{femtocoulombs:g}f / (edge - 1p)}} {{{start}}} 1p 1p {{edge - 2p}} "
            f"{{period}})")


def charge_check(folder, delay=0):
    """A control block that reports the charge and centre of the pulse of the decision under test."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "charge.spice"
    # The block runs before the search and ends with destroy all, so the
    # search's own vectors are made in the const plot as it expects.
    path.write_text(
        f"* charge: pulse on OUT against the falling edge of CLK\n"
        f".csparam charge_half = {{vdd / 2}}\n"
        f".csparam charge_delay = {delay:g}p\n"
        f".control\n"
        f"save v(clk) @i.{INSTANCE}.icharge[current]\n"
        f"tran 1p $&stop\n"
        f"let charge_current = @i.{INSTANCE}.icharge[current]\n"
        f"let charge_weighted = @i.{INSTANCE}.icharge[current] * time\n"
        f"meas tran charge_edge when v(clk)=$&charge_half fall=2\n"
        f"meas tran charge_split when v(clk)=$&charge_half rise=1\n"
        f"meas tran charge_drawn integ charge_current from=$&charge_split to=$&stop\n"
        f"meas tran charge_moment integ charge_weighted from=$&charge_split to=$&stop\n"
        f"let charge_fc = charge_drawn * 1e15\n"
        f"let charge_lag_ps = (charge_moment / charge_drawn - charge_edge - charge_delay) * 1e12\n"
        f"print charge_fc charge_lag_ps\n"
        f"destroy all\n"
        f".endc\n")
    return path


def copy_with_charge(folder, femtocoulombs, schematic, delay=0):
    cell = copy_with_lines(folder, [charge_source(femtocoulombs, delay)], schematic)
    return cell, charge_check(folder, delay)


# ---------------------------------------------------------------- runs ------
@dataclass(frozen=True)
class Job:
    name: str
    corner: str
    folder: Path
    cells: tuple
    shift: object = None
    charge: object = None


@dataclass(frozen=True)
class Result:
    name: str
    corner: str
    figures: dict
    seconds: float

    @property
    def offset(self):
        return self.figures["search_mv"]


def check_charge(figures, asked, where=""):
    for name in ("charge_fc", "charge_lag_ps"):
        if name not in figures or not math.isfinite(figures[name]):
            raise ReferralError(f"{where}: {name} is missing")
    if not math.isclose(figures["charge_fc"], asked, rel_tol=CHARGE_TOLERANCE):
        raise ReferralError(f"{where}: the pulse delivered {figures['charge_fc']:.4f} fC, not {asked:g} fC")
    if abs(figures["charge_lag_ps"]) > LAG_TOLERANCE:
        raise ReferralError(f"{where}: the pulse centre lies {figures['charge_lag_ps']:.2f} ps off its instant")


def read_search(output, where="", shift=None, charge=None):
    """Figures of one csl_offset run, which fails on a missing, unparsed or inconsistent one."""
    expected = budget.SEARCH_FIGURES
    if shift is not None:
        expected += ("shifted_delvto",)
    if charge is not None:
        expected += ("charge_fc", "charge_lag_ps")
    try:
        figures = spice.figures(output, expected)
    except spice.SpiceError as error:
        raise ReferralError(f"{where}: {error}") from None
    try:
        budget.check_search(figures, where)
    except BudgetError as error:
        raise ReferralError(str(error)) from None
    if shift is not None and not math.isclose(figures["shifted_delvto"], shift, rel_tol=1e-9):
        raise ReferralError(f"{where}: delvto is {figures['shifted_delvto']}, not {shift}")
    if charge is not None:
        check_charge(figures, charge, where)
    return figures


def search(job, bench):
    start = time.monotonic()
    spice.run(bench, spice.corner(job.corner), job.folder, cells=job.cells)
    output = (job.folder / "run.out").read_text()
    figures = read_search(output, job.folder, job.shift, job.charge)
    return Result(job.name, job.corner, figures, time.monotonic() - start)


def charge_name(femtocoulombs, delay=0):
    return f"charge {femtocoulombs:+g} fC at {delay:g} ps"


def coupling_name(net):
    return f"{net.upper()} to OUT"


def jobs_for(corner, out, schematic, sizes):
    base = out / corner
    jobs = [Job("nominal", corner, base / "nominal", (schematic,))]

    folder = base / "out_capacitor"
    jobs.append(Job("OUT capacitor", corner, folder,
                    (budget.copy_with_capacitor(folder, EXTRA * 1e-15, schematic),)))

    steps = [(CHARGE, delay) for delay in DELAYS] + [(charge, 0) for charge in CHECKS]
    for index, (charge, delay) in enumerate(steps):
        folder = base / f"charge{index}"
        jobs.append(Job(charge_name(charge, delay), corner, folder,
                        copy_with_charge(folder, charge, schematic, delay), charge=charge))

    folder = base / "mn1_delvto"
    shift = budget.shift_file(folder, "MN1", sizes["MN1"].model, SHIFT)
    jobs.append(Job("MN1 delvto", corner, folder, (schematic, shift), shift=SHIFT))

    folder = base / "qn_capacitor"
    jobs.append(Job("QN capacitor", corner, folder,
                    (copy_with_lines(folder, [f"Cextra QN VSS {EXTRA:g}f"], schematic),)))

    for net, femtofarads in COUPLINGS:
        folder = base / f"{net}_coupling"
        line = f"Ccoupling OUT {net.upper()} {femtofarads:g}f"
        jobs.append(Job(coupling_name(net), corner, folder, (copy_with_lines(folder, [line], schematic),)))
    return jobs


def run_all(jobs, bench, count=JOBS):
    """Every job, at most count at once, with failures collected rather than raised."""
    results, failures = [], []
    with ThreadPoolExecutor(max_workers=count) as pool:
        futures = [(job, pool.submit(search, job, bench)) for job in jobs]
        for job, future in futures:
            try:
                results.append(future.result())
            except (spice.SpiceError, BudgetError, ReferralError, OSError) as error:
                failures.append(f"{job.name} at {job.corner}: {error}")
    return results, failures


# ---------------------------------------------------------------- budget ----
def core_threshold(corner, sizes, out):
    """Vthn of one finger of MN1, as the offset budget takes it."""
    device = sizes["MN1"]
    finger = round(device.w / device.fingers, 4)
    return threshold.measure(corner, device.model, finger, device.l, out).vth_cc


def corner_budget(corner, mismatch, sizes, schematic, out):
    vthn = core_threshold(corner, sizes, out / "vth")
    figures = budget.operating_point(corner, vthn, out / corner / "operating", schematic)
    return budget.build(corner, mismatch, sizes, figures, vthn)


# ---------------------------------------------------------------- hand ------
def node_capacitance(plan):
    """F on one output, as the integration from Vpre to Vthn in the rise time implies."""
    return plan.current * plan.rise / (plan.vthn - plan.vpre)


def charge_hand(plan):
    """Input mV per fC drawn out of OUT: dV = dQ / C_out, divided by G."""
    return 1e-15 / node_capacitance(plan) / plan.integration * 1e3


def capacitor_hand(plan):
    """Input mV per fF on OUT: the extra charge dC (Vthn - Vpre) as a node error."""
    return (plan.vthn - plan.vpre) * charge_hand(plan)


def delvto_hand(plan):
    for term in plan.terms:
        if term.pair == "MN1/MN2":
            return term.gain
    raise ReferralError(f"{plan.corner}: the budget has no MN1/MN2 term")


# ---------------------------------------------------------------- figures ---
@dataclass(frozen=True)
class Referral:
    corner: str
    change: str
    step: float
    unit: str
    hand: float         # input mV per unit, nan where there is none
    simulated: float


def threshold_of(result, held):
    """rise_mv after Q = 0, fall_mv after Q = 1, search_mv for their mean."""
    return result.figures[{0: "rise_mv", 1: "fall_mv", None: "search_mv"}[held]]


def per_unit(results, corner, name, step, held=None):
    by = {(result.corner, result.name): result for result in results}
    for wanted in ("nominal", name):
        if (corner, wanted) not in by:
            raise ReferralError(f"{corner}: no {wanted} run")
    return (threshold_of(by[corner, name], held) - threshold_of(by[corner, "nominal"], held)) / step


def referrals(plans, results):
    rows = []
    for corner, plan in plans.items():
        charge = charge_hand(plan)
        rows.append(Referral(corner, "OUT capacitor", EXTRA, "fF", capacitor_hand(plan),
                             per_unit(results, corner, "OUT capacitor", EXTRA)))
        for step in (CHARGE,) + CHECKS:
            rows.append(Referral(corner, charge_name(step), step, "fC", charge,
                                 per_unit(results, corner, charge_name(step), step)))
        rows.append(Referral(corner, "MN1 delvto", SHIFT * 1e3, "mV", delvto_hand(plan),
                             per_unit(results, corner, "MN1 delvto", SHIFT * 1e3)))
        rows.append(Referral(corner, "QN capacitor", EXTRA, "fF", math.nan,
                             per_unit(results, corner, "QN capacitor", EXTRA)))
    return rows


def find(rows, corner, change):
    for row in rows:
        if row.corner == corner and row.change == change:
            return row
    raise ReferralError(f"{corner}: no referral of {change}")


def linearity(rows, corner):
    """Departures of the check charges from the referral at CHARGE, which fail beyond LINEAR."""
    primary = find(rows, corner, charge_name(CHARGE)).simulated
    if primary == 0 or not math.isfinite(primary):
        raise ReferralError(f"{corner}: the charge referral is {primary}")
    departures = {}
    for step in CHECKS:
        value = find(rows, corner, charge_name(step)).simulated
        departure = value / primary - 1
        if not abs(departure) <= LINEAR:
            raise ReferralError(f"{corner}: {charge_name(step)} gives {value:.3f} mV/fC, "
                                f"{departure * 100:+.1f} % from {primary:.3f} mV/fC at {CHARGE:g} fC")
        departures[step] = departure
    return departures


# ---------------------------------------------------------------- weights ---
def weights(results, corner, held):
    """(s after the edge, threshold mV per fC drawn out of OUT) of every delayed pulse."""
    return [(delay * 1e-12, per_unit(results, corner, charge_name(CHARGE, delay), CHARGE, held))
            for delay in DELAYS]


def weight(points, moment, fade):
    """mV per fC at moment (s after the edge), held before the first point and falling to 0 at fade."""
    if not points:
        raise ReferralError("no weights")
    if fade <= points[-1][0]:
        raise ReferralError(f"the last pulse at {points[-1][0] * 1e12:.0f} ps is not before CLK rises")
    if moment <= points[0][0]:
        return points[0][1]
    table = list(points) + [(fade, 0.0)]
    for (start, low), (stop, high) in zip(table, table[1:]):
        if moment <= stop:
            return low + (high - low) * (moment - start) / (stop - start)
    return 0.0


# ---------------------------------------------------------------- swings ----
def swing_deck(bench, folder, vthn):
    """The search bench's stimulus with one transient after each held state, written out."""
    probes = " ".join(f"v({net})" if net in PORTS else f"v({INSTANCE}.{net})" for net in SWING_NETS)
    control = (".control\n"
               "set wr_singlescale\n"
               "set wr_vecnames\n"
               f"save {probes}\n"
               "foreach held 0 1\n"
               "  alter vset dc = (2 * $held - 1) * span\n"
               "  alter vtest dc = 0\n"
               "  tran 1p $&stop\n"
               f"  wrdata swing{{$held}}.dat {probes}\n"
               "  destroy all\n"
               "end\n"
               f"echo \"swing_vthn = {vthn:.6f}\"\n"
               ".endc\n\n.end\n")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "swing.sp"
    path.write_text(netlist_part(bench) + control)
    return path


def read_waves(path):
    """Columns of a wrdata file with one time scale and vector names, by net."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise ReferralError(f"{path}: not found") from None
    if len(lines) < 3:
        raise ReferralError(f"{path}: fewer than two samples")
    names = []
    for name in lines[0]:
        match = re.fullmatch(r"v\((?:\w+\.)?(\w+)\)|(time)", name, re.I)
        if not match:
            raise ReferralError(f"{path}: column {name!r} is not a node voltage")
        names.append((match.group(1) or match.group(2)).lower())
    if names[0] != "time":
        raise ReferralError(f"{path}: the first column is {names[0]}, not time")
    if len(set(names)) != len(names):
        raise ReferralError(f"{path}: a column appears twice")
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ReferralError(f"{path}: line {number} is garbled") from None
        if len(values) != len(names) or not all(math.isfinite(value) for value in values):
            raise ReferralError(f"{path}: line {number} is garbled")
        for name, value in zip(names, values):
            columns[name].append(value)
    times = columns["time"]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ReferralError(f"{path}: time does not rise at every sample")
    return columns


def crossing(times, values, level, start, rising):
    """First time after index start where values pass level, by linear interpolation."""
    for index in range(max(start, 1), len(times)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            return times[index - 1] + (level - before) / (after - before) * (times[index] - times[index - 1])
    return None


def after(times, moment):
    """Index of the first sample later than moment."""
    return next(index for index, sample in enumerate(times) if sample > moment)


@dataclass(frozen=True)
class Swing:
    held: int
    edge: float         # s, CLK falls through half supply
    decision: float     # s after the edge, the outputs' common mode reaches Vthn
    fade: float         # s after the edge, CLK starts to rise
    times: tuple        # s after the edge, from CLK's fall to its rise
    nets: dict          # V, each net over times

    def step(self, net, until=None):
        """V, the net's change from the start of CLK's fall to until (s after the edge) or the rise."""
        values = self.nets[net]
        if until is None:
            return values[-1] - values[0]
        index = min(max(after(self.times, until), 1), len(self.times) - 1)
        fraction = (until - self.times[index - 1]) / (self.times[index] - self.times[index - 1])
        return values[index - 1] + fraction * (values[index] - values[index - 1]) - values[0]


def swings(columns, vthn, held=0, edge_number=2):
    """Every net from the start of the CLK fall that decides to the start of the next rise."""
    missing = [net for net in SWING_NETS if net not in columns]
    if missing:
        raise ReferralError(f"waveform has no {', '.join(missing)}")
    times, clock = columns["time"], columns["clk"]
    top, bottom = max(clock), min(clock)
    edge, next_index = None, 1
    for _ in range(edge_number):
        edge = crossing(times, clock, (top + bottom) / 2, next_index, rising=False)
        if edge is None:
            raise ReferralError(f"CLK has no falling edge {edge_number}")
        next_index = after(times, edge) + 1
    first = next_index - 2
    while first > 0 and clock[first] < top - 1e-3:
        first -= 1

    rise = crossing(times, clock, (top + bottom) / 2, next_index, rising=True)
    if rise is None:
        raise ReferralError("CLK does not rise after the falling edge")
    last = after(times, rise) - 1
    while last > first and clock[last] > bottom + 1e-3:
        last -= 1

    common = [(a + b) / 2 for a, b in zip(columns["out"], columns["outb"])]
    decision = crossing(times, common, vthn, first, rising=True)
    if decision is None or decision > times[last]:
        raise ReferralError(f"the outputs do not reach Vthn {vthn:.4f} V while CLK is low")
    window = slice(first, last + 1)
    return Swing(held, edge, decision - edge, times[last] - edge,
                 tuple(moment - edge for moment in times[window]),
                 {net: tuple(columns[net][window]) for net in SWING_NETS})


def coupling_shift(swing, net, points):
    """Threshold mV per fF from net to OUT: the charge it puts into OUT, weighted by when it arrives."""
    values, times = swing.nets[net], swing.times
    total = 0.0
    for index in range(1, len(times)):
        middle = (times[index - 1] + times[index]) / 2
        total += weight(points, middle, swing.fade) * (values[index] - values[index - 1])
    # a rising net puts charge into OUT, the opposite of a drawn charge
    return -total


def run_swings(corner, bench, folder, vthn, schematic):
    deck = swing_deck(bench, folder, vthn)
    for held in (0, 1):
        (folder / f"swing{held}.dat").unlink(missing_ok=True)
    spice.run(deck, spice.corner(corner), folder, cells=(schematic,), expected=("swing_vthn",))
    return [swings(read_waves(folder / f"swing{held}.dat"), vthn, held) for held in (0, 1)]


# ---------------------------------------------------------------- wiring ----
@dataclass(frozen=True)
class Limit:
    name: str
    figure: str
    limit: float        # fF
    kind: str           # load on OUT, load on QN or a coupling
    nets: tuple


def read_specs(path=CONFIG, root=ROOT):
    """Every [[spec]] row of the configuration and the files it includes."""
    path = Path(path)
    try:
        with path.open("rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise ReferralError(f"{path}: not found") from None
    except tomllib.TOMLDecodeError as error:
        raise ReferralError(f"{path}: {error}") from None
    rows = list(table.get("spec", []))
    included = table.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows += read_specs(Path(root) / name, root)
    return rows


def limit_of(row):
    """The referral a wiring row needs, by its figure."""
    bench, _, figure = str(row.get("figure", "")).partition(".")
    if bench != "wiring" or row.get("unit") != "fF" or not isinstance(row.get("max"), (int, float)):
        raise ReferralError(f"row {row.get('name')}: not a wiring limit in fF")
    stem = figure.removesuffix("_ff")
    if stem == "out_apart":
        return Limit(row["name"], figure, row["max"], "out", ("out",))
    if stem == "qn_apart":
        return Limit(row["name"], figure, row["max"], "qn", ("qn",))
    for net in wiring.SELF_MAPPED:
        if stem == f"{net}_apart":
            return Limit(row["name"], figure, row["max"], "coupling", (net,))
    for pair in wiring.SWAPPED:
        if stem == f"{pair[0]}_pair_apart":
            return Limit(row["name"], figure, row["max"], "coupling", pair)
    for net in wiring.LATCH:
        if stem == f"{net}_out_apart":
            return Limit(row["name"], figure, row["max"], "coupling", (net,))
    raise ReferralError(f"row {row['name']}: no referral for figure {figure}")


def wiring_limits(path=CONFIG, root=ROOT):
    found = [limit_of(row) for row in read_specs(path, root) if WIRING_ROW.match(str(row.get("name", "")))]
    if not found:
        raise ReferralError(f"{path}: no wiring limit rows")
    return found


@dataclass(frozen=True)
class Worth:
    limit: Limit
    corner: str
    net: str            # the net and held state that give the largest shift
    held: object
    per_ff: float       # threshold mV per fF of the row's figure
    worth: float        # mV at the row's limit

    @property
    def half_limit(self):
        """fF of the row's figure that is worth WORTH."""
        return WORTH / self.per_ff if self.per_ff > 0 else math.inf


def largest_shift(found, nets, points):
    """(net, held, mV per fF) of the largest coupling shift of any of nets after either held state."""
    if not found or not nets:
        raise ReferralError("no swing to take the largest of")
    shifts = [(net, swing.held, abs(coupling_shift(swing, net, points[swing.held])))
              for swing in found for net in nets]
    return max(shifts, key=lambda item: item[2])


def worth(limit, corner, rows, found, points):
    if limit.kind in ("out", "qn"):
        name = "OUT capacitor" if limit.kind == "out" else "QN capacitor"
        net, held, per_ff = limit.nets[0], None, abs(find(rows, corner, name).simulated)
    else:
        net, held, per_ff = largest_shift(found, limit.nets, points)
    return Worth(limit, corner, net, held, per_ff, per_ff * limit.limit)


def tighter(worths):
    """Rows worth more than WORTH at any corner, with the limit worth WORTH at the worst corner."""
    names = []
    for item in worths:
        if item.worth > WORTH and item.limit.name not in names:
            names.append(item.limit.name)
    return [(name, min(item.half_limit for item in worths if item.limit.name == name)) for name in names]


# ---------------------------------------------------------------- checks ----
@dataclass(frozen=True)
class Coupling:
    corner: str
    net: str
    femtofarads: float
    held: int
    load: float         # mV per fF, the capacitor's load on OUT
    charge: float       # mV per fF, the net's weighted charge into OUT
    simulated: float    # mV per fF

    @property
    def predicted(self):
        return self.load + self.charge

    @property
    def agrees(self):
        scale = abs(self.load) + abs(self.charge)
        return abs(self.simulated - self.predicted) <= COUPLING_TOLERANCE * scale


def coupling_checks(results, found, points, corners):
    """A capacitor from a net to OUT against its load and weighted charge terms, threshold by threshold."""
    checks = []
    for corner in corners:
        for net, femtofarads in COUPLINGS:
            for swing in found[corner]:
                load = per_unit(results, corner, "OUT capacitor", EXTRA, swing.held)
                charge = coupling_shift(swing, net, points[corner][swing.held])
                simulated = per_unit(results, corner, coupling_name(net), femtofarads, swing.held)
                checks.append(Coupling(corner, net, femtofarads, swing.held, load, charge, simulated))
    return checks


# ---------------------------------------------------------------- report ----
def number(value, digits=3):
    return "-" if not math.isfinite(value) else f"{value:.{digits}f}"


def referral_table(rows, corners):
    changes = list(dict.fromkeys(row.change for row in rows))
    lines = ["input referrals, mV of search_mv per unit (hand: dQ / C_out / G, and -1 / G for delvto)",
             f"{'change':<24}{'unit':<6}" + "".join(f"{c + ', hand':>12}{c + ', sim':>12}" for c in corners)]
    for change in changes:
        line = f"{change:<24}"
        for corner in corners:
            row = find(rows, corner, change)
            if corner == corners[0]:
                line += f"{row.unit:<6}"
            line += f"{number(row.hand):>12}{number(row.simulated):>12}"
        lines.append(line)
    return "\n".join(lines)


def weight_table(points, corners):
    lines = [f"threshold mV per fC drawn out of OUT, {CHARGE:g} fC over the edge, by delay",
             f"{'delay':<8}" + "".join(f"{c + ', Q=' + str(held):>12}" for c in corners for held in (0, 1))]
    for index, delay in enumerate(DELAYS):
        lines.append(f"{str(delay) + ' ps':<8}" + "".join(f"{points[c][held][index][1]:>12.3f}"
                                                          for c in corners for held in (0, 1)))
    return "\n".join(lines)


def swing_table(found, points, corners):
    lines = ["net steps from the start of CLK's fall in mV: until the outputs reach Vthn, until CLK rises, and "
             "weighted (the step at the edge that moves the threshold as far)",
             f"{'':<8}" + "".join(f"{corner + ', after Q = ' + str(held):>27}" for corner in corners for held in (0, 1)),
             f"{'net':<8}" + f"{'Vthn':>9}{'rise':>9}{'weighted':>9}" * 2 * len(corners)]
    for net in SWING_NETS:
        if net in wiring.OUTPUTS:
            continue
        line = f"{net:<8}"
        for corner in corners:
            for swing in found[corner]:
                table = points[corner][swing.held]
                weighted = -coupling_shift(swing, net, table) / table[0][1]
                line += (f"{swing.step(net, swing.decision) * 1e3:>9.1f}{swing.step(net) * 1e3:>9.1f}"
                         f"{weighted * 1e3:>9.1f}")
        lines.append(line)
    return "\n".join(lines)


def coupling_table(checks):
    lines = ["capacitor from a net to OUT, threshold mV per fF: load and weighted charge terms against the run",
             f"{'corner':<8}{'net':<6}{'fF':>6}{'held Q':>8}{'load':>9}{'charge':>9}{'predicted':>11}"
             f"{'simulated':>11}{'agrees':>8}"]
    for check in checks:
        lines.append(f"{check.corner:<8}{check.net:<6}{check.femtofarads:>6g}{check.held:>8}{check.load:>9.3f}"
                     f"{check.charge:>9.3f}{check.predicted:>11.3f}{check.simulated:>11.3f}"
                     f"{'yes' if check.agrees else 'NO':>8}")
    return "\n".join(lines)


def worth_table(worths, corners):
    lines = ["wiring limits in input offset: mV per fF of the row's figure and mV at its limit, the worse threshold",
             f"{'row':<26}{'limit':>7}" + "".join(f"{c + ' net':>10}{c + ' mV/fF':>10}{c + ' mV':>8}" for c in corners)
             + f"{'for ' + str(WORTH) + ' mV':>14}"]
    names = list(dict.fromkeys(item.limit.name for item in worths))
    for name in names:
        items = {item.corner: item for item in worths if item.limit.name == name}
        line = f"{name:<26}{items[corners[0]].limit.limit:>7g}"
        for corner in corners:
            item = items[corner]
            line += f"{item.net:>10}{item.per_ff:>10.3f}{item.worth:>8.3f}"
        half = min(item.half_limit for item in items.values())
        line += f"{'-' if math.isinf(half) else f'{half:.4f} fF':>14}"
        if any(item.worth > WORTH for item in items.values()):
            line += "  tighten"
        lines.append(line)
    return "\n".join(lines)


def write_tables(out, rows, points, found, checks, worths, results):
    budget.write_csv(out / "referral.csv", ["corner", "change", "step", "unit", "hand_mv_per_unit", "sim_mv_per_unit"],
              [[row.corner, row.change, f"{row.step:g}", row.unit,
                "" if not math.isfinite(row.hand) else f"{row.hand:.5f}", f"{row.simulated:.5f}"] for row in rows])
    budget.write_csv(out / "weights.csv", ["corner", "held_q", "delay_ps", "mv_per_fc"],
              [[corner, held, f"{moment * 1e12:g}", f"{value:.5f}"]
               for corner, states in points.items() for held, table in states.items() for moment, value in table])
    budget.write_csv(out / "swing.csv", ["corner", "held_q", "net", "to_vthn_mv", "to_rise_mv", "coupling_mv_per_ff"],
              [[corner, swing.held, net, f"{swing.step(net, swing.decision) * 1e3:.3f}",
                f"{swing.step(net) * 1e3:.3f}", f"{coupling_shift(swing, net, points[corner][swing.held]):.4f}"]
               for corner, items in found.items() for swing in items for net in SWING_NETS
               if net not in wiring.OUTPUTS])
    budget.write_csv(out / "coupling.csv", ["corner", "net", "femtofarads", "held_q", "load_mv_per_ff", "charge_mv_per_ff",
                                     "predicted_mv_per_ff", "simulated_mv_per_ff", "agrees"],
              [[check.corner, check.net, f"{check.femtofarads:g}", check.held, f"{check.load:.4f}",
                f"{check.charge:.4f}", f"{check.predicted:.4f}", f"{check.simulated:.4f}", int(check.agrees)]
               for check in checks])
    budget.write_csv(out / "wiring.csv", ["row", "figure", "limit_ff", "corner", "net", "held_q", "mv_per_ff", "worth_mv",
                                   "limit_for_half_mv_ff"],
              [[item.limit.name, item.limit.figure, f"{item.limit.limit:g}", item.corner, item.net,
                "" if item.held is None else item.held, f"{item.per_ff:.4f}", f"{item.worth:.4f}",
                "" if math.isinf(item.half_limit) else f"{item.half_limit:.5f}"] for item in worths])
    budget.write_csv(out / "searches.csv", ["name", "corner", "search_mv", "rise_mv", "fall_mv", "hysteresis_mv", "seconds"],
              [[result.name, result.corner, f"{result.offset:.5f}", f"{result.figures['rise_mv']:.5f}",
                f"{result.figures['fall_mv']:.5f}", f"{result.figures['hysteresis_mv']:.5f}",
                f"{result.seconds:.2f}"] for result in results])


def report(plans, rows, points, found, checks, worths, results, departures, digest):
    corners = list(plans)
    lines = [f"schematic and params.toml {digest}, bench {BENCH.name}"]
    for plan in plans.values():
        lines.append(f"{plan.corner}: Vthn {plan.vthn:.4f} V, Vpre {plan.vpre:.4f} V, gm_in {plan.gm_in * 1e3:.4f} mS, "
                     f"I {plan.current * 1e6:.2f} uA, rise {plan.rise * 1e12:.1f} ps, G {plan.integration:.3f}, "
                     f"C_out {node_capacitance(plan) * 1e15:.2f} fF")
    for result in results:
        if result.name == "nominal":
            lines.append(f"nominal search_mv at {result.corner}: {result.offset:.4f} mV "
                         f"(hysteresis {result.figures['hysteresis_mv']:.4f} mV)")
    for corner in corners:
        swing = found[corner][0]
        lines.append(f"window at {corner}: outputs at Vthn {swing.decision * 1e12:.1f} ps and CLK rising "
                     f"{swing.fade * 1e12:.1f} ps after the falling edge")
    for corner, items in departures.items():
        lines.append(f"charge linearity at {corner}: " + ", ".join(
            f"{charge_name(step)} {value * 100:+.1f} %" for step, value in items.items()))
    lines += ["", referral_table(rows, corners), "", weight_table(points, corners), "",
              swing_table(found, points, corners), "", coupling_table(checks), "", worth_table(worths, corners)]
    seconds = [result.seconds for result in results]
    if seconds:
        lines.append(f"\n{len(results)} search runs, {sum(seconds) / len(seconds):.1f} s a run on average")
    return "\n".join(lines)


# ---------------------------------------------------------------- main ------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m deskew_ring.referral")
    parser.add_argument("--corners", default="tt,ss")
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    corners = [name.strip() for name in args.corners.split(",") if name.strip()]
    out = Path(args.out).resolve()

    try:
        if not corners:
            raise ReferralError("no corner given")
        for name in corners:
            spice.corner(name)
        limits = wiring_limits()
        schematic, params, digest = budget.snapshot(out)
        bench = prepare(out / "bench")
        mismatch = budget.coefficients()
        sizes = budget.devices(params, schematic)
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            futures = {corner: pool.submit(corner_budget, corner, mismatch, sizes, schematic, out)
                       for corner in corners}
            plans = {corner: future.result() for corner, future in futures.items()}
        jobs = [job for corner in corners for job in jobs_for(corner, out, schematic, sizes)]
    except (ReferralError, BudgetError, spice.SpiceError, threshold.ThresholdError) as error:
        print(f"referral: {error}", file=sys.stderr)
        return 1

    results, failures = run_all(jobs, bench)
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {corner: pool.submit(run_swings, corner, bench, out / corner / "swing", plans[corner].vthn,
                                       schematic) for corner in corners}
        found = {}
        for corner, future in futures.items():
            try:
                found[corner] = future.result()
            except (ReferralError, spice.SpiceError) as error:
                failures.append(f"swing at {corner}: {error}")
    if failures:
        for failure in failures:
            print(f"referral: {failure}", file=sys.stderr)
        return 1

    try:
        rows = referrals(plans, results)
        points = {corner: {held: weights(results, corner, held) for held in (0, 1)} for corner in corners}
        worths = [worth(limit, corner, rows, found[corner], points[corner]) for limit in limits for corner in corners]
        checks = coupling_checks(results, found, points, corners)
    except ReferralError as error:
        print(f"referral: {error}", file=sys.stderr)
        return 1
    departures = {}
    for corner in corners:
        try:
            departures[corner] = linearity(rows, corner)
        except ReferralError as error:
            failures.append(str(error))
    for check in checks:
        if not check.agrees:
            failures.append(f"{check.corner}: {coupling_name(check.net)} after Q = {check.held} moves the threshold "
                            f"{check.simulated:.3f} mV/fF, the referrals predict {check.predicted:.3f} mV/fF")

    text = report(plans, rows, points, found, checks, worths, results, departures, digest)
    for name, half in tighter(worths):
        text += f"\n{name}: worth more than {WORTH} mV at its limit; {half:.4f} fF is worth {WORTH} mV"
    print(text)
    (out / "referral.txt").write_text(text + "\n")
    write_tables(out, rows, points, found, checks, worths, results)

    for failure in failures:
        print(f"referral: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
