# ============================================================================
# budget.py   CSL-SAFF input offset budget against search runs
# ============================================================================
import argparse
import csv
import hashlib
import math
import re
import statistics
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import sizing, spice, threshold
from .cell import read_params
from .devices import LayoutError

ROOT = Path(__file__).resolve().parent.parent
SEARCH = ROOT / "benches" / "study" / "offset_search.sp"
OPERATING = ROOT / "benches" / "study" / "offset_op.sp"
SCHEMATIC = ROOT / "cells" / "dr_csl_saff" / "dr_csl_saff.spice"
PARAMS = ROOT / "cells" / "dr_csl_saff" / "params.toml"
OUT = ROOT / "build" / "study" / "offset"

VCM = 0.20              # V, input common mode
JOBS = 3                # ngspice runs at once on the shared machine
SHIFT = 0.010           # V, delvto of one device in a referral run
EXTRA = 1.0             # fF, added from OUT to VSS in a referral run
RESOLUTION = 0.1        # mV, largest search step accepted
Z99 = 2.5758293035489   # normal quantile that leaves 0.5 % in each tail
Z95 = 1.9599639845401   # normal quantile that leaves 2.5 % in each tail

# ---------------------------------------------------------------- targets ---
SENSITIVITY = 50.0      # mVpp, stated input sensitivity of csl_yield
MEAN_LIMIT = 2.0        # mV, csl_offset_mean on the mean of its samples
MEAN_SAMPLES = 50       # samples of csl_offset_mean
NOMINAL_LIMIT = 2.0     # mV, csl_offset_nominal with mismatch off
SYSTEMATIC = 0.5        # mV, sizing target of the offset with mismatch off
HYSTERESIS = 2.0        # mV, sizing target of the hysteresis at tt and ss
ROWS = ("csl_yield", "csl_offset_mean", "csl_offset_nominal")

PAIRS = (("MI1", "MI2"), ("MP1", "MP2"), ("MN1", "MN2"), ("MC1", "MC2"))
PREFIX = {"sg13_lv_nmos": "sg13g2_lv_nmos", "sg13_lv_pmos": "sg13g2_lv_pmos"}
KINDS = ("delvto", "factuo", "dw", "dl")
SECTION = "mos_tt_mismatch"

SEARCH_FIGURES = ("span_mv", "step_mv", "rise_mv", "fall_mv", "search_mv", "hysteresis_mv")
OP_FIGURES = ("vpre", "vmid", "rise_ps", "mp1_drain", "mc1_gm", "mc2_gm", "mc1_gds", "mc2_gds", "mc3_gds",
              "mc1_id", "mc2_id", "mi1_gm", "mi2_gm", "mp1_gm", "mp2_gm", "mn1_gm", "mn2_gm",
              "mi1_ids", "mi2_ids", "mp1_ids", "mp2_ids", "mn1_ids", "mn2_ids")


class BudgetError(RuntimeError):
    pass


# ---------------------------------------------------------------- kit -------
@dataclass(frozen=True)
class Mismatch:
    model: str
    delvto: float       # V um, sigma of Vth times sqrt(W L)
    factuo: float       # um, sigma of the mobility factor times sqrt(W L)
    dw: float           # m, sigma of the drawn width
    dl: float           # m, sigma of the drawn length
    source: Path


PARAM = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*(.*?)\s*$", re.I)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.I)

# The kit draws each instance with agauss(nominal, one sigma, 1) when mm_ok = 1;
# any other form would change what a coefficient means.
DRAWN = r"\s*,\s*\(\s*mm_ok\s*!=\s*1\s*\?\s*0\s*:\s*1\s*\)\s*\)"
FORMS = {
    "delvto": r"delvto\s*=\s*'agauss\(\s*0\s*,\s*{p}_delvto_mm\s*/\s*sqrt\(\s*m\s*\*\s*l\s*\*\s*w\s*\*\s*1e12\s*\)" + DRAWN,
    "factuo": r"factuo\s*=\s*'agauss\(\s*1\s*,\s*{p}_factuo_mm\s*/\s*sqrt\(\s*m\s*\*\s*l\s*\*\s*w\s*\*\s*1e12\s*\)" + DRAWN,
    "dw":     r"\bw\s*=\s*'agauss\(\s*w\s*,\s*{p}_dw_mm" + DRAWN,
    "dl":     r"\bl\s*=\s*'agauss\(\s*l\s*,\s*{p}_dl_mm" + DRAWN,
}


def section_files(models, section=SECTION):
    """Files that the kit's low-voltage MOS mismatch section includes."""
    library = Path(models) / "cornerMOSlv.lib"
    try:
        lines = library.read_text().splitlines()
    except FileNotFoundError:
        raise BudgetError(f"{library}: not found") from None
    inside, files = False, []
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib" and words[1].lower() == section:
            inside = True
        elif len(words) == 2 and words[0].lower() == ".endl" and words[1].lower() == section:
            break
        elif inside:
            match = INCLUDE.match(line)
            if match:
                files.append(library.parent / match.group(1))
    if not files:
        raise BudgetError(f"{library}: section {section} includes no file")
    return files


def coefficients(models=None):
    """Mismatch coefficients of sg13_lv_nmos and sg13_lv_pmos as the kit draws them."""
    models = Path(models) if models else spice.kit_root() / "models"
    files = section_files(models)
    texts, values = {}, {}
    for path in files:
        try:
            texts[path] = path.read_text()
        except FileNotFoundError:
            raise BudgetError(f"{path}: not found") from None
        for line in texts[path].splitlines():
            match = PARAM.match(line)
            if not match or not match.group(1).lower().endswith("_mm"):
                continue
            name = match.group(1).lower()
            if name in values:
                raise BudgetError(f"{path}: {name} is defined twice")
            values[name] = (match.group(2), path)

    found = {}
    for model, prefix in PREFIX.items():
        numbers = {}
        for kind in KINDS:
            name = f"{prefix}_{kind}_mm"
            if name not in values:
                raise BudgetError(f"{models}: {name} is not defined in section {SECTION}")
            text, path = values[name]
            try:
                number = float(text)
            except ValueError:
                raise BudgetError(f"{path}: {name} = {text!r} is not a number") from None
            if not (math.isfinite(number) and number > 0):
                raise BudgetError(f"{path}: {name} = {text!r} is not a positive sigma")
            numbers[kind] = number
            check_form(texts, prefix, kind)
        found[model] = Mismatch(model, numbers["delvto"], numbers["factuo"],
                                numbers["dw"], numbers["dl"], values[f"{prefix}_delvto_mm"][1])
    return found


