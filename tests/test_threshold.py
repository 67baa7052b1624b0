# ============================================================================
# test_threshold.py   threshold extraction on known curves and the kit
# ============================================================================
import math

import numpy as np
import pytest

from deskew_ring import spice, threshold
from deskew_ring.threshold import ThresholdError, constant_current, max_gm, read_sweep

CASES = threshold.ROOT / "tests" / "cases" / "threshold"
VGS = np.linspace(0.0, 1.2, 1201)
THERMAL = 0.025852      # V, kT/q at 300 K
SLOPE = 1.4             # subthreshold slope factor
SIGNS = [("sg13_lv_nmos", +1), ("sg13_lv_pmos", -1)]


# ---------------------------------------------------------------- curves ----
def exponential_square(vgs, scale, vt, beta):
    return scale * np.exp(vgs / (SLOPE * THERMAL)) + beta * np.maximum(vgs - vt, 0.0) ** 2


def known_crossing(crossing, target, vt=0.40, beta=50e-6):
    """Exponential plus square law whose current is target exactly at crossing."""
    scale = (target - beta * (crossing - vt) ** 2) * math.exp(-crossing / (SLOPE * THERMAL))
    assert scale > 0
    return exponential_square(VGS, scale, vt, beta)


def segments(knots, slopes):
    """Piecewise-linear abs(Id) from 1 pA with the given slope after each knot."""
    values = [1e-12]
    for start, stop, slope in zip(knots, knots[1:], slopes):
        values.append(values[-1] + slope * (stop - start))
    return np.interp(VGS, knots, values), values


# ---------------------------------------------------------------- crossing --
@pytest.mark.parametrize("model, sign", SIGNS)
def test_crossing_on_known_curve(model, sign):
    # 2 / 0.5 um sets the criterion at 400 nA, where the square law carries most
    # of the current, and 0.4817 V lies between grid points.
    current = known_crossing(0.4817, 400e-9)

    found = constant_current(VGS, sign * current, model, 2.0, 0.5)

    assert found == pytest.approx(0.4817, abs=5e-6)


@pytest.mark.parametrize("model, sign", SIGNS)
def test_crossing_on_exponential_is_exact(model, sign):
    crossing = 0.3333
    current = 100e-9 * np.exp((VGS - crossing) / (SLOPE * THERMAL))

    assert constant_current(VGS, sign * current, model, 1.0, 1.0) == pytest.approx(crossing, abs=1e-9)


def test_criterion_scales_with_width_over_length():
    current = known_crossing(0.4817, 400e-9)

    assert constant_current(VGS, current, "sg13_lv_nmos", 1.0, 0.25) == pytest.approx(0.4817, abs=5e-6)
    assert constant_current(VGS, current, "sg13_lv_nmos", 1.0, 0.5) < 0.4817 - 0.01


@pytest.mark.parametrize("peak, reached", [(0.99, False), (1.01, True)])
def test_criterion_at_end_of_sweep(peak, reached):
    target = 100e-9 * 1.0 / 0.13
    base = known_crossing(0.4817, 400e-9)
    current = base * (peak * target / base[-1])

    if reached:
        assert VGS[-2] < constant_current(VGS, current, "sg13_lv_nmos", 1.0, 0.13) < VGS[-1]
    else:
        with pytest.raises(ThresholdError, match="below the criterion"):
            constant_current(VGS, current, "sg13_lv_nmos", 1.0, 0.13)


def test_criterion_already_passed_at_start():
    current = np.linspace(1e-6, 1e-4, len(VGS))

    with pytest.raises(ThresholdError, match="start of the sweep"):
        constant_current(VGS, current, "sg13_lv_nmos", 1.0, 0.13)


# ---------------------------------------------------------------- max gm ----
@pytest.mark.parametrize("steep_first", [True, False])
def test_tangent_at_greater_gm(steep_first):
    knots = [0.0, 0.3, 0.5, 0.6, 0.8, 1.2]
    slopes = [1e-7, 4e-4, 1e-6, 2e-4, 1e-6] if steep_first else [1e-7, 2e-4, 1e-6, 4e-4, 1e-6]
    current, values = segments(knots, slopes)
    segment = 1 if steep_first else 3
    intercept = knots[segment] - values[segment] / slopes[segment]

    for model, sign in SIGNS:
        assert max_gm(VGS, sign * current, model) == pytest.approx(intercept - 0.025, abs=1e-9)


