# ============================================================================
# margins.py   dr_csl_saff sizing targets judged on a netlist
# ============================================================================
import argparse
import csv
import hashlib
import math
import re
import shutil
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path
from time import monotonic

from . import spice

ROOT = Path(__file__).resolve().parent.parent
CELL = "dr_csl_saff"
BENCHES = ROOT / "benches"
RATINGS = BENCHES / "ratings.sp"
TARGETS = ROOT / "cells" / CELL / "margins.toml"
RATED = ("tt", "ss")
JOBS = 3                      # ngspice runs at once on the shared machine

KEYS = {"bench", "figure", "params", "min", "max", "absolute", "decision", "unit"}
COLUMNS = ("corner", "target", "bench", "figure", "value", "bound", "limit", "margin", "margin_percent", "unit",
           "result")

# Figures printed beside the targets, not judged
PRINTED = {"csl_dynamic": (("power_uw", "uW"),)}

# Figures that a bench prints back from a rating, checked against the rating
# the run was given
ECHOES = {"sens_mvpp": "sensitivity_mvpp"}

# The offset bench reports a cell that never switches, whose setting
# decision did not flip, or that did not keep a decision of the low phase
# through the rising edge, with these lines and no figure.
MISSES = ("found no switching point", "setting decision missed", "edge check missed")
EXITED = re.compile(r"ngspice exited -?\d+$")


class MarginsError(RuntimeError):
    pass


# ---------------------------------------------------------------- targets ---
@dataclass(frozen=True)
class Target:
    name: str
    bench: str
    figure: str
    params: tuple = ()        # (name, value) pairs given to the bench
    low: float | None = None
    high: float | None = None
    absolute: bool = False
    decision: bool = False
    unit: str = ""

    @property
    def run(self):
        return self.bench, self.params


def number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def target(name, table, where):
    """One table of the targets file, checked."""
    label = f"{where}: [{name}]"
    if not isinstance(table, dict):
        raise MarginsError(f"{where}: {name} is not a table")
    unknown = sorted(set(table) - KEYS)
    if unknown:
        raise MarginsError(f"{label}: unknown keys {', '.join(unknown)}")
    for key in ("bench", "figure"):
        if not isinstance(table.get(key), str) or not re.fullmatch(r"[a-z_][a-z0-9_]*", table[key]):
            raise MarginsError(f"{label}: {key} is not a name: {table.get(key)!r}")
    if not (BENCHES / f"{table['bench']}.sp").is_file():
        raise MarginsError(f"{label}: no bench {table['bench']} in {BENCHES}")

    low, high = table.get("min"), table.get("max")
    for key, value in (("min", low), ("max", high)):
        if value is not None and not number(value):
            raise MarginsError(f"{label}: {key} = {value!r} is not a number")
        if value == 0:
            raise MarginsError(f"{label}: {key} = 0 leaves no margin in percent")
    if low is None and high is None:
        raise MarginsError(f"{label}: neither min nor max")
    if low is not None and high is not None and low >= high:
        raise MarginsError(f"{label}: min {low} is not below max {high}")

    flags = {}
    for key in ("absolute", "decision"):
        flags[key] = table.get(key, False)
        if not isinstance(flags[key], bool):
            raise MarginsError(f"{label}: {key} is not true or false")
    if flags["absolute"] and (low is not None or high is None or high < 0):
        raise MarginsError(f"{label}: an absolute target has a positive max and no min")
    if flags["decision"] and (high is not None or flags["absolute"]):
        raise MarginsError(f"{label}: a decision target has a min only")

    params = table.get("params", {})
    if not isinstance(params, dict) or not all(re.fullmatch(r"[a-z_]\w*", key) and number(value)
                                               for key, value in params.items()):
        raise MarginsError(f"{label}: params is not a table of numbers")
    unit = table.get("unit", "")
    if not isinstance(unit, str):
        raise MarginsError(f"{label}: unit is not text")

    return Target(name, table["bench"], table["figure"], tuple(sorted(params.items())),
                  None if low is None else float(low), None if high is None else float(high),
                  flags["absolute"], flags["decision"], unit)


def rating(text):
    """A NAME=VALUE rating of the ratings file, as given on the command line."""
    name, _, value = text.partition("=")
    if not re.fullmatch(r"[a-z_]\w*", name):
        raise MarginsError(f"rating {text!r} is not NAME=VALUE")
    try:
        number_value = float(value)
    except ValueError:
        raise MarginsError(f"rating {text!r} has no number") from None
    if not math.isfinite(number_value) or number_value <= 0:
        raise MarginsError(f"rating {text!r} is not a positive number")
    if not re.search(rf"^\.param\s+{name}\s*=", RATINGS.read_text(), re.M):
        raise MarginsError(f"rating {name} is not set in {RATINGS}")
    return name, number_value


