# ============================================================================
# test_wiring.py   wiring figures on known and extracted netlists
# ============================================================================
import math
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from deskew_ring import wiring
from deskew_ring.canvas import Canvas
from deskew_ring.wiring import WiringError, figures, read_netlist

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "wiring"
CONFIG = ROOT / "signoff" / "saff.toml"
STEP = 1e-4             # fF, distance of the limit cases from their limits
MIRROR = {"out": "outb", "outb": "out", "d": "db", "db": "d",
          "qn": "qbn", "qbn": "qn", "q": "qb", "qb": "q"}
OUTPUTS_SWAPPED = {"out": "outb", "outb": "out"}


def limits():
    """max of every wiring row in the sign-off configuration, by figure."""
    with CONFIG.open("rb") as handle:
        rows = tomllib.load(handle)["spec"]
    found = {}
    for row in rows:
        bench, _, figure = row["figure"].partition(".")
        if bench == "wiring":
            assert row["unit"] == "fF" and "min" not in row
            found[figure] = row["max"]
    return found


def printed(capsys, path):
    """Figures as the command prints them."""
    assert wiring.main([str(path)]) == 0
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, equals, number = line.partition(" = ")
        assert equals and name.isidentifier(), line
        found[name] = float(number)
    return found


def mirrored(source, target, mapping=MIRROR):
    """The netlist with every capacitor moved to the mirror image of its nets."""
    lines = []
    for line in source.read_text().splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Cc":
            fields[1:3] = [mapping.get(field.lower(), field) for field in fields[1:3]]
            line = " ".join(fields)
        lines.append(line)
    target.write_text("\n".join(lines) + "\n")
    return target


# ---------------------------------------------------------------- limits ----
def test_rows_match_printed_figures(capsys):
    assert set(limits()) == set(printed(capsys, CASES / "past.spice"))


@pytest.mark.parametrize("case, offset", [("past.spice", STEP), ("inside.spice", -STEP)])
def test_each_limit(capsys, tmp_path, case, offset):
    # OUTB and QBN reach their own limits only in the mirror image.
    straight = printed(capsys, CASES / case)
    mirror = printed(capsys, mirrored(CASES / case, tmp_path / case))

    for name, limit in limits().items():
        worst = max(straight[name], mirror[name])
        assert worst == pytest.approx(limit + offset, abs=1e-6), name
        assert (worst > limit) == (offset > 0), name


# ---------------------------------------------------------------- figures ---
@pytest.mark.parametrize("case", ["past.spice", "inside.spice"])
def test_differences_in_both_orders(capsys, tmp_path, case):
    straight = read_netlist(CASES / case)
    mirror = read_netlist(mirrored(CASES / case, tmp_path / case))

    assert straight.load("out") > straight.load("outb") and mirror.load("out") < mirror.load("outb")
    assert straight.load("qn") > straight.load("qbn") and mirror.load("qn") < mirror.load("qbn")
    for net in wiring.SELF_MAPPED:
        assert ((straight.coupling(net, "out") > straight.coupling(net, "outb"))
                != (mirror.coupling(net, "out") > mirror.coupling(net, "outb"))), net

    straight_figures, mirror_figures = figures(straight), figures(mirror)
    swapped = {"out_ff": "outb_ff", "outb_ff": "out_ff", "qn_ff": "qbn_ff", "qbn_ff": "qn_ff",
               "qn_out_apart_ff": "qbn_out_apart_ff", "qbn_out_apart_ff": "qn_out_apart_ff"}
    for name, value in straight_figures.items():
        assert value == pytest.approx(mirror_figures[swapped.get(name, name)], abs=1e-9), name
        if "apart" in name:
            assert value > 0.02, name


def test_self_mapped_nets_both_ways():
    netlist = read_netlist(CASES / "past.spice")

    assert netlist.coupling("clk", "out") > netlist.coupling("clk", "outb")
    assert netlist.coupling("tail", "outb") > netlist.coupling("tail", "out")


