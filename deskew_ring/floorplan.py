# ============================================================================
# floorplan.py   rows stacked about the axis, rails, wells and taps
# ============================================================================
from dataclasses import dataclass

from .canvas import Canvas, LayoutError, around, snap
from .devices import contact_column
from .routing import (Pitches, Plan, Quiet, Unrouted, add_via, order_slots, outer_room, plan_channels, planner,
                      port_channels, port_sides, route)
from .rows import merged, place_row

EDGES = ("left", "right", "bottom", "top")


@dataclass
class Block:
    name: str
    canvas: Canvas
    size: tuple
    ports: dict
    centroids: dict
    fingers: dict
    pairs: list


# ---------------------------------------------------------------- rows ------
def assemble(params, devices, rules):
    """Rows with their core parts centred on x = 0 and their side parts in
    one column to the right, flipped where asked."""
    grid = rules.nm("grid")
    parts = [place_row(spec, devices, rules) for spec in params["row"]]
    half = max((core.width + 1) // 2 for core, _ in parts if core is not None)
    start = snap(half + round(params.get("column_gap", 0) * 1000), grid)
    rows = []
    for spec, (core, side) in zip(params["row"], parts):
        placed = []
        if core is not None:
            placed.append(core.moved(-(core.width // 2 // grid) * grid, 0))
        if side is not None:
            placed.append(side.moved(start, 0))
        row = merged(placed, spec["kind"])
        rows.append(row.flipped() if spec.get("flip") else row)
    return rows


def active_span(row):
    return min(a[1] for a in row.actives), max(a[3] for a in row.actives)


def check_wells(rows):
    kinds = [row.kind for row in rows]
    if "pmos" in kinds and any(kind != "pmos" for kind in kinds[kinds.index("pmos"):]):
        raise LayoutError("pmos rows must lie above every nmos and res row, in one well")


def body_gap(lower, upper, rules):
    """Least distance between the drawn extents of two neighbouring rows."""
    if lower is None or upper is None or lower.kind != upper.kind:
        well = rules.nm("NW.c") + rules.nm("NW.d")
        implant = max(rules.nm("pSD.c"), rules.nm("pSD.i")) + rules.nm("pSD.d")
        return snap(max(well, implant), rules.nm("grid"))
    return rules.nm("Act.b")


# ---------------------------------------------------------------- stack -----
def stack(rows, channels, plan, rules, pitches, planned):
    """Rows and channels bottom to top; returns the rows in place and the y
    of the top tap."""
    placed = []
    band = rim(rules) + band_height(rules)
    for channel in channels:
        channel.slots = order_slots(channel, plan.pairs, pitches, plan.quiet, planned)
    floor = band + pitches.space1
    for index, row in enumerate(rows):
        channel = channels[index]
        beside_res = index and (row.kind == "res" or placed[-1].kind == "res")
        if beside_res:
            floor += pitches.space1
        clear = (0, 0) if beside_res else outer_room(channel, pitches)
        channel.base = floor + clear[0] + pitches.landing
        top = channel.base + (channel.size - 1) * pitches.pitch + pitches.landing + clear[1] if channel.size \
            else floor
        lower = placed[-1] if placed else None
        gap = body_gap(lower, row, rules)
        below = (lower.top, active_span(lower)[1]) if lower else (band, band)
        bottom = max(top, below[0] + gap, below[1] + gap - (active_span(row)[0] - row.bottom))
        if beside_res:
            bottom += pitches.space1
        dy = snap(bottom - row.bottom, pitches.grid)
        placed.append(row.moved(0, dy))
        floor = placed[-1].top
    channel = channels[-1]
    if placed[-1].kind == "res":
        floor += pitches.space1
    channel.base = floor + pitches.landing
    if channel.size:
        last = channel.base + (channel.size - 1) * pitches.pitch
        top = max(last + pitches.landing + pitches.space1, last + pitches.track // 2 + rules.nm("M2.e"))
    else:
        top = floor
    last = placed[-1]
    top = max(top, last.top + body_gap(last, None, rules),
              active_span(last)[1] + body_gap(last, None, rules))
    return placed, snap(top, pitches.grid)


def rebuild_pins(rows, channels):
    channels[0].upper = [p for p in rows[0].pins if p.facing == "below"]
    for index in range(1, len(rows)):
        channels[index].lower = [p for p in rows[index - 1].pins if p.facing == "above"]
        channels[index].upper = [p for p in rows[index].pins if p.facing == "below"]
    channels[-1].lower = [p for p in rows[-1].pins if p.facing == "above"]


# ---------------------------------------------------------------- rails -----
def band_height(rules):
    return rules.nm("Cnt.a") + 2 * rules.nm("Cnt.c")


def contact_line(canvas, x0, x1, yc, rules):
    cnt, space, grid = rules.nm("Cnt.a"), rules.nm("Cnt.b"), rules.nm("grid")
    count = (x1 - x0 + space) // (cnt + space)
    span = count * cnt + (count - 1) * space
    start = x0 + ((x1 - x0 - span) // 2 // grid) * grid
    bottom, top = around(yc, cnt, grid)
    for index in range(count):
        left = start + index * (cnt + space)
        canvas.add("Cont", left, bottom, left + cnt, top)


def rim(rules):
    return snap(max(rules.nm("pSD.c1"), (rules.nm("pSD.a") - band_height(rules) + 1) // 2), rules.nm("grid"))


def draw_band(canvas, net, x0, x1, y0, metal, rules, pitches, gaps):
    """Tap diffusion under a Metal1 rail, with the Metal2 pin over it."""
    height = band_height(rules)
    inset = rules.nm("NW.e") if net == "VDD" else rim(rules)
    canvas.add("Activ", x0 + inset, y0, x1 - inset, y0 + height)
    contact_line(canvas, x0 + inset + rules.nm("Cnt.c"), x1 - inset - rules.nm("Cnt.c"), y0 + height // 2, rules)
    canvas.add("Metal1", x0, metal[0], x1, metal[1], net)
    if net == "VSS":
        grow = rim(rules)
        canvas.add("pSD", x0 + inset - grow, y0 - grow, x1 - inset + grow, y0 + height + grow)
    pieces = []
    start = x0
    for low, high in sorted(gaps) + [(x1, x1)]:
        if low - start > 2 * pitches.via:
            pieces.append((start, low))
        start = high
    step = 4 * pitches.via
    for low, high in pieces:
        canvas.add("Metal2", low, metal[0], high, metal[1], net)
        canvas.add("Metal2.pin", low, metal[0], high, metal[1], net)
        for x in range(low + step // 2, high - pitches.via, step):
            add_via(canvas, snap(x, pitches.grid), y0 + height // 2, pitches)
    if not pieces:
        raise LayoutError(f"no room for the {net} pin on its rail")
    return pieces


@dataclass
class Frame:
    """Heights of the rails and wells, from the stacked rows."""
    low_band: int            # bottom of the VSS tap
    top_band: int            # bottom of the VDD tap
    band: int
    ceiling: int             # top of the cell
    well_bottom: int

    @classmethod
    def of(cls, rows, top_band, rules):
        band = band_height(rules)
        wells = [active_span(row)[0] - rules.nm("NW.c") for row in rows if row.kind == "pmos"]
        return cls(rim(rules), top_band, band, top_band + band + rules.nm("NW.e"),
                   min(wells + [top_band - rules.nm("NW.e")]))

    def rail_ends(self, rules):
        substrate = snap(self.well_bottom - rules.nm("NW.f") - self.band, rules.nm("grid"))
        return {"VSS": (0, substrate), "VDD": (self.top_band, self.ceiling)}


def draw_rails(canvas, frame, routed, rules, pitches):
    """The VSS and VDD taps under their rails, with the Metal2 pins."""
    x0, x1 = routed.extent
    pieces = draw_band(canvas, "VSS", x0, x1, frame.low_band, (0, frame.low_band + frame.band), rules, pitches,
                       routed.gaps["bottom"])
    routed.ports["VSS"] = [(low, 0, high, frame.low_band + frame.band) for low, high in pieces]
    pieces = draw_band(canvas, "VDD", x0, x1, frame.top_band, (frame.top_band, frame.ceiling), rules, pitches,
                       routed.gaps["top"])
    routed.ports["VDD"] = [(low, frame.top_band, high, frame.ceiling) for low, high in pieces]


def draw_wells(canvas, rows, frame, extent, rules):
    canvas.add("NWell", extent[0], frame.well_bottom, extent[1], frame.ceiling)
    actives = [a for row in rows if row.kind == "pmos" for a in row.actives]
    if actives:
        extra = max(rules.nm("pSD.c"), rules.nm("pSD.i"))
        canvas.add("pSD", min(a[0] for a in actives) - extra, min(a[1] for a in actives) - extra,
                   max(a[2] for a in actives) + extra, max(a[3] for a in actives) + extra)


def draw_stripes(canvas, straps, floor, ceiling, rules):
    """Substrate taps under the VSS straps, so that the rows far from the
    bottom rail are tied from the sides."""
    stripes = []
    height = band_height(rules)
    grid = rules.nm("grid")
    for strap in straps:
        if strap.net != "VSS":
            continue
        top = min(strap.high, ceiling) - rules.nm("Cnt.c")
        bottom = max(strap.low, floor)
        if top - bottom < 2 * height:
            continue
        left, right = around(strap.x, height, grid)
        canvas.add("Activ", left, bottom, right, top)
        contact_column(canvas, strap.x, bottom + rules.nm("Cnt.b"), top, rules, rules.nm("Cnt.c"))
        grow = rim(rules)
        canvas.add("pSD", left - grow, bottom - grow, right + grow, top + grow)
        stripes.append((left, bottom, right, top))
    return stripes


def check_tie_reach(rows, band, top_band, stripes, rules):
    for row in rows:
        for x0, y0, x1, y1 in row.actives:
            if row.kind == "pmos":
                reach, limit = top_band - y0, rules.nm("LU.a")
            else:
                reach, limit = y1 - band, rules.nm("LU.b")
                for left, bottom, right, top in stripes:
                    if bottom <= y0 and y1 <= top:
                        reach = min(reach, max(x0 - right, left - x1, 0) + (x1 - x0))
            if reach > limit:
                raise LayoutError(f"a {row.kind} device lies {reach} nm from its tap, more than {limit} nm")


# ---------------------------------------------------------------- block -----
def build_block(params, devices, rules):
    """The block, built again with a street for every net whose straps found
    no room beside the tracks that share its slot, reaching the tracks on
    each side of the missing straps."""
    wide = {}
    for _ in range(4):
        try:
            return build_once(params, devices, rules, dict(wide))
        except Unrouted as error:
            grown = dict(wide)
            for net, found in error.landings.items():
                known = wide.get(net, frozenset())
                grown[net] = None if found is None or known is None else known | found
            if grown == wide:
                raise LayoutError(str(error)) from None
            wide = grown
    raise LayoutError(f"no room for straps of {', '.join(sorted(wide))}")


def build_once(params, devices, rules, wide):
    pitches = Pitches.from_rules(rules)
    pairs = [tuple(pair) for pair in params.get("matched", [])]
    rows = assemble(params, devices, rules)
    check_wells(rows)
    channels = plan_channels(rows, params, pairs, pitches)
    sides = port_sides(params, pairs)
    plan = Plan(pairs=pairs, quiet=Quiet(params.get("quiet", []), params.get("shield", [])), wide=wide, sides=sides,
                half=max(-min(row.canvas.bbox()[0] for row in rows if row.kind != "res"), 0),
                chosen=port_channels(channels, sides, pairs), streets=dict(params.get("streets", {})))
    rows, top_band = stack(rows, channels, plan, rules, pitches, planner(plan))
    rebuild_pins(rows, channels)
    frame = Frame.of(rows, top_band, rules)
    plan.rail_ends, plan.ceiling = frame.rail_ends(rules), frame.ceiling
    channels[0].rail_y = frame.low_band + frame.band
    channels[-1].rail_y = frame.top_band

    canvas = Canvas()
    for row in rows:
        canvas.merge(row.canvas)
    routed = route(canvas, rows, channels, plan, pitches)
    draw_rails(canvas, frame, routed, rules, pitches)
    draw_wells(canvas, rows, frame, routed.extent, rules)
    stripes = draw_stripes(canvas, routed.straps, frame.low_band + frame.band,
                           frame.well_bottom - rules.nm("NW.f"), rules)
    check_tie_reach(rows, frame.low_band + frame.band, frame.top_band, stripes, rules)
    for port, boxes in routed.ports.items():
        for box in boxes:
            if port not in ("VSS", "VDD"):
                canvas.add("Metal2.pin", *box, port)
            canvas.label("Metal2.pin", (box[0] + box[2]) // 2, (box[1] + box[3]) // 2, port)
    return finish(params, canvas, rows, routed, pitches.grid)


def finish(params, canvas, rows, routed, grid):
    """The block with its origin at the lower left of its boundary."""
    x0, y0, x1, y1 = canvas.bbox()
    x0, y0, x1 = min(x0, routed.extent[0]), (y0 // grid) * grid, max(x1, routed.extent[1])
    shifted = Canvas()
    shifted.merge(canvas, -x0, -y0)
    size = (x1 - x0, y1 - y0)
    shifted.add("prBoundary", 0, 0, *size)
    shifted.check_grid(grid)
    ports = {name: [(a - x0, b - y0, c - x0, d - y0) for a, b, c, d in boxes]
             for name, boxes in routed.ports.items()}
    centroids = {name: (x - x0, y - y0) for row in rows for name, (x, y) in row.centroids.items()}
    fingers = {name: count for row in rows for name, count in row.fingers.items()}
    listed = [tuple(group["pair"]) for spec in params["row"] for group in spec["groups"] if "pair" in group]
    return Block(params["cell"], shifted, size, ports, centroids, fingers, listed)
