# ============================================================================
# test_csl_second.py   csl_dynamic clock charge and power, second measurements
# ============================================================================
import functools
import re
import shutil
import subprocess
import time
from pathlib import Path

import numpy as np
import pytest

from deskew_ring import clock as clocking, spice, wiring
from deskew_ring.cell import read_params
from deskew_ring.clock import (CLOCKED, CONSTANTS, EDGES, FIGURES, PHASES, STIMULUS, WAVE, edge_levels,
                                gate_charges, instrumented, level, read_wave, vector)

ROOT = spice.ROOT
CELL = "dr_csl_saff"
BENCH = ROOT / "benches" / "csl_dynamic.sp"
RATINGS = ROOT / "benches" / "ratings.sp"
SCHEMATIC = ROOT / "cells" / CELL / f"{CELL}.spice"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
CONFIG = ROOT / "signoff" / "saff.toml"
CORNER = spice.corner("tt")

FIRST = 1.5                   # power window, in periods
LAST = 5.5
TIMEOUT = 300                 # s for one ngspice run

# Agreement with the bench figure, as a fraction of it. The first-order sum
# holds drains and sources at their levels at the edge, so it leaves out the
# Miller charge of OUT, OUTB, QN and QBN moving in the window. The balance test
# prints that charge, which came to 1.36 fF or 14 % of clock_ff at tt on the
# present floorplan and bench (pytest -s of this file).
BALANCE     = 0.01            # full charge balance of CLK over each window
FIRST_ORDER = 0.20            # wiring plus gate swing, drains held
POWER       = 0.01

# Devices on CLK in the drawn cell: fingers and finger width (um)
DRAWN = {name: (entry["fingers"], entry["w"] / entry["fingers"])
         for name, entry in read_params(ROOT / "cells" / CELL / "params.toml")[1].items()
         if name in ("MC1", "MC2", "MC3", "MNC")}

CheckError = clocking.ClockError


# ---------------------------------------------------------------- numbers ---
def agrees(measured, reference, tolerance):
    return abs(measured - reference) <= tolerance * abs(reference)


def window_mean(times, values, start, stop):
    """Trapezoid mean over start to stop, ends interpolated."""
    if not stop > start:
        raise CheckError(f"empty window {start:.4g} to {stop:.4g} s")
    level(times, values, start)
    level(times, values, stop)
    inside = (times > start) & (times < stop)
    points = np.concatenate(([start], times[inside], [stop]))
    samples = np.interp(points, times, values)
    area = np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(points))
    return float(area / (stop - start))


# ---------------------------------------------------------------- netlist ---
def clocked_devices(path, drawn=DRAWN):
    return clocking.clocked_devices(path, drawn)


# ---------------------------------------------------------------- extract ---
def extract(config=CONFIG):
    """A fresh build/extracted netlist from signoff extract."""
    began = time.time() - 0.05
    try:
        result = subprocess.run(["signoff", "extract", str(config), CELL], cwd=ROOT,
                                capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise CheckError("signoff is not on PATH") from None
    if result.returncode != 0:
        raise CheckError(f"signoff extract exited {result.returncode}: {result.stdout}{result.stderr}")
    if not EXTRACTED.is_file() or EXTRACTED.stat().st_mtime < began:
        raise CheckError(f"signoff extract did not write {EXTRACTED}")
    return EXTRACTED


# ---------------------------------------------------------------- bench -----
# On the extracted cell at tt, Q misses decisions 2, 4, 6 and 9 (fall2 and
# others find nothing), so the bench's own print fails there. Only failed measures and expressions
# that none of FIGURES rests on are let through.
def stray_errors(output):
    needed = set(FIGURES + CONSTANTS)
    for line in output.splitlines():
        if not spice.ERROR.search(line) or "warning" in line.lower() or line.startswith("Circuit:"):
            continue
        words = set(re.findall(r"\w+", line.lower()))
        if words & needed or not re.search(r"\bmeas(ure)?\b|\bRHS\b", line):
            yield line.strip()


class Bench:
    """csl_dynamic on one cell netlist, running in the background."""

    def __init__(self, folder, cell, vectors=STIMULUS):
        self.folder = Path(folder)
        self.vectors = tuple(vectors)
        self.process = None
        self.error = None
        self.found = None
        try:
            self.folder.mkdir(parents=True, exist_ok=True)
            (self.folder / ".spiceinit").write_text(spice.spiceinit())
            (self.folder / "bench.sp").write_text(instrumented(self.vectors))
            deck = spice.compose(self.folder / "bench.sp", CORNER, cells=[cell])
            (self.folder / "run.sp").write_text(deck)
            with (self.folder / "run.out").open("w") as log:
                self.process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=self.folder,
                                                stdout=log, stderr=subprocess.STDOUT)
        except Exception as error:
            self.error = error

    def wait(self):
        if self.process is not None and self.process.poll() is None:
            try:
                self.process.wait(timeout=TIMEOUT)
            except subprocess.TimeoutExpired:
                self.stop()

    def result(self):
        """Printed figures, then time and the saved vectors."""
        if self.error is not None:
            raise CheckError(f"csl_dynamic did not start: {self.error}")
        if self.found is None:
            self.wait()
            if self.process.returncode is None:
                raise CheckError(f"{self.folder}: ngspice timed out")
            output = (self.folder / "run.out").read_text()
            if self.process.returncode != 0:
                raise CheckError(f"{self.folder}: ngspice exited {self.process.returncode}")
            bad = list(stray_errors(output))
            if bad:
                raise CheckError(f"{self.folder}: {bad[0]}")
            self.found = spice.figures(output, FIGURES + CONSTANTS)
        times, waves = read_wave(self.folder / WAVE, len(self.vectors))
        return self.found, times, dict(zip(self.vectors, waves))

    def stop(self):
        if self.process is not None and self.process.poll() is None:
            self.process.kill()
            self.process.wait()


