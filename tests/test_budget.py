# ============================================================================
# test_budget.py   offset budget arithmetic and the kit's coefficients
# ============================================================================
import csv
import math
import random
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


# ---------------------------------------------------------------- rows ------
ROWS_CASES = budget.ROOT / "tests" / "cases" / "budget"


def test_quantiles():
    assert budget.Z95 == pytest.approx(statistics.NormalDist().inv_cdf(0.975), abs=1e-9)


def test_yield_sigma_by_hand():
    # 25 mV less 0.5 mV and half of 2 mV, over 2.576
    assert budget.yield_sigma(0.5, 2.0) == pytest.approx(23.5 / 2.5758293, abs=1e-5)
    assert budget.yield_sigma(0.5, 2.0) == pytest.approx(9.12327, abs=1e-4)
    assert budget.yield_sigma(-0.5, -2.0) == budget.yield_sigma(0.5, 2.0)


def test_mean_sigma_by_hand():
    # 1.5 mV times sqrt(50) over 1.96
    assert budget.mean_sigma(0.5) == pytest.approx(1.5 * 7.0710678 / 1.9599640, abs=1e-5)
    assert budget.mean_sigma(0.5) == pytest.approx(5.4116, abs=1e-4)
    assert budget.mean_sigma(-0.5) == budget.mean_sigma(0.5)


@pytest.mark.parametrize("systematic, allowed", [(0.0, math.inf), (-1.999, math.inf), (2.0, math.inf),
                                                 (2.001, 0.0), (-2.001, 0.0)])
def test_nominal_sigma(systematic, allowed):
    assert budget.nominal_sigma(systematic) == allowed


def rows(sigma, systematic=budget.SYSTEMATIC, hysteresis=budget.HYSTERESIS):
    return {row.name: row for row in budget.offset_rows(sigma, systematic, hysteresis)}


def bound(found):
    return [name for name, row in found.items() if row.binds]


def test_mean_row_binds_at_the_targets():
    found = rows(5.0)

    assert bound(found) == ["csl_offset_mean"]
    assert found["csl_yield"].allowed == pytest.approx(9.12327, abs=1e-4)
    assert found["csl_offset_mean"].margin == pytest.approx(0.4116, abs=1e-4)
    assert found["csl_offset_mean"].percent == pytest.approx(0.4116 / 5.4116 * 100, abs=1e-2)
    assert math.isinf(found["csl_offset_nominal"].allowed) and math.isnan(found["csl_offset_nominal"].percent)
    assert all(row.passes for row in found.values())


def test_yield_row_binds_with_large_hysteresis():
    # (25 - 0.5 - 15) / 2.576 = 3.69 mV, below the mean row's 5.41 mV
    found = rows(3.0, hysteresis=30.0)

    assert bound(found) == ["csl_yield"]
    assert found["csl_yield"].allowed == pytest.approx(9.5 / 2.5758293, abs=1e-5)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("allowed, least", [
    ({"csl_yield": 9.12, "csl_offset_mean": 5.41, "csl_offset_nominal": math.inf}, "csl_offset_mean"),
    ({"csl_yield": 3.69, "csl_offset_mean": 5.41, "csl_offset_nominal": math.inf}, "csl_yield"),
    ({"csl_yield": 8.94, "csl_offset_mean": 0.0, "csl_offset_nominal": 0.0001}, "csl_offset_mean"),
])
def test_binding_row_in_both_orders(allowed, least, order):
    assert budget.binding(dict(list(allowed.items())[::order])) == least


def test_binding_of_no_rows_raises():
    with pytest.raises(BudgetError):
        budget.binding({})


@pytest.mark.parametrize("name, limit, systematic, hysteresis", [
    ("csl_yield", 23.5 / budget.Z99, 0.5, 2.0),
    ("csl_yield", 3.0 / budget.Z99, 0.0, 44.0),
    ("csl_offset_mean", 1.5 * math.sqrt(50) / budget.Z95, 0.5, 2.0),
    ("csl_offset_mean", 0.1 * math.sqrt(50) / budget.Z95, -1.9, 0.0),
])
@pytest.mark.parametrize("scale, passes", [(0.999, True), (1.001, False)])
def test_row_just_inside_and_past(name, limit, systematic, hysteresis, scale, passes):
    assert rows(limit * scale, systematic, hysteresis)[name].passes is passes


@pytest.mark.parametrize("systematic, passes", [(1.999, True), (2.001, False), (-2.001, False)])
def test_nominal_row_just_inside_and_past(systematic, passes):
    found = rows(0.0, systematic, 0.0)

    assert found["csl_offset_nominal"].passes is passes
    if not passes:
        # past 2 mV the mean row allows no sigma either, and the first of the tied rows binds
        assert found["csl_offset_nominal"].allowed == found["csl_offset_mean"].allowed == 0.0
        assert bound(found) == ["csl_offset_mean"]