def check_form(texts, prefix, kind):
    """Every use of a coefficient has the form the budget assumes."""
    name = f"{prefix}_{kind}_mm"
    form = re.compile(FORMS[kind].format(p=prefix), re.I)
    uses = 0
    for path, text in texts.items():
        for number, line in enumerate(text.splitlines(), start=1):
            if name not in line.lower() or PARAM.match(line):
                continue
            if not form.search(line):
                raise BudgetError(f"{path}: line {number} draws {name} in a form the budget does not "
                                  f"assume: {line.strip()}")
            uses += 1
    if not uses:
        raise BudgetError(f"{prefix}: no instance draws {name}")


# ---------------------------------------------------------------- devices ---
@dataclass(frozen=True)
class Device:
    name: str
    model: str
    w: float            # um, all fingers
    l: float            # um
    fingers: int


def schematic_sizes(path=SCHEMATIC):
    """(w, l, fingers) in um of every transistor, by name without the X."""
    try:
        drawn = sizing.read_schematic(path)
    except sizing.SizingError as error:
        raise BudgetError(str(error)) from None
    return {name[1:]: (device.width, device.length, device.fingers) for name, device in drawn.items()}


def devices(params=PARAMS, schematic=SCHEMATIC):
    """Sizes of the budget's devices, equal in params.toml and the schematic."""
    try:
        _, table = read_params(params)
    except LayoutError as error:
        raise BudgetError(str(error)) from None
    drawn = schematic_sizes(schematic)
    found = {}
    for name in [name for pair in PAIRS for name in pair] + ["MC3"]:
        if name not in table:
            raise BudgetError(f"{params}: no device {name}")
        entry = table[name]
        size = (entry["w"], entry["l"], entry["fingers"])
        if name not in drawn:
            raise BudgetError(f"{schematic}: no instance X{name} with w, l and ng")
        if not all(math.isclose(a, b, rel_tol=1e-9) for a, b in zip(size, drawn[name])):
            raise BudgetError(f"{name} is {size} in {params} but {drawn[name]} in {schematic}")
        found[name] = Device(name, entry["model"], *size)
    for first, second in PAIRS:
        a, b = found[first], found[second]
        if (a.model, a.w, a.l, a.fingers) != (b.model, b.w, b.l, b.fingers):
            raise BudgetError(f"{first} and {second} are not drawn alike")
    return found


# ---------------------------------------------------------------- budget ----
@dataclass(frozen=True)
class Term:
    pair: str
    sigma_vth: float    # mV, one device
    sigma_beta: float   # relative, one device, mobility and width
    sigma_length: float # relative, one device
    id_over_gm: float   # mV
    gain: float         # input mV per mV of gate error of the first device
    vth: float          # mV, input-referred sigma of the pair from Vth
    beta: float         # mV, the same from mobility and width
    length: float       # mV, the same from the drawn length

    @property
    def total(self):
        return math.sqrt(self.vth ** 2 + self.beta ** 2 + self.length ** 2)


@dataclass(frozen=True)
class Budget:
    corner: str
    vthn: float
    vpre: float
    gm_in: float        # S
    current: float      # A, charging current of one output node
    rise: float         # s, from CLK's half swing until the outputs reach Vthn
    integration: float  # gm_in (Vthn - Vpre) / current
    terms: list = field(default_factory=list)

    @property
    def vth_total(self):
        return root_sum_square([term.vth for term in self.terms])

    @property
    def total(self):
        return root_sum_square([term.total for term in self.terms])


def root_sum_square(values):
    values = list(values)
    if not values:
        raise BudgetError("no terms to add")
    for value in values:
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise BudgetError(f"term {value!r} is not a sigma")
    return math.sqrt(sum(value * value for value in values))


def sensitivity(sigma):
    """Peak-to-peak differential input that resolves 99 % of a normal offset."""
    if not (math.isfinite(sigma) and sigma >= 0):
        raise BudgetError(f"sigma {sigma!r} is not a sigma")
    return 2 * Z99 * sigma


def largest(terms):
    if not terms:
        raise BudgetError("no terms")
    return max(terms, key=lambda term: term.total)


def vth_sigma(mismatch, device):
    """mV of one device: A / sqrt(W L)."""
    return mismatch.delvto * 1e3 / math.sqrt(device.w * device.l)


def beta_sigma(mismatch, device):
    """Relative current factor of one device from mobility and drawn width."""
    mobility = mismatch.factuo / math.sqrt(device.w * device.l)
    return math.hypot(mobility, mismatch.dw / (device.w * 1e-6))


def length_sigma(mismatch, device):
    """Relative drawn length of one device, a current factor only in the hand budget."""
    return mismatch.dl / (device.l * 1e-6)


def positive(figures, *names):
    values = []
    for name in names:
        value = figures.get(name)
        if value is None:
            raise BudgetError(f"operating point: {name} is missing")
        value = abs(value)
        if not (math.isfinite(value) and value > 0):
            raise BudgetError(f"operating point: {name} = {value!r} is not positive")
        values.append(value)
    return sum(values) / len(values)


