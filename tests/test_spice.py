# ============================================================================
# test_spice.py   study runner: corners, decks and figures
# ============================================================================
import pytest

from deskew_ring import spice


# ---------------------------------------------------------------- corners ---
def test_study_corners():
    assert spice.corner("tt").vdd == 1.2
    assert spice.corner("ss").temp == 125
    assert (spice.corner("ss_cold").process, spice.corner("ss_cold").temp) == ("ss", -40)


@pytest.mark.parametrize("name", ["ff", "nokit", ""])
def test_unknown_corner_fails(name):
    with pytest.raises(spice.SpiceError):
        spice.corner(name)


def test_header_sections():
    nominal = spice.header(spice.corner("ss"))
    assert "mos_ss\n" in nominal and "res_wcs\n" in nominal and "seed" not in nominal

    sampled = spice.header(spice.corner("tt"), seed=7)
    assert "mos_tt_mismatch" in sampled and "res_typ_mismatch" in sampled
    assert ".option seed=7" in sampled


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SpiceError):
        spice.header(spice.corner("tt"))


def test_title_first(tmp_path):
    bench = tmp_path / "untitled.sp"
    bench.write_text("V1 a 0 1\n.end\n")
    with pytest.raises(spice.SpiceError):
        spice.compose(bench, spice.corner("tt"))


# ---------------------------------------------------------------- figures ---
def test_figures_parsed():
    output = "Circuit: * deck\nvb = 5.5e-01\nq_max = 1.19 at= 3.2e-09\nnoise line\n"
    assert spice.figures(output, ["vb", "q_max"]) == {"vb": 0.55, "q_max": 1.19}


def test_missing_figure_fails():
    with pytest.raises(spice.SpiceError, match="tail"):
        spice.figures("vb = 0.5\n", ["vb", "tail"])


def test_garbled_figure_fails():
    with pytest.raises(spice.SpiceError):
        spice.figures("vb = 0.5.5\n", ["vb"])


# ---------------------------------------------------------------- runs ------
def test_run_divider(tmp_path):
    bench = tmp_path / "divider.sp"
    bench.write_text("* divider failed error could-not title words\n"
                     "R1 vdd mid 1k\nR2 mid 0 3k\nVdd vdd 0 {vdd}\n"
                     ".control\nop\nlet mid = v(mid)\nprint mid\n.endc\n.end\n")
    found = spice.run(bench, spice.corner("ss"), tmp_path / "run", expected=["mid"])

    assert found["mid"] == pytest.approx(1.08 * 0.75, rel=1e-6)


def test_run_error_fails(tmp_path):
    bench = tmp_path / "broken.sp"
    bench.write_text("* broken deck\nR1 a 0 1k\nXU1 a b missing_subckt\n"
                     ".control\nop\nprint v(a)\n.endc\n.end\n")
    with pytest.raises(spice.SpiceError):
        spice.run(bench, spice.corner("tt"), tmp_path / "run")


def test_run_missing_measure_fails(tmp_path):
    bench = tmp_path / "unmet.sp"
    bench.write_text("* unmet measure\nV1 a 0 pulse(0 1 1n 1n 1n 5n 20n)\nR1 a 0 1k\n"
                     ".control\ntran 0.1n 2n\nmeas tran cross when v(a)=2 rise=1\n.endc\n.end\n")
    with pytest.raises(spice.SpiceError):
        spice.run(bench, spice.corner("tt"), tmp_path / "run", expected=["cross"])


UNMET = ("* unmet measures\nV1 a 0 pulse(0 1 1n 1n 1n 5n 20n)\nR1 a 0 1k\n"
         ".control\ntran 0.1n 4n\nmeas tran cross when v(a)=2 rise=1\n"
         "meas tran top max v(a)\nprint top\n.endc\n.end\n")


def test_run_allowed_failure_left_out(tmp_path):
    bench = tmp_path / "unmet.sp"
    bench.write_text(UNMET)
    found = spice.run(bench, spice.corner("tt"), tmp_path / "run", expected=["top"], allowed=["cross"])

    assert found["top"] == pytest.approx(1.0, rel=1e-3)
    assert "cross" not in found


def test_run_other_failure_still_fails(tmp_path):
    bench = tmp_path / "unmet.sp"
    bench.write_text(UNMET)
    with pytest.raises(spice.SpiceError):
        spice.run(bench, spice.corner("tt"), tmp_path / "run", expected=["top"], allowed=["crossing"])


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_figure_not_finite_fails(value):
    with pytest.raises(spice.SpiceError, match="not finite"):
        spice.figures(f"search_mv = {value}\n")


# ---------------------------------------------------------------- sign-off --
def test_may_fail_read_from_config():
    assert "rise3" in spice.may_fail("csl_dynamic")
    assert spice.may_fail("csl_resolve") == ()


@pytest.mark.parametrize("text, message", [
    ('[[bench]]\nname = "csl_dynamic"\n[[bench]]\nname = "csl_dynamic"\n', "2 benches"),
    ('[[bench]]\nname = "csl_resolve"\n', "0 benches"),
    ('[[bench]\nname = "csl_dynamic"\n', "saff.toml"),
])
def test_bad_config_fails(tmp_path, text, message):
    config = tmp_path / "saff.toml"
    config.write_text(text)
    with pytest.raises(spice.SpiceError, match=message):
        spice.may_fail("csl_dynamic", config)


def test_missing_config_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="none.toml"):
        spice.may_fail("csl_dynamic", tmp_path / "none.toml")


# ---------------------------------------------------------------- files -----
class OwnError(RuntimeError):
    pass


def test_text_file_read(tmp_path):
    (tmp_path / "cell.spice").write_text("* cell\n")

    assert spice.text_file(tmp_path / "cell.spice") == "* cell\n"


@pytest.mark.parametrize("case, message", [("missing", "not found"), ("folder", "is a folder"),
                                           ("binary", "not a text file")])
def test_text_file_fails_with_the_given_error(tmp_path, case, message):
    path = tmp_path / "input"
    if case == "folder":
        path.mkdir()
    elif case == "binary":
        path.write_bytes(b"\xff\xfe\x00\x81")
    with pytest.raises(OwnError, match=f"netlist {path}: {message}"):
        spice.text_file(path, OwnError, "netlist")
