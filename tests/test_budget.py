# ============================================================================
# test_budget.py   offset budget arithmetic and the kit's coefficients
# ============================================================================
import math
import shutil
import statistics

import pytest

from deskew_ring import budget, spice
from deskew_ring.budget import BudgetError, Device, Mismatch, Term

MISMATCH = "sg13g2_moslv_mismatch.lib"
INSTANCES = "sg13g2_moslv_mod_mismatch.lib"


# ---------------------------------------------------------------- sums ------
@pytest.mark.parametrize("values, total", [([3.0, 4.0], 5.0), ([1.0, 2.0, 2.0], 3.0), ([7.5], 7.5), ([0.0, 0.0], 0.0)])
def test_root_sum_square(values, total):
    assert budget.root_sum_square(values) == pytest.approx(total, abs=1e-12)


@pytest.mark.parametrize("values", [[], [1.0, -0.1], [1.0, math.nan], [math.inf], ["1.0"]])
def test_root_sum_square_rejects(values):
    with pytest.raises(BudgetError):
        budget.root_sum_square(values)


def test_sensitivity_is_two_tails_of_one_percent():
    assert budget.Z99 == pytest.approx(statistics.NormalDist().inv_cdf(0.995), abs=1e-9)
    assert budget.sensitivity(5.0) == pytest.approx(2 * 2.5758293 * 5.0, abs=1e-5)