def build(corner, mismatch, sizes, figures, vthn):
    """Budget of one corner from the kit's coefficients and the operating point."""
    vpre = figures["vpre"]
    if not vpre < vthn:
        raise BudgetError(f"{corner}: Vpre {vpre:.4f} V is not below Vthn {vthn:.4f} V")
    gm_in = positive(figures, "mi1_gm", "mi2_gm")
    id_in = positive(figures, "mi1_ids", "mi2_ids")
    gm_source = positive(figures, "mp1_gm", "mp2_gm")
    id_source = positive(figures, "mp1_ids", "mp2_ids")
    gm_core = positive(figures, "mn1_gm", "mn2_gm")
    id_core = positive(figures, "mn1_ids", "mn2_ids")
    gm_clock = positive(figures, "mc1_gm", "mc2_gm")
    gds_clock = positive(figures, "mc1_gds", "mc2_gds")
    id_clock = positive(figures, "mc1_id", "mc2_id")
    gds_equal = positive(figures, "mc3_gds")
    rise = positive(figures, "rise_ps") * 1e-12

    current = id_source + id_in - id_core
    integration = gm_in * (vthn - vpre) / current
    # MC1 sets the starting difference across MC3, which then integrates with the
    # node as a node error does.
    start = gm_clock / (gds_clock + 2 * gds_equal)

    gains = {
        "MI1": (-1.0, id_in / gm_in),
        "MP1": (gm_source / gm_in, id_source / gm_source),
        "MN1": (-1.0 / integration, id_core / gm_core),
        "MC1": (-start / integration, id_clock / gm_clock),
    }
    terms = []
    for first, second in PAIRS:
        device = sizes[first]
        coefficient = mismatch[device.model]
        gain, id_over_gm = gains[first]
        sigma_vth = vth_sigma(coefficient, device)
        sigma_beta = beta_sigma(coefficient, device)
        sigma_length = length_sigma(coefficient, device)
        scale = math.sqrt(2) * abs(gain)
        terms.append(Term(f"{first}/{second}", sigma_vth, sigma_beta, sigma_length, id_over_gm * 1e3, gain,
                          scale * sigma_vth, scale * sigma_beta * id_over_gm * 1e3,
                          scale * sigma_length * id_over_gm * 1e3))
    return Budget(corner, vthn, vpre, gm_in, current, rise, integration, terms)


# ---------------------------------------------------------------- rows ------
def finite(name, value, least=-math.inf):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= least):
        floor = "" if math.isinf(least) else f" of at least {least:g} mV"
        raise BudgetError(f"{name} {value!r} is not a finite figure{floor}")
    return value


def yield_sigma(systematic, hysteresis):
    """Largest sigma with which 99 % of samples resolve the stated sensitivity.

    A held state moves the threshold by half the hysteresis either way, so a
    sample resolves half the sensitivity only when its offset leaves that room.
    """
    room = SENSITIVITY / 2 - abs(finite("systematic offset", systematic)) - abs(finite("hysteresis", hysteresis)) / 2
    return max(room, 0.0) / Z99


def mean_sigma(systematic):
    """Largest sigma with which the mean of a fresh draw stays within the mean row's limit."""
    room = MEAN_LIMIT - abs(finite("systematic offset", systematic))
    return max(room, 0.0) * math.sqrt(MEAN_SAMPLES) / Z95


def nominal_sigma(systematic):
    """The nominal row allows any sigma while the offset with mismatch off is within its limit."""
    return math.inf if abs(finite("systematic offset", systematic)) <= NOMINAL_LIMIT else 0.0


def binding(allowed):
    """The row that allows the least sigma."""
    if not allowed:
        raise BudgetError("no rows to bind")
    return min(allowed, key=lambda name: allowed[name])


def mean_pass(sigma, systematic, samples=MEAN_SAMPLES):
    """Chance that the mean of a fresh draw of samples lies within the mean row's limit."""
    finite("sigma", sigma, 0.0)
    finite("systematic offset", systematic)
    error = sigma / math.sqrt(samples)
    if error == 0:
        return 1.0 if abs(systematic) <= MEAN_LIMIT else 0.0
    spread = statistics.NormalDist(systematic, error)
    return spread.cdf(MEAN_LIMIT) - spread.cdf(-MEAN_LIMIT)


@dataclass(frozen=True)
class Row:
    name: str
    allowed: float      # mV, largest sigma the row allows
    sigma: float        # mV
    binds: bool

    @property
    def margin(self):
        return self.allowed - self.sigma

    @property
    def percent(self):
        return self.margin / self.allowed * 100 if 0 < self.allowed < math.inf else math.nan

    @property
    def passes(self):
        # A row that allows no sigma fails even a sigma of zero.
        return self.allowed > 0 and self.sigma <= self.allowed


def offset_rows(sigma, systematic, hysteresis):
    """The three rows at one sigma, systematic offset and hysteresis, all in mV."""
    finite("sigma", sigma, 0.0)
    allowed = {"csl_yield": yield_sigma(systematic, hysteresis),
               "csl_offset_mean": mean_sigma(systematic),
               "csl_offset_nominal": nominal_sigma(systematic)}
    least = binding(allowed)
    return tuple(Row(name, allowed[name], sigma, name == least) for name in ROWS)


@dataclass(frozen=True)
class Judged:
    corner: str
    basis: str          # budget or samples
    count: int          # samples behind the sigma, 0 for the budget
    sigma: float        # mV
    systematic: float   # mV, as the rows assume it
    hysteresis: float   # mV, as the rows assume it
    nominal: float      # mV, offset measured with mismatch off
    nominal_hysteresis: float
    rows: tuple
    probability: float  # a fresh draw passes the mean row, at sigma and the measured offset

    @property
    def bound(self):
        return next(row for row in self.rows if row.binds)


def judge(corner, basis, count, sigma, systematic, hysteresis, nominal):
    """The rows at one corner; nominal is the mismatch-off search."""
    offset = finite("nominal offset", nominal.offset)
    held = finite("nominal hysteresis", nominal.figures["hysteresis_mv"])
    return Judged(corner, basis, count, sigma, systematic, hysteresis, offset, held,
                  offset_rows(sigma, systematic, hysteresis), mean_pass(sigma, offset))


def judge_budget(budget, nominal):
    """The budget's sigma against the rows at the targets."""
    return judge(budget.corner, "budget", 0, budget.total, SYSTEMATIC, HYSTERESIS, nominal)


