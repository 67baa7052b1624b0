# ============================================================================
# test_margins.py   sizing targets of dr_csl_saff judged on a netlist
# ============================================================================
import csv
import math
import re

import pytest

from deskew_ring import margins, spice
from deskew_ring.margins import MarginsError, Row, Run

ROOT = margins.ROOT
CASES = ROOT / "tests" / "cases" / "margins"
STANDIN = CASES / "standin.spice"
LATCH = ROOT / "tests" / "cases" / "csl_offset" / "latch.spice"
JUST = 1e-6

# The targets of the sizing, as (min, max, absolute)
TARGETS = {
    "resolve_50": (1, None, False),
    "resolve_16": (1, None, False),
    "clk_q":      (None, 160, False),
    "skew":       (None, 24, False),
    "glitch":     (None, 96, False),
    "clock_load": (None, 6.0, False),
    "hysteresis": (None, 2, True),
    "offset":     (None, 0.5, True),
}

# Stand-in: Q follows its decision through 10 kOhm into the bench's 5 fF, a
# few ps after the ideal switches, and CLK carries 4 fF.
HAND_CLK_Q = 10e3 * 5e-15 * math.log(2) / 1e-12     # ps
SWITCHING = 2.0                                      # ps, most the switches add
HAND_CLOCK = 4.0                                     # fF
SAME = 1e-5                                          # CSV against run.out, six digits


def targets():
    return {target.name: target for target in margins.read_targets()}


