# ============================================================================
# test_mended.py   junction mending of Magic's extracted netlist
# ============================================================================
from pathlib import Path

import pytest

from deskew_ring import mended
from deskew_ring.mended import MendError

CASES = Path(__file__).resolve().parent / "cases" / "mended"


def devices(text):
    found = {}
    for line in text.splitlines():
        if line[:1] == "X":
            name, nodes, keys = mended.words(line)
            found[name] = keys
    return found


# ---------------------------------------------------------------- mending ---
def test_shorted_devices_off_the_rails_mended(tmp_path):
    names = mended.mend_file(CASES / "shorted.spice", tmp_path / "out.spice")
    found = devices((tmp_path / "out.spice").read_text())

    assert names == ["X11", "X32", "X56"]
    assert (found["X11"]["as"], found["X11"]["ps"]) == ("0.204p", "1.88u")
    assert (found["X32"]["as"], found["X32"]["ps"]) == ("0.204p", "1.88u")
    assert (found["X56"]["as"], found["X56"]["ps"]) == ("0.204p", "1.88u")


def test_rails_and_other_devices_kept(tmp_path):
    mended.mend_file(CASES / "shorted.spice", tmp_path / "out.spice")
    text = (tmp_path / "out.spice").read_text()
    found = devices(text)

    assert found["X7"]["as"] == "39.0263p"
    assert found["X36"]["as"] == "22.5658p"
    assert found["X0"]["as"] == "0.228p"
    assert "X2 net_4 net_18 VSS rppd l=14u w=0.5u" in text
    assert "C0 qn VSS 3.27f" in text


# ---------------------------------------------------------------- faults ----
@pytest.mark.parametrize("case, message", [
    ("no_shorted", "no device"),
    ("no_area", "has no ad"),
    ("garbled", "garbled"),
    ("missing", "not found"),
])
def test_bad_netlist_fails(tmp_path, case, message):
    with pytest.raises(MendError, match=message):
        mended.mend_file(CASES / f"{case}.spice", tmp_path / "out.spice")


def test_unknown_bench_fails(tmp_path):
    status = mended.main(["--netlist", str(CASES / "shorted.spice"), "--benches", "csl_nothing",
                          "--out", str(tmp_path)])

    assert status == 1


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    status = mended.main(["--netlist", str(CASES / "shorted.spice"), "--out", str(tmp_path)])

    assert status == 1


# ---------------------------------------------------------------- config ----
def test_may_fail_read_from_config():
    assert "rise3" in mended.may_fail("csl_dynamic")
    assert mended.may_fail("csl_resolve") == ()


@pytest.mark.parametrize("text, message", [
    ('[[bench]]\nname = "csl_dynamic"\n[[bench]]\nname = "csl_dynamic"\n', "2 benches"),
    ('[[bench]]\nname = "csl_resolve"\n', "0 benches"),
    ('[[bench]\nname = "csl_dynamic"\n', "saff.toml"),
])
def test_bad_config_fails(tmp_path, text, message):
    config = tmp_path / "saff.toml"
    config.write_text(text)
    with pytest.raises(MendError, match=message):
        mended.may_fail("csl_dynamic", config)