def judge_samples(results, corner, count=None):
    """The sample sigma against the rows at the mismatch-off run's offset and hysteresis."""
    nominals = [result for result in results if result.name == "nominal" and result.corner == corner]
    samples = [result for result in results if result.name == "sample" and result.corner == corner]
    if len(nominals) != 1:
        raise BudgetError(f"{corner}: {len(nominals)} runs with mismatch off, not one")
    if count is not None and len(samples) != count:
        raise BudgetError(f"{corner}: {len(samples)} of {count} samples ran")
    if len(samples) < 2:
        raise BudgetError(f"{corner}: {len(samples)} samples give no sigma")
    seeds = [sample.seed for sample in samples]
    if len(set(seeds)) != len(seeds):
        raise BudgetError(f"{corner}: a seed appears twice among the samples")
    sigma = statistics.stdev(finite("sample offset", sample.offset) for sample in samples)
    nominal = nominals[0]
    return judge(corner, "samples", len(samples), sigma, nominal.offset, nominal.figures["hysteresis_mv"], nominal)


def misses(judged):
    """Failing rows, and targets that the measured mismatch-off run misses."""
    found = [f"{judged.corner}: {row.name} fails at the {judged.basis} sigma {row.sigma:.3f} mV "
             f"(allowed {row.allowed:.3f} mV)" for row in judged.rows if not row.passes]
    if judged.basis == "budget":
        if abs(judged.nominal) > SYSTEMATIC:
            found.append(f"{judged.corner}: offset with mismatch off {judged.nominal:.3f} mV misses "
                         f"the target of {SYSTEMATIC:g} mV that the rows assume")
        if abs(judged.nominal_hysteresis) > HYSTERESIS:
            found.append(f"{judged.corner}: hysteresis with mismatch off {judged.nominal_hysteresis:.3f} mV "
                         f"misses the target of {HYSTERESIS:g} mV that the rows assume")
    return found


# ---------------------------------------------------------------- runs ------
def check_search(figures, where=""):
    """The search bench's figures, checked for presence, span and step."""
    for name in SEARCH_FIGURES:
        value = figures.get(name)
        if value is None:
            raise BudgetError(f"{where}: search figure {name} is missing")
        if not math.isfinite(value):
            raise BudgetError(f"{where}: search figure {name} = {value} is not finite")
    span = figures["span_mv"]
    if not 0 < figures["step_mv"] <= RESOLUTION:
        raise BudgetError(f"{where}: search step {figures['step_mv']} mV is not within 0 to {RESOLUTION} mV")
    for name in ("rise_mv", "fall_mv", "search_mv"):
        if not -span < figures[name] < span:
            raise BudgetError(f"{where}: {name} = {figures[name]} mV lies outside the span of {span} mV")
    mean = (figures["rise_mv"] + figures["fall_mv"]) / 2
    if not math.isclose(mean, figures["search_mv"], abs_tol=1e-6):
        raise BudgetError(f"{where}: search_mv {figures['search_mv']} is not the mean of rise_mv and fall_mv")
    return figures


@dataclass(frozen=True)
class Search:
    name: str
    corner: str
    seed: object
    figures: dict
    seconds: float

    @property
    def offset(self):
        return self.figures["search_mv"]


def search(name, corner, folder, cells=(SCHEMATIC,), seed=None, vcm=VCM, vos=0.0, shift=None, params=None):
    """One search bench run; raises on any failure."""
    start = time.monotonic()
    expected = SEARCH_FIGURES + (("shifted_delvto",) if shift is not None else ())
    values = {"vcm": f"{vcm:g}", "vos": f"{vos:g}", **(params or {})}
    figures = spice.run(SEARCH, spice.corner(corner), folder, cells=cells, seed=seed,
                        params=values, expected=expected)
    check_search(figures, folder)
    if shift is not None and not math.isclose(figures["shifted_delvto"], shift, rel_tol=1e-9):
        raise BudgetError(f"{folder}: delvto is {figures['shifted_delvto']}, not {shift}")
    return Search(name, corner, seed, figures, time.monotonic() - start)


def operating_point(corner, vthn, folder, schematic=SCHEMATIC, vcm=VCM):
    figures = spice.run(OPERATING, spice.corner(corner), folder, cells=[schematic],
                        params={"vcm": f"{vcm:g}", "vthn": f"{vthn:.6f}"}, expected=OP_FIGURES)
    return figures


def core_threshold(sizes, corners, out, params=PARAMS):
    """Vthn of MN1's finger at each corner, from the threshold extraction."""
    device = sizes["MN1"]
    finger = round(device.w / device.fingers, 4)
    rows = threshold.extract(corners, out, params)
    found = {}
    for row in rows:
        if row.model == device.model and math.isclose(row.w, finger) and math.isclose(row.l, device.l):
            found[row.corner] = row.vth_cc
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise BudgetError(f"no threshold of {device.model} {finger} / {device.l} um at {', '.join(missing)}")
    return found


