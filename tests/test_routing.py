# ============================================================================
# test_routing.py   channel slots, shared stubs and straps
# ============================================================================
import pytest

from deskew_ring import rules as rule_table
from deskew_ring.canvas import Canvas, LayoutError, Rect
from deskew_ring.routing import (QUIET_END, WIDE, Channel, Pitches, Plan, Quiet, Strap, apart, assign_straps, blocked,
                                 candidates, draw_stubs, equal_spans, extent, free, join, jumpers, order_slots,
                                 outer_room, pin_spans, pick, planner, Unrouted)
from deskew_ring.rows import Pin

PITCHES = Pitches.from_rules(rule_table.load())
PAIRS = [("OUT", "OUTB")]
SWAP = {"OUT": "OUTB", "OUTB": "OUT"}


def channel(lower, upper, rail=None):
    """A channel from (net, x) pins below and above."""
    found = Channel(1, [Pin(net, x, 0, "above") for net, x in lower],
                    [Pin(net, x, 5000, "below") for net, x in upper], rail=rail, pitch=PITCHES.pitch)
    found.swap = dict(SWAP)
    return found


def plain(found):
    return equal_spans(pin_spans(found), PAIRS, 10 ** 6)


def slots_of(found, quiet=frozenset()):
    found.slots = order_slots(found, PAIRS, PITCHES, quiet, plain)
    return found.slots


# ---------------------------------------------------------------- order -----
def test_facing_stubs_two_slots_apart():
    found = channel([("A", 0)], [("B", 100)])
    slots = slots_of(found)
    assert slots[("B", None)] - slots[("A", None)] >= 2


def test_facing_stubs_either_way_up():
    found = channel([("B", 0)], [("A", 100)])
    slots = slots_of(found)
    assert slots[("A", None)] - slots[("B", None)] >= 2


def test_stubs_just_past_metal1_spacing_need_no_order():
    reach = PITCHES.stub + PITCHES.space1
    found = channel([("A", 0)], [("B", reach)])
    slots = slots_of(found)
    assert slots[("A", None)] == slots[("B", None)] or abs(slots[("A", None)] - slots[("B", None)]) == 1


def test_stubs_facing_in_both_orders_split_a_net():
    found = channel([("A", 0), ("B", 5000)], [("B", 100), ("A", 5100)])
    slots_of(found)
    assert found.split, "neither net got a track for each side"
    for low in found.lower:
        for high in found.upper:
            if low.net != high.net and abs(low.x - high.x) < PITCHES.stub + PITCHES.space1:
                assert found.reach(high) - found.reach(low) >= 2


def test_rail_meeting_a_pin_fails():
    found = channel([("VSS", 0)], [("B", 100)], rail="VSS")
    with pytest.raises(LayoutError, match="pins meet"):
        slots_of(found)


def test_pair_stubs_run_to_the_outer_track():
    found = channel([("OUT", 0), ("OUTB", 2000)], [])
    slots_of(found)
    outer = max(found.slots[("OUT", None)], found.slots[("OUTB", None)])
    assert [found.reach(pin) for pin in found.lower] == [outer, outer]


def test_apart_tracks_share_a_slot():
    found = channel([("A", 0), ("B", 20000)], [])
    slots = slots_of(found)
    assert slots[("A", None)] == slots[("B", None)]


def test_overlapping_tracks_take_two_slots():
    found = channel([("A", 0), ("B", 1000), ("A", 2000)], [])
    slots = slots_of(found)
    assert slots[("A", None)] != slots[("B", None)]


def test_quiet_nets_keep_an_empty_slot():
    found = channel([("A", 0), ("B", 1000), ("A", 2000)], [])
    slots = slots_of(found, frozenset({"A", "B"}))
    assert abs(slots[("A", None)] - slots[("B", None)]) >= 2


def test_quiet_beside_other_net_is_adjacent():
    found = channel([("A", 0), ("B", 1000), ("A", 2000)], [])
    slots = slots_of(found, frozenset({"A"}))
    assert abs(slots[("A", None)] - slots[("B", None)]) == 1


def test_shielded_net_keeps_an_empty_slot_from_any_net():
    found = channel([("A", 0), ("B", 1000), ("A", 2000)], [])
    slots = slots_of(found, Quiet(shield={"A"}))
    assert abs(slots[("A", None)] - slots[("B", None)]) >= 2


