# ============================================================================
# spice.py   ngspice runs of the study benches at SG13G2 corners
# ============================================================================
import math
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"
CONFIG = ROOT / "signoff" / "saff.toml"

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(?:\s+at\s*=.*)?\s*$")
ERROR = re.compile(r"error|failed|could not|singular|timestep too small", re.I)
MEASURE_FAILED = re.compile(r"\s*(?:error: measure\s+(\w+)\s|\.?meas(?:ure)?\s+\w+\s+(\w+)\s.*failed!)", re.I)


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passive: str


# ss_cold is a study corner only; signoff carries tt and ss.
CORNERS = {
    "tt":      Corner("tt",      "tt", 1.20,  25, "typ"),
    "ss":      Corner("ss",      "ss", 1.08, 125, "wcs"),
    "ss_cold": Corner("ss_cold", "ss", 1.08, -40, "wcs"),
}


def text_file(path, error=SpiceError, what=""):
    """The text of a file, or error naming why it cannot be read."""
    path = Path(path)
    label = f"{what} {path}".strip()
    try:
        return path.read_text()
    except FileNotFoundError:
        raise error(f"{label}: not found") from None
    except IsADirectoryError:
        raise error(f"{label}: is a folder") from None
    except UnicodeDecodeError:
        raise error(f"{label}: not a text file") from None


def corner(name):
    try:
        return CORNERS[name]
    except KeyError:
        raise SpiceError(f"corner {name} is not a study corner ({', '.join(CORNERS)})") from None


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    models = Path(root) / KIT / "libs.tech" / "ngspice"
    if not (models / "models" / "cornerMOSlv.lib").is_file():
        raise SpiceError(f"{models}: the kit's ngspice models are missing")
    return models


# ---------------------------------------------------------------- deck ------
def header(where, seed=None):
    """Model sections, temperature and supply of one corner; a seed draws mismatch."""
    models = kit_root() / "models"
    tail = "_mismatch" if seed is not None else ""
    lines = [
        f"* {where.name}: {where.process}, {where.vdd} V, {where.temp} C",
        f".lib {models}/cornerMOSlv.lib mos_{where.process}{tail}",
        f".lib {models}/cornerMOShv.lib mos_{where.process}{tail}",
        f".lib {models}/cornerRES.lib res_{where.passive}{tail}",
        f".lib {models}/cornerCAP.lib cap_{where.passive}{tail}",
        f".temp {where.temp}",
        f".param vdd={where.vdd}",
    ]
    if seed is not None:
        lines.insert(1, f".option seed={seed}")
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = kit_root() / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        lines.append(f"osdi {osdi / name}")
    return "\n".join(lines) + "\n"


def compose(bench, where, cells=(), seed=None, params=None):
    """The bench with its title first, then the corner, cells and parameters."""
    text = Path(bench).read_text()
    title, _, body = text.partition("\n")
    if not title.startswith("*"):
        raise SpiceError(f"{bench}: the first line must be a title comment")
    parts = [title + "\n", header(where, seed)]
    for cell in cells:
        parts.append(f".include {Path(cell).resolve()}\n")
    for name, value in (params or {}).items():
        parts.append(f".param {name}={value}\n")
    parts.append(body)
    return "".join(parts)


# ---------------------------------------------------------------- run -------
def figures(output, expected=()):
    """Every 'name = number' line; an unparsed value or a missing name fails."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise SpiceError(f"figure {name} is not a number: {value}") from None
        if not math.isfinite(number):
            raise SpiceError(f"figure {name} is not finite: {value}")
        found[name.lower()] = number
    missing = [name for name in expected if name.lower() not in found]
    if missing:
        raise SpiceError(f"figures missing: {', '.join(missing)}")
    return found


def allowed_failure(line, allowed):
    """A failed measure that the bench expects, or the error line ngspice adds to it."""
    match = MEASURE_FAILED.match(line)
    return bool(match) and (match.group(1) or match.group(2)).lower() in allowed


def run(bench, where, folder, cells=(), seed=None, params=None, expected=(), allowed=()):
    """One ngspice run in its own folder, one thread; returns its figures.
    A failed measure named in allowed is left out of the figures, not raised."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    deck = folder / "run.sp"
    deck.write_text(compose(bench, where, cells, seed, params))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "run.out").write_text(output)
    if result.returncode != 0:
        raise SpiceError(f"{folder}: ngspice exited {result.returncode}")
    # ngspice echoes the title as 'Circuit: * title', which may hold any word
    allowed = {name.lower() for name in allowed}
    bad = [line for line in output.splitlines()
           if ERROR.search(line) and "warning" not in line.lower() and not line.startswith("Circuit:")
           and not allowed_failure(line, allowed)]
    if bad:
        raise SpiceError(f"{folder}: {bad[0].strip()}")
    return figures(output, expected)


# ---------------------------------------------------------------- sign-off --
def may_fail(bench, config=CONFIG):
    """Measures that the bench's sign-off entry lets fail."""
    try:
        entries = tomllib.loads(Path(config).read_text()).get("bench", [])
    except (FileNotFoundError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"{config}: {error}") from None
    found = [entry for entry in entries if entry.get("name") == bench]
    if len(found) != 1:
        raise SpiceError(f"{config}: {len(found)} benches named {bench}")
    return tuple(found[0].get("may_fail", ()))
