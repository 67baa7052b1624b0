# ============================================================================
# test_offset_search.py   offset search bench on known offsets
# ============================================================================
from concurrent.futures import ThreadPoolExecutor

import pytest

from deskew_ring import budget, spice
from deskew_ring.budget import BudgetError, check_search

CASES = budget.ROOT / "tests" / "cases" / "offset"
STAND_IN = CASES / "stand_in.spice"
AGREE = 0.1             # mV
INJECTED = 0.060        # V

# The stand-in's master and slave clocks swapped, so that it captures on the
# rising edge of CLK
RISING = [("Sm    C   M    CLK  VSS  clocked", "Sm    C   M    CS   VSS  clocked"),
          ("Ss    M   S    CS   VSS  clocked", "Ss    M   S    CLK  VSS  clocked")]


def stand_in(folder, known, cell=STAND_IN):
    """search_mv of a behavioural cell whose offset is known (V)."""
    return budget.search("stand-in", "tt", folder, cells=[cell], params={"known_offset": f"{known:g}"})


# ---------------------------------------------------------------- schematic -
@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    """Nominal, injected and twice the same seed, three runs at once."""
    root = tmp_path_factory.mktemp("offset")
    runs = {
        "nominal":  dict(folder=root / "nominal"),
        "injected": dict(folder=root / "injected", vos=INJECTED),
        "seed_a":   dict(folder=root / "seed_a", seed=5),
        "seed_b":   dict(folder=root / "seed_b", seed=5),
    }
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = {name: pool.submit(budget.search, name, "tt", **options) for name, options in runs.items()}
        return {name: future.result() for name, future in futures.items()}


def test_injected_offset_adds_to_nominal(schematic):
    shift = schematic["injected"].offset - schematic["nominal"].offset

    assert shift == pytest.approx(INJECTED * 1e3, abs=AGREE)


def test_nominal_schematic_is_symmetric(schematic):
    figures = schematic["nominal"].figures

    assert figures["search_mv"] == pytest.approx(0.0, abs=AGREE)
    assert figures["rise_mv"] == pytest.approx(-figures["fall_mv"], abs=AGREE)


def test_seeded_sample_repeats(schematic):
    first, second = schematic["seed_a"], schematic["seed_b"]

    assert first.figures == second.figures
    assert abs(first.offset - schematic["nominal"].offset) > 10 * first.figures["step_mv"]


# ---------------------------------------------------------------- stand-in --
@pytest.mark.parametrize("known", [0.0317, -0.0423])
def test_stand_in_offset_found(tmp_path, known):
    result = stand_in(tmp_path, known)

    assert result.offset == pytest.approx(known * 1e3, abs=AGREE)
    assert result.figures["rise_mv"] == pytest.approx(result.figures["fall_mv"], abs=AGREE)


@pytest.mark.parametrize("known, inside", [(0.099, True), (0.101, False), (-0.099, True), (-0.101, False)])
def test_stand_in_at_span_end(tmp_path, known, inside):
    if inside:
        assert stand_in(tmp_path, known).offset == pytest.approx(known * 1e3, abs=AGREE)
    else:
        with pytest.raises(spice.SpiceError, match="both ends of the span"):
            stand_in(tmp_path, known)


def test_stand_in_far_outside_span_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="both ends of the span"):
        stand_in(tmp_path, 0.150)


# dr_csl_saff decides on the falling edge, and the searches alone would give
# the known offset of a cell that captures on the rising edge.
@pytest.mark.parametrize("known", [0.0317, -0.0423])
def test_rising_edge_stand_in_fails(tmp_path, known):
    text = STAND_IN.read_text()
    for old, new in RISING:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    cell = tmp_path / "rising.spice"
    cell.write_text(text)

    with pytest.raises(spice.SpiceError, match="edge check missed"):
        stand_in(tmp_path / "run", known, cell)


def test_swapped_outputs_fail(tmp_path):
    with pytest.raises(spice.SpiceError, match="Q follows DB"):
        stand_in(tmp_path, 0.010, CASES / "swapped.spice")


def test_stuck_outputs_fail(tmp_path):
    with pytest.raises(spice.SpiceError):
        stand_in(tmp_path, 0.010, CASES / "stuck.spice")


# ---------------------------------------------------------------- figures ---
def figures(case):
    return spice.figures((CASES / f"{case}.out").read_text())


def test_good_output_passes():
    assert check_search(figures("good"))["search_mv"] == 0.0


@pytest.mark.parametrize("case, message", [
    ("garbled", "not a number"),
    ("not_finite", "not finite"),
])
def test_garbled_output_raises(case, message):
    with pytest.raises(spice.SpiceError, match=message):
        figures(case)


@pytest.mark.parametrize("case, message", [
    ("missing", "search_mv is missing"),
    ("coarse", "search step"),
    ("not_mean", "not the mean"),
    ("rise_at_span", "outside the span"),
])
def test_bad_output_raises(case, message):
    with pytest.raises(BudgetError, match=message):
        check_search(figures(case))


def test_step_at_limit_passes():
    assert check_search(figures("step_at_limit"))["step_mv"] == 0.1


# ---------------------------------------------------------------- batch -----
def test_failed_run_is_collected(tmp_path):
    # The stand-in reads its offset from a runner parameter, which run_all does
    # not pass, so each job gets a copy with the offset written in.
    jobs = []
    for name, known in (("inside", 0.020), ("outside", 0.120)):
        folder = tmp_path / name
        folder.mkdir()
        cell = folder / "cell.spice"
        cell.write_text(STAND_IN.read_text().replace("{known_offset}", f"{known:g}"))
        jobs.append(budget.Job(name, "tt", folder, (cell,)))

    results, failures = budget.run_all(jobs, count=2)

    assert [result.name for result in results] == ["inside"]
    assert results[0].offset == pytest.approx(20.0, abs=AGREE)
    assert len(failures) == 1 and failures[0].startswith("outside at tt")