def read_csv(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def printed(output, name):
    """A figure read again from ngspice's output, apart from spice.figures."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", output, re.M)
    assert len(found) == 1, name
    return float(found[0])


# ---------------------------------------------------------------- targets ---
def test_committed_targets():
    found = targets()

    assert list(found) == list(TARGETS)
    for name, (low, high, absolute) in TARGETS.items():
        assert (found[name].low, found[name].high, found[name].absolute) == (low, high, absolute)
    assert dict(found["resolve_16"].params) == {"sens_mvpp": 16}
    assert found["resolve_50"].params == ()
    assert found["resolve_50"].decision and found["resolve_16"].decision
    assert {found[name].bench for name in ("clk_q", "skew", "glitch", "clock_load")} == {"csl_dynamic"}
    assert {found[name].bench for name in ("hysteresis", "offset")} == {"csl_offset"}


@pytest.mark.parametrize("name", ["garbled", "text_limit", "no_limit", "unknown_key", "unknown_bench",
                                  "absolute_min", "zero_limit", "crossed", "flag_text", "params_text",
                                  "untitled", "empty", "missing"])
def test_bad_targets_fail(name):
    with pytest.raises(MarginsError):
        margins.read_targets(CASES / f"{name}.toml")


# ---------------------------------------------------------------- judge -----
@pytest.mark.parametrize("name", ["clk_q", "skew", "glitch", "clock_load"])
@pytest.mark.parametrize("step, result", [(+JUST, "fail"), (-JUST, "pass"), (0.0, "pass")])
def test_max_limit(name, step, result):
    target = targets()[name]
    row = margins.judge(target, "tt", target.high + step)

    assert row.result == result
    assert row.limit == target.high
    assert row.margin == pytest.approx(-step, abs=1e-9)


@pytest.mark.parametrize("name", ["hysteresis", "offset"])
@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("step, result", [(+JUST, "fail"), (-JUST, "pass")])
def test_absolute_limit_on_both_signs(name, sign, step, result):
    target = targets()[name]
    row = margins.judge(target, "ss", sign * (target.high + step))

    assert row.result == result
    assert row.limit == sign * target.high
    assert row.margin == pytest.approx(-step, abs=1e-9)


@pytest.mark.parametrize("name", ["resolve_50", "resolve_16"])
@pytest.mark.parametrize("value, result", [(1.0, "pass"), (0.0, "fail")])
def test_decision(name, value, result):
    row = margins.judge(targets()[name], "tt", value)

    assert row.result == result
    assert row.margin is None and row.percent is None


def test_margin_in_percent_of_limit():
    row = margins.judge(targets()["clk_q"], "ss", 200.0)

    assert row.margin == pytest.approx(-40.0)
    assert row.percent == pytest.approx(-25.0)
    assert margins.judge(targets()["hysteresis"], "tt", -1.5).percent == pytest.approx(25.0)


def test_min_and_max_take_the_nearer_limit():
    target = margins.Target("window", "csl_offset", "search_mv", low=-1.0, high=3.0)

    assert (margins.judge(target, "tt", -0.5).bound, margins.judge(target, "tt", -0.5).margin) == ("min", 0.5)
    assert (margins.judge(target, "tt", 2.0).bound, margins.judge(target, "tt", 2.0).margin) == ("max", 1.0)
    assert margins.judge(target, "tt", -1.0 - JUST).result == "fail"
    assert margins.judge(target, "tt", 3.0 + JUST).result == "fail"


# ---------------------------------------------------------------- worst -----
# clk_q at 150 ps leaves 6.25 %, at 130 ps 18.75 %; the worse corner is named
# whichever order the corners come in.
@pytest.mark.parametrize("corners", [("tt", "ss"), ("ss", "tt")])
@pytest.mark.parametrize("values, expected", [({"tt": 150.0, "ss": 130.0}, "tt"),
                                              ({"tt": 130.0, "ss": 150.0}, "ss")])
def test_worst_corner(corners, values, expected):
    target = targets()["clk_q"]
    rows = [margins.judge(target, corner, values[corner]) for corner in corners]

    assert margins.worst(rows).corner == expected
    assert f"worst margin: clk_q at {expected}, +10 ps (+6.2 %)" in margins.summary(rows)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_across_targets_by_percent(order):
    found = targets()
    rows = [margins.judge(found["clk_q"], "tt", 150.0),           # 6.25 %
            margins.judge(found["hysteresis"], "ss", -1.9),       # 5 %
            margins.judge(found["resolve_16"], "ss", 1.0)][::order]

    row = margins.worst(rows)
    assert (row.target.name, row.corner) == ("hysteresis", "ss")


def test_failing_margin_is_worse_than_passing():
    found = targets()
    rows = [margins.judge(found["offset"], "tt", 0.45), margins.judge(found["glitch"], "ss", 100.0)]

    assert margins.worst(rows).target.name == "glitch"
    assert "1 of 2 targets pass, 1 fail" in margins.summary(rows)


# ---------------------------------------------------------------- missed ----
def test_missing_figure_is_missed_and_fails():
    found = targets()
    rows = [margins.judge(found["clk_q"], "ss", None), margins.judge(found["clk_q"], "tt", 120.0)]
    line = margins.summary(rows)

    assert rows[0].result == "missed"
    assert rows[0].margin is None
    assert line.startswith("1 of 2 targets pass, 0 fail, 1 missed; missed: clk_q at ss;")
    assert "worst margin: clk_q at tt" in line


def fake_run(tmp_path, figures, causes):
    return Run("csl_dynamic", (), "tt", tmp_path, figures=figures, causes=causes)


def test_unprinted_figure_with_a_failed_measure_is_missed(tmp_path):
    found = targets()
    run = fake_run(tmp_path, {"clock_ff": 4.0}, ["fall2 failed"])
    rows = margins.rows_of([found["clk_q"], found["clock_load"]], ["tt"], {("tt", "csl_dynamic", ()): run})

    assert [row.result for row in rows] == ["missed", "pass"]
    assert run.error is None


def test_unprinted_figure_without_a_miss_fails_the_run(tmp_path):
    found = targets()
    run = fake_run(tmp_path, {"clock_ff": 4.0}, [])
    rows = margins.rows_of([found["clk_q"]], ["tt"], {("tt", "csl_dynamic", ()): run})

    assert rows[0].result == "not run"
    assert "clk_q_ps is not printed" in run.error


MISS_OUTPUT = """Circuit: * csl_offset: error in the title is no error
Error: csl_offset found no switching point within 0.1 V after Q = 0
span_mv = 1.000000e+02
"""


def excused(tmp_path, output, message="Error: csl_offset found no switching point"):
    (tmp_path / "run.out").write_text(output)
    run = Run("csl_offset", (), "tt", tmp_path)
    return margins.excused(spice.SpiceError(f"{tmp_path}: {message}"), run, ())


def test_miss_line_of_the_bench_is_excused(tmp_path):
    assert excused(tmp_path, MISS_OUTPUT) == {"span_mv": 100.0}


@pytest.mark.parametrize("line", ["Error: csl_offset setting decision missed Q = 0 in 3 steps",
                                  "Error: csl_offset edge check missed Q = 1 after Q = 0"])
def test_other_miss_lines_are_excused(tmp_path, line):
    output = MISS_OUTPUT.replace("Error: csl_offset found no switching point within 0.1 V after Q = 0", line)

    assert excused(tmp_path, output, line) == {"span_mv": 100.0}


@pytest.mark.parametrize("extra", ["doAnalyses: TRAN:  Timestep too small\n",
                                   "Error: measure q1 failed!\n",
                                   "Error: csl_resolve found no switching point\n"])
def test_other_error_beside_a_miss_fails(tmp_path, extra):
    with pytest.raises(spice.SpiceError):
        excused(tmp_path, MISS_OUTPUT + extra)


def test_nonzero_exit_is_never_excused(tmp_path):
    with pytest.raises(spice.SpiceError):
        excused(tmp_path, MISS_OUTPUT, "ngspice exited 1")


def test_garbled_figure_beside_a_miss_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        excused(tmp_path, MISS_OUTPUT.replace("1.000000e+02", "1.0O0000e+02"))


# ---------------------------------------------------------------- ratings ---
def test_rating_set_in_the_ratings_file():
    text, others = margins.ratings_text((("sens_mvpp", 16), ("latch_offset", 0.001)))

    assert re.findall(r"^\.param\s+sens_mvpp\s*=.*$", text, re.M) == [".param sens_mvpp = 16"]
    assert others == {"latch_offset": "0.001"}
    assert margins.ratings_text(())[0] == margins.RATINGS.read_text()


@pytest.mark.parametrize("text, expected", [("fclk=1.5e9", ("fclk", 1.5e9)), ("sens_mvpp=16", ("sens_mvpp", 16.0))])
def test_rating_read(text, expected):
    assert margins.rating(text) == expected


@pytest.mark.parametrize("text, message", [
    ("fclk", "no number"),
    ("fclk=fast", "no number"),
    ("fclk=nan", "not a positive"),
    ("fclk=0", "not a positive"),
    ("fclk=-1e9", "not a positive"),
    ("=1e9", "not NAME=VALUE"),
    ("latch_offset=1e-3", "not set in"),
])
def test_bad_rating_fails(text, message):
    with pytest.raises(MarginsError, match=message):
        margins.rating(text)


def test_rating_given_to_every_target_but_its_own():
    found = {target.name: dict(target.params) for target in margins.rated(margins.read_targets(),
                                                                            [("fclk", 1.5e9), ("sens_mvpp", 30.0)])}

    assert found["clk_q"] == {"fclk": 1.5e9, "sens_mvpp": 30.0}
    assert found["resolve_16"] == {"fclk": 1.5e9, "sens_mvpp": 16}


def test_rating_changes_the_clock_of_the_run(tmp_path):
    code = margins.main(["--netlist", str(STANDIN), "--out", str(tmp_path), "--corners", "tt",
                         "--targets", str(CASES / "standin.toml"), "--jobs", "3", "--rating", "fclk=1e9"])
    deck = (tmp_path / "tt" / "csl_dynamic_fclk_1e+09" / "ratings.sp").read_text()

    assert code == 0
    assert re.findall(r"^\.param\s+fclk\s*=.*$", deck, re.M) == [".param fclk = 1e+09"]
    assert "--rating fclk=1e9" in (tmp_path / "margins.txt").read_text().splitlines()[0]


# ---------------------------------------------------------------- command ---
def run_tool(out, netlist=STANDIN, targets_file=CASES / "standin.toml", corners="tt"):
    return margins.main(["--netlist", str(netlist), "--out", str(out), "--corners", corners,
                         "--targets", str(targets_file), "--jobs", "3"])


@pytest.mark.parametrize("name", ["garbled", "missing"])
def test_bad_targets_file_fails_the_tool(tmp_path, name):
    assert run_tool(tmp_path, targets_file=CASES / f"{name}.toml") == 1
    assert not (tmp_path / "margins.csv").exists()


def test_missing_netlist_fails(tmp_path):
    assert run_tool(tmp_path / "out", netlist=tmp_path / "dr_csl_saff.spice") == 1
    assert not (tmp_path / "out" / "margins.csv").exists()


def test_netlist_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(STANDIN.read_text().replace("dr_csl_saff", "other_cell"))

    assert run_tool(tmp_path / "out", netlist=netlist) == 1


def test_unknown_corner_fails(tmp_path):
    assert run_tool(tmp_path, corners="tt,nokit") == 1


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))

    assert run_tool(tmp_path / "out") == 1
    assert not (tmp_path / "out" / "margins.csv").exists()


def test_bench_error_fails(tmp_path):
    netlist = tmp_path / "broken.spice"
    netlist.write_text(STANDIN.read_text().replace("Cclk    CLK   VSS  4f", "Xbad    CLK   VSS  no_such_cell"))

    assert run_tool(tmp_path / "out", netlist=netlist) == 1
    assert "Failed" in (tmp_path / "out" / "margins.txt").read_text()
    assert {row["result"] for row in read_csv(tmp_path / "out" / "margins.csv")} == {"not run"}


# ---------------------------------------------------------------- stand-in --
@pytest.fixture(scope="module")
def standin(tmp_path_factory):
    out = tmp_path_factory.mktemp("margins")
    code = run_tool(out)
    return code, out, {row["target"]: row for row in read_csv(out / "margins.csv")}


def test_standin_judged(standin):
    code, out, rows = standin

    assert code == 0
    assert list(rows) == ["resolve_50", "resolve_16", "clk_q", "skew", "clock_load"]
    assert {row["corner"] for row in rows.values()} == {"tt"}
    assert (out / "margins.txt").read_text().startswith("# python3 -m deskew_ring.margins ")


def test_standin_clk_q_read_again_from_run_out(standin):
    _, out, rows = standin
    again = printed((out / "tt" / "csl_dynamic" / "run.out").read_text(), "clk_q_ps")

    assert float(rows["clk_q"]["value"]) == pytest.approx(again, rel=SAME)
    assert float(rows["clk_q"]["margin"]) == pytest.approx(160 - again, rel=SAME)
    assert float(rows["clk_q"]["margin_percent"]) == pytest.approx((160 - again) / 1.6, rel=SAME)


def test_standin_against_hand(standin):
    _, _, rows = standin

    assert HAND_CLK_Q <= float(rows["clk_q"]["value"]) <= HAND_CLK_Q + SWITCHING
    assert float(rows["clock_load"]["value"]) == pytest.approx(HAND_CLOCK, rel=0.01)


def test_standin_decides_50_and_not_16_mvpp(standin):
    """The stand-in's 10 mV offset lies inside 50 mVpp and outside 16 mVpp."""
    _, out, rows = standin
    rated = (out / "tt" / "csl_resolve" / "run.out").read_text()

    assert (rows["resolve_50"]["result"], rows["resolve_16"]["result"]) == ("pass", "fail")
    assert printed(rated, "sensitivity_mvpp") == 50
    assert ".param sens_mvpp = 16\n" in (out / "tt" / "csl_resolve_sens_mvpp_16" / "ratings.sp").read_text()


def test_sensitivity_given_reaches_the_bench(tmp_path):
    netlist = tmp_path / "centred.spice"
    netlist.write_text(STANDIN.read_text().replace(".param offset = 10m", ".param offset = 0"))

    assert run_tool(tmp_path / "out", netlist=netlist) == 0
    rows = {row["target"]: row for row in read_csv(tmp_path / "out" / "margins.csv")}
    output = (tmp_path / "out" / "tt" / "csl_resolve_sens_mvpp_16" / "run.out").read_text()
    assert rows["resolve_16"]["result"] == "pass"
    assert printed(output, "sensitivity_mvpp") == 16


def test_sensitivity_not_taken_fails(tmp_path, monkeypatch):
    """Given only as a parameter ahead of the bench, the ratings file sets it back to 50."""
    netlist = tmp_path / "centred.spice"
    netlist.write_text(STANDIN.read_text().replace(".param offset = 10m", ".param offset = 0"))
    monkeypatch.setattr(margins, "ratings_text",
                        lambda params: (margins.RATINGS.read_text(), {name: f"{value:g}" for name, value in params}))

    assert run_tool(tmp_path / "out", netlist=netlist) == 1
    assert "sensitivity_mvpp = 50, not the 16 given" in (tmp_path / "out" / "margins.txt").read_text()


def test_stuck_standin_missed_not_crashed(tmp_path):
    netlist = tmp_path / "stuck.spice"
    netlist.write_text(STANDIN.read_text().replace(".param offset = 10m", ".param offset = 100m"))

    assert run_tool(tmp_path / "out", netlist=netlist) == 0
    rows = {row["target"]: row for row in read_csv(tmp_path / "out" / "margins.csv")}
    assert (rows["clk_q"]["result"], rows["skew"]["result"]) == ("missed", "missed")
    assert rows["clk_q"]["value"] == ""
    assert rows["clock_load"]["result"] == "pass"
    assert "missed: clk_q at tt, skew at tt" in (tmp_path / "out" / "margins.txt").read_text()


def test_offset_without_switching_point_missed(tmp_path):
    assert run_tool(tmp_path, netlist=LATCH, targets_file=CASES / "offset.toml", corners="tt") == 0
    rows = {row["target"]: row for row in read_csv(tmp_path / "margins.csv")}
    text = (tmp_path / "margins.txt").read_text()

    assert rows["beyond"]["result"] == "missed"
    assert "csl_offset found no switching point" in text
    assert float(rows["offset"]["value"]) == pytest.approx(-0.3, abs=0.02)
    assert float(rows["hysteresis"]["value"]) == pytest.approx(1.0, abs=0.02)
    assert rows["offset"]["limit"] == "-0.5" and rows["hysteresis"]["limit"] == "2"


# The latch with its master and slave clocks swapped captures on the rising
# edge, so its searches find the offset and the edge check misses it.
def test_rising_edge_latch_missed(tmp_path):
    netlist = tmp_path / "rising.spice"
    text = LATCH.read_text()
    for old, new in (("Sm    C   M    CLK  VSS  clocked", "Sm    C   M    CS   VSS  clocked"),
                     ("Ss    MB  S    CS   VSS  clocked", "Ss    MB  S    CLK  VSS  clocked")):
        assert text.count(old) == 1
        text = text.replace(old, new)
    netlist.write_text(text)

    assert run_tool(tmp_path / "out", netlist=netlist, targets_file=CASES / "offset.toml", corners="tt") == 0
    rows = {row["target"]: row for row in read_csv(tmp_path / "out" / "margins.csv")}

    assert (rows["offset"]["result"], rows["hysteresis"]["result"]) == ("missed", "missed")
    assert "csl_offset edge check missed" in (tmp_path / "out" / "margins.txt").read_text()