@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
def test_apart_either_order(first, second):
    assert apart(Quiet(shield={"A"}), first, second)
    assert apart(Quiet({"A", "B"}), first, second)
    assert not apart(Quiet({"A"}), first, second)
    assert not apart(frozenset({"A"}), first, second)


def quiet_ends(gap):
    """Two quiet tracks in line, their via centres gap apart."""
    found = channel([("A", 0), ("B", gap)], [])
    return slots_of(found, Quiet({"A", "B"}))


def test_quiet_track_ends_apart_share_a_slot():
    low, high = extent((0, 0), PITCHES)
    gap = QUIET_END * PITCHES.pitch + (high - low)
    slots = quiet_ends(gap)
    assert slots[("A", None)] == slots[("B", None)]


def test_quiet_track_ends_just_too_close_take_two_slots():
    low, high = extent((0, 0), PITCHES)
    gap = QUIET_END * PITCHES.pitch + (high - low) - PITCHES.grid
    slots = quiet_ends(gap)
    assert slots[("A", None)] != slots[("B", None)]


def test_pair_clear_of_each_other_shares_a_slot():
    found = channel([("OUT", -20000), ("OUTB", 20000)], [])
    slots = slots_of(found)
    assert slots[("OUT", None)] == slots[("OUTB", None)]


def test_pair_overlapping_takes_neighbouring_slots():
    found = channel([("OUT", 0), ("OUTB", 1000), ("OUT", 2000)], [])
    slots = slots_of(found)
    assert abs(slots[("OUT", None)] - slots[("OUTB", None)]) == 1


def between_channel(middle):
    found = channel([("OUT", -2000), ("OUTB", -1000), ("CLK", 0), ("OUTB", 1000), ("OUT", 2000)], [])
    found.between = {"OUT": middle, "OUTB": middle} if middle else {}
    return found


def test_between_net_runs_between_pair():
    found = between_channel("CLK")
    slots = slots_of(found, Quiet(shield={"OUT", "OUTB", "CLK"}))
    low, high = sorted((slots[("OUT", None)], slots[("OUTB", None)]))
    assert low < slots[("CLK", None)] < high


def test_between_net_kept_where_pair_stubs_face():
    # OUTB below facing OUT above leaves the pair's stubs on their own tracks
    found = channel([("OUTB", -4000), ("CLK", 0), ("CLK", 600), ("CLK", 1200), ("OUT", 4000)],
                    [("OUT", -3900), ("OUTB", 6000)])
    found.between = {"OUT": "CLK", "OUTB": "CLK"}
    slots = slots_of(found, Quiet(shield={"OUT", "OUTB", "CLK"}))
    assert not found.paired
    assert slots[("OUTB", None)] < slots[("CLK", None)] < slots[("OUT", None)]


def test_net_not_named_between_stays_outside_pair():
    found = between_channel(None)
    slots = slots_of(found, Quiet(shield={"OUT", "OUTB", "CLK"}))
    low, high = sorted((slots[("OUT", None)], slots[("OUTB", None)]))
    assert not low < slots[("CLK", None)] < high


# ---------------------------------------------------------------- outer -----
DEPTH = 20           # nm from a row's poly edge to its Metal1


def bar_channel(pins, bar, row="above"):
    """A channel whose pins all take slot 0 and face one Metal1 bar
    (net, x0, x1) of the row above them, or rise to one of the row below."""
    found = channel(pins, [])
    found.slots = {(net, None): 0 for net, _ in pins}
    if row == "above":
        found.upper_faces = [(*bar, DEPTH)]
    else:
        found.lower, found.upper = [], [Pin(net, x, 5000, "below") for net, x in pins]
        found.lower_faces = [(*bar, DEPTH)]
    return found


def test_stub_beside_bar_of_other_net_gets_room():
    found = bar_channel([("A", 0)], ("B", -2000, 100))
    assert outer_room(found, PITCHES) == (0, PITCHES.space1 - DEPTH)


def test_stub_above_bar_of_other_net_gets_room():
    found = bar_channel([("A", 0)], ("B", -2000, 100), row="below")
    assert outer_room(found, PITCHES) == (PITCHES.space1 - DEPTH, 0)


def test_stub_under_bar_of_its_net_needs_no_room():
    found = bar_channel([("A", 0)], ("A", -2000, 100))
    assert outer_room(found, PITCHES) == (0, 0)


