# ============================================================================
# test_rules.py   rule table against the kit's DRC deck
# ============================================================================
import os
import shutil
from pathlib import Path

import pytest

from deskew_ring import rules
from deskew_ring.rules import RuleError

CASES = Path(__file__).resolve().parent / "cases"
TABLES = CASES / "rules"
DECKS = CASES / "deck"
KIT = "ihp-sg13g2"


def fake_pdk(root, technology="sg13g2_tech_mod.json", default="sg13g2_tech_default.json"):
    """Kit tree with the deck's two JSON files taken from tests/cases/deck (None leaves one out)."""
    klayout = root / KIT / "libs.tech" / "klayout"
    drc = klayout / "tech" / "drc"
    (drc / "rule_decks").mkdir(parents=True)
    (drc / "ihp-sg13g2.drc").write_text("")
    (klayout / "python" / "sg13g2_pycell_lib").mkdir(parents=True)
    if technology:
        shutil.copy(DECKS / technology, klayout / "python" / "sg13g2_pycell_lib" / "sg13g2_tech_mod.json")
    if default:
        shutil.copy(DECKS / default, drc / "rule_decks" / "sg13g2_tech_default.json")
    return root


@pytest.fixture(scope="module")
def deck():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    return rules.deck_values(KIT)


# ---------------------------------------------------------------- committed table
def test_table_equals_deck():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    table = rules.load()
    assert len(list(table)) > 0
    assert rules.compare(table, rules.deck_values(KIT)) == []


def test_missing_pdk_root_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.chdir(tmp_path)
    with pytest.raises(RuleError, match="DRC deck"):
        rules.deck_values(KIT)


# ---------------------------------------------------------------- deck merge
def test_default_merged_over_technology(tmp_path):
    values = rules.deck_values(KIT, fake_pdk(tmp_path))

    # M1_b has the larger value in the technology JSON, M1_c1 in the default
    assert values == {"M1_a": 0.16, "M1_b": 0.18, "M1_c1": 0.05, "Cnt_c_sram": 0.05}


# ---------------------------------------------------------------- limits
@pytest.mark.parametrize("case", ["m1b_below", "m1b_above"])
def test_five_nm_off_is_one_mismatch(deck, case):
    faults = rules.compare(rules.load(TABLES / f"{case}.toml"), deck)
    assert len(faults) == 1 and faults[0].startswith("M1.b:")


def test_equal_value_passes(deck):
    assert rules.compare(rules.load(TABLES / "m1b_equal.toml"), deck) == []


def test_sub_nanometre_difference_is_a_mismatch(deck):
    faults = rules.compare(rules.load(TABLES / "m1b_subnm.toml"), deck)
    assert len(faults) == 1 and faults[0].startswith("M1.b:")


# ---------------------------------------------------------------- bad tables
@pytest.mark.parametrize("case, message", [
    ("no_key",         "needs exactly key and value"),
    ("value_string",   "garbled value"),
    ("value_negative", "garbled value"),
    ("value_boolean",  "garbled value"),
    ("bad_name",       "M1_b is not a rule name"),
    ("not_toml",       "not_toml.toml"),
    ("nokit",          "kit nokit"),
    ("absent",         "rule table not found"),
])
def test_bad_table_is_refused(case, message):
    with pytest.raises(RuleError, match=message):
        rules.load(TABLES / f"{case}.toml")


def test_unknown_key_is_reported(deck):
    faults = rules.compare(rules.load(TABLES / "unknown_key.toml"), deck)
    assert faults == ["M1.z: deck has no key M1_z"]


@pytest.mark.parametrize("value", ["No value", True, float("nan"), None])
def test_deck_value_not_a_number_is_reported(value):
    faults = rules.compare(rules.load(TABLES / "m1b_equal.toml"), {"M1_b": value})
    assert len(faults) == 1 and "is not a number" in faults[0]


def test_nokit_is_refused(tmp_path):
    with pytest.raises(RuleError, match="kit nokit"):
        rules.check_kit("nokit")
    with pytest.raises(RuleError, match="kit nokit"):
        rules.deck_values("nokit", fake_pdk(tmp_path))


# ---------------------------------------------------------------- bad decks
@pytest.mark.parametrize("technology, default, culprit", [
    (None,                   "sg13g2_tech_default.json", "sg13g2_tech_mod.json"),
    ("sg13g2_tech_mod.json", None,                       "sg13g2_tech_default.json"),
    ("not_json.json",        "sg13g2_tech_default.json", "sg13g2_tech_mod.json"),
    ("sg13g2_tech_mod.json", "not_json.json",            "sg13g2_tech_default.json"),
    ("top_list.json",        "sg13g2_tech_default.json", "sg13g2_tech_mod.json"),
    ("sg13g2_tech_mod.json", "no_section.json",          "sg13g2_tech_default.json"),
    ("sg13g2_tech_mod.json", "null_section.json",        "sg13g2_tech_default.json"),
    ("nan_value.json",       "sg13g2_tech_default.json", "sg13g2_tech_mod.json"),
])
def test_bad_deck_json_fails(tmp_path, technology, default, culprit):
    with pytest.raises(RuleError, match=culprit):
        rules.deck_values(KIT, fake_pdk(tmp_path, technology, default))


def test_missing_deck_script_fails(tmp_path):
    root = fake_pdk(tmp_path)
    (root / KIT / "libs.tech" / "klayout" / "tech" / "drc" / "ihp-sg13g2.drc").unlink()
    with pytest.raises(RuleError, match="DRC deck"):
        rules.deck_values(KIT, root)


# ---------------------------------------------------------------- use -------
def test_every_entry_is_drawn():
    from deskew_ring.cell import build_block, read_params

    table = rules.load()
    params, devices = read_params(Path(__file__).resolve().parent.parent / "cells" / "dr_csl_saff" / "params.toml")
    build_block(params, devices, table)
    assert {rule.name for rule in table} - table.read == set()