def stand_in(folder, body):
    path = Path(folder) / "stand_in.spice"
    path.write_text(f"* stand-in\n.subckt {CELL} CLK D DB Q QB VDD VSS\n{body}\n.ends {CELL}\n")
    return path


# ---------------------------------------------------------------- fixtures --
@pytest.fixture(scope="module")
def schematic_bench(tmp_path_factory):
    bench = Bench(tmp_path_factory.mktemp("schematic"), SCHEMATIC)
    yield bench
    bench.stop()


class Extracted:
    """signoff extract, then csl_dynamic on a frozen copy of its netlist."""

    def __init__(self, folder, beside):
        self.folder = Path(folder)
        self.beside = beside
        self.error = None
        self.bench = None
        try:
            self.folder.mkdir(parents=True, exist_ok=True)
            netlist = self.folder / f"{CELL}.spice"
            netlist.write_text(extract().read_text())
            self.devices = clocked_devices(netlist)
            self.wiring = wiring.read_netlist(netlist)
            coupled = {net for item in self.wiring.capacitors if "clk" in (item.first, item.second)
                       for net in (item.first, item.second)}
            devices = {net.lower() for fingers in self.devices.values() for fields in fingers
                       for net in wiring.nodes(fields)}
            self.nets = sorted((coupled | devices) - {"clk"})
            vectors = STIMULUS + tuple(vector(net) for net in self.nets)
            self.bench = Bench(self.folder / "bench", netlist, vectors)
        except Exception as error:
            self.error = error

    def result(self):
        if self.error is not None:
            raise CheckError(f"no extracted netlist: {self.error}")
        return self.bench.result()


@pytest.fixture(scope="module")
def extracted(tmp_path_factory, schematic_bench):
    # schematic_bench starts first, so the two benches run side by side
    found = Extracted(tmp_path_factory.mktemp("extracted"), schematic_bench)
    yield found
    if found.bench is not None:
        found.bench.stop()


def clock_charges(extracted):
    """Bench charge, wiring and gate charges of every edge of clock_ff, in C."""
    found, times, waves = extracted.result()
    supply = found["supply"]
    levels = edge_levels(found, times, waves, extracted.nets)

    # one ngspice at a time from here, beside none of the benches
    extracted.beside.wait()
    charges = gate_charges(extracted.folder / "gates", extracted.devices, levels, supply, CORNER)

    # wiring charge seen from CLK as every other net moves
    moved = {}
    for edge in EDGES:
        start, end = levels[edge]["start"], levels[edge]["end"]
        total = 0.0
        for item in extracted.wiring.capacitors:
            if "clk" not in (item.first, item.second):
                continue
            other = item.second if item.first == "clk" else item.first
            total += item.farads * ((end["clk"] - end[other]) - (start["clk"] - start[other]))
        moved[edge] = total

    bench = {edge: -found[f"charge{edge}"] for edge in EDGES}
    return {"found": found, "levels": levels, "charges": charges, "moved": moved, "bench": bench,
            "wiring": extracted.wiring.load("clk"), "supply": supply}


# The charges are worked out inside the first test that asks, so that a failed
# extraction or run fails that test rather than erroring in its set-up.
@pytest.fixture(scope="module")
def clock(extracted):
    return functools.cache(lambda: clock_charges(extracted))