def test_paired_sum_equal_while_nets_differ(tmp_path):
    # The mirror can only make C(D,OUTB) equal C(DB,OUT) (DR-14).
    for path in (CASES / "paired.spice", mirrored(CASES / "paired.spice", tmp_path / "paired.spice")):
        netlist = read_netlist(path)
        assert abs(netlist.coupling("d", "out") - netlist.coupling("d", "outb")) == pytest.approx(1.8e-15)
        assert figures(netlist)["d_pair_apart_ff"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("swap", [False, True])
def test_latch_nodes_in_both_orders(tmp_path, swap):
    path = CASES / "kickback.spice"
    if swap:
        path = mirrored(path, tmp_path / "kickback.spice", OUTPUTS_SWAPPED)
    netlist = read_netlist(path)
    found = figures(netlist)

    assert (netlist.coupling("qn", "out") > netlist.coupling("qn", "outb")) == swap
    assert (netlist.coupling("qbn", "out") > netlist.coupling("qbn", "outb")) != swap
    assert found["qn_out_apart_ff"] == pytest.approx(0.5 - 0.2)
    assert found["qbn_out_apart_ff"] == pytest.approx(0.4 - 0.25)


def test_latch_paired_sum_equal_while_nodes_differ(tmp_path):
    # The mirror image of 0.5 fF from QN to OUT leaves the paired sum at 0,
    # and only the per-node rows catch it.
    limit = limits()
    for path in (CASES / "latch_paired.spice",
                 mirrored(CASES / "latch_paired.spice", tmp_path / "latch_paired.spice")):
        found = figures(read_netlist(path))
        assert found["qn_pair_apart_ff"] == pytest.approx(0.0, abs=1e-9)
        assert found["qn_out_apart_ff"] == pytest.approx(0.5)
        assert found["qbn_out_apart_ff"] == pytest.approx(0.5)
        assert found["qn_pair_apart_ff"] < limit["qn_pair_apart_ff"]
        assert found["qn_out_apart_ff"] > limit["qn_out_apart_ff"]
        assert found["qbn_out_apart_ff"] > limit["qbn_out_apart_ff"]


def test_nets_match_in_either_case():
    netlist = read_netlist(CASES / "past.spice")

    assert netlist.coupling("CLK", "OUTB") == pytest.approx(2.0e-16)
    assert netlist.coupling("outb", "clk") == pytest.approx(2.0e-16)
    assert netlist.load("Tail") == pytest.approx(1.0501e-15)


def test_net_without_coupling_is_zero():
    found = figures(read_netlist(CASES / "device_only.spice"))

    assert found["x_apart_ff"] == 0.0


def test_load_and_total_by_hand():
    netlist = read_netlist(CASES / "paired.spice")
    found = figures(netlist)

    assert found["out_ff"] == pytest.approx(2.0 + 0.2 + 0.1 + 3.0)
    assert found["clk_ff"] == pytest.approx(0.2)
    assert found["all_ff"] == pytest.approx(4.4 + 0.2 + 1.0 + 0.1 + 1.0 * 5 + 6.0)


@pytest.mark.parametrize("text, farads", [
    ("4.373e-17", 4.373e-17),
    ("43.73a",    4.373e-17),
    ("0.04373F",  4.373e-17),
    ("1.5p",      1.5e-12),
    ("2MEG",      2e6),
    ("3m",        3e-3),
    ("1mil",      25.4e-6),
    (".5k",       500.0),
    ("+7",        7.0),
])
def test_spice_values(text, farads):
    assert wiring.value(text) == pytest.approx(farads, rel=1e-12)


# ---------------------------------------------------------------- failures --
@pytest.mark.parametrize("case, words", [
    ("empty.spice",         "empty"),
    ("comments.spice",      "empty"),
    ("no_capacitors.spice", "no capacitors"),
    ("no_tail.spice",       "tail"),
    ("other_cell.spice",    "dr_cv_saff is not dr_csl_saff"),
    ("no_ends.spice",       ".ends"),
    ("garbled.spice",       "line 6"),
    ("missing.spice",       "not found"),
])
def test_bad_netlist_fails(capsys, case, words):
    with pytest.raises(WiringError, match=words):
        figures(read_netlist(CASES / case))

    assert wiring.main([str(CASES / case)]) == 1
    output = capsys.readouterr()
    assert output.out == "" and words in output.err


@pytest.mark.parametrize("line", [
    "Cw1 CLK outb",
    "Cw1 CLK outb 1e-16 m=1",
    "Cw1 CLK outb 1e-16\n+ m=1",
    "Cw1 CLK 1e-16",
    "Cw1 CLK outb 1.0e-1x6",
    "Cw1 CLK outb 1.0.0f",
    "Cw1 CLK outb nan",
    "Cw1 CLK outb inf",
    "Cw1 CLK outb 1e999",
    "c1 CLK outb f",
])
def test_garbled_capacitor_fails(tmp_path, line):
    good = (CASES / "past.spice").read_text()
    path = tmp_path / "garbled.spice"
    path.write_text(good.replace("Cw1 CLK OUTB 2.25e-16", line))

    with pytest.raises(WiringError, match="capacitor"):
        read_netlist(path)


@pytest.mark.parametrize("net", wiring.LATCH)
def test_latch_node_missing_fails(tmp_path, net):
    lines = [line for line in (CASES / "kickback.spice").read_text().splitlines()
             if net not in line.lower().split()]
    path = tmp_path / "kickback.spice"
    path.write_text("\n".join(lines) + "\n")

    with pytest.raises(WiringError, match=f"no net {net}$"):
        figures(read_netlist(path))


def test_second_subckt_fails(tmp_path):
    path = tmp_path / "two.spice"
    path.write_text((CASES / "past.spice").read_text() + ".subckt dr_csl_saff A\n.ends\n")

    with pytest.raises(WiringError, match="second"):
        read_netlist(path)


def test_cell_option(capsys):
    assert len(read_netlist(CASES / "other_cell.spice", cell="dr_cv_saff").capacitors) == 2

    assert wiring.main([str(CASES / "past.spice"), "--cell", "dr_cv_saff"]) == 1
    assert "is not dr_cv_saff" in capsys.readouterr().err


# ---------------------------------------------------------------- command ---
def test_netlist_from_environment(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "inside.spice"))

    assert wiring.main([]) == 0
    assert "all_ff = 79.999900" in capsys.readouterr().out.splitlines()