def test_bar_just_past_metal1_spacing_needs_no_room():
    right = PITCHES.stub // 2
    found = bar_channel([("A", 0)], ("B", right + PITCHES.space1, right + 2000))
    assert outer_room(found, PITCHES) == (0, 0)
    found = bar_channel([("A", 0)], ("B", right + PITCHES.space1 - PITCHES.grid, right + 2000))
    assert outer_room(found, PITCHES) == (0, PITCHES.space1 - DEPTH)


def test_stub_on_inner_slot_needs_no_room():
    found = bar_channel([("A", 0), ("C", 5000)], ("B", -2000, 100))
    found.slots = {("A", None): 0, ("C", None): 1}
    assert outer_room(found, PITCHES) == (0, 0)


def metal1_cover(canvas, net):
    return [(r.x0, r.y0, r.x1, r.y1) for r in canvas.on("Metal1") if r.net == net]


def test_stub_joins_bar_of_its_net():
    canvas = Canvas()
    stub = canvas.add("Metal1", 0, 0, 210, 1000, "A")
    bar = canvas.add("Metal1", -1000, 1000 + DEPTH, 150, 1260, "A")
    join(canvas, stub, bar, PITCHES)
    assert (0, 1000, 210, 1260) in metal1_cover(canvas, "A")


def test_stub_joins_bar_end_beside_it():
    canvas = Canvas()
    stub = canvas.add("Metal1", 0, 0, 210, 1000, "A")
    bar = canvas.add("Metal1", -1000, 1000 + DEPTH, -165, 1260, "A")
    join(canvas, stub, bar, PITCHES)
    assert (-165, 1000, 210, 1260) in metal1_cover(canvas, "A")


def test_stub_at_metal1_spacing_stays_apart():
    canvas = Canvas()
    stub = canvas.add("Metal1", 0, 0, 210, 1000, "A")
    bar = canvas.add("Metal1", -1000, 1000 + PITCHES.space1, 210, 1260, "A")
    join(canvas, stub, bar, PITCHES)
    assert len(canvas.rects) == 2


def test_stub_already_joined_gets_nothing():
    canvas = Canvas()
    stub = canvas.add("Metal1", 0, 0, 210, 1000, "A")
    bar = canvas.add("Metal1", -1000, 1000 + DEPTH, 210, 1260, "A")
    canvas.add("Metal1", 0, 900, 210, 1100, "A")
    join(canvas, stub, bar, PITCHES)
    assert len(canvas.rects) == 3


def test_pair_stubs_past_their_track_bridged_over_overlap():
    found = channel([("OUTB", 0)], [("OUTB", 300)])
    found.slots = {("OUT", None): 0, ("OUTB", None): 2}
    found.base = 1000
    canvas = Canvas()
    draw_stubs(canvas, found, PITCHES)
    bottom = found.base - PITCHES.landing
    top = found.base + 2 * PITCHES.pitch + PITCHES.landing
    assert found.reach(found.upper[0]) == 0 and found.reach(found.lower[0]) == 2
    assert any(r.x0 <= -PITCHES.stub // 2 and r.x1 >= 300 + PITCHES.stub // 2 and r.y0 <= bottom and r.y1 >= top
               for r in canvas.on("Metal1"))


# ---------------------------------------------------------------- spans -----
def test_pair_spans_mirrored_in_core():
    spans = equal_spans({("OUT", None): (-3000, 1000), ("OUTB", None): (-500, 2000)}, PAIRS, 5000)
    low, high = spans[("OUT", None)]
    assert spans[("OUTB", None)] == (-high, -low)
    assert low <= -3000 and high >= 1000


def test_pair_spans_joined_beyond_core():
    spans = equal_spans({("OUT", None): (1000, 9000), ("OUTB", None): (2000, 7000)}, PAIRS, 5000)
    assert spans[("OUT", None)] == spans[("OUTB", None)] == (1000, 9000)


def test_short_track_grows_to_area_rule():
    low, high = extent((0, 0), PITCHES)
    assert high - low >= PITCHES.min_track


# ---------------------------------------------------------------- straps ----
def test_free_excludes_interval_interior_only():
    intervals = [(100, 300)]
    assert free(100, intervals) and free(300, intervals) and not free(200, intervals)


def test_pick_nearest_free():
    intervals = [(-500, 500)]
    assert pick(intervals, 0, (-10000, 10000), PITCHES.grid) in (-500, 500)


