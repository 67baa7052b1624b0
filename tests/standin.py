# ============================================================================
# standin.py   benches run on a behavioural stand-in of the cell
# ============================================================================
import subprocess
from pathlib import Path

from deskew_ring import spice

ROOT = Path(__file__).resolve().parent.parent
RATINGS = ROOT / "benches" / "ratings.sp"
VDD = 1.2


def simulate(deck, folder, cell, ratings=None, vdd=VDD):
    """ngspice output of the deck with the stand-in spliced in after its title."""
    title, rest = Path(deck).read_text().split("\n", 1)
    name = Path(deck).name
    (folder / name).write_text(f"{title}\n.param vdd = {vdd}\n{cell}{rest}")
    (folder / RATINGS.name).write_text(ratings if ratings is not None else RATINGS.read_text())
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    return result.stdout + result.stderr


def judged(output, expected):
    """Figures of a clean run; an error line, a missing or garbled figure fails."""
    bad = [line for line in output.splitlines()
           if spice.ERROR.search(line) and "warning" not in line.lower() and not line.startswith("Circuit:")]
    if bad:
        raise spice.SpiceError(bad[0].strip())
    return spice.figures(output, expected)
