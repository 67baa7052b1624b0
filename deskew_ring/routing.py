# ============================================================================
# routing.py   channel tracks, stubs, street straps and ports
# ============================================================================
import itertools
from dataclasses import dataclass, field

from .canvas import LayoutError, Rect, around, snap
from .devices import stub_width

RAILS = ("VSS", "VDD")

SEARCH_LIMIT = 6     # keys or pairs of keys in a channel ordered by full search
WIDE = 10 ** 9       # span of a track that reaches a street or an edge
RETRIES = 200        # orders tried in a larger channel before it is given up
QUIET_END = 3        # track pitches between the ends of two quiet tracks in one slot


@dataclass(frozen=True)
class Pitches:
    grid: int
    via: int
    cap1: int
    cap2: int
    track: int           # Metal2 track width
    pitch: int           # Metal2 track pitch
    stub: int            # Metal1 stub width
    landing: int         # Metal1 above or below a via centre
    space1: int
    space2: int
    space_via: int
    strap: int           # Metal1 strap pitch
    min_track: int       # shortest track for M2.d

    @property
    def near(self):
        """Pins of one net closer than this share a bridge and one via."""
        return max(self.stub + self.space1, self.via + self.space_via)

    @classmethod
    def from_rules(cls, rules):
        grid = rules.nm("grid")
        via = rules.nm("V1.a")
        track = max(rules.nm("M2.a"), via + 2 * rules.nm("M2.c"))
        stub = stub_width(rules)
        landing = via // 2 + rules.nm("V1.c1")
        return cls(grid=grid, via=via, cap1=rules.nm("V1.c1"), cap2=rules.nm("M2.c1"), track=track,
                   pitch=snap(max(track + rules.nm("M2.b"), via + rules.nm("V1.b")), grid),
                   stub=stub, landing=landing, space1=rules.nm("M1.b"), space2=rules.nm("M2.b"),
                   space_via=rules.nm("V1.b"),
                   strap=snap(stub + rules.nm("M1.b"), grid),
                   min_track=snap(-(-round(rules.um("M2.d") * 1e6) // track), grid))


@dataclass
class Channel:
    """Tracks between two rows, or between a row and an edge rail.

    A track is keyed by its net and a part: None, or "low" and "high" where
    the net takes one track for the pins below and one for those above.
    """
    index: int
    lower: list              # pins of the row below, facing up
    upper: list              # pins of the row above, facing down
    rail: str = None         # edge rail that the channel holds instead of a track
    edge: str = None         # "bottom" or "top" for an edge channel
    drop: str = None         # net that leaves through the edge as a port
    slots: dict = field(default_factory=dict)
    split: frozenset = frozenset()
    rail_y: int = None       # edge of the rail that rail pins run to
    spans: dict = field(default_factory=dict)
    swap: dict = field(default_factory=dict)
    between: dict = field(default_factory=dict)   # net that runs between a matched pair's tracks
    paired: bool = True      # a matched pair's stubs run to the outer of its tracks
    base: int = 0            # y of slot 0
    pitch: int = 0
    lower_faces: list = field(default_factory=list)   # Metal1 (net, x0, x1, depth) along the row below
    upper_faces: list = field(default_factory=list)   # and along the row above

    @property
    def nets(self):
        return {pin.net for pin in self.lower + self.upper} - {self.rail}

    @property
    def size(self):
        return max(self.slots.values(), default=-1) + 1

    def key(self, pin):
        if pin.net not in self.split:
            return (pin.net, None)
        return (pin.net, "low" if pin in self.lower else "high")

    def y(self, key):
        return self.base + self.slots[key] * self.pitch

    def keys_of(self, net):
        return [key for key in self.slots if key[0] == net]

    def middle(self, key, slots=None):
        """Track that runs between the two tracks of key's matched pair."""
        net = self.between.get(key[0])
        if net is None:
            return None
        slots = self.slots if slots is None else slots
        return next((found for found in ((net, key[1]), (net, None)) if found in slots), None)

    def flank(self, key, slots=None):
        """The track named to run between key's matched pair and the pair's
        other key, or two Nones; a pair keeps its middle track whether or
        not its stubs run to the outer track."""
        slots = self.slots if slots is None else slots
        mate = (self.swap.get(key[0]), key[1])
        inner = self.middle(key, slots)
        return (inner, mate) if inner is not None and mate in slots else (None, None)

    def partner(self, key, slots=None):
        if not self.paired:
            return None
        other = (self.swap.get(key[0]), key[1])
        return other if other in (self.slots if slots is None else slots) else None

    def reach(self, pin, slots=None):
        """Slot that a pin's stub runs to: a matched pair's stubs all run to
        the outer of its two tracks, so both nets get the same Metal1."""
        slots = self.slots if slots is None else slots
        key = self.key(pin)
        own = slots[key]
        other = self.partner(key, slots)
        if other is None:
            return own
        return max(own, slots[other]) if pin in self.lower else min(own, slots[other])


# ---------------------------------------------------------------- order -----
class Quiet(frozenset):
    """Quiet nets, each keeping an empty slot from every other quiet net,
    and among them the shielded ones, which keep it from every net."""

    def __new__(cls, quiet=(), shield=()):
        found = super().__new__(cls, set(quiet) | set(shield))
        found.shield = frozenset(shield)
        return found


def apart(quiet, first, second):
    """Whether the tracks of two nets keep an empty slot between them."""
    shield = getattr(quiet, "shield", frozenset())
    return first in shield or second in shield or (first in quiet and second in quiet)


def unit_of(channel, key, keys):
    other = channel.partner(key, keys)
    return key if other is None else min(key, other, key=lambda item: (item[0], item[1] or ""))


def conflicts(channel, pitches, keys):
    """Pairs (low, high) of units, a unit being a key or a matched pair's two
    keys: a pin from below stands closer than Metal1 spacing to a pin of
    another net from above, so every track of high lies two slots above
    every track of low. None where a unit would have to lie above itself."""
    reach = pitches.stub + pitches.space1
    found = set()
    for low in channel.lower:
        for high in channel.upper:
            if low.net != high.net and abs(low.x - high.x) < reach:
                if channel.rail in (low.net, high.net):
                    raise LayoutError(f"channel {channel.index}: {low.net} and {high.net} pins meet at x = {low.x}")
                pair = (unit_of(channel, channel.key(low), keys), unit_of(channel, channel.key(high), keys))
                if pair[0] == pair[1]:
                    return None
                found.add(pair)
    return found


def extent(span, pitches):
    """Drawn x extent of a track over a span of via centres."""
    low = around(span[0], pitches.via, pitches.grid)[0] - pitches.cap2
    high = around(span[1], pitches.via, pitches.grid)[1] + pitches.cap2
    if high - low < pitches.min_track:
        grow = snap((pitches.min_track - (high - low) + 1) // 2, pitches.grid)
        low, high = low - grow, high + grow
    return low, high


def slot_layout(order, after, first, quiet, spans, pitches, channel):
    """Each key in turn takes the lowest slot that its constraints allow and
    that no track of another key overlaps in x, its partner in a matched pair
    the slot above; two quiet nets that overlap in x keep an empty slot
    between them."""
    slots, taken = {}, {}
    keys = dict.fromkeys(order)
    members = {}
    for key in order:
        members.setdefault(unit_of(channel, key, keys), []).append(key)

    def place(key, at):
        unit = unit_of(channel, key, keys)
        for low, high in after:
            if high == unit:
                below = members[low]
                if any(item not in slots for item in below):
                    return False
                at = max(at, max(slots[item] for item in below) + 2)
        low, high = extent(spans[key], pitches)

        def clash(at):
            for other, other_low, other_high in taken.get(at, []):
                gap = QUIET_END * pitches.pitch if apart(quiet, key[0], other[0]) else pitches.space2
                if low < other_high + gap and other_low < high + gap:
                    return True
            return any(apart(quiet, key[0], other[0]) and low < other_high and other_low < high
                       for near in (at - 1, at + 1) for other, other_low, other_high in taken.get(near, []))

        while clash(at):
            at += 1
        slots[key] = at
        taken.setdefault(at, []).append((key, low, high))
        return True

    for key in order:
        if key in slots:
            continue
        if not place(key, 0):
            return None
        other = channel.partner(key, keys)
        inner, mate = channel.flank(key, keys)
        if inner is not None:
            other = mate
        if other is not None and other not in slots:
            if inner is not None and inner not in slots:
                if not place(inner, slots[key] + 1):
                    return None
            # a partner whose track clears the first one's may share its slot
            if not place(other, slots[inner] + 1 if inner is not None else slots[key]):
                return None
    if first is not None and any(slots[key] != 0 for key in slots if key[0] == first):
        return None
    if not stubs_apart(channel, slots, pitches):
        return None
    return slots


def stubs_apart(channel, slots, pitches):
    """Facing stubs of different nets end two slots apart where they stand
    closer than Metal1 spacing."""
    for low in channel.lower:
        for high in channel.upper:
            if low.net != high.net and channel.rail not in (low.net, high.net) \
                    and abs(low.x - high.x) < pitches.stub + pitches.space1 \
                    and channel.reach(high, slots) < channel.reach(low, slots) + 2:
                return False
    return True


def outer_room(channel, pitches):
    """Room to leave below slot 0 and above the last slot, where a stub that
    ends there stands beside the Metal1 of another net in the row it faces.

    The outer slots meet a row's poly and diffusion, which reach Cnt.d - M1.c1
    or Cnt.c - M1.c1 past its Metal1. A row's pins stand only for their own
    stubs, but its gate bars and dummy ties reach wider, so the facing order
    of the slots does not keep them apart.
    """
    if not channel.slots:
        return 0, 0
    top = max(channel.slots.values())
    room = [0, 0]
    for side, pins, faces, slot in ((0, channel.upper, channel.lower_faces, 0),
                                    (1, channel.lower, channel.upper_faces, top)):
        for pin in pins:
            if pin.net == channel.rail or channel.reach(pin) != slot:
                continue
            left, right = around(pin.x, pitches.stub, pitches.grid)
            for net, x0, x1, depth in faces:
                if net != pin.net and left - pitches.space1 < x1 and x0 < right + pitches.space1:
                    room[side] = max(room[side], snap(pitches.space1 - depth, pitches.grid))
    return tuple(room)


def slot_cost(slots, channel, quiet):
    """Metal1 stub length in slots over every pin, a quiet net's counted four
    times, the channel's height, and for each quiet matched pair how much
    nearer any other track lies to one of its nets than to the other."""
    size = max(slots.values()) + 1
    total = 0
    for pin in channel.lower + channel.upper:
        if pin.net == channel.rail:
            continue
        slot = channel.reach(pin, slots)
        length = slot + 1 if pin in channel.lower else size - slot
        total += length * (4 if pin.net in quiet else 1)
    for (net, part), slot in slots.items():
        other = (channel.swap.get(net), part)
        if net not in quiet or other not in slots or net > other[0]:
            continue
        for key, at in slots.items():
            if key[0] in (net, other[0]):
                continue
            near, far = sorted((abs(at - slot), abs(at - slots[other])))
            if near <= 3:
                total += 4 * (far - near) * (2 if key[0] in quiet else 1)
    return total + 2 * size


def first_order(keys, channel, after, quiet):
    """Keys bottom to top by how much of their stub weight comes from below,
    in an order that puts each constrained unit below its upper one."""
    pull = {key: 0 for key in keys}
    for pin in channel.lower + channel.upper:
        if pin.net != channel.rail:
            pull[channel.key(pin)] += (1 if pin in channel.lower else -1) * (4 if pin.net in quiet else 1)
    present = dict.fromkeys(keys)
    units = {}
    for key in keys:
        units.setdefault(unit_of(channel, key, present), []).append(key)
    weight = {unit: sum(pull[key] for key in members) for unit, members in units.items()}
    order, left = [], list(units)
    while left:
        ready = [unit for unit in left if not any(high == unit and low in left for low, high in after)]
        if not ready:
            return None
        unit = max(ready, key=lambda unit: (unit[0] == channel.drop, weight[unit], unit[0], unit[1] or ""))
        order += units[unit]
        left.remove(unit)
    return order


def units_of(keys, channel):
    """Keys grouped so that the two keys of a matched pair move together,
    with the track that runs between them where the channel names one."""
    present = dict.fromkeys(keys)
    units = []
    seen = {channel.flank(key, present)[0] for key in keys} - {None}
    for key in keys:
        if key in seen:
            continue
        other = channel.partner(key, present)
        inner, mate = channel.flank(key, present)
        unit = (key, inner, mate) if inner is not None else (key,) if other is None else (key, other)
        seen |= set(unit)
        units.append(unit)
    return units


def unit_orders(units):
    """Every order of the units, each pair either way up."""
    for order in itertools.permutations(units):
        for turns in itertools.product((False, True), repeat=sum(len(unit) > 1 for unit in order)):
            flips = iter(turns)
            yield [key for unit in order for key in (unit[::-1] if len(unit) > 1 and next(flips) else unit)]


def search_slots(channel, pitches, quiet, spans):
    keys = sorted({channel.key(pin) for pin in channel.lower + channel.upper if pin.net != channel.rail},
                  key=lambda key: (key[0], key[1] or ""))
    after = conflicts(channel, pitches, dict.fromkeys(keys))
    if after is None:
        return None

    def cost(order):
        slots = slot_layout(order, after, channel.drop, quiet, spans, pitches, channel)
        return None if slots is None else (slot_cost(slots, channel, quiet), slots)

    units = units_of(keys, channel)
    if len(units) <= SEARCH_LIMIT:
        found = [item for item in map(cost, unit_orders(units)) if item is not None]
        return min(found, key=lambda item: item[0])[1] if found else None

    # larger channels: swaps of units from a first order while they lower the cost
    order = first_order(keys, channel, after, quiet)
    if order is None:
        return None
    order = units_of(order, channel)
    flat = lambda units: [key for unit in units for key in unit]
    best = cost(flat(order))
    for trial in itertools.islice(itertools.permutations(order), RETRIES):
        if best is not None:
            break
        best, order = cost(flat(trial)), list(trial)
    if best is None:
        return None
    improved = True
    while improved:
        improved = False
        for i, j in itertools.combinations(range(len(order)), 2):
            trial = list(order)
            trial[i], trial[j] = trial[j], trial[i]
            found = cost(flat(trial))
            if found is not None and found[0] < best[0]:
                order, best, improved = trial, found, True
    return best[1]


def order_slots(channel, pairs, pitches, quiet=frozenset(), planned=None):
    """Slot of each track, for the least stub length; sets the channel's spans.

    Where the pins of two nets face each other in both orders, the fewest
    nets shared by both rows are given a track for each side, joined by a
    strap. planned(channel) gives the spans of the channel's keys.
    """
    if not channel.nets:
        return {}
    shared = sorted({pin.net for pin in channel.lower} & {pin.net for pin in channel.upper} - {channel.rail})
    groups = []
    for net in shared:
        other = channel.swap.get(net)
        group = tuple(sorted({net, other} & set(shared))) if other in shared else (net,)
        if group not in groups:
            groups.append(group)
    for count, paired in itertools.product(range(len(groups) + 1), (True, False)):
        found = []
        channel.paired = paired
        for chosen in itertools.combinations(groups, count):
            split = tuple(net for group in chosen for net in group)
            channel.split = frozenset(split)
            spans = planned(channel)
            slots = search_slots(channel, pitches, quiet, spans)
            if slots is not None:
                found.append((slot_cost(slots, channel, quiet), split, slots, spans))
        if found:
            _, split, slots, spans = min(found, key=lambda item: (item[0], item[1]))
            channel.split = frozenset(split)
            channel.spans = spans
            return slots
    raise LayoutError(f"channel {channel.index}: no track order keeps the stubs of {sorted(channel.nets)} apart")


# ---------------------------------------------------------------- tracks ----
def pin_spans(channel):
    spans = {}
    for pin in channel.lower + channel.upper:
        if pin.net == channel.rail:
            continue
        key = channel.key(pin)
        low, high = spans.get(key, (pin.x, pin.x))
        spans[key] = (min(low, pin.x), max(high, pin.x))
    return spans


def equal_spans(spans, pairs, half):
    """Spans of a matched pair made alike: mirror images about x = 0 where
    both lie within the core, else one span covering both."""
    for first, second in pairs:
        for part in (None, "low", "high"):
            a, b = (first, part), (second, part)
            if a in spans and b in spans:
                (a0, a1), (b0, b1) = spans[a], spans[b]
                if max(abs(a0), abs(a1), abs(b0), abs(b1)) <= half:
                    low, high = min(a0, -b1), max(a1, -b0)
                    spans[a], spans[b] = (low, high), (-high, -low)
                else:
                    spans[a] = spans[b] = (min(a0, b0), max(a1, b1))
    return spans


def draw_stubs(canvas, channel, pitches, facing=None):
    """Stubs, vias and bridges of one channel, joined to the rows' Metal1 of
    their nets in facing."""
    grid = pitches.grid
    vias = {}
    drawn = []
    for pin in channel.lower + channel.upper:
        left, right = around(pin.x, pitches.stub, grid)
        if pin.net == channel.rail:
            low, high = sorted((pin.y, channel.rail_y))
            canvas.add("Metal1", left, low, right, high, pin.net)
            continue
        y = channel.y(channel.key(pin))
        end = channel.base + channel.reach(pin) * channel.pitch
        if pin.facing == "above":
            drawn.append(canvas.add("Metal1", left, pin.y, right, end + pitches.landing, pin.net))
        else:
            drawn.append(canvas.add("Metal1", left, end - pitches.landing, right, pin.y, pin.net))
        vias.setdefault(y, []).append(pin.x)

    # one via where bridged pins stand closer than via spacing
    for y, xs in vias.items():
        last = None
        for x in sorted(xs):
            if last is None or x - last >= pitches.near:
                add_via(canvas, x, y, pitches)
                last = x

    # pins of one net that face each other closer than Metal1 spacing share a bridge
    for low in channel.lower:
        for high in channel.upper:
            if low.net == high.net != channel.rail and channel.key(low) == channel.key(high) \
                    and 0 < abs(low.x - high.x) < pitches.near:
                y = channel.y(channel.key(low))
                bottom, top = y - pitches.landing, y + pitches.landing
                if abs(low.x - high.x) < pitches.stub + pitches.space1:
                    # A matched pair's stubs run on past their own track, side
                    # by side, so the bridge covers all of their overlap.
                    bottom = channel.base + channel.reach(high) * channel.pitch - pitches.landing
                    top = channel.base + channel.reach(low) * channel.pitch + pitches.landing
                x0, x1 = sorted((low.x, high.x))
                drawn.append(canvas.add("Metal1", around(x0, pitches.stub, grid)[0], bottom,
                                        around(x1, pitches.stub, grid)[1], top, low.net))

    # outer stubs meet the rows' Metal1 of their net
    for rect in drawn:
        for other in (facing or {}).get(rect.net, []):
            join(canvas, rect, other, pitches)


def join(canvas, stub, shape, pitches):
    """Metal1 from a stub's end into a row shape of its net that stands
    nearer than Metal1 spacing, so that the two leave no notch.

    A stub on an outer slot ends at the row's poly or diffusion, short of
    the row's Metal1, so it meets only its own pin and leaves a notch under
    a gate bar or beside a neighbouring stub of its net. The joint runs
    through the whole shape so that a partial overlap leaves no neck.
    """
    if stub.y1 <= shape.y0:
        ys, gap_y = (stub.y1, shape.y1), (stub.y1, shape.y0)
    elif shape.y1 <= stub.y0:
        ys, gap_y = (shape.y0, stub.y0), (shape.y1, stub.y0)
    else:
        return
    dx = max(shape.x0 - stub.x1, stub.x0 - shape.x1, 0)
    dy = gap_y[1] - gap_y[0]
    if dx == dy == 0 or dx * dx + dy * dy >= pitches.space1 ** 2:
        return
    xs = (min(stub.x0, shape.x1), max(stub.x1, shape.x0))
    gap = (max(stub.x0, shape.x0), gap_y[0], min(stub.x1, shape.x1), gap_y[1]) if dx == 0 else \
        (xs[0], ys[0], xs[1], ys[1])
    if not covered(gap, stub.net, canvas.on("Metal1")):
        canvas.add("Metal1", xs[0], ys[0], xs[1], ys[1], stub.net)


def covered(box, net, shapes):
    return any(shape.net == net and shape.x0 <= box[0] and box[2] <= shape.x1
               and shape.y0 <= box[1] and box[3] <= shape.y1 for shape in shapes)


def add_via(canvas, x, y, pitches):
    left, right = around(x, pitches.via, pitches.grid)
    bottom, top = around(y, pitches.via, pitches.grid)
    canvas.add("Via1", left, bottom, right, top)


def draw_track(canvas, net, y, low, high, pitches):
    lo = around(low, pitches.via, pitches.grid)[0] - pitches.cap2
    hi = around(high, pitches.via, pitches.grid)[1] + pitches.cap2
    if hi - lo < pitches.min_track:
        grow = snap((pitches.min_track - (hi - lo) + 1) // 2, pitches.grid)
        lo, hi = lo - grow, hi + grow
    bottom, top = around(y, pitches.track, pitches.grid)
    canvas.add("Metal2", lo, bottom, hi, top, net)


# ---------------------------------------------------------------- straps ----
@dataclass
class Strap:
    net: str
    x: int
    low: int
    high: int
    ends: list = None        # (channel, key) of the tracks it lands on; None for all of the net's


# ---------------------------------------------------------------- jumpers ---
def blocked(obstacles, low, high, pitches, net=None):
    """x intervals where a Metal1 strap of net from low to high would come
    too close to a drawn Metal1 shape.

    A shape of the strap's own net keeps a via pitch, because its via may
    land on the same track; any other keeps Metal1 spacing only.
    """
    spacing = pitches.space1 + pitches.stub // 2
    own = max(spacing, pitches.near - pitches.stub // 2)
    found = []
    for rect in obstacles:
        if rect.y1 > low - pitches.space1 and rect.y0 < high + pitches.space1:
            margin = spacing if net is not None and rect.net != net else own
            found.append((rect.x0 - margin, rect.x1 + margin))
    return found


def free(x, intervals):
    return all(not low < x < high for low, high in intervals)


def candidates(intervals, preferred, limits, grid):
    found = {snap(preferred, grid)}
    for low, high in intervals:
        found |= {(low // grid) * grid, snap(high, grid)}
    inside = [x for x in found if limits[0] <= x <= limits[1]]
    return sorted(inside, key=lambda x: (abs(x - preferred), x))


def room(channel, key, pitches):
    """x range a via of this key may take without its track meeting another
    track in the same slot."""
    low, high = extent(channel.spans[key], pitches)
    left, right = -WIDE, WIDE
    for other, slot in channel.slots.items():
        if other == key or slot != channel.slots[key]:
            continue
        other_low, other_high = extent(channel.spans[other], pitches)
        reach = pitches.space2 + pitches.via // 2 + pitches.cap2
        if other_high <= low:
            left = max(left, other_high + reach)
        elif other_low >= high:
            right = min(right, other_low - reach)
    return left, right


def nodes_of(channels, net):
    """Tracks of one net, bottom to top, with the mean x of their pins."""
    found = []
    for channel in channels:
        for key in channel.keys_of(net):
            xs = [pin.x for pin in channel.lower + channel.upper if pin.net == net and channel.key(pin) == key]
            found.append((channel.y(key), channel, key, sum(xs) / len(xs) if xs else 0))
    return sorted(found, key=lambda node: node[0])


def pick(intervals, preferred, limits, grid, mirror=None, least=0):
    """Free x nearest the preferred one; with mirror, -x must be free there too."""
    for x in candidates(intervals, preferred, limits, grid):
        if free(x, intervals) and (mirror is None or free(-x, mirror)) and abs(2 * x) >= least:
            return x
    return None


def segment(nodes, index, pitches):
    low, high = nodes[index], nodes[index + 1]
    return low, high, (low[0] - pitches.landing, high[0] + pitches.landing)


def hop(net, partner, nodes, index, obstacles, pitches, limits):
    """Straps for one step between tracks: a matched pair at x and -x, a
    net whose pins centre on the axis on it or at x and -x, any other net
    beside its pins."""
    grid = pitches.grid
    low, high, span = segment(nodes[net], index, pitches)
    preferred = (low[3] + high[3]) / 2
    if partner is not None:
        other_low, other_high, other_span = segment(nodes[partner], index, pitches)
        span = other_span = (min(span[0], other_span[0]), max(span[1], other_span[1]))
        intervals = blocked(obstacles, *span, pitches, net) + outside(low, high, pitches)
        other = blocked(obstacles, *other_span, pitches, partner) + outside(other_low, other_high, pitches)
        x = pick(intervals, preferred, limits, grid, other, pitches.strap)
        if x is None:
            return None
        return [Strap(net, x, *span, ends=[low[1:3], high[1:3]]),
                Strap(partner, -x, *other_span, ends=[other_low[1:3], other_high[1:3]])]
    intervals = blocked(obstacles, *span, pitches, net) + outside(low, high, pitches)
    if abs(preferred) < pitches.strap:
        if free(0, intervals):
            return [Strap(net, 0, *span, ends=[low[1:3], high[1:3]])]
        x = pick(intervals, 0, limits, grid, intervals, pitches.strap)
        if x is not None:
            return [Strap(net, x, *span, ends=[low[1:3], high[1:3]]),
                    Strap(net, -x, *span, ends=[low[1:3], high[1:3]])]
    x = pick(intervals, preferred, limits, grid)
    return None if x is None else [Strap(net, x, *span, ends=[low[1:3], high[1:3]])]


def jumpers(channels, pairs, obstacles, pitches, limits, skip, quiet=frozenset(), partial=False):
    """Straps between the tracks of each net that has more than one, placed
    beside its pins where Metal1 leaves room. A quiet net's strap keeps a
    strap pitch more from another quiet net's.

    Returns the straps and the nets that found no room, which go to the
    streets instead. With partial, a net keeps the straps of every step that
    found room, and the nets that found none come back mapped to the
    channels of the tracks on each side of a missing step, which the street
    strap joins.
    """
    swap = {}
    for first, second in pairs:
        swap[first], swap[second] = second, first
    nets = sorted({key[0] for channel in channels for key in channel.slots} - set(skip),
                  key=lambda net: (net not in swap, net))
    straps, failed, landings, done = [], [], {}, set()
    for net in nets:
        if net in done:
            continue
        partner = swap.get(net) if swap.get(net) in nets else None
        nodes = {name: nodes_of(channels, name) for name in (net, partner) if name}
        if partner is not None and len(nodes[net]) != len(nodes[partner]):
            partner = None
        group = [net] + ([partner] if partner else [])
        done |= set(group)
        if len(nodes[net]) < 2:
            continue
        grow = pitches.strap if net in quiet else 0
        placed, cuts = [], []
        for index in range(len(nodes[net]) - 1):
            near = [strap_rect(strap, pitches, grow if strap.net in quiet else 0) for strap in straps + placed]
            found = hop(net, partner, nodes, index, near + list(obstacles), pitches, limits)
            if found is None:
                cuts.append(index)
                if not partial:
                    break
                continue
            placed += found
        if not cuts:
            straps += placed
            continue
        failed += group
        if partial:
            straps += placed
            for name in group:
                landings[name] = frozenset(nodes[name][at][1].index for index in cuts for at in (index, index + 1))
    return straps, (landings if partial else failed)


def outside(low, high, pitches):
    """Blocked x beyond the room of the two tracks a strap joins."""
    left = max(room(low[1], low[2], pitches)[0], room(high[1], high[2], pitches)[0])
    right = min(room(low[1], low[2], pitches)[1], room(high[1], high[2], pitches)[1])
    return [(-2 * WIDE, left), (right, 2 * WIDE)]


def strap_rect(strap, pitches, grow=0):
    left, right = around(strap.x, pitches.stub, pitches.grid)
    return Rect("Metal1", left - grow, strap.low, right + grow, strap.high, strap.net)


def strap_nets(channels, pairs, rails, only=None):
    """Nets with more than one track, and rails with inner tracks."""
    places = {}
    for channel in channels:
        for key in channel.slots:
            places.setdefault(key[0], []).append((channel, key))
    needed = {net for net, found in places.items() if len(found) > 1 or net in rails}
    if only is not None:
        needed &= set(only) | set(rails)
    paired = [pair for pair in pairs if pair[0] in needed or pair[1] in needed]
    for first, second in paired:
        needed |= {first, second} & set(places)
    single = sorted(needed - {net for pair in paired for net in pair} - set(rails))
    return paired, single, [rail for rail in rails if rail in needed], places


def assign_straps(channels, pairs, rails, inner, pitches, edges, only=None, quiet=frozenset(), streets=None,
                  landings=None):
    """Straps in the left and right streets, mirrored, from the core outward.

    A matched pair takes one slot, its first net on the left and its second
    on the right. Any other net has a strap on each side, so that it
    couples to the nets of a pair alike, or only on the side that streets
    names for it. A net in landings reaches only the tracks in the channels
    that it names.
    """
    paired, single, rail_nets, places = strap_nets(channels, pairs, rails, only)
    for net, found in (landings or {}).items():
        if found is not None and net in places:
            places[net] = [(channel, key) for channel, key in places[net] if channel.index in found]
    streets = streets or {}
    straps = []
    slots = [0, 0]

    def own(net):
        ys = [channel.y(key) for channel, key in places.get(net, [])]
        return min(ys) - pitches.landing, max(ys) + pitches.landing

    def span(net):
        low, high = own(net)
        if net in edges:
            low, high = min(low, edges[net][0]), max(high, edges[net][1])
        return low, high

    def trimmed(net):
        """A rail's span, its reach towards its edge stopped a Metal1 space
        short of the other rail's tracks, so the two can share a slot."""
        low, high = span(net)
        tracks = own(net)
        for other in rail_nets:
            if other == net or other not in places:
                continue
            other_low, other_high = own(other)
            if tracks[1] + pitches.space1 <= other_low < high + pitches.space1:
                high = other_low - pitches.space1
            if low - pitches.space1 < other_high <= tracks[0] - pitches.space1:
                low = other_high + pitches.space1
        return low, high

    def x_of(side, slot):
        return inner[0] - slot * pitches.strap if side == 0 else inner[1] + slot * pitches.strap

    for first, second in paired:
        slot = max(slots)
        for net, side in ((first, 0), (second, 1)):
            if net in places:
                straps.append(Strap(net, x_of(side, slot), *span(net)))
        slots = [slot + (2 if {first, second} & quiet else 1)] * 2
    for net in single:
        if net not in streets:
            slot = max(slots)
            straps += [Strap(net, x_of(side, slot), *span(net)) for side in (0, 1)]
            slots = [slot + 1] * 2
    slot = max(slots)

    # rails share their slot where their spans leave Metal1 spacing
    taken = []
    for net in rail_nets:
        low, high = trimmed(net)
        at = slot
        while any(other == at and not (high + pitches.space1 <= other_low or other_high + pitches.space1 <= low)
                  for other, other_low, other_high in taken):
            at += 1
        taken.append((at, low, high))
        for x in (inner[0] - at * pitches.strap, inner[1] + at * pitches.strap):
            straps.append(Strap(net, x, low, high))

    # a net with one street stands outside the rails, beside them only
    slot = max([slot - 1] + [at for at, _, _ in taken]) + 1
    for net in single:
        if net in streets:
            straps.append(Strap(net, x_of(0 if streets[net] == "left" else 1, slot), *span(net)))
    return straps, places


def draw_straps(canvas, straps, places, pitches):
    grid = pitches.grid
    for strap in straps:
        left, right = around(strap.x, pitches.stub, grid)
        canvas.add("Metal1", left, strap.low, right, strap.high, strap.net)
        for channel, key in (places.get(strap.net, []) if strap.ends is None else strap.ends):
            add_via(canvas, strap.x, channel.y(key), pitches)


# ---------------------------------------------------------------- plan ------
class Unrouted(LayoutError):
    """Nets without room for local straps, each mapped to the channels whose
    tracks its street strap must reach (None for all of them)."""

    def __init__(self, nets):
        super().__init__(f"no room for straps of {', '.join(sorted(nets))}")
        self.landings = dict(nets) if isinstance(nets, dict) else dict.fromkeys(nets)
        self.nets = set(self.landings)


def plan_channels(rows, params, pairs, pitches):
    pins = params.get("pins", {})
    drops = {edge: [net for net, side in pins.items() if side == edge] for edge in ("bottom", "top")}
    for edge, nets in drops.items():
        if len(nets) > 1:
            raise LayoutError(f"more than one port through the {edge} edge: {nets}")
    channels = [Channel(0, [], [p for p in rows[0].pins if p.facing == "below"], rail="VSS", edge="bottom",
                        drop=(drops["bottom"] or [None])[0], pitch=pitches.pitch)]
    for index in range(1, len(rows)):
        channels.append(Channel(index, [p for p in rows[index - 1].pins if p.facing == "above"],
                                [p for p in rows[index].pins if p.facing == "below"], pitch=pitches.pitch))
    channels.append(Channel(len(rows), [p for p in rows[-1].pins if p.facing == "above"], [], rail="VDD",
                            edge="top", drop=(drops["top"] or [None])[0], pitch=pitches.pitch))
    for index, channel in enumerate(channels):
        channel.swap = {a: b for pair in pairs for a, b in (pair, pair[::-1])}
        channel.between = {net: middle for middle, pair in params.get("between", {}).items() for net in pair}
        channel.lower_faces = faces(rows[index - 1], "top", pitches) if index else []
        channel.upper_faces = faces(rows[index], "bottom", pitches) if index < len(rows) else []
        if channel.drop is not None and channel.drop not in channel.nets:
            raise LayoutError(f"port {channel.drop} has no track beside the {channel.edge} edge")
    return channels


def faces(row, side, pitches):
    """Metal1 of a row closer than Metal1 spacing to its bottom or top edge,
    with that distance."""
    if side == "bottom":
        found = [(r, r.y0 - row.bottom) for r in row.canvas.on("Metal1")]
    else:
        found = [(r, row.top - r.y1) for r in row.canvas.on("Metal1")]
    return [(r.net, r.x0, r.x1, depth) for r, depth in found if depth < pitches.space1]


def port_sides(params, pairs):
    sides = dict(params.get("pins", {}))
    for first, second in pairs:
        sides.setdefault(first, "left")
        sides.setdefault(second, "right")
    return {port: sides.get(port, "left") for port in params["ports"] if port not in RAILS}


def port_channels(channels, sides, pairs):
    """Channel of each port that leaves through a side, the lowest that holds it
    and, for a matched pair, its partner."""
    chosen = {}
    for port, side in sides.items():
        if side not in ("left", "right"):
            continue
        found = [channel for channel in channels if port in channel.nets]
        if not found:
            raise LayoutError(f"port {port} has no track")
        pair = next((p for p in pairs if port in p), None)
        both = [channel for channel in found if pair and all(net in channel.nets for net in pair)]
        chosen[port] = (both or found)[0].index
    return chosen


@dataclass
class Plan:
    """What the router is told about the block."""
    pairs: list
    quiet: frozenset
    wide: dict               # nets whose tracks reach a street, to the channels named (None for all)
    sides: dict              # edge of each signal port
    half: int                # half width of the core part of the rows
    chosen: dict             # channel of each port through a side
    rail_ends: dict = None
    ceiling: int = 0
    streets: dict = None     # the one street of a net that is given one

    def __post_init__(self):
        if not isinstance(self.wide, dict):
            self.wide = dict.fromkeys(self.wide)

    def lands(self, net, index):
        """Whether the net's track in channel index reaches its street."""
        return net in self.wide and (self.wide[net] is None or index in self.wide[net])

    def covers(self, net, found):
        return net in self.wide and (self.wide[net] is None or found <= self.wide[net])


def planner(plan):
    """Spans that slots are shared by: pin to pin, a pair's alike, and a
    street or an edge for rails, ports and nets in wide. A matched pair in
    wide reaches only its own street, its first net the left one."""
    streets = {net: side for pair in plan.pairs for net, side in zip(pair, ("left", "right"))}
    streets.update(plan.streets or {})

    def planned(channel):
        spans = equal_spans(pin_spans(channel), plan.pairs, plan.half)
        for key in spans:
            net = key[0]
            if plan.lands(net, channel.index) and net in streets:
                low, high = spans[key]
                spans[key] = (-WIDE, high) if streets[net] == "left" else (low, WIDE)
            elif plan.lands(net, channel.index) or net in RAILS:
                spans[key] = (-WIDE, WIDE)
            elif plan.chosen.get(net) == channel.index:
                low, high = spans[key]
                spans[key] = (-WIDE, high) if plan.sides[net] == "left" else (low, WIDE)
        return spans
    return planned


# ---------------------------------------------------------------- route -----
@dataclass
class Routed:
    straps: list
    ports: dict
    extent: tuple            # left and right edges of the cell
    gaps: dict               # pin gaps that the rails' Metal2 leaves, by edge


def core_extent(rows, spans):
    return (min([row.canvas.bbox()[0] for row in rows] + [s[0] for c in spans for s in c.values()]),
            max([row.canvas.bbox()[2] for row in rows] + [s[1] for c in spans for s in c.values()]))


def place_straps(canvas, channels, spans, core, plan, pitches):
    """Local straps first, then street straps for rails and for nets that found no room."""
    obstacles = canvas.on("Metal1")
    local, failed = jumpers(channels, plan.pairs, obstacles, pitches, core, list(RAILS), plan.quiet, partial=True)
    missing = {net: found for net, found in failed.items() if not plan.covers(net, found)}
    if missing:
        raise Unrouted(missing)
    clearance = pitches.via // 2 + pitches.cap2 + pitches.space1 + pitches.stub // 2
    inner = (snap(min([core[0]] + [s.x - 2 * pitches.strap for s in local]) - clearance, pitches.grid),
             snap(max([core[1]] + [s.x + 2 * pitches.strap for s in local]) + clearance, pitches.grid))
    straps, places = assign_straps(channels, plan.pairs, list(RAILS), inner, pitches, plan.rail_ends,
                                   only=failed, quiet=plan.quiet, streets=plan.streets, landings=failed)
    straps += local
    for strap in straps:
        for channel, key in places.get(strap.net, []) if strap.ends is None else strap.ends:
            low, high = spans[channel.index][key]
            spans[channel.index][key] = (min(low, strap.x), max(high, strap.x))
    draw_straps(canvas, straps, places, pitches)
    margin = pitches.stub // 2 + pitches.space1
    # the edges stand alike about the axis, so that ports on either side get
    # tracks of one length where a net has a street on one side only
    half = max(-snap(min([s.x for s in straps] + [inner[0]]) - margin, pitches.grid),
               snap(max([s.x for s in straps] + [inner[1]]) + margin, pitches.grid))
    return straps, (-half, half)


def edge_port(canvas, port, side, channels, spans, plan, pitches, gaps):
    """A port that leaves through the bottom or top edge on Metal2 from its track."""
    found = [channel for channel in channels if channel.keys_of(port)]
    channel = found[0] if side == "bottom" else found[-1]
    key = channel.keys_of(port)[0]
    low, high = spans[channel.index][key]
    xc = 0 if low <= 0 <= high else snap((low + high) // 2, pitches.grid)
    y = channel.y(key)
    left, right = around(xc, pitches.track, pitches.grid)
    gaps[side].append((left - pitches.space2, right + pitches.space2))
    if side == "bottom":
        canvas.add("Metal2", left, 0, right, y, port)
        return (left, 0, right, min(y, 2 * pitches.pitch))
    canvas.add("Metal2", left, y, right, plan.ceiling, port)
    return (left, max(y, plan.ceiling - 2 * pitches.pitch), right, plan.ceiling)


def side_port(port, side, channels, spans, extent, plan, pitches):
    """A port that leaves through the left or right edge along its track."""
    channel = channels[plan.chosen[port]]
    key = channel.keys_of(port)[0]
    low, high = spans[channel.index][key]
    spans[channel.index][key] = (extent[0], high) if side == "left" else (low, extent[1])
    y = channel.y(key)
    left = extent[0] if side == "left" else extent[1] - 2 * pitches.pitch
    return (left, y - pitches.track // 2, left + 2 * pitches.pitch, y + pitches.track // 2)


def draw_tracks(canvas, channels, spans, extent, pitches):
    for channel in channels:
        for key, (low, high) in spans[channel.index].items():
            net, y = key[0], channel.y(key)
            if low == extent[0] or high == extent[1]:
                bottom, top = around(y, pitches.track, pitches.grid)
                lo = low if low == extent[0] else around(low, pitches.via, pitches.grid)[0] - pitches.cap2
                hi = high if high == extent[1] else around(high, pitches.via, pitches.grid)[1] + pitches.cap2
                canvas.add("Metal2", lo, bottom, hi, top, net)
            else:
                draw_track(canvas, net, y, low, high, pitches)


def route(canvas, rows, channels, plan, pitches):
    """Stubs, straps, tracks and the side and edge ports of stacked rows."""
    spans = [equal_spans(pin_spans(channel), plan.pairs, plan.half) for channel in channels]
    facing = {}
    for rect in canvas.on("Metal1"):
        facing.setdefault(rect.net, []).append(rect)
    for channel in channels:
        draw_stubs(canvas, channel, pitches, facing)
    straps, extent = place_straps(canvas, channels, spans, core_extent(rows, spans), plan, pitches)
    ports, gaps = {}, {"bottom": [], "top": []}
    for port, side in plan.sides.items():
        if side in gaps:
            ports[port] = [edge_port(canvas, port, side, channels, spans, plan, pitches, gaps)]
        else:
            ports[port] = [side_port(port, side, channels, spans, extent, plan, pitches)]
    draw_tracks(canvas, channels, spans, extent, pitches)
    return Routed(straps, ports, extent, gaps)