@pytest.mark.parametrize("hysteresis", [49.0, 50.0, -60.0])
def test_hysteresis_beyond_the_yield_allowance_fails(hysteresis):
    # 25 mV less 0.5 mV leaves room for 49 mV of hysteresis and no offset
    found = rows(0.0, 0.5, hysteresis)

    assert found["csl_yield"].allowed == 0.0
    assert not found["csl_yield"].passes
    assert found["csl_yield"].binds
    assert budget.misses(budget.Judged("tt", "samples", 50, 0.0, 0.5, hysteresis, 0.5, hysteresis,
                                       tuple(found.values()), 1.0))


def test_hysteresis_just_inside_the_yield_allowance_passes():
    found = rows(0.0, 0.5, 48.9)

    assert found["csl_yield"].allowed == pytest.approx(0.05 / budget.Z99)
    assert found["csl_yield"].passes


@pytest.mark.parametrize("sigma", [-0.001, math.nan, math.inf, None])
def test_bad_sigma_raises(sigma):
    with pytest.raises(BudgetError, match="sigma"):
        budget.offset_rows(sigma, 0.5, 2.0)
    with pytest.raises(BudgetError, match="sigma"):
        budget.mean_pass(sigma, 0.5)


@pytest.mark.parametrize("systematic, hysteresis", [(math.nan, 2.0), (0.5, math.inf), (None, 2.0)])
def test_bad_offset_or_hysteresis_raises(systematic, hysteresis):
    with pytest.raises(BudgetError):
        budget.offset_rows(5.0, systematic, hysteresis)


# ---------------------------------------------------------------- mean row --
@pytest.mark.parametrize("sigma, systematic", [(5.4116, 0.5), (8.0, 1.0), (8.0, -1.0), (12.0, 0.0)])
def test_mean_pass_against_drawn_samples(sigma, systematic):
    draw = random.Random(1)
    draws = 20000
    passed = 0
    for _ in range(draws):
        mean = statistics.fmean(draw.gauss(systematic, sigma) for _ in range(budget.MEAN_SAMPLES))
        passed += abs(mean) <= budget.MEAN_LIMIT

    assert budget.mean_pass(sigma, systematic) == pytest.approx(passed / draws, abs=0.01)


def test_mean_pass_by_hand():
    # at the mean row's sigma only the far tail adds to the 2.5 % above 2 mV
    assert budget.mean_pass(budget.mean_sigma(0.5), 0.5) == pytest.approx(0.975 - 0.00054, abs=1e-4)
    assert budget.mean_pass(0.0, 1.9) == 1.0
    assert budget.mean_pass(0.0, 2.1) == 0.0


# ---------------------------------------------------------------- judged ----
def search(name, offset, hysteresis, seed=None, corner="tt"):
    figures = {"search_mv": offset, "rise_mv": offset + hysteresis / 2, "fall_mv": offset - hysteresis / 2,
               "hysteresis_mv": hysteresis}
    return budget.Search(name, corner, seed, figures, 1.0)


SAMPLES = [search("sample", offset, 1.0, seed) for seed, offset in enumerate([-2.0, 0.0, 2.0, 4.0], start=1)]


def test_sample_rows_by_hand():
    judged = budget.judge_samples([search("nominal", 0.1, 1.0)] + SAMPLES, "tt", 4)

    # deviations -3, -1, 1 and 3 over three degrees of freedom
    assert judged.sigma == pytest.approx(math.sqrt(20 / 3))
    assert (judged.systematic, judged.hysteresis) == (0.1, 1.0)
    found = {row.name: row for row in judged.rows}
    assert found["csl_yield"].allowed == pytest.approx(24.4 / budget.Z99)
    assert found["csl_offset_mean"].allowed == pytest.approx(1.9 * math.sqrt(50) / budget.Z95)
    assert judged.bound.name == "csl_offset_mean"
    assert not budget.misses(judged)


@pytest.mark.parametrize("results, count, message", [
    ([search("nominal", 0.1, 1.0)] + SAMPLES[:3], 4, "3 of 4 samples"),
    (SAMPLES, 4, "0 runs with mismatch off"),
    ([search("nominal", 0.1, 1.0)] * 2 + SAMPLES, 4, "2 runs with mismatch off"),
    ([search("nominal", 0.1, 1.0)] + SAMPLES[:1], None, "1 samples give no sigma"),
    ([search("nominal", 0.1, 1.0)] + SAMPLES + [SAMPLES[0]], None, "seed appears twice"),
    ([search("nominal", 0.1, 1.0, corner="ss")] + SAMPLES, 4, "0 runs with mismatch off"),
])
def test_sample_rows_need_every_run(results, count, message):
    with pytest.raises(BudgetError, match=message):
        budget.judge_samples(results, "tt", count)