# ---------------------------------------------------------------- variants --
def shift_file(folder, device, model, volts):
    """A control block that sets one instance's delvto before the search runs."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "shift.spice"
    instance = f"@n.xdut.x{device.lower()}.n{model}[delvto]"
    path.write_text(f"* shift: delvto of {device}\n.control\nalter {instance} = {volts:g}\n"
                    f"let shifted_delvto = {instance}\nprint shifted_delvto\n.endc\n")
    return path


def snapshot(out, schematic=SCHEMATIC, params=PARAMS):
    """Copies of the schematic and sizes that every run of one study uses."""
    folder = Path(out) / "cell"
    folder.mkdir(parents=True, exist_ok=True)
    copies = []
    for source in (schematic, params):
        try:
            text = Path(source).read_text()
        except FileNotFoundError:
            raise BudgetError(f"{source}: not found") from None
        copy = folder / Path(source).name
        copy.write_text(text)
        copies.append(copy)
    digest = hashlib.sha256(copies[0].read_bytes() + copies[1].read_bytes()).hexdigest()[:12]
    return copies[0], copies[1], digest


def copy_with_capacitor(folder, farads, schematic=SCHEMATIC):
    folder.mkdir(parents=True, exist_ok=True)
    lines = Path(schematic).read_text().splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower().startswith(".ends")]
    if len(ends) != 1:
        raise BudgetError(f"{schematic}: expected one .ends")
    lines.insert(ends[0], f"Cextra OUT VSS {farads:g}")
    path = folder / "dr_csl_saff.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def copy_with_size(folder, device, change, schematic=SCHEMATIC):
    """The schematic with one device's (w, l, ng) passed through change."""
    folder.mkdir(parents=True, exist_ok=True)
    pattern = re.compile(rf"^(\s*X{device}\s.*?\bw=)([\d.eE+-]+)(u\s+l=)([\d.eE+-]+)(u\s+ng=)(\d+)", re.I)
    lines, changed = [], 0
    for line in Path(schematic).read_text().splitlines():
        match = pattern.match(line)
        if match:
            width, length, fingers = change(float(match.group(2)), float(match.group(4)), int(match.group(6)))
            line = (f"{match.group(1)}{width:.6g}{match.group(3)}{length:.6g}{match.group(5)}{fingers}"
                    f"{line[match.end():]}")
            changed += 1
        lines.append(line)
    if changed != 1:
        raise BudgetError(f"{schematic}: {changed} lines for X{device}, expected one")
    path = folder / "dr_csl_saff.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def copy_with_wider(folder, device, schematic=SCHEMATIC):
    """One more finger of the same width."""
    return copy_with_size(folder, device, lambda w, l, ng: (w * (ng + 1) / ng, l, ng + 1), schematic)


def copy_with_longer(folder, device, metres, schematic=SCHEMATIC):
    return copy_with_size(folder, device, lambda w, l, ng: (w, l + metres * 1e6, ng), schematic)


# ---------------------------------------------------------------- study -----
@dataclass(frozen=True)
class Referral:
    corner: str
    what: str
    step: float         # mV of delvto, nm of length or fF
    unit: str
    hand: float         # input mV per unit
    measured: float


@dataclass(frozen=True)
class Job:
    name: str
    corner: str
    folder: Path
    cells: tuple
    seed: object = None
    shift: object = None


def referral_jobs(corners, mismatch, sizes, out, schematic=SCHEMATIC):
    """The nominal, delvto, length, capacitor and wider runs of every corner."""
    jobs = []
    for corner in corners:
        base = out / corner
        jobs.append(Job("nominal", corner, base / "nominal", (schematic,)))
        for first, _ in PAIRS:
            model = sizes[first].model
            folder = base / f"{first.lower()}_delvto"
            shift = shift_file(folder, first, model, SHIFT)
            jobs.append(Job(f"{first} delvto", corner, folder, (schematic, shift), shift=SHIFT))
            folder = base / f"{first.lower()}_length"
            longer = copy_with_longer(folder, first, mismatch[model].dl, schematic)
            jobs.append(Job(f"{first} length", corner, folder, (longer,)))
        folder = base / "out_capacitor"
        jobs.append(Job("OUT capacitor", corner, folder, (copy_with_capacitor(folder, EXTRA * 1e-15, schematic),)))
        folder = base / "mp1_wider"
        jobs.append(Job("MP1 wider", corner, folder, (copy_with_wider(folder, "MP1", schematic),)))
    return jobs


def run_all(jobs, count=JOBS):
    """Every job, at most count at once; failures are collected, not raised."""
    results, failures = [], []
    with ThreadPoolExecutor(max_workers=count) as pool:
        futures = [(job, pool.submit(search, job.name, job.corner, job.folder, cells=job.cells,
                                     seed=job.seed, shift=job.shift)) for job in jobs]
        for job, future in futures:
            try:
                results.append(future.result())
            except (spice.SpiceError, BudgetError) as error:
                failures.append(f"{job.name} at {job.corner} (seed {job.seed}): {error}")
    return results, failures


def capacitor_referral(budget):
    """Input mV per fF on OUT: the extra charge C dV/dt over gm_in, at the mean slope up to Vthn."""
    return 1e-15 * (budget.vthn - budget.vpre) / budget.rise / budget.gm_in * 1e3


def referrals(budgets, results, mismatch, sizes):
    by = {(result.corner, result.name): result for result in results}
    rows = []
    for corner, budget in budgets.items():
        nominal = by.get((corner, "nominal"))
        if nominal is None:
            continue
        for term, (first, _) in zip(budget.terms, PAIRS):
            result = by.get((corner, f"{first} delvto"))
            if result:
                rows.append(Referral(corner, f"{first} delvto", SHIFT * 1e3, "mV", term.gain,
                                     (result.offset - nominal.offset) / (SHIFT * 1e3)))
            # by hand a longer device only carries less current, like a weaker one
            nanometres = mismatch[sizes[first].model].dl * 1e9
            result = by.get((corner, f"{first} length"))
            if result:
                hand = term.gain * term.id_over_gm / (sizes[first].l * 1e3)
                rows.append(Referral(corner, f"{first} length", nanometres, "nm", hand,
                                     (result.offset - nominal.offset) / nanometres))
        result = by.get((corner, "OUT capacitor"))
        if result:
            hand = capacitor_referral(budget)
            rows.append(Referral(corner, "OUT capacitor", EXTRA, "fF", hand,
                                 (result.offset - nominal.offset) / EXTRA))
    return rows


def measured_budget(budget, rows, mismatch, sizes):
    """The budget with each pair's hand referrals replaced by the measured ones."""
    measured = {row.what: row.measured for row in rows if row.corner == budget.corner}
    terms = []
    for term in budget.terms:
        first = term.pair.split("/")[0]
        for what in (f"{first} delvto", f"{first} length"):
            if what not in measured:
                raise BudgetError(f"{budget.corner}: no measured referral of {what}")
        gain = measured[f"{first} delvto"]
        scale = abs(gain / term.gain)
        # measured per nm of length, which takes in Vth against L as well
        nanometres = mismatch[sizes[first].model].dl * 1e9
        length = math.sqrt(2) * abs(measured[f"{first} length"]) * nanometres
        terms.append(Term(term.pair, term.sigma_vth, term.sigma_beta, term.sigma_length, term.id_over_gm, gain,
                          term.vth * scale, term.beta * scale, length))
    return Budget(budget.corner, budget.vthn, budget.vpre, budget.gm_in, budget.current, budget.rise,
                  budget.integration, terms)


