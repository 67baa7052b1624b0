# ============================================================================
# test_rows.py   strip order, gaps, spaces and gate terminals of a row
# ============================================================================
import pytest

from deskew_ring import rules as rule_table
from deskew_ring.canvas import LayoutError
from deskew_ring.devices import Gate, draw_strip, gate_centres
from deskew_ring.rows import gap_of, group_strips, place_mos_row, row_order, strip_gap

RULES = rule_table.load()


def nmos(name, fingers, d, g, s="VSS", w=None):
    return {"name": name, "model": "sg13_lv_nmos", "w": w or 0.5 * fingers, "l": 0.13, "fingers": fingers,
            "d": d, "g": g, "s": s, "b": "VSS"}


DEVICES = {
    "MS": nmos("MS", 3, "QN", "OUT"),
    "MR": nmos("MR", 3, "QBN", "OUTB"),
    "MT": nmos("MT", 4, "TAIL", "VB"),
}


def nets(strip):
    return [strip[0].left] + [gate.right for gate in strip]


# ---------------------------------------------------------------- strips ----
def test_strips_divide_a_device():
    strips = group_strips({"devices": ["MT"], "strips": 2}, DEVICES, "VSS")
    assert [len(strip) for strip in strips] == [2, 2]


def test_one_strip_by_default():
    assert [len(strip) for strip in group_strips({"devices": ["MT"]}, DEVICES, "VSS")] == [4]


def test_strips_that_do_not_divide_fail():
    with pytest.raises(LayoutError, match="do not divide into 3 strips"):
        group_strips({"devices": ["MT"], "strips": 3}, DEVICES, "VSS")


def test_split_right_strip_mirrors_left():
    order = row_order([{"devices": ["MS", "MR"], "split": True}], DEVICES, "VSS")
    (_, left), (_, right) = order
    swap = {"QN": "QBN", "VSS": "VSS"}
    assert nets(right) == [swap[net] for net in reversed(nets(left))]
    assert nets(left)[0] != nets(left)[-1], "an odd strip that reads alike both ways proves nothing"


# ---------------------------------------------------------------- gaps ------
def test_row_gap_sets_strip_spacing():
    gap = 720
    row = place_mos_row("nmos", [{"devices": ["MT"], "strips": 2}], DEVICES, RULES, gap)
    (_, _, first, _), (second, _, _, _) = sorted(row.actives)
    assert second - first == gap


def test_default_gap_is_strip_gap():
    row = place_mos_row("nmos", [{"devices": ["MT"], "strips": 2}], DEVICES, RULES)
    (_, _, first, _), (second, _, _, _) = sorted(row.actives)
    assert second - first == strip_gap(RULES)


def test_gap_at_act_b_accepted():
    assert gap_of({"gap": RULES.um("Act.b")}, RULES) == RULES.nm("Act.b")


@pytest.mark.parametrize("gap", [0.205, 0.2125])
def test_gap_below_act_b_or_off_grid_fails(gap):
    with pytest.raises(LayoutError, match="below Act.b or off the grid"):
        gap_of({"gap": gap}, RULES)


def test_no_gap_given():
    assert gap_of({}, RULES) is None


def test_space_group_holds_its_width_and_a_gap():
    plain = place_mos_row("nmos", [{"devices": ["MS", "MR"], "split": True}], DEVICES, RULES)
    spaced = place_mos_row("nmos", [{"devices": ["MS", "MR"], "split": True}, {"space": 0.81}], DEVICES, RULES)
    assert spaced.width - plain.width == 810 + strip_gap(RULES)


def test_split_space_holds_room_at_each_end():
    groups = [{"devices": ["MS", "MR"], "split": True}, {"space": 0.5, "split": True}, {"devices": ["MT"]}]
    order = row_order(groups, DEVICES, "VSS")
    assert [names for names, _ in order][1] == () and [names for names, _ in order][-2] == ()
    assert order[1][1] == order[-2][1] == 500
    plain = place_mos_row("nmos", [groups[0], groups[2]], DEVICES, RULES)
    spaced = place_mos_row("nmos", groups, DEVICES, RULES)
    assert spaced.width - plain.width == 2 * (500 + strip_gap(RULES))


def test_split_space_keeps_the_row_mirrored():
    groups = [{"devices": ["MS", "MR"], "split": True}, {"space": 0.5, "split": True}, {"devices": ["MT"]}]
    row = place_mos_row("nmos", groups, DEVICES, RULES)
    middle = row.width / 2
    assert abs((row.centroids["MS"][0] - middle) + (row.centroids["MR"][0] - middle)) < RULES.nm("grid")
    assert abs(row.centroids["MT"][0] - middle) < RULES.nm("grid")


# ---------------------------------------------------------------- heads -----
@pytest.mark.parametrize("count", [2, 3, 4])
def test_gate_terminal_at_bar_middle(count):
    gates = [Gate("MT", "VB", "TAIL" if index % 2 else "VSS", "VSS" if index % 2 else "TAIL")
             for index in range(count)]
    _, terminals, (total, _) = draw_strip(RULES, gates, 600, 130)
    centres = gate_centres(RULES, count, 130)
    heads = [t for t in terminals if t.side == "gate"]
    assert len(heads) == 1
    assert abs(heads[0].x - (centres[0] + centres[-1]) / 2) < RULES.nm("grid")
    assert abs(2 * heads[0].x - total) < 2 * RULES.nm("grid"), "terminal off the strip's middle"
