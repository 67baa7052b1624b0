# ============================================================================
# mended.py   specification benches on the junction-mended extracted netlist
# ============================================================================
import argparse
import re
import shutil
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import spice

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "dr_csl_saff.spice"
OUT = ROOT / "build" / "mended"
RATINGS = ROOT / "benches" / "ratings.sp"
CONFIG = ROOT / "signoff" / "saff.toml"
JOBS = 3

RAILS = ("vdd", "vss")
MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$", re.I)

BENCHES = {
    "csl_resolve": ("correct",),
    "csl_dynamic": ("clk_q_ps", "skew_ps", "glitch_mv", "clock_ff", "power_uw"),
    "csl_offset":  ("search_mv", "hysteresis_mv"),
}
# A cell that misses a flip prints no clock-to-Q, skew or glitch
EXPECTED = dict(BENCHES, csl_dynamic=("clock_ff", "power_uw"))


class MendError(RuntimeError):
    pass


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
                raise MendError(f"garbled parameter {part!r} in: {line.strip()}")
            keys[key.lower()] = value
        else:
            nodes.append(part)
    return parts[0], nodes, keys


def mend(text):
    """Magic gives a MOS whose drain and source are one net a source junction
    of the whole net's area, so such a device off the rails gets its drain
    junction on the source side too. Returns the text and the mended names."""
    lines, mended = [], []
    joined = text.replace("\n+", " ")
    for line in joined.splitlines():
        if not line[:1].upper() == "X":
            lines.append(line)
            continue
        name, nodes, keys = words(line)
        if len(nodes) < 5 or not MOS.match(nodes[-1]):
            lines.append(line)
            continue
        drain, _, source, _ = nodes[:4]
        if drain.lower() != source.lower() or drain.lower() in RAILS:
            lines.append(line)
            continue
        missing = [key for key in ("ad", "pd", "as", "ps") if key not in keys]
        if missing:
            raise MendError(f"{name} has no {', '.join(missing)}: {line.strip()}")
        line = re.sub(r"(?i)\bas=\S+", f"as={keys['ad']}", line)
        line = re.sub(r"(?i)\bps=\S+", f"ps={keys['pd']}", line)
        lines.append(line)
        mended.append(name)
    return "\n".join(lines) + "\n", mended


def mend_file(source, target):
    try:
        text = Path(source).read_text()
    except FileNotFoundError:
        raise MendError(f"{source}: not found; run signoff extract first") from None
    if ".subckt" not in text.lower():
        raise MendError(f"{source}: no subcircuit")
    mended_text, names = mend(text)
    if not names:
        raise MendError(f"{source}: no device with drain and source on one net off the rails")
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(mended_text)
    return names


# ---------------------------------------------------------------- runs ------
def may_fail(bench, config=CONFIG):
    """Measures that the bench's sign-off entry lets fail."""
    try:
        entries = tomllib.loads(Path(config).read_text()).get("bench", [])
    except (FileNotFoundError, tomllib.TOMLDecodeError) as error:
        raise MendError(f"{config}: {error}") from None
    found = [entry for entry in entries if entry.get("name") == bench]
    if len(found) != 1:
        raise MendError(f"{config}: {len(found)} benches named {bench}")
    return tuple(found[0].get("may_fail", ()))


def run_bench(bench, corner, netlist, out):
    folder = Path(out) / bench / corner
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(RATINGS, folder / RATINGS.name)
    start = time.monotonic()
    try:
        figures = spice.run(ROOT / "benches" / f"{bench}.sp", spice.corner(corner), folder,
                            cells=(netlist,), expected=EXPECTED[bench], allowed=may_fail(bench))
    except spice.SpiceError as error:
        return bench, corner, str(error), time.monotonic() - start
    return bench, corner, figures, time.monotonic() - start


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m deskew_ring.mended")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--corners", default="tt,ss")
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)

    out = Path(args.out)
    target = out / "dr_csl_saff.spice"
    try:
        names = mend_file(args.netlist, target)
        benches = args.benches.split(",")
        unknown = [name for name in benches if name not in BENCHES]
        if unknown:
            raise MendError(f"unknown bench {', '.join(unknown)}")
        corners = args.corners.split(",")
        for name in corners:
            spice.corner(name)
        spice.kit_root()
        if shutil.which("ngspice") is None:
            raise MendError("ngspice is not on PATH")
        jobs = [(bench, corner) for bench in benches for corner in corners]
        with ThreadPoolExecutor(JOBS) as pool:
            results = list(pool.map(lambda job: run_bench(*job, target, out), jobs))
    except (MendError, spice.SpiceError) as error:
        print(f"mended: {error}", file=sys.stderr)
        return 1

    # A run that fails here is a figure of the cell, printed for the pending
    # list, so only a netlist or a tool that cannot run sets the exit status.
    print(f"mended junctions: {' '.join(names)}")
    for bench, corner, figures, seconds in results:
        if isinstance(figures, str):
            print(f"{bench:12s} {corner:3s} {seconds:5.1f} s  failed: {figures}")
            continue
        shown = " ".join(f"{name}={figures[name]:.6g}" if name in figures else f"{name}=none"
                         for name in BENCHES[bench])
        extra = " ".join(f"{name}={figures[name]:.6g}" for name in ("sensitivity_mvpp", "fclk_ghz")
                         if bench == "csl_resolve" and name in figures)
        print(f"{bench:12s} {corner:3s} {seconds:5.1f} s  {shown} {extra}".rstrip())
    return 0


if __name__ == "__main__":
    sys.exit(main())