def rated(targets, ratings):
    """Every target with the given ratings, where it sets none of its own."""
    given = dict(ratings)
    return [replace(item, params=tuple(sorted({**given, **dict(item.params)}.items()))) for item in targets]


def read_targets(path=TARGETS):
    path = Path(path)
    try:
        tables = tomllib.loads(path.read_text())
    except (FileNotFoundError, IsADirectoryError, UnicodeDecodeError):
        raise MarginsError(f"{path}: not a readable targets file") from None
    except tomllib.TOMLDecodeError as error:
        raise MarginsError(f"{path}: {error}") from None
    if not tables:
        raise MarginsError(f"{path}: no target")
    return [target(name, table, path) for name, table in tables.items()]


# ---------------------------------------------------------------- judge -----
@dataclass
class Row:
    target: Target
    corner: str
    value: float | None = None
    bound: str = ""
    limit: float | None = None
    margin: float | None = None
    percent: float | None = None
    result: str = "not run"


def judge(target, corner, value):
    """One target at one corner. A missing value is a missed target, which fails."""
    row = Row(target, corner, value)
    if target.absolute:
        row.bound = "abs"
        row.limit = math.copysign(target.high, value) if value is not None else target.high
    elif target.high is None or (target.low is not None and value is not None
                                 and value - target.low < target.high - value):
        row.bound, row.limit = "min", target.low
    else:
        row.bound, row.limit = "max", target.high

    if value is None:
        row.result = "missed"
        return row
    if target.decision:
        row.result = "pass" if value >= target.low else "fail"
        return row

    if target.absolute:
        row.margin = target.high - abs(value)
    elif row.bound == "min":
        row.margin = value - target.low
    else:
        row.margin = target.high - value
    row.percent = row.margin / abs(row.limit) * 100
    row.result = "pass" if row.margin >= 0 else "fail"
    return row


def worst(rows):
    """The row with the least margin in percent of its limit; the first of equals."""
    graded = [(row.percent, index, row) for index, row in enumerate(rows) if row.percent is not None]
    return min(graded, key=lambda item: item[:2])[2] if graded else None


def summary(rows):
    """Counts, the missed targets and wrong decisions by name, and the worst margin."""
    judged = [row for row in rows if row.result != "not run"]
    counts = {result: sum(row.result == result for row in judged) for result in ("pass", "fail", "missed")}
    parts = [f"{counts['pass']} of {len(rows)} targets pass, {counts['fail']} fail, {counts['missed']} missed"
             + (f", {len(rows) - len(judged)} not run" if len(judged) < len(rows) else "")]

    missed = [f"{row.target.name} at {row.corner}" for row in judged if row.result == "missed"]
    wrong = [f"{row.target.name} at {row.corner}" for row in judged
             if row.target.decision and row.result == "fail"]
    if missed:
        parts.append(f"missed: {', '.join(missed)}")
    if wrong:
        parts.append(f"decisions wrong: {', '.join(wrong)}")

    row = worst(rows)
    if row is None:
        parts.append("no margin measured")
    else:
        unit = f" {row.target.unit}" if row.target.unit else ""
        parts.append(f"worst margin: {row.target.name} at {row.corner}, {row.margin:+.4g}{unit} "
                     f"({row.percent:+.1f} %)")
    return "; ".join(parts)


# ---------------------------------------------------------------- runs ------
@dataclass
class Run:
    bench: str
    params: tuple
    corner: str
    folder: Path
    figures: dict = field(default_factory=dict)
    causes: list = field(default_factory=list)     # failed measures and the bench's miss lines
    seconds: float = 0.0
    error: str | None = None

    @property
    def label(self):
        return " ".join([self.corner, self.bench] + [f"{name}={value:g}" for name, value in self.params])


def folder_name(bench, params):
    return "_".join([bench] + [f"{name}_{value:g}" for name, value in params])


def ratings_text(params):
    """The ratings file with every given rating in place of its own value,
    and the parameters it does not rate. The bench includes the ratings after
    the parameters that spice.run places, so a rating is set in the file."""
    text = RATINGS.read_text()
    others = {}
    for name, value in params:
        text, count = re.subn(rf"^\.param\s+{name}\s*=.*$", f".param {name} = {value:g}", text, flags=re.M)
        if count > 1:
            raise MarginsError(f"{RATINGS}: {name} is set {count} times")
        if count == 0:
            others[name] = f"{value:g}"
    return text, others