def test_gm_rising_to_end_fails():
    # square law alone has no gm maximum inside the sweep
    current = exponential_square(VGS, 1e-12, 0.4, 50e-6)

    with pytest.raises(ThresholdError, match="end of the sweep"):
        max_gm(VGS, current, "sg13_lv_nmos")


# ---------------------------------------------------------------- refused ---
@pytest.mark.parametrize("model, sign", SIGNS)
def test_swapped_device_type_fails(model, sign):
    current = -sign * known_crossing(0.4817, 400e-9)

    with pytest.raises(ThresholdError, match="wrong sign"):
        constant_current(VGS, current, model, 2.0, 0.5)
    with pytest.raises(ThresholdError, match="wrong sign"):
        max_gm(VGS, current, model)


def test_non_monotonic_current_fails():
    current = known_crossing(0.4817, 400e-9)
    current[600] = current[598]

    with pytest.raises(ThresholdError, match="does not rise"):
        constant_current(VGS, current, "sg13_lv_nmos", 2.0, 0.5)


def test_non_monotonic_sweep_fails():
    current = known_crossing(0.4817, 400e-9)
    vgs = VGS.copy()
    vgs[[300, 301]] = vgs[[301, 300]]

    with pytest.raises(ThresholdError, match="abs.Vgs. does not rise"):
        max_gm(vgs, current, "sg13_lv_nmos")


def test_unknown_model_fails():
    with pytest.raises(ThresholdError, match="not one of"):
        constant_current(VGS, known_crossing(0.4817, 400e-9), "nokit_nmos", 2.0, 0.5)


def test_missing_corner_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="not a study corner"):
        threshold.measure("ff", "sg13_lv_nmos", 1.0, 0.13, tmp_path)
    with pytest.raises(spice.SpiceError, match="not a study corner"):
        threshold.extract(["tt", "ff"], tmp_path)

    assert threshold.main(["--corners", "tt,ff", "--out", str(tmp_path)]) == 1
    assert list(tmp_path.iterdir()) == []


def test_too_many_jobs_fails(tmp_path):
    with pytest.raises(ThresholdError, match="parallel runs"):
        threshold.extract(["tt"], tmp_path, jobs=4)


# ---------------------------------------------------------------- files -----
@pytest.mark.parametrize("case, message", [
    ("garbled", "line 3 is garbled"),
    ("short_row", "line 3 is garbled"),
    ("not_finite", "line 3 is garbled"),
    ("columns_swapped", "header"),
    ("empty", "empty"),
    ("header_only", "no data rows"),
    ("absent", "not found"),
])
def test_bad_sweep_file_fails(case, message):
    with pytest.raises(ThresholdError, match=message):
        read_sweep(CASES / f"{case}.dat")


def test_sizes_per_finger():
    found = threshold.sizes(CASES / "fingers.toml", reference=False)

    assert found == [
        ("sg13_lv_nmos", 0.5, 0.13),
        ("sg13_lv_nmos", 1.0, 0.13),
        ("sg13_lv_pmos", 0.5, 0.5),
        ("sg13_lv_pmos", 1.0, 0.5),
    ]


def test_missing_params_fails():
    with pytest.raises(ThresholdError, match="not found"):
        threshold.sizes(CASES / "absent.toml")


# ---------------------------------------------------------------- kit -------
def test_kit_nmos_at_tt(tmp_path):
    row = threshold.measure("tt", "sg13_lv_nmos", 1.0, 0.13, tmp_path)

    # architecture, section 2: 0.453 V for 1 um / 0.13 um at tt
    assert row.vth_cc == pytest.approx(0.453, abs=0.02)

    # Constant current and the max-gm tangent are different definitions of Vth,
    # so they are only required to agree roughly.
    assert abs(row.vth_gm - row.vth_cc) < 0.15