def term(pair, total):
    return Term(pair, 0.0, 0.0, 0.0, 0.0, 1.0, total, 0.0, 0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_term_in_both_orders(order):
    terms = [term("MI1/MI2", 4.2), term("MN1/MN2", 4.3)][::order]

    assert budget.largest(terms).pair == "MN1/MN2"


def test_largest_of_none_raises():
    with pytest.raises(BudgetError):
        budget.largest([])


# ---------------------------------------------------------------- sigmas ----
def test_vth_sigma_is_coefficient_over_root_area():
    nmos = Mismatch("sg13_lv_nmos", 0.0039, 0.005, 4e-9, 2e-9, None)

    assert budget.vth_sigma(nmos, Device("MN1", "sg13_lv_nmos", 2.0, 0.5, 4)) == pytest.approx(3.9)
    assert budget.vth_sigma(nmos, Device("MN1", "sg13_lv_nmos", 4.0, 0.25, 4)) == pytest.approx(3.9)
    assert budget.vth_sigma(nmos, Device("MN1", "sg13_lv_nmos", 1.0, 0.25, 1)) == pytest.approx(7.8)


def test_beta_sigma_adds_mobility_and_width():
    nmos = Mismatch("sg13_lv_nmos", 0.0039, 0.005, 4e-9, 2e-9, None)
    device = Device("MN1", "sg13_lv_nmos", 1.0, 1.0, 1)

    assert budget.beta_sigma(nmos, device) == pytest.approx(math.sqrt(0.005 ** 2 + 0.004 ** 2))
    assert budget.length_sigma(nmos, device) == pytest.approx(0.002)


# ---------------------------------------------------------------- budget ----
def operating_point(**changes):
    figures = {
        "vpre": 0.25, "vmid": 0.35, "rise_ps": 40.0, "mp1_drain": 2e-15,
        "mc1_gm": 2e-4, "mc2_gm": 2e-4, "mc1_gds": 5e-4, "mc2_gds": 5e-4, "mc3_gds": 2.5e-4,
        "mc1_id": 1e-4, "mc2_id": 1e-4,
        "mi1_gm": 1e-3, "mi2_gm": 1e-3, "mi1_ids": 6e-5, "mi2_ids": 6e-5,
        "mp1_gm": 5e-4, "mp2_gm": 5e-4, "mp1_ids": 4e-5, "mp2_ids": 4e-5,
        "mn1_gm": 1e-6, "mn2_gm": 1e-6, "mn1_ids": 4e-8, "mn2_ids": 4e-8,
    }
    figures.update(changes)
    return figures


SIZES = {
    "MI1": Device("MI1", "sg13_lv_pmos", 4.0, 0.13, 4),
    "MP1": Device("MP1", "sg13_lv_pmos", 3.2, 0.30, 4),
    "MN1": Device("MN1", "sg13_lv_nmos", 2.0, 0.50, 4),
    "MC1": Device("MC1", "sg13_lv_nmos", 0.6, 0.26, 2),
}
KIT = {
    "sg13_lv_nmos": Mismatch("sg13_lv_nmos", 0.0039, 0.005, 4e-9, 2e-9, None),
    "sg13_lv_pmos": Mismatch("sg13_lv_pmos", 0.0022, 0.0033, 4e-9, 2e-9, None),
}


def test_budget_on_known_operating_point():
    found = budget.build("tt", KIT, SIZES, operating_point(), vthn=0.45)
    terms = {term.pair: term for term in found.terms}

    # node current 40 + 60 - 0.04 uA, G = 1 mS * 0.2 V / 99.96 uA
    assert found.current == pytest.approx(99.96e-6)
    assert found.integration == pytest.approx(1e-3 * 0.2 / 99.96e-6)
    assert terms["MI1/MI2"].vth == pytest.approx(math.sqrt(2) * 2.2 / math.sqrt(4.0 * 0.13))
    assert terms["MP1/MP2"].vth == pytest.approx(math.sqrt(2) * 2.2 / math.sqrt(3.2 * 0.30) * 0.5)
    assert terms["MN1/MN2"].vth == pytest.approx(math.sqrt(2) * 3.9 / 1.0 / found.integration)
    # MC1 across MC2 and twice MC3: 0.2 / (0.5 + 0.5) of a gate error, then G
    assert terms["MC1/MC2"].gain == pytest.approx(-0.2 / found.integration)
    assert terms["MI1/MI2"].beta == pytest.approx(math.sqrt(2) * budget.beta_sigma(KIT["sg13_lv_pmos"], SIZES["MI1"]) * 60.0)
    assert terms["MI1/MI2"].length == pytest.approx(math.sqrt(2) * 2e-9 / 0.13e-6 * 60.0)
    assert found.total == pytest.approx(math.sqrt(sum(term.total ** 2 for term in found.terms)))


def test_budget_signs():
    gains = {term.pair: term.gain for term in budget.build("tt", KIT, SIZES, operating_point(), 0.45).terms}

    assert gains["MI1/MI2"] == -1.0
    assert gains["MP1/MP2"] > 0
    assert gains["MN1/MN2"] < 0
    assert gains["MC1/MC2"] < 0


@pytest.mark.parametrize("vpre, ok", [(0.4499, True), (0.4501, False)])
def test_budget_needs_vpre_below_vthn(vpre, ok):
    figures = operating_point(vpre=vpre)
    if ok:
        assert budget.build("tt", KIT, SIZES, figures, 0.45).integration > 0
    else:
        with pytest.raises(BudgetError, match="not below Vthn"):
            budget.build("tt", KIT, SIZES, figures, 0.45)


@pytest.mark.parametrize("name, value", [("mi1_gm", None), ("mp2_ids", 0.0), ("mn1_gm", math.nan)])
def test_budget_rejects_bad_operating_point(name, value):
    figures = operating_point()
    if value is None:
        del figures[name]
    else:
        figures[name] = value
    with pytest.raises(BudgetError, match=name):
        budget.build("tt", KIT, SIZES, figures, 0.45)


def test_capacitor_referral_on_known_numbers():
    found = budget.build("tt", KIT, SIZES, operating_point(), vthn=0.45)

    # 1 fF * 0.2 V / 40 ps = 5 uA, over 1 mS
    assert budget.capacitor_referral(found) == pytest.approx(5.0)


def test_measured_budget_scales_each_term():
    found = budget.build("tt", KIT, SIZES, operating_point(), vthn=0.45)
    rows = []
    for (first, _), term in zip(budget.PAIRS, found.terms):
        rows.append(budget.Referral("tt", f"{first} delvto", 10.0, "mV", term.gain, 2 * term.gain))
        rows.append(budget.Referral("tt", f"{first} length", 2.0, "nm", 0.0, -0.5))

    measured = budget.measured_budget(found, rows, KIT, SIZES)

    for before, after in zip(found.terms, measured.terms):
        assert after.vth == pytest.approx(2 * before.vth)
        assert after.beta == pytest.approx(2 * before.beta)
        # 0.5 mV per nm over 2 nm, for two devices
        assert after.length == pytest.approx(math.sqrt(2) * 1.0)
    with pytest.raises(BudgetError, match="MC1 length"):
        budget.measured_budget(found, rows[:-1], KIT, SIZES)


# ---------------------------------------------------------------- kit -------
@pytest.fixture
def models(tmp_path):
    """A copy of the kit's MOS corner library and the files its mismatch section includes."""
    source = spice.kit_root() / "models"
    for name in ("cornerMOSlv.lib", MISMATCH, INSTANCES):
        shutil.copy(source / name, tmp_path / name)
    for path in budget.section_files(source):
        if not (tmp_path / path.name).exists():
            shutil.copy(path, tmp_path / path.name)
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_kit_coefficients():
    found = budget.coefficients()

    assert found["sg13_lv_nmos"].delvto == pytest.approx(0.0039)
    assert found["sg13_lv_pmos"].delvto == pytest.approx(0.0022)
    assert found["sg13_lv_nmos"].source.name == MISMATCH
    assert found["sg13_lv_pmos"].factuo == pytest.approx(0.0033)
    assert found["sg13_lv_nmos"].dl == pytest.approx(2e-9)


def test_copy_parses_alike(models):
    assert budget.coefficients(models) == {
        model: Mismatch(model, entry.delvto, entry.factuo, entry.dw, entry.dl, models / MISMATCH)
        for model, entry in budget.coefficients().items()}


@pytest.mark.parametrize("old, new, message", [
    ("sg13g2_lv_nmos_delvto_mm  = 0.0039", "sg13g2_lv_nmos_delvto_mm  = 0.0039x", "not a number"),
    ("sg13g2_lv_pmos_delvto_mm  = 0.0022", "sg13g2_lv_pmos_delvto_mm  = -0.0022", "not a positive sigma"),
    ("sg13g2_lv_pmos_delvto_mm  = 0.0022", "sg13g2_lv_pmos_delvto_mm  = 0", "not a positive sigma"),
    (".param sg13g2_lv_nmos_delvto_mm  = 0.0039", "", "not defined"),
    (".param sg13g2_lv_pmos_dl_mm      = 2e-9", "", "not defined"),
    ("sg13g2_lv_nmos_delvto_mm  = 0.0039", "sg13g2_lv_nmos_delvto_mm  = 0.0039\n.param sg13g2_lv_nmos_delvto_mm = 0.004",
     "defined twice"),
])
def test_garbled_coefficient_raises(models, old, new, message):
    edit(models / MISMATCH, old, new)

    with pytest.raises(BudgetError, match=message):
        budget.coefficients(models)


def test_other_form_raises(models):
    edit(models / INSTANCES, "sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12)", "sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w)")

    with pytest.raises(BudgetError, match="form"):
        budget.coefficients(models)


def test_missing_file_raises(models):
    (models / MISMATCH).unlink()

    with pytest.raises(BudgetError, match="not found"):
        budget.coefficients(models)


def test_missing_section_raises(models):
    edit(models / "cornerMOSlv.lib", ".LIB mos_tt_mismatch", ".LIB mos_tt_other")

    with pytest.raises(BudgetError, match="includes no file"):
        budget.coefficients(models)


# ---------------------------------------------------------------- cell ------
def test_cell_sizes_agree():
    sizes = budget.devices()

    assert set(sizes) >= {"MI1", "MP1", "MN1", "MC1", "MC3"}
    assert sizes["MN1"].model == "sg13_lv_nmos"


def test_schematic_and_params_disagree(tmp_path):
    copy = tmp_path / "dr_csl_saff.spice"
    lines = budget.SCHEMATIC.read_text().splitlines()
    lines = [line.replace(" l=0.13u", " l=0.14u") if line.startswith("XMN2") else line for line in lines]
    copy.write_text("\n".join(lines) + "\n")

    with pytest.raises(BudgetError, match="MN2"):
        budget.devices(schematic=copy)


def test_wider_copy_adds_one_finger(tmp_path):
    before = budget.schematic_sizes()["MP1"]

    after = budget.schematic_sizes(budget.copy_with_wider(tmp_path, "MP1"))

    width, length, fingers = before
    assert after["MP1"] == pytest.approx((width * (fingers + 1) / fingers, length, fingers + 1))
    assert after["MP2"] == budget.schematic_sizes()["MP2"]


def test_longer_copy(tmp_path):
    width, length, fingers = budget.schematic_sizes()["MN1"]

    after = budget.schematic_sizes(budget.copy_with_longer(tmp_path, "MN1", 2e-9))

    assert after["MN1"] == pytest.approx((width, length + 0.002, fingers))


def test_copy_of_absent_device_raises(tmp_path):
    with pytest.raises(BudgetError, match="XMX9"):
        budget.copy_with_wider(tmp_path, "MX9")


def test_capacitor_copy(tmp_path):
    text = budget.copy_with_capacitor(tmp_path, 1e-15).read_text()

    assert "Cextra OUT VSS 1e-15\n.ends" in text


@pytest.mark.parametrize("case", ["garbled_width", "no_width"])
def test_garbled_schematic_raises(case):
    with pytest.raises(BudgetError):
        budget.devices(schematic=budget.ROOT / "tests" / "cases" / "sizing" / f"{case}.spice")