def test_pick_mirrored_needs_both_sides():
    intervals = [(-500, 500)]
    mirror = [(400, 700)]
    x = pick(intervals, 0, (-10000, 10000), PITCHES.grid, mirror)
    assert free(x, intervals) and free(-x, mirror)


def test_pick_none_when_blocked():
    assert pick([(-10 ** 9, 10 ** 9)], 0, (-10000, 10000), PITCHES.grid) is None


def test_candidates_stay_in_limits():
    assert all(-1000 <= x <= 1000 for x in candidates([(-5000, 5000)], 0, (-1000, 1000), PITCHES.grid))


def two_channels(net):
    first = channel([(net, 0)], [])
    second = channel([(net, 0)], [])
    second.index = 2
    for found in (first, second):
        found.slots = {(net, None): 0}
        found.spans = {(net, None): (0, 0)}
    second.base = 4000
    return [first, second]


def test_jumper_joins_two_tracks():
    straps, failed = jumpers(two_channels("A"), [], [], PITCHES, (-5000, 5000), ["VSS", "VDD"])
    assert not failed and len(straps) == 1 and straps[0].net == "A"
    assert straps[0].low < 0 + PITCHES.landing and straps[0].high > 4000 - PITCHES.landing


def test_jumper_without_room_fails():
    wall = [Rect("Metal1", -6000, -1000, 6000, 6000, "B")]
    straps, failed = jumpers(two_channels("A"), [], wall, PITCHES, (-5000, 5000), ["VSS", "VDD"])
    assert failed == ["A"] and not straps


def three_channels(net):
    found = []
    for index in range(3):
        item = channel([(net, 0)], [])
        item.index = index
        item.slots = {(net, None): 0}
        item.spans = {(net, None): (0, 0)}
        item.base = 4000 * index
        found.append(item)
    return found


def test_partial_jumpers_keep_the_step_with_room():
    # a Metal1 wall across every x between the second and third tracks only
    wall = [Rect("Metal1", -6000, 5000, 6000, 7000, "B")]
    straps, landings = jumpers(three_channels("A"), [], wall, PITCHES, (-5000, 5000), ["VSS", "VDD"], partial=True)
    assert len(straps) == 1 and straps[0].high < 5000 - PITCHES.space1
    assert landings == {"A": frozenset({1, 2})}


def test_partial_jumpers_report_nothing_when_every_step_fits():
    straps, landings = jumpers(three_channels("A"), [], [], PITCHES, (-5000, 5000), ["VSS", "VDD"], partial=True)
    assert landings == {}
    assert min(strap.low for strap in straps) < 0 and max(strap.high for strap in straps) > 8000


def test_jumpers_without_partial_drop_the_straps_of_a_failed_net():
    wall = [Rect("Metal1", -6000, 5000, 6000, 7000, "B")]
    straps, failed = jumpers(three_channels("A"), [], wall, PITCHES, (-5000, 5000), ["VSS", "VDD"])
    assert failed == ["A"] and not straps


def test_unrouted_from_names_reaches_every_track():
    error = Unrouted(["QN", "QBN"])
    assert error.landings == {"QN": None, "QBN": None} and error.nets == {"QN", "QBN"}


def test_plan_lands_only_in_named_channels():
    plan = street_plan({})
    plan.wide = {"QN": frozenset({2, 5})}
    assert plan.lands("QN", 2) and plan.lands("QN", 5)
    assert not plan.lands("QN", 3) and not plan.lands("QBN", 2)


@pytest.mark.parametrize("found, covered", [({2}, True), ({2, 5}, True), ({2, 6}, False), ({1}, False)])
def test_plan_covers_landings(found, covered):
    plan = street_plan({})
    plan.wide = {"QN": frozenset({2, 5})}
    assert plan.covers("QN", frozenset(found)) == covered


def test_planner_widens_landing_channels_only():
    plan = street_plan({})
    plan.wide = {"QN": frozenset({2})}
    found = channel([("QN", -3000), ("QBN", 3000)], [])
    found.index = 2
    assert planner(plan)(found)[("QN", None)] == (-WIDE, -3000)
    found.index = 3
    assert planner(plan)(found)[("QN", None)] == (-3000, -3000)


def test_street_strap_meets_landing_tracks_only():
    found = three_channels("A")
    straps, places = assign_straps(found, [], ["VSS", "VDD"], (-5000, 5000), PITCHES, {}, only=["A"],
                                   landings={"A": frozenset({1, 2})})
    assert [channel.index for channel, _ in places["A"]] == [1, 2]
    assert all(strap.low > 4000 - PITCHES.pitch for strap in straps if strap.net == "A")