def missed_line(line, bench):
    return any(line.startswith(f"Error: {bench} {miss}") for miss in MISSES)


def cause(line, bench, allowed):
    """A failed measure by its name, or the bench's own line on a miss."""
    if spice.allowed_failure(line, allowed):
        match = spice.MEASURE_FAILED.match(line)
        return f"{(match.group(1) or match.group(2)).lower()} failed"
    return line.strip().removeprefix("Error: ")


def excused(error, run, allowed):
    """Figures of a run whose only error lines say that the cell missed."""
    output_path = run.folder / "run.out"
    if EXITED.search(str(error)) or not output_path.is_file():
        raise error
    output = output_path.read_text()
    for line in output.splitlines():
        if not spice.ERROR.search(line) or "warning" in line.lower() or line.startswith("Circuit:"):
            continue
        if not (spice.allowed_failure(line, allowed) or missed_line(line, run.bench)):
            raise error
    return spice.figures(output)


def simulate(run, netlist, allowed):
    """One ngspice run in a fresh folder with its own ratings file."""
    if run.folder.exists():
        shutil.rmtree(run.folder)
    run.folder.mkdir(parents=True)
    text, others = ratings_text(run.params)
    (run.folder / RATINGS.name).write_text(text)
    try:
        run.figures = spice.run(BENCHES / f"{run.bench}.sp", spice.corner(run.corner), run.folder,
                                cells=(netlist,), params=others, allowed=allowed)
    except spice.SpiceError as error:
        run.figures = excused(error, run, allowed)
    output = (run.folder / "run.out").read_text()
    run.causes = list(dict.fromkeys(cause(line, run.bench, allowed) for line in output.splitlines()
                                    if spice.allowed_failure(line, allowed) or missed_line(line, run.bench)))

    given = dict(run.params)
    for rating, echo in ECHOES.items():
        if echo in run.figures and rating in given and not math.isclose(run.figures[echo], given[rating]):
            raise MarginsError(f"{run.folder}: {echo} = {run.figures[echo]:g}, not the {given[rating]:g} given")
    for name, _ in PRINTED.get(run.bench, ()):
        if name not in run.figures:
            raise MarginsError(f"{run.folder}: {name} is not printed")


def run_all(targets, corners, netlist, out, jobs=JOBS):
    """Every bench run the targets need at every corner, jobs at once."""
    allowed = {bench: spice.may_fail(bench) for bench in dict.fromkeys(target.bench for target in targets)}
    runs = {(corner, bench, params): Run(bench, params, corner, Path(out) / corner / folder_name(bench, params))
            for corner in corners for bench, params in dict.fromkeys(target.run for target in targets)}

    def guarded(run):
        start = monotonic()
        try:
            simulate(run, netlist, allowed[run.bench])
        except (MarginsError, spice.SpiceError, OSError) as error:
            run.error = str(error)
        run.seconds = monotonic() - start

    with ThreadPoolExecutor(jobs) as pool:
        list(pool.map(guarded, runs.values()))
    return runs


def rows_of(targets, corners, runs):
    """One row a target and corner. A figure that is not printed is missed
    where the run says the cell missed, and fails the run otherwise."""
    rows = []
    for target in targets:
        for corner in corners:
            run = runs[(corner, *target.run)]
            if run.error is not None:
                rows.append(Row(target, corner))
                continue
            value = run.figures.get(target.figure)
            if value is None and not run.causes:
                run.error = f"{run.folder}: {target.figure} is not printed and the cell missed nothing"
                rows.append(Row(target, corner))
                continue
            rows.append(judge(target, corner, value))
    return rows


# ---------------------------------------------------------------- report ----
def shown(value, digits=4):
    return "-" if value is None else f"{value + 0.0:.{digits}g}"


def limit_text(row):
    if row.limit is None:
        return "-"
    sign = {"min": ">=", "max": "<=", "abs": "|x| <="}[row.bound]
    return f"{sign} {abs(row.limit) if row.bound == 'abs' else row.limit:g}"