# ---------------------------------------------------------------- signs -----
# A stand-in with 10 fF on CLK and a 100 uA load has both figures known exactly.
@pytest.mark.parametrize("body, power_uw", [
    ("Iload  VDD  VSS  100u", +120.0),
    ("Iload  VSS  VDD  100u", -120.0),
])
def test_stand_in_figures(tmp_path, body, power_uw):
    cell = stand_in(tmp_path, f"{body}\nCclk  CLK  VSS  10f\nRq  Q  VSS  1meg\nRqb  QB  VSS  1meg")
    bench = Bench(tmp_path / "bench", cell)
    found, times, waves = bench.result()
    period = found["period_s"]
    integrated = -window_mean(times, waves["i(vdd)"], FIRST * period, LAST * period) * found["supply"] * 1e6

    assert found["clock_ff"] == pytest.approx(10.0, rel=1e-3)
    assert found["power_uw"] == pytest.approx(power_uw, rel=1e-3)
    assert integrated == pytest.approx(power_uw, rel=1e-3)


# ---------------------------------------------------------------- clock -----
def test_clock_charge_first_order(clock):
    """Wiring on CLK plus each gate's swing, drains held at their levels at the edge."""
    clock = clock()
    supply, found = clock["supply"], clock["found"]
    swing = {name: np.mean([clock["charges"][name, edge, "swing"] for edge in EDGES]) for name in CLOCKED}
    total = clock["wiring"] * supply + sum(swing.values())
    estimate = total / supply * 1e15

    print(f"\nclock_ff, bench          {found['clock_ff']:8.3f} fF")
    print(f"wiring on CLK            {clock['wiring'] * 1e15:8.3f} fF")
    for name, charge in swing.items():
        print(f"{name} gate swing         {charge * 1e15:8.3f} fC   {charge / supply * 1e15:6.3f} fF")
    print(f"wiring plus gates        {estimate:8.3f} fF")
    for edge in EDGES:
        print(f"levels at edge {edge}:  " + "  ".join(
            f"{net} {clock['levels'][edge]['edge'][net]:.3f}" for net in ("out", "outb", "x")))

    assert agrees(estimate, found["clock_ff"], FIRST_ORDER)


def test_clock_charge_balance(clock):
    """CLK charge over each window from every capacitor and gate, all nets moving."""
    clock = clock()
    supply, charges = clock["supply"], clock["charges"]
    balance = {}
    print()
    for edge in EDGES:
        gates = sum(charges[name, edge, phase] for name in CLOCKED for phase, _, _ in PHASES)
        balance[edge] = clock["moved"][edge] + gates
        print(f"edge {edge}: bench {clock['bench'][edge] / supply * 1e15:7.3f} fF, "
              f"balance {balance[edge] / supply * 1e15:7.3f} fF "
              f"(wiring {clock['moved'][edge] / supply * 1e15:6.3f}, gates {gates / supply * 1e15:6.3f})")
    estimate = np.mean(list(balance.values())) / supply * 1e15
    held = clock["wiring"] * 1e15 + sum(charges[name, edge, "swing"] for name in CLOCKED
                                        for edge in EDGES) / len(EDGES) / supply * 1e15
    print(f"balance {estimate:.3f} fF, of which Miller charge {estimate - held:.3f} fF")

    # the bench's own clock_ff rests on the charges just compared
    assert clock["found"]["clock_ff"] == pytest.approx(
        np.mean(list(clock["bench"].values())) / supply * 1e15, rel=1e-6)
    assert agrees(estimate, clock["found"]["clock_ff"], BALANCE)
    for edge in EDGES:
        assert agrees(balance[edge], clock["bench"][edge], BALANCE)


# ---------------------------------------------------------------- power -----
def test_power_integrated(schematic_bench, tmp_path):
    # The bench itself runs once more, unchanged, so that the integrated
    # current of the written waves is set against a separate run.
    folder = tmp_path / "plain"
    folder.mkdir()
    shutil.copy(RATINGS, folder / RATINGS.name)
    plain = spice.run(BENCH, CORNER, folder, cells=[SCHEMATIC], expected=["power_uw"])
    found, times, waves = schematic_bench.result()
    period = found["period_s"]
    current = window_mean(times, waves["i(vdd)"], FIRST * period, LAST * period)
    integrated = -current * found["supply"] * 1e6
    print(f"\npower_uw, bench {plain['power_uw']:.3f} uW, integrated {integrated:.3f} uW")

    assert integrated > 0
    assert agrees(integrated, plain["power_uw"], POWER)


# ---------------------------------------------------------------- limits ----
@pytest.mark.parametrize("measured, reference, tolerance, expected", [
    (1.0099, 1.0, 0.01, True),
    (1.0101, 1.0, 0.01, False),
    (0.9901, 1.0, 0.01, True),
    (0.9899, 1.0, 0.01, False),
    (-1.0, 1.0, 0.20, False),
    (1.0, -1.0, 0.20, False),
    (2.0, 1.0, 0.20, False),
    (1.0, 2.0, 0.20, False),
])
def test_agreement_limits(measured, reference, tolerance, expected):
    assert agrees(measured, reference, tolerance) is expected