@pytest.mark.parametrize("value", [None, ""])
def test_environment_unset_fails(capsys, monkeypatch, value):
    if value is None:
        monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_NETLIST", value)

    assert wiring.main([]) == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


def run_module(netlist):
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_NETLIST": str(netlist)}
    return subprocess.run([sys.executable, "-m", "deskew_ring.wiring"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_command_prints_figures():
    result = run_module(CASES / "past.spice")

    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == len(limits())
    for line in lines:
        name, number = line.split(" = ")
        assert name in limits() and math.isfinite(float(number))


@pytest.mark.parametrize("case", ["garbled.spice", "missing.spice", "no_tail.spice"])
def test_command_fails(case):
    result = run_module(CASES / case)

    assert result.returncode != 0
    assert result.stdout == "" and "wiring:" in result.stderr


# ---------------------------------------------------------------- by hand ---
# Metal2 coefficients of the kit's Magic technology file, extract section,
# style ngspice, nominal variant (aF/um2 and aF/um):
#   defaultareacap    allm2 metal2 18.180
#   defaultperimeter  allm2 metal2 34.798
#   defaultsidewall   allm2 metal2 40.981 -0.033
# A lone track over substrate carries area times 18.180 plus perimeter times
# 34.798. Two parallel tracks of length L at spacing s couple by
# 40.981 L / (s - 0.033 um).
AREA = 18.180
FRINGE = 34.798
SIDEWALL = 40.981
OFFSET = -0.033
LENGTH = 20.0           # um
WIDTH = 0.2             # um
SPACINGS = {"wire_near": 0.21, "wire_far": 1.0}

SETUP = """kind = "cells"
kit  = "ihp-sg13g2"

[library]
cells     = [{cells}]
layout    = "gds/{{cell}}.gds"
schematic = "cells/{{cell}}.spice"
{rows}"""


def draw(name, spacing, folder):
    """One Metal2 track, or two at a spacing, each labelled on the pin layer."""
    canvas = Canvas()
    length, width = round(LENGTH * 1000), round(WIDTH * 1000)
    ports = ["A"] if spacing is None else ["A", "B"]
    for index, port in enumerate(ports):
        bottom = 0 if index == 0 else width + round(spacing * 1000)
        canvas.add("Metal2", 0, bottom, length, bottom + width, port)
        canvas.label("Metal2.pin", length // 2, bottom + width // 2, port)
    canvas.to_gds(name, folder / "gds" / f"{name}.gds")
    (folder / "cells" / f"{name}.spice").write_text(f".subckt {name} {' '.join(ports)}\n.ends\n")


def test_metal2_against_hand_calculation(tmp_path):
    for tool in ("signoff", "magic", "netgen"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")

    cells = {"wire_track": None, **SPACINGS}
    for folder in ("gds", "cells", "signoff"):
        (tmp_path / folder).mkdir()
    for name, spacing in cells.items():
        draw(name, spacing, tmp_path)
    rows = "".join(f'\n[[cell]]\nname = "{name}"\nrow  = false\n' for name in cells)
    (tmp_path / "signoff" / "wires.toml").write_text(
        SETUP.format(cells=", ".join(f'"{name}"' for name in cells), rows=rows))

    result = subprocess.run(["signoff", "extract", "signoff/wires.toml", "--out", str(tmp_path / "logs"),
                             "--to", str(tmp_path / "extracted")],
                            cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr

    track = read_netlist(tmp_path / "extracted" / "wire_track.spice", cell="wire_track")
    hand = AREA * LENGTH * WIDTH + FRINGE * 2 * (LENGTH + WIDTH)
    assert track.load("a") * 1e18 == pytest.approx(hand, rel=0.10)

    for name, spacing in SPACINGS.items():
        pair = read_netlist(tmp_path / "extracted" / f"{name}.spice", cell=name)
        hand = SIDEWALL * LENGTH / (spacing + OFFSET)
        assert pair.coupling("a", "b") * 1e18 == pytest.approx(hand, rel=0.10), name