@dataclass(frozen=True)
class Wider:
    corner: str
    current: float      # mV, hand shift from the extra current
    drain: float        # fF, extra drain capacitance on OUT
    capacitor: float    # mV, that capacitance at the measured OUT referral
    simulated: float    # mV


def wider_rows(budgets, figures, sizes, results, rows):
    """MP1 one finger wider.

    One more finger carries Id_MP / fingers more into OUT. The integration view
    gives it a node difference (dI / I) (Vthn - Vpre), which G refers back to the
    input as dI / gm_in, negative because OUT then wins at a balanced input.
    """
    by = {(result.corner, result.name): result for result in results}
    per_farad = {row.corner: row.measured for row in rows if row.what == "OUT capacitor"}
    found = []
    for corner, budget in budgets.items():
        nominal, wider = by.get((corner, "nominal")), by.get((corner, "MP1 wider"))
        fingers = sizes["MP1"].fingers
        current = -positive(figures[corner], "mp1_ids", "mp2_ids") / fingers / budget.gm_in * 1e3
        drain = positive(figures[corner], "mp1_drain") / fingers * 1e15
        capacitor = drain * per_farad.get(corner, math.nan)
        simulated = wider.offset - nominal.offset if nominal and wider else math.nan
        found.append(Wider(corner, current, drain, capacitor, simulated))
    return found


# ---------------------------------------------------------------- report ----
def budget_table(budget):
    lines = [f"offset budget at {budget.corner}: Vthn {budget.vthn:.4f} V, Vpre {budget.vpre:.4f} V, "
             f"gm_in {budget.gm_in * 1e3:.4f} mS, node current {budget.current * 1e6:.2f} uA, "
             f"rise to Vthn {budget.rise * 1e12:.1f} ps, integration gain {budget.integration:.3f}",
             f"{'pair':<9}{'sigma Vth':>10}{'sigma beta':>11}{'dL / L':>8}{'Id/gm':>8}{'gain':>8}"
             f"{'Vth term':>10}{'beta term':>10}{'L term':>8}{'total':>8}",
             f"{'':<9}{'(mV)':>10}{'(%)':>11}{'(%)':>8}{'(mV)':>8}{'':>8}{'(mV)':>10}{'(mV)':>10}{'(mV)':>8}{'(mV)':>8}"]
    for term in budget.terms:
        lines.append(f"{term.pair:<9}{term.sigma_vth:>10.3f}{term.sigma_beta * 100:>11.3f}"
                     f"{term.sigma_length * 100:>8.3f}{term.id_over_gm:>8.1f}{term.gain:>8.3f}"
                     f"{term.vth:>10.3f}{term.beta:>10.3f}{term.length:>8.3f}{term.total:>8.3f}")
    lines.append(f"{'RSS':<9}{'':>10}{'':>11}{'':>8}{'':>8}{'':>8}{budget.vth_total:>10.3f}{'':>10}{'':>8}"
                 f"{budget.total:>8.3f}")
    lines.append(f"largest term {largest(budget.terms).pair}; 99 % sensitivity {sensitivity(budget.vth_total):.2f} mVpp "
                 f"from Vth alone, {sensitivity(budget.total):.2f} mVpp with every term")
    return "\n".join(lines)


def referral_table(rows):
    lines = [f"{'corner':<8}{'change':<16}{'step':>8}{'hand':>12}{'measured':>12}",
             f"{'':<8}{'':<16}{'':>8}{'(mV/unit)':>12}{'(mV/unit)':>12}"]
    for row in rows:
        lines.append(f"{row.corner:<8}{row.what:<16}{row.step:>5g} {row.unit:<2}{row.hand:>12.4f}{row.measured:>12.4f}")
    return "\n".join(lines)


def sample_summary(samples):
    offsets = [sample.offset for sample in samples]
    hysteresis = [sample.figures["hysteresis_mv"] for sample in samples]
    return {
        "count": len(offsets),
        "mean": statistics.fmean(offsets),
        "sigma": statistics.stdev(offsets),
        "hysteresis_mean": statistics.fmean(hysteresis),
        "hysteresis_sigma": statistics.stdev(hysteresis),
    }


def rows_table(judged):
    if judged.basis == "budget":
        title = (f"offset rows at {judged.corner}: budget sigma {judged.sigma:.3f} mV (measured referrals, every term) "
                 f"at the targets, systematic offset {judged.systematic:g} mV and hysteresis {judged.hysteresis:g} mV")
    else:
        title = (f"offset rows at {judged.corner}: sample sigma {judged.sigma:.3f} mV of {judged.count} samples "
                 f"at the mismatch-off run's offset {judged.systematic:.3f} mV and hysteresis {judged.hysteresis:.3f} mV")
    lines = [title,
             f"{'row':<20}{'allowed sigma':>14}{'sigma':>8}{'margin':>9}{'margin':>9}",
             f"{'':<20}{'(mV)':>14}{'(mV)':>8}{'(mV)':>9}{'(%)':>9}"]
    for row in judged.rows:
        allowed = "any" if math.isinf(row.allowed) else f"{row.allowed:.3f}"
        margin = "-" if math.isinf(row.margin) else f"{row.margin:+.3f}"
        percent = "-" if math.isnan(row.percent) else f"{row.percent:+.1f}"
        marks = ", ".join(mark for mark, shown in (("binds", row.binds), ("fails", not row.passes)) if shown)
        lines.append(f"{row.name:<20}{allowed:>14}{row.sigma:>8.3f}{margin:>9}{percent:>9}  {marks}".rstrip())
    lines.append(f"a fresh draw of {MEAN_SAMPLES} passes csl_offset_mean with probability {judged.probability:.4f} "
                 f"at sigma {judged.sigma:.3f} mV and the mismatch-off offset {judged.nominal:.3f} mV")
    if judged.basis == "budget":
        lines.append(f"mismatch-off run: offset {judged.nominal:.3f} mV against the target {SYSTEMATIC:g} mV, "
                     f"hysteresis {judged.nominal_hysteresis:.3f} mV against the target {HYSTERESIS:g} mV")
    return "\n".join(lines)