def table(rows, runs, corners):
    lines = [f"{'target':14s}{'corner':8s}{'figure':16s}{'value':>10s}{'limit':>12s}{'margin':>10s}"
             f"{'margin %':>10s}  {'unit':6s}result"]
    for row in rows:
        lines.append(f"{row.target.name:14s}{row.corner:8s}{row.target.figure:16s}{shown(row.value):>10s}"
                     f"{limit_text(row):>12s}{shown(row.margin):>10s}"
                     f"{'-' if row.percent is None else f'{row.percent:.1f}':>10s}  {row.target.unit:6s}"
                     f"{row.result}")

    # from the runs at the rated values
    printed = [(corner, name, unit, runs[key].figures.get(name))
               for corner in corners for key in runs if key[0] == corner and not runs[key].params
               for name, unit in PRINTED.get(key[1], ())]
    if printed:
        lines += ["", "Printed, not judged"]
        lines += [f"{'':14s}{corner:8s}{name:16s}{shown(value):>10s}{'':34s}{unit}"
                  for corner, name, unit, value in printed]
    return lines


def csv_rows(rows):
    def cell(value):
        return "" if value is None else f"{value:.6g}"

    return [(row.corner, row.target.name, row.target.bench, row.target.figure, cell(row.value), row.bound,
             cell(row.limit), cell(row.margin), cell(row.percent), row.target.unit, row.result) for row in rows]


def causes_of(runs):
    return [f"{run.label}: {', '.join(run.causes)}" for run in runs.values() if run.error is None and run.causes]


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:16]


def subcircuit(text, path):
    if not re.search(rf"^\s*\.subckt\s+{CELL}\s", text, re.I | re.M):
        raise MarginsError(f"{path}: no .subckt {CELL}")


# ---------------------------------------------------------------- command ---
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m deskew_ring.margins",
                                     description="Sizing targets of dr_csl_saff judged on a netlist.")
    parser.add_argument("--netlist", required=True, help="cell netlist (wiring schematic or extracted)")
    parser.add_argument("--out", required=True)
    parser.add_argument("--corners", default=",".join(RATED))
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at once")
    parser.add_argument("--targets", default=str(TARGETS))
    parser.add_argument("--rating", action="append", default=[], metavar="NAME=VALUE",
                        help="a rating of benches/ratings.sp in place of its own value (fclk=1.5e9)")
    args = parser.parse_args(argv)

    out = Path(args.out)
    for name in ("margins.txt", "margins.csv"):
        (out / name).unlink(missing_ok=True)
    try:
        targets = rated(read_targets(args.targets), [rating(text) for text in args.rating])
        corners = [name for name in args.corners.split(",") if name]
        if not corners or len(set(corners)) != len(corners):
            raise MarginsError(f"corners {args.corners!r} are not a list of distinct names")
        for name in corners:
            spice.corner(name)
        if args.jobs < 1:
            raise MarginsError(f"--jobs {args.jobs} is not a count of runs")
        spice.kit_root()
        if shutil.which("ngspice") is None:
            raise MarginsError("ngspice is not on PATH")
        try:
            text = Path(args.netlist).read_text()
        except (FileNotFoundError, IsADirectoryError, UnicodeDecodeError):
            raise MarginsError(f"{args.netlist}: not a readable netlist") from None
        subcircuit(text, args.netlist)
        out.mkdir(parents=True, exist_ok=True)
        netlist = out / "netlist.spice"
        netlist.write_text(text)
        runs = run_all(targets, corners, netlist.resolve(), out, args.jobs)
    except (MarginsError, spice.SpiceError) as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1

    rows = rows_of(targets, corners, runs)
    lines = [f"# python3 -m deskew_ring.margins --netlist {args.netlist} --out {args.out} --corners {args.corners}"
             + ("" if Path(args.targets) == TARGETS else f" --targets {args.targets}")
             + "".join(f" --rating {text}" for text in args.rating),
             f"netlist {args.netlist} (sha256 {digest(netlist)}), copied to {netlist}",
             f"targets {args.targets}",
             "",
             f"Sizing targets of {CELL}",
             ""]
    lines += table(rows, runs, corners)
    lines += ["", summary(rows)]
    missed = causes_of(runs)
    if missed:
        lines += ["", "Missed"] + missed
    lines += ["", "Run times"] + [f"{run.label:40s}{run.seconds:7.1f} s" for run in runs.values()]
    errors = [f"{run.label}: {run.error}" for run in runs.values() if run.error is not None]
    if errors:
        lines += ["", "Failed"] + errors

    text = "\n".join(lines) + "\n"
    (out / "margins.txt").write_text(text)
    with open(out / "margins.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerows(csv_rows(rows))
    print(text, end="")

    # A target that fails or is missed is a figure of the cell, so only a run
    # that could not run sets the exit status.
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