def test_strap_dataclass_ends_default():
    assert Strap("A", 0, 0, 1).ends is None


# ---------------------------------------------------------------- margins ---
def strap_free(x, net, shape_net):
    """Whether a strap of net at x clears a Metal1 shape of shape_net whose
    left edge stands at 0."""
    shape = Rect("Metal1", 0, 0, 1000, 1000, shape_net)
    return free(x, blocked([shape], 0, 1000, PITCHES, net))


def test_strap_at_metal1_spacing_from_other_net():
    x = -(PITCHES.space1 + PITCHES.stub // 2)
    assert strap_free(x, "A", "B")
    assert not strap_free(x + PITCHES.grid, "A", "B")


def test_strap_keeps_via_pitch_from_own_net():
    x = -(PITCHES.space1 + PITCHES.stub // 2)
    assert not strap_free(x, "A", "A")
    assert strap_free(-(PITCHES.near - PITCHES.stub // 2), "A", "A")


def test_strap_of_no_net_keeps_via_pitch():
    x = -(PITCHES.space1 + PITCHES.stub // 2)
    assert not strap_free(x, None, "B")


# ---------------------------------------------------------------- streets ---
def street_plan(wide, streets=None):
    return Plan(pairs=[("QN", "QBN")], quiet=Quiet(), wide=frozenset(wide), sides={}, half=10 ** 6, chosen={},
                streets=streets)


def test_wide_pair_reaches_its_own_street_only():
    found = channel([("QN", -3000), ("QBN", 3000)], [])
    spans = planner(street_plan({"QN", "QBN"}))(found)
    assert spans[("QN", None)] == (-WIDE, -3000)
    assert spans[("QBN", None)] == (3000, WIDE)


def test_wide_net_without_a_street_reaches_both():
    found = channel([("VB", -3000), ("VB", 2000)], [])
    assert planner(street_plan({"VB"}))(found)[("VB", None)] == (-WIDE, WIDE)


def test_wide_net_given_a_street_reaches_it_only():
    found = channel([("VB", -3000), ("VB", 2000)], [])
    assert planner(street_plan({"VB"}, {"VB": "right"}))(found)[("VB", None)] == (-3000, WIDE)


def street_straps(streets):
    found = [channel([("VB", 0), ("VSS", 500)], []), channel([("VB", 0), ("VSS", 500)], [])]
    for index, item in enumerate(found):
        item.index = index
        item.base = 3000 * index
        item.slots = {("VB", None): 0, ("VSS", None): 1}
    straps, _ = assign_straps(found, [], ["VSS", "VDD"], (-5000, 5000), PITCHES, {}, streets=streets)
    return {net: sorted(strap.x for strap in straps if strap.net == net) for net in ("VB", "VSS")}


def rail_straps(gap):
    """Street straps of a VSS track at 0 reaching its edge at 10000 and a
    VDD track gap nm above the VSS track's landing."""
    found = [channel([("VSS", 0)], []), channel([("VDD", 0)], [])]
    for index, item in enumerate(found):
        item.index = index
        item.slots = {(item.lower[0].net, None): 0}
    found[1].base = 2 * PITCHES.landing + gap
    straps, _ = assign_straps(found, [], ["VSS", "VDD"], (-5000, 5000), PITCHES, {"VSS": (0, 10000)})
    return {net: sorted(strap.x for strap in straps if strap.net == net) for net in ("VSS", "VDD")}


def test_rails_share_a_slot_where_the_edge_reach_is_trimmed():
    found = rail_straps(PITCHES.space1)
    assert found["VSS"] == found["VDD"]


def test_rails_take_two_slots_where_their_tracks_stand_too_close():
    found = rail_straps(PITCHES.space1 - PITCHES.grid)
    assert found["VSS"] != found["VDD"]


def test_net_with_one_street_stands_outside_the_rails():
    found = street_straps({"VB": "left"})
    assert len(found["VB"]) == 1 and found["VB"][0] < min(found["VSS"])


@pytest.mark.parametrize("side", ["left", "right"])
def test_net_with_one_street_takes_its_side(side):
    found = street_straps({"VB": side})
    assert (found["VB"][0] < 0) == (side == "left")


def test_net_without_a_street_has_one_each_side():
    found = street_straps({})
    assert len(found["VB"]) == 2 and found["VB"][0] == -found["VB"][1]