SEARCH_COLUMNS = ("name", "corner", "seed", "search_mv", "rise_mv", "fall_mv", "hysteresis_mv", "seconds")


def read_searches(path):
    """The search runs of a searches.csv that this module wrote."""
    path = Path(path)
    try:
        with path.open(newline="") as stream:
            lines = list(csv.reader(stream))
    except FileNotFoundError:
        raise BudgetError(f"{path}: not found") from None
    if not lines or tuple(lines[0]) != SEARCH_COLUMNS:
        raise BudgetError(f"{path}: the header is not {','.join(SEARCH_COLUMNS)}")
    results = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(SEARCH_COLUMNS):
            raise BudgetError(f"{path}: line {number} has {len(fields)} fields, not {len(SEARCH_COLUMNS)}")
        entry = dict(zip(SEARCH_COLUMNS, fields))
        try:
            values = {name: float(entry[name]) for name in SEARCH_COLUMNS[3:]}
            seed = int(entry["seed"]) if entry["seed"] else None
        except ValueError:
            raise BudgetError(f"{path}: line {number} is garbled") from None
        if not all(math.isfinite(value) for value in values.values()):
            raise BudgetError(f"{path}: line {number} holds a value that is not finite")
        if not entry["name"] or not entry["corner"]:
            raise BudgetError(f"{path}: line {number} has no name or corner")
        if (entry["name"] == "sample") != (seed is not None):
            raise BudgetError(f"{path}: line {number} is a {entry['name']} run with seed {entry['seed']!r}")
        # The file holds five decimals, so the sums agree to rounding only.
        if not (math.isclose((values["rise_mv"] + values["fall_mv"]) / 2, values["search_mv"], abs_tol=1e-4)
                and math.isclose(values["rise_mv"] - values["fall_mv"], values["hysteresis_mv"], abs_tol=1e-4)):
            raise BudgetError(f"{path}: line {number} has search_mv or hysteresis_mv that rise_mv and fall_mv do not give")
        seconds = values.pop("seconds")
        results.append(Search(entry["name"], entry["corner"], seed, values, seconds))
    return results