def test_budget_rows_at_the_targets():
    found = budget.build("tt", KIT, SIZES, operating_point(), vthn=0.45)

    judged = budget.judge_budget(found, search("nominal", 0.3, 1.5))

    assert judged.sigma == found.total
    assert (judged.systematic, judged.hysteresis) == (budget.SYSTEMATIC, budget.HYSTERESIS)
    assert judged.probability == pytest.approx(budget.mean_pass(found.total, 0.3))


@pytest.mark.parametrize("offset, hysteresis, missed", [
    (0.499, 1.999, []), (-0.499, -1.999, []),
    (0.501, 1.999, ["offset"]), (-0.501, 1.999, ["offset"]), (0.499, 2.001, ["hysteresis"]),
])
def test_budget_rows_hold_the_mismatch_off_run_to_the_targets(offset, hysteresis, missed):
    # a sigma of 1 mV passes every row, so only a target can miss
    judged = budget.judge("tt", "budget", 0, 1.0, budget.SYSTEMATIC, budget.HYSTERESIS,
                          search("nominal", offset, hysteresis))

    assert [miss.split(" with mismatch off")[0].split()[-1] for miss in budget.misses(judged)] == missed


def test_rows_table_and_file(tmp_path):
    judged = [budget.judge("tt", "budget", 0, 6.0, 0.5, 2.0, search("nominal", 0.0, 0.1)),
              budget.judge_samples([search("nominal", 0.1, 1.0)] + SAMPLES, "tt", 4)]

    text = budget.rows_table(judged[0])
    assert "csl_offset_mean" in text and "binds, fails" in text
    assert "any" in text

    budget.write_rows(tmp_path / "rows.csv", judged)
    with (tmp_path / "rows.csv").open() as stream:
        lines = list(csv.DictReader(stream))
    assert [(line["basis"], line["row"], line["binds"], line["passes"]) for line in lines] == [
        ("budget", "csl_yield", "no", "yes"), ("budget", "csl_offset_mean", "yes", "no"),
        ("budget", "csl_offset_nominal", "no", "yes"),
        ("samples", "csl_yield", "no", "yes"), ("samples", "csl_offset_mean", "yes", "yes"),
        ("samples", "csl_offset_nominal", "no", "yes")]
    assert float(lines[1]["allowed_sigma_mv"]) == pytest.approx(5.4116, abs=1e-4)


# ---------------------------------------------------------------- file ------
def test_sample_file_read():
    results = budget.read_searches(ROWS_CASES / "good.csv")

    assert [result.name for result in results] == ["nominal", "MI1 delvto"] + ["sample"] * 4
    assert [result.seed for result in results][2:] == [1, 2, 3, 4]
    judged = budget.rows_from_file(ROWS_CASES / "good.csv")
    assert len(judged) == 1 and judged[0].sigma == pytest.approx(math.sqrt(20 / 3))


@pytest.mark.parametrize("case, message", [
    ("absent", "not found"),
    ("empty", "header"),
    ("columns_swapped", "header"),
    ("garbled", "line 6 is garbled"),
    ("not_finite", "not finite"),
    ("short_row", "7 fields"),
    ("hysteresis_wrong", "do not give"),
    ("sample_without_seed", "seed ''"),
    ("header_only", "no samples"),
    ("no_samples", "no samples"),
    ("no_nominal", "0 runs with mismatch off"),
    ("nominal_twice", "2 runs with mismatch off"),
    ("seed_twice", "seed appears twice"),
])
def test_bad_sample_file_raises(case, message):
    with pytest.raises(BudgetError, match=message):
        budget.rows_from_file(ROWS_CASES / f"{case}.csv")


@pytest.mark.parametrize("case, code", [("good", 0), ("wide", 1), ("garbled", 1), ("absent", 1)])
def test_sample_file_from_the_command_line(case, code, capsys):
    assert budget.main(["--searches", str(ROWS_CASES / f"{case}.csv")]) == code

    output = capsys.readouterr()
    if case == "good":
        assert "binds" in output.out and "fails" not in output.out
    if case == "wide":
        assert "csl_yield fails" in output.err and "csl_offset_mean fails" in output.err


def test_missing_schematic_fails_before_any_run(tmp_path, capsys):
    absent = tmp_path / "wired" / "dr_csl_saff.spice"

    assert budget.main(["--schematic", str(absent), "--samples", "0", "--out", str(tmp_path / "out")]) == 1
    assert f"{absent}: not found" in capsys.readouterr().err