def test_window_mean_of_known_wave():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 2.0, 2.0, 0.0])

    assert window_mean(times, values, 0.5, 2.5) == pytest.approx(3.5 / 2.0)
    assert window_mean(times, values, 1.0, 2.0) == pytest.approx(2.0)


@pytest.mark.parametrize("start, stop", [(-0.1, 2.0), (1.0, 3.1), (2.0, 1.0), (1.0, 1.0)])
def test_window_outside_wave_fails(start, stop):
    with pytest.raises(CheckError):
        window_mean(np.array([0.0, 1.0, 2.0, 3.0]), np.ones(4), start, stop)


@pytest.mark.parametrize("text", [
    "",
    " 0 1 0 2\n",
    " 0 1 0 2\n 1e-12 1 1e-12\n",
    " 0 1 0 2\n 1e-12 1 1e-12 x\n",
    " 0 1 0 2\n 1e-12 nan 1e-12 2\n",
    " 0 1 0 2\n 1e-12 1 2e-12 2\n",
    " 1e-12 1 1e-12 2\n 0 1 0 2\n",
])
def test_garbled_wave_fails(tmp_path, text):
    (tmp_path / WAVE).write_text(text)
    with pytest.raises(CheckError):
        read_wave(tmp_path / WAVE, 2)


def test_missing_wave_fails(tmp_path):
    with pytest.raises(CheckError):
        read_wave(tmp_path / WAVE, 2)


# Devices on CLK in the case netlist below, as drawn before the re-sizing for the wiring
CASE = {
    "MC1": (2, 0.3),
    "MC2": (2, 0.3),
    "MC3": (1, 1.2),
    "MNC": (1, 0.4),
}

FINGERS = """\
.subckt dr_csl_saff CLK D DB Q QB VDD VSS
X17 VSS CLK out VSS sg13_lv_nmos w=0.3u l=0.13u
X58 out CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X31 VSS CLK outb VSS sg13_lv_nmos w=0.3u l=0.13u
X38 outb CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X30 out CLK outb VSS sg13_lv_nmos w=1.2u l=0.13u
X61 x CLK VSS VSS sg13_lv_nmos w=0.4u l=0.13u
Cw0 CLK VSS 1f
.ends dr_csl_saff
"""


def test_clocked_devices_found(tmp_path):
    (tmp_path / "cell.spice").write_text(FINGERS)
    found = clocked_devices(tmp_path / "cell.spice", CASE)

    assert {name: [fields[0] for fields in each] for name, each in found.items()} == {
        "MC1": ["X17", "X58"], "MC2": ["X31", "X38"], "MC3": ["X30"], "MNC": ["X61"]}


@pytest.mark.parametrize("old, new", [
    ("X61 x CLK VSS VSS sg13_lv_nmos w=0.4u l=0.13u\n", ""),
    ("X58 out CLK VSS VSS", "X58 out VSS CLK VSS"),
    ("X30 out CLK outb VSS sg13_lv_nmos w=1.2u", "X30 out CLK outb VSS sg13_lv_nmos w=1.1u"),
    ("X61 x CLK VSS", "X61 qn CLK VSS"),
    ("Cw0", "X99 out CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u\nCw0"),
    ("Cw0", "Rw0 CLK VSS 1k\nCw0"),
    ("Cw0", "M99 out CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u\nCw0"),
])
def test_clocked_devices_wrong_fails(tmp_path, old, new):
    (tmp_path / "cell.spice").write_text(FINGERS.replace(old, new, 1))
    with pytest.raises(CheckError):
        clocked_devices(tmp_path / "cell.spice", CASE)


def test_extract_of_unknown_config_fails():
    with pytest.raises(CheckError):
        extract(ROOT / "signoff" / "nokit.toml")


@pytest.mark.parametrize("line, stray", [
    ("Error: measure  fall2  when(WHEN) : out of interval", False),
    ('Error: RHS "(rise3 - clk3 + rise5 - clk5) / 2" invalid', False),
    ("Warning from checkvalid: vector rise9 is not available or has zero length.", False),
    (" meas tran current avg i(vdd) from=7.5e-10 to=2.75e-09 failed!", True),
    ('Error: RHS "-current * supply * 1e6" invalid', True),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-09", True),
    ("Error: no such vector v(xdut.out)", True),
])
def test_stray_errors(line, stray):
    assert (list(stray_errors(f"Circuit: * error failed\n{line}\n")) != []) is stray


def test_changed_bench_fails(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text(BENCH.read_text().replace(".include ratings.sp\n", ""))
    with pytest.raises(CheckError):
        instrumented(STIMULUS, bench)