def write_csv(path, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(header)
        writer.writerows(rows)


def report(mismatch, budgets, measured, rows, wider, results, digest, sample_corner, judged, schematic):
    lines = [f"schematic {schematic}, with params.toml {digest}"]
    for model, coefficient in mismatch.items():
        lines.append(f"{model}: delvto {coefficient.delvto * 1e3:.2f} mV um, factuo {coefficient.factuo * 100:.2f} % um, "
                     f"dW {coefficient.dw * 1e9:g} nm, dL {coefficient.dl * 1e9:g} nm ({coefficient.source})")
    lines.append("")
    for budget in budgets.values():
        lines += ["hand referrals:", budget_table(budget), ""]
    lines += [referral_table(rows), ""]
    for budget in measured.values():
        lines += ["measured referrals:", budget_table(budget), ""]

    for row in wider:
        lines.append(f"MP1 one finger wider at {row.corner}: hand -(Id_MP / fingers) / gm_in = {row.current:.3f} mV; "
                     f"extra drain {row.drain:.3f} fF at the measured OUT referral {row.capacitor:+.3f} mV; "
                     f"simulated {row.simulated:.3f} mV")
    for result in results:
        if result.name == "nominal":
            lines.append(f"nominal offset at {result.corner}: {result.offset:.4f} mV (rise {result.figures['rise_mv']:.4f}, "
                         f"fall {result.figures['fall_mv']:.4f}, hysteresis {result.figures['hysteresis_mv']:.4f} mV)")

    samples = sorted((result for result in results if result.name == "sample"), key=lambda result: result.seed)
    if len(samples) >= 2:
        summary = sample_summary(samples)
        lines.append(f"Monte Carlo at {sample_corner}: {summary['count']} samples, search_mv mean {summary['mean']:.3f} mV, "
                     f"sigma {summary['sigma']:.3f} mV; hysteresis mean {summary['hysteresis_mean']:.3f} mV, "
                     f"sigma {summary['hysteresis_sigma']:.3f} mV")
        for label, table in (("hand", budgets), ("measured", measured)):
            if sample_corner in table:
                budget = table[sample_corner]
                lines.append(f"budget sigma at {sample_corner} ({label} referrals): {budget.vth_total:.3f} mV from Vth, "
                             f"{budget.total:.3f} mV with every term")
        # A held state moves the threshold by half the hysteresis either way.
        half = Z99 * summary["sigma"] + summary["hysteresis_mean"] / 2
        lines.append(f"99 % sensitivity from the samples: {sensitivity(summary['sigma']):.2f} mVpp from the offset, "
                     f"{2 * half:.2f} mVpp with half the mean hysteresis added either way")
    else:
        lines.append("no Monte Carlo samples ran, so the rows are judged on the budget's sigma alone")
    lines.append("")
    for entry in judged:
        lines += [rows_table(entry), ""]
    seconds = [result.seconds for result in results]
    if seconds:
        lines.append(f"{len(results)} search runs, {statistics.fmean(seconds):.1f} s a run on average "
                     f"({min(seconds):.1f} to {max(seconds):.1f} s)")
    return "\n".join(lines)


def write_rows(path, judged):
    write_csv(path, ["corner", "basis", "samples", "row", "systematic_mv", "hysteresis_mv", "allowed_sigma_mv",
                     "sigma_mv", "margin_mv", "margin_percent", "binds", "passes", "mean_pass_probability"],
              [[entry.corner, entry.basis, entry.count, row.name, f"{entry.systematic:.4f}", f"{entry.hysteresis:.4f}",
                f"{row.allowed:.4f}", f"{row.sigma:.4f}", f"{row.margin:.4f}",
                "" if math.isnan(row.percent) else f"{row.percent:.2f}", "yes" if row.binds else "no",
                "yes" if row.passes else "no", f"{entry.probability:.5f}"]
               for entry in judged for row in entry.rows])


def write_tables(out, budgets, measured, rows, wider, results, judged):
    tables = list(budgets.values()) + list(measured.values())
    kinds = ["hand"] * len(budgets) + ["measured"] * len(measured)
    write_csv(out / "budget.csv",
              ["corner", "referral", "pair", "sigma_vth_mv", "sigma_beta", "sigma_length", "id_over_gm_mv", "gain",
               "vth_mv", "beta_mv", "length_mv", "total_mv"],
              [[budget.corner, kind, term.pair, f"{term.sigma_vth:.4f}", f"{term.sigma_beta:.5f}",
                f"{term.sigma_length:.5f}", f"{term.id_over_gm:.2f}", f"{term.gain:.4f}", f"{term.vth:.4f}",
                f"{term.beta:.4f}", f"{term.length:.4f}", f"{term.total:.4f}"]
               for budget, kind in zip(tables, kinds) for term in budget.terms]
              + [[budget.corner, kind, "RSS", "", "", "", "", "", f"{budget.vth_total:.4f}", "", "",
                  f"{budget.total:.4f}"] for budget, kind in zip(tables, kinds)])
    write_csv(out / "referrals.csv", ["corner", "change", "step", "unit", "hand_mv_per_unit", "measured_mv_per_unit"],
              [[row.corner, row.what, f"{row.step:g}", row.unit, f"{row.hand:.5f}", f"{row.measured:.5f}"]
               for row in rows])
    write_csv(out / "mp1_wider.csv", ["corner", "hand_current_mv", "drain_ff", "drain_mv", "simulated_mv"],
              [[row.corner, f"{row.current:.4f}", f"{row.drain:.4f}", f"{row.capacitor:.4f}", f"{row.simulated:.4f}"]
               for row in wider])
    write_csv(out / "searches.csv",
              ["name", "corner", "seed", "search_mv", "rise_mv", "fall_mv", "hysteresis_mv", "seconds"],
              [[result.name, result.corner, "" if result.seed is None else result.seed,
                f"{result.offset:.5f}", f"{result.figures['rise_mv']:.5f}", f"{result.figures['fall_mv']:.5f}",
                f"{result.figures['hysteresis_mv']:.5f}", f"{result.seconds:.2f}"] for result in results])
    write_rows(out / "rows.csv", judged)


def rows_from_file(path):
    """Sample rows of every corner that a written searches.csv holds samples of."""
    results = read_searches(path)
    corners = sorted({result.corner for result in results if result.name == "sample"})
    if not corners:
        raise BudgetError(f"{path}: no samples")
    return [judge_samples(results, corner) for corner in corners]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="deskew_ring.budget")
    parser.add_argument("--corners", default="tt,ss")
    parser.add_argument("--samples", type=int, default=50)
    parser.add_argument("--sample-corner", default="tt")
    parser.add_argument("--schematic", default=str(SCHEMATIC))
    parser.add_argument("--params", default=str(PARAMS))
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--searches", metavar="CSV",
                        help="judge the sample rows of a searches.csv written earlier, and run nothing")
    args = parser.parse_args(argv)
    corners = [name.strip() for name in args.corners.split(",") if name.strip()]
    out = Path(args.out).resolve()

    if args.searches:
        try:
            judged = rows_from_file(args.searches)
        except BudgetError as error:
            print(f"budget: {error}", file=sys.stderr)
            return 1
        print(f"search runs of {Path(args.searches).resolve()}\n")
        print("\n\n".join(rows_table(entry) for entry in judged))
        failures = [miss for entry in judged for miss in misses(entry)]
        for failure in failures:
            print(f"budget: {failure}", file=sys.stderr)
        return 1 if failures else 0

    try:
        if not corners:
            raise BudgetError("no corner given")
        for name in corners + [args.sample_corner]:
            spice.corner(name)
        if args.samples == 1 or args.samples < 0:
            raise BudgetError(f"{args.samples} samples give no sigma; use 0 or at least 2")
        schematic, params, digest = snapshot(out, args.schematic, args.params)
        mismatch = coefficients()
        sizes = devices(params, schematic)
        vthn = core_threshold(sizes, corners, out / "vth", params)
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            points = {corner: pool.submit(operating_point, corner, vthn[corner], out / corner / "operating", schematic)
                      for corner in corners}
            figures = {corner: future.result() for corner, future in points.items()}
        budgets = {corner: build(corner, mismatch, sizes, figures[corner], vthn[corner]) for corner in corners}
    except (BudgetError, spice.SpiceError, threshold.ThresholdError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1

    jobs = referral_jobs(corners, mismatch, sizes, out, schematic)
    if args.samples and args.sample_corner not in corners:
        base = out / args.sample_corner
        jobs.append(Job("nominal", args.sample_corner, base / "nominal", (schematic,)))
    jobs += [Job("sample", args.sample_corner, out / args.sample_corner / "samples" / f"seed{seed}",
                 (schematic,), seed) for seed in range(1, args.samples + 1)]
    results, failures = run_all(jobs, JOBS)

    rows = referrals(budgets, results, mismatch, sizes)
    measured = {}
    for corner, budget in budgets.items():
        try:
            measured[corner] = measured_budget(budget, rows, mismatch, sizes)
        except BudgetError as error:
            failures.append(str(error))
    wider = wider_rows(budgets, figures, sizes, results, rows)

    nominals = {result.corner: result for result in results if result.name == "nominal"}
    judged = []
    for corner, budget in measured.items():
        if corner in nominals:
            judged.append(judge_budget(budget, nominals[corner]))
        else:
            failures.append(f"{corner}: no run with mismatch off, so the rows are not judged")
    if args.samples:
        try:
            judged.append(judge_samples(results, args.sample_corner, args.samples))
        except BudgetError as error:
            failures.append(f"sample rows not judged: {error}")
    failures += [miss for entry in judged for miss in misses(entry)]

    print(report(mismatch, budgets, measured, rows, wider, results, digest, args.sample_corner, judged,
                 Path(args.schematic).resolve()))
    write_tables(out, budgets, measured, rows, wider, results, judged)

    for failure in failures:
        print(f"budget: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
