# ============================================================================
# test_csl_hold.py   csl_hold figures from a behavioural flip-flop
# ============================================================================
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "csl_hold.sp"
CASES = ROOT / "tests" / "cases" / "hold"
VDD = 1.2

MEASURES = re.findall(r"^meas\s+tran\s+(\w+)", DECK.read_text(), re.M)
FIGURES = MEASURES + ["held_low", "held_high"]
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.M)

LOW_END = (22.8, 23.0)       # ns, around the read at 22.99 ns
HIGH_END = (43.3, 43.6)      # ns, around the read at 43.5 ns


# ---------------------------------------------------------------- stand-in --
def level(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def pinned(points, window, volts):
    """Breakpoints with the node moved to volts over 0.1 ns and held through window."""
    start, stop = window
    kept = [p for p in points if not start - 0.1 <= p[0] <= stop]
    return sorted(kept + [[start - 0.1, level(points, start - 0.1)], [start, volts], [stop, volts]])


def stand_in(nodes):
    lines = [".subckt dr_csl_saff CLK D DB Q QB VDD VSS"]
    for node, points in nodes.items():
        wave = "  ".join(f"{time}n {volts}" for time, volts in points)
        lines.append(f"V{node}  {node.upper()}  VSS  pwl({wave})")
    lines.append(".ends dr_csl_saff")
    return "\n".join(lines) + "\n"


def load(case):
    return tomllib.loads((CASES / f"{case}.toml").read_text())


# ---------------------------------------------------------------- run -------
def simulate(folder, nodes):
    """ngspice output of the deck with the stand-in spliced in after its title."""
    title, rest = DECK.read_text().split("\n", 1)
    deck = f"{title}\n.param vdd = {VDD}\n{stand_in(nodes)}{rest}"
    (folder / "csl_hold.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "csl_hold.sp"], cwd=folder, capture_output=True, text=True)
    return result.stdout + result.stderr


def figures(output):
    found = {}
    for name, value in FIGURE.findall(output):
        try:
            found[name] = float(value)
        except ValueError:
            pass
    return found


def complete(folder, nodes):
    found = figures(simulate(folder, nodes))
    assert [name for name in FIGURES if name not in found] == []
    return found


def held(folder, nodes):
    found = complete(folder, nodes)
    return found["held_low"], found["held_high"]


# ---------------------------------------------------------------- holds -----
def test_capture_and_hold(tmp_path):
    found = complete(tmp_path, load("holds"))

    assert found["supply"] == pytest.approx(VDD)
    assert found["v_tail_low"] == pytest.approx(0.8)
    assert (found["held_low"], found["held_high"]) == (1, 1)


# Q back high before the 23.5 ns decision leaves no flip to see there, so
# flips_low fails both holds.
@pytest.mark.parametrize("case, expected", [
    ("flips_low", (0, 0)),
    ("flips_high", (1, 0)),
])
def test_flip_back_in_hold(tmp_path, case, expected):
    assert held(tmp_path, load(case)) == expected


def test_late_decision_settles(tmp_path):
    found = complete(tmp_path, load("late"))

    # still undecided when the input reverses
    assert found["q_after_low"] == pytest.approx(VDD / 2)
    assert (found["held_low"], found["held_high"]) == (1, 1)


# ---------------------------------------------------------------- limits ----
@pytest.mark.parametrize("node, window, offset, expected", [
    ("q", LOW_END, +0.005, (0, 1)),
    ("q", LOW_END, -0.005, (1, 1)),
    ("qb", LOW_END, -0.005, (0, 1)),
    ("qb", LOW_END, +0.005, (1, 1)),
    ("q", HIGH_END, -0.005, (1, 0)),
    ("q", HIGH_END, +0.005, (1, 1)),
    ("qb", HIGH_END, +0.005, (1, 0)),
    ("qb", HIGH_END, -0.005, (1, 1)),
])
def test_half_supply_limit(tmp_path, node, window, offset, expected):
    nodes = load("holds")
    nodes[node] = pinned(nodes[node], window, VDD / 2 + offset)

    assert held(tmp_path, nodes) == expected


# ---------------------------------------------------------------- faults ----
# ngspice goes on to print held_low and held_high after a failed measure and
# exits 0, so a bad run shows only in its error lines and missing figures.
@pytest.mark.parametrize("case", ["no_tail", "q_garbled"])
def test_bad_stand_in_fails(tmp_path, case):
    output = simulate(tmp_path, load(case))
    found = figures(output)
    complete = all(name in found for name in FIGURES)

    assert not (found.get("held_low") == 1 and complete)
    assert "Error" in output or "failed!" in output


def test_stuck_output_fails(tmp_path):
    # a floating Q settles at 0 V with no error, so only the flip catches it
    found = complete(tmp_path, load("q_floating"))

    assert found["held_low"] == 0
