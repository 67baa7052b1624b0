# ============================================================================
# test_study_pending.py   open sizing rows against the study at tt, ss
# ============================================================================
import re
from pathlib import Path

import pytest

from deskew_ring import sizing
from deskew_ring.sizing import SizingError

PENDING = sizing.ROOT / "signoff" / "pending"
CASES = sizing.ROOT / "tests" / "cases" / "sizing"
RATED = ("tt", "ss")
PREFIX = "study:sizing_"
CONDITION = {
    "study:sizing_predischarge": "predischarge",
    "study:sizing_saturation":   "saturation",
    "study:sizing_latch_off":    "latch_paper",
    "study:sizing_tail":         "tail",
}
ROW = re.compile(r"^([a-z][a-z0-9_]*(?::[a-z0-9_*]+)+)\s+\S")


# ---------------------------------------------------------------- rows ------
def pending_keys(path):
    """Keys of an open-item list; a line that is not a key and its reason raises."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise SizingError(f"{path}: not found") from None
    keys = []
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.startswith("#"):
            continue
        match = ROW.match(line)
        if not match:
            raise SizingError(f"{path}: line {number} is not a key and its reason: {line!r}")
        keys.append(match.group(1))
    return keys


def listed(keys):
    """Condition keys of the study:sizing_ rows; an unknown or repeated row raises."""
    found = set()
    for key in keys:
        if not key.startswith(PREFIX):
            continue
        if key not in CONDITION:
            raise SizingError(f"{key} names no sizing condition")
        if CONDITION[key] in found:
            raise SizingError(f"{key} is listed twice")
        found.add(CONDITION[key])
    return found


def mismatches(path, verdicts):
    """Failures without a row and rows whose condition passes at every rated corner."""
    if not verdicts:
        raise SizingError("no rated corner was judged")
    for corner, judged in verdicts.items():
        if set(judged) != set(sizing.KEYS):
            raise SizingError(f"{corner}: judged {', '.join(sorted(judged))}, not every condition")
    return sizing.exit_faults(verdicts, tuple(verdicts), listed(pending_keys(path)))


# ---------------------------------------------------------------- mapping ---
def test_rows_map_to_conditions():
    assert listed(pending_keys(CASES / "pending_good.txt")) == {"predischarge", "saturation", "latch_paper", "tail"}
    assert listed(pending_keys(CASES / "pending_none.txt")) == set()
    assert set(CONDITION.values()) <= set(sizing.KEYS)


@pytest.mark.parametrize("case, message", [
    ("unknown", "study:sizing_loser names no sizing condition"),
    ("wildcard", "names no sizing condition"),
    ("twice", "listed twice"),
    ("no_reason", "line 2 is not a key"),
    ("no_key", "line 2 is not a key"),
    ("indented", "line 2 is not a key"),
    ("absent", "not found"),
])
def test_bad_pending_list_fails(case, message):
    with pytest.raises(SizingError, match=message):
        listed(pending_keys(CASES / f"pending_{case}.txt"))


# ---------------------------------------------------------------- verdicts --
def made_up(**failing):
    """Verdicts at tt and ss: every condition passes but the ones named, at their corners."""
    return {corner: {key: corner not in failing.get(key, ()) for key in sizing.KEYS} for corner in RATED}


@pytest.mark.parametrize("case, failing, faults", [
    ("tail", {"tail": ("ss",)}, []),
    ("tail", {"tail": ("tt",)}, []),
    ("tail", {"tail": ("tt", "ss")}, []),
    ("none", {}, []),
    ("none", {"tail": ("ss",)}, ["ss: tail fails"]),
    ("tail", {"tail": ("ss",), "loser": ("tt",)}, ["tt: loser fails"]),
    ("tail", {"tail": ("ss",), "latch_paper": ("tt",)}, ["tt: latch_paper fails"]),
    ("tail", {}, ["open item tail is stale"]),
    ("good", {"tail": ("ss",), "latch_paper": ("tt", "ss")},
     ["open item predischarge is stale", "open item saturation is stale"]),
])
def test_unlisted_failures_and_stale_rows(case, failing, faults):
    found = mismatches(CASES / f"pending_{case}.txt", made_up(**failing))

    assert len(found) == len(faults)
    assert all(fault.startswith(start) for fault, start in zip(sorted(found), sorted(faults)))


@pytest.mark.parametrize("verdicts, message", [
    ({}, "no rated corner"),
    ({"tt": {"tail": True}}, "not every condition"),
])
def test_incomplete_verdicts_fail(verdicts, message):
    with pytest.raises(SizingError, match=message):
        mismatches(CASES / "pending_tail.txt", verdicts)


def test_garbled_pending_list_fails_before_the_verdicts():
    with pytest.raises(SizingError, match="line 2"):
        mismatches(CASES / "pending_no_reason.txt", made_up())


# ---------------------------------------------------------------- kit -------
def test_open_sizing_rows_match_the_study(tmp_path):
    opened = listed(pending_keys(PENDING))
    verdicts = sizing.verdicts(RATED, tmp_path, schematic=sizing.SCHEMATIC)

    assert set(verdicts) == set(RATED)
    faults = mismatches(PENDING, verdicts)
    assert not faults, f"open rows {sorted(opened)}: " + "; ".join(faults)


# ---------------------------------------------------------------- make ------
def test_make_study_opens_the_listed_rows():
    makefile = (sizing.ROOT / "Makefile").read_text()
    match = re.search(r"^STUDY_OPEN\s*:=\s*(\S*)\s*$", makefile, re.M)
    assert match, "the Makefile names no STUDY_OPEN"

    assert set(match.group(1).split(",")) - {""} == listed(pending_keys(PENDING))
