# ============================================================================
# rows.py   device rows: strips, dummies, rppd bodies and flips
# ============================================================================
from dataclasses import dataclass, field

from .canvas import Canvas, LayoutError, Rect, around, snap
from .devices import Gate, draw_strip, gate_centres, strip_end, stub_width
from .placement import diffusions, pair_order, with_dummies

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
RESISTORS = {"rppd"}
RAILS = {"nmos": "VSS", "pmos": "VDD", "res": "VSS"}


@dataclass(frozen=True)
class Pin:
    net: str
    x: int
    y: int               # end of the Metal1 stub already drawn
    facing: str          # "below" or "above"


@dataclass
class Row:
    kind: str
    canvas: Canvas = field(default_factory=Canvas)
    pins: list = field(default_factory=list)
    width: int = 0
    top: int = 0         # highest drawn shape
    bottom: int = 0      # lowest drawn shape
    actives: list = field(default_factory=list)
    centroids: dict = field(default_factory=dict)
    fingers: dict = field(default_factory=dict)

    def moved(self, dx, dy):
        row = Row(self.kind, Canvas(), [Pin(p.net, p.x + dx, p.y + dy, p.facing) for p in self.pins],
                  self.width, self.top + dy, self.bottom + dy,
                  [(a + dx, b + dy, c + dx, d + dy) for a, b, c, d in self.actives],
                  {name: (x + dx, y + dy) for name, (x, y) in self.centroids.items()}, dict(self.fingers))
        row.canvas.merge(self.canvas, dx, dy)
        return row

    def flipped(self):
        """Mirror image in y about y = 0, so gates face down."""
        row = Row(self.kind, Canvas(), [Pin(p.net, p.x, -p.y, "above" if p.facing == "below" else "below")
                                        for p in self.pins],
                  self.width, -self.bottom, -self.top,
                  [(a, -d, c, -b) for a, b, c, d in self.actives],
                  {name: (x, -y) for name, (x, y) in self.centroids.items()}, dict(self.fingers))
        row.canvas.rects = [Rect(r.layer, r.x0, -r.y1, r.x1, -r.y0, r.net) for r in self.canvas.rects]
        return row


def finger_size(device, rules):
    width = round(device["w"] * 1000 / device["fingers"])
    grid = rules.nm("grid")
    if width % grid:
        raise LayoutError(f"{device['name']}: finger width {width} nm is off the grid")
    return width, round(device["l"] * 1000)


# ---------------------------------------------------------------- MOS -------
def group_strips(group, devices, rail):
    names = group.get("pair") or group["devices"]
    if "pair" in group:
        first, second = names
        strips = []
        for order in pair_order(devices[first]["fingers"], devices[second]["fingers"]):
            gates = [first if letter == "A" else second for letter in order]
            strips += [with_dummies(strip, rail) for strip in diffusions(gates, devices)]
        return strips
    count = group.get("strips", 1)
    strips = []
    for name in names:
        fingers = devices[name]["fingers"]
        if fingers % count:
            raise LayoutError(f"{name}: {fingers} fingers do not divide into {count} strips")
        for _ in range(count):
            strips += diffusions([name] * (fingers // count), devices)
    return strips


def reversed_strip(strip):
    return [Gate(gate.device, gate.net, gate.right, gate.left) for gate in reversed(strip)]


def row_order(groups, devices, rail):
    """Strips left to right, each with the names of its group.

    A split group sends its even strips to the left end and its odd strips,
    in reverse, to the right end, around every group listed after it. A
    pair's odd strips mirror its even ones, so a split pair is symmetric
    about the middle of the row, and a split group of devices draws its odd
    strips end for end, so each mirrors the one before it. A space group
    stands in the middle as an empty name list and its width in nm, or as
    one at each end where it is split.
    """
    left, middle, right = [], [], []
    for group in groups:
        if "space" in group:
            space = ((), round(group["space"] * 1000))
            if group.get("split"):
                left.append(space)
                right.insert(0, space)
            else:
                middle.append(space)
            continue
        names = group.get("pair") or group["devices"]
        if "devices" in group and group.get("split"):
            strips = [strip for name in names
                      for strip in group_strips({"devices": [name], "strips": group.get("strips", 1)}, devices, rail)]
        else:
            strips = group_strips(group, devices, rail)
        if group.get("split"):
            if len(strips) % 2:
                raise LayoutError(f"group {names} draws {len(strips)} strips and cannot be split")
            left += [(names, strip) for strip in strips[0::2]]
            if "devices" in group:
                strips = [strip if index % 2 == 0 else reversed_strip(strip) for index, strip in enumerate(strips)]
            right = [(names, strip) for strip in strips[1::2]][::-1] + right
        else:
            middle += [(names, strip) for strip in strips]
    return left + middle + right


def strip_gap(rules):
    """Space between strips that leaves a Metal1 strap room to pass between
    their outer contact columns."""
    column = strip_end(rules) - rules.nm("Cnt.f") - rules.nm("Cnt.a") // 2
    edge = column - stub_width(rules) // 2
    return snap(max(2 * rules.nm("Act.b"), stub_width(rules) + 2 * rules.nm("M1.b") - 2 * edge), rules.nm("grid"))


def place_mos_row(kind, groups, devices, rules, gap=None):
    """Strips left to right at the given gap (strip_gap by default); an
    empty group of some width holds that much room and a gap each side."""
    row = Row(kind)
    gap = strip_gap(rules) if gap is None else gap
    x = 0
    positions = {}
    for names, strip in row_order(groups, devices, RAILS[kind]):
        if not names:
            x += strip + gap
            continue
        sizes = {finger_size(devices[name], rules) for name in names}
        if len(sizes) != 1:
            raise LayoutError(f"group {names} mixes finger sizes {sorted(sizes)}")
        width, length = sizes.pop()
        canvas, terminals, (total, top) = draw_strip(rules, strip, width, length)
        row.canvas.merge(canvas, x, 0)
        row.pins += [Pin(t.net, t.x + x, t.y, "below" if t.side == "sd" else "above") for t in terminals]
        row.actives.append((x, 0, x + total, width))
        for gate, centre in zip(strip, gate_centres(rules, len(strip), length)):
            if gate.device is not None:
                positions.setdefault(gate.device, []).append((x + centre, width / 2))
        x += total + gap
    for name, places in positions.items():
        row.fingers[name] = len(places)
        row.centroids[name] = (sum(p[0] for p in places) / len(places), sum(p[1] for p in places) / len(places))
    row.width = x - gap
    row.bottom, row.top = row.canvas.bbox()[1], row.canvas.bbox()[3]
    return row


# ---------------------------------------------------------------- rppd ------
def place_res_row(groups, devices, rules):
    """rppd bodies lying along the row, stacked in y, in series through
    Metal1 jumpers at alternate ends; the first segment's end faces down
    and the last one's faces up.

    The bodies are drawn standing and then transposed."""
    standing, ends = stand_res(groups, devices, rules)
    row = Row("res")
    row.canvas.rects = [Rect(r.layer, r.y0, r.x0, r.y1, r.x1, r.net) for r in standing.canvas.rects]
    row.actives = [(y0, x0, y1, x1) for x0, y0, x1, y1 in standing.actives]
    for index, (net, (x0, y0, x1, y1)) in enumerate(ends):
        first = index % 2 == 0
        row.pins.append(Pin(net, (y0 + y1) // 2, x0 if first else x1, "below" if first else "above"))
    box = row.canvas.bbox()
    row.bottom, row.top, row.width = box[1], box[3], box[2] - box[0]
    return row


def stand_res(groups, devices, rules):
    """rppd bodies standing in y, in series, with the pads of each chain's two ends."""
    row = Row("res")
    ends = []
    grid = rules.nm("grid")
    cnt, enclosure = rules.nm("Cnt.a"), rules.nm("Cnt.d")
    salblock_space = rules.nm("Rppd.c")
    stub = stub_width(rules)
    outer = max(rules.nm("Rppd.b"), rules.nm("Rppd.d"))
    margin = max(outer, rules.nm("Sal.c"))
    x = margin
    for group in groups:
        for name in group["devices"]:
            device = devices[name]
            width = round(device["w"] * 1000)
            length = snap(round(device["l"] * 1000 / device["segments"]), grid)
            if width < rules.nm("Rppd.a") or length < rules.nm("Rppd.e"):
                raise LayoutError(f"{name}: rppd segment {width} x {length} nm is below Rppd.a or Rppd.e")
            head = salblock_space + cnt + enclosure
            pad = max(cnt + 2 * rules.nm("M1.c1"), stub)
            pitch = snap(width + max(2 * rules.nm("Sal.c") + rules.nm("M1.b"), pad - width + rules.nm("M1.b")), grid)
            count = device["segments"]
            if count % 2:
                raise LayoutError(f"{name}: an odd number of rppd segments ends at the top; use an even count")
            x_first = x
            pads = []
            for index in range(count):
                x0 = x + index * pitch
                xc = x0 + width // 2
                row.canvas.add("GatPoly", x0, -head, x0 + width, length + head)
                row.canvas.add("PolyRes", x0, 0, x0 + width, length)
                cnt_left, cnt_right = around(xc, cnt, grid)
                for y0 in (-head + enclosure, length + salblock_space):
                    row.canvas.add("Cont", cnt_left, y0, cnt_right, y0 + cnt)
                pad_left, pad_right = around(xc, pad, grid)
                bottom_pad = (pad_left, -head + enclosure - rules.nm("M1.c1"),
                              pad_right, -head + enclosure + cnt + rules.nm("M1.c1"))
                top_pad = (pad_left, length + salblock_space - rules.nm("M1.c1"),
                           pad_right, length + salblock_space + cnt + rules.nm("M1.c1"))
                pads.append((bottom_pad, top_pad))
            x_last = x + (count - 1) * pitch + width
            row.canvas.add("SalBlock", x_first - rules.nm("Sal.c"), 0, x_last + rules.nm("Sal.c"), length)
            for layer in ("pSD", "EXTBlock"):
                row.canvas.add(layer, x_first - margin, -head - outer, x_last + margin, length + head + outer)

            # series chain, ends to the channel below
            nets = [device["a"]] + [f"{name}_{index}" for index in range(1, count)] + [device["b"]]
            for index, (bottom_pad, top_pad) in enumerate(pads):
                low_net = nets[index] if index % 2 == 0 else nets[index + 1]
                high_net = nets[index + 1] if index % 2 == 0 else nets[index]
                row.canvas.add("Metal1", *bottom_pad, low_net)
                row.canvas.add("Metal1", *top_pad, high_net)
            for index in range(count - 1):
                at_top = index % 2 == 0
                left = pads[index][1 if at_top else 0]
                right = pads[index + 1][1 if at_top else 0]
                row.canvas.add("Metal1", left[0], left[1], right[2], left[3], nets[index + 1])
            ends += [(nets[0], pads[0][0]), (nets[-1], pads[-1][0])]
            row.actives.append((x_first - margin, -head - outer, x_last + margin, length + head + outer))
            row.width = x_last + margin
            x = row.width + rules.nm("EXTB.c") + margin
    return row, ends


def merged(parts, kind):
    """One row from parts already in place."""
    row = Row(kind)
    for part in parts:
        row.canvas.merge(part.canvas)
        row.pins += part.pins
        row.actives += part.actives
        row.centroids.update(part.centroids)
        row.fingers.update(part.fingers)
    box = row.canvas.bbox()
    row.bottom, row.top = box[1], box[3]
    row.width = box[2] - box[0]
    return row


def gap_of(spec, rules):
    """Strip gap of a row in nm, on the grid; None for the default."""
    if "gap" not in spec:
        return None
    gap = round(spec["gap"] * 1000)
    if gap < rules.nm("Act.b") or gap % rules.nm("grid"):
        raise LayoutError(f"strip gap {spec['gap']} um is below Act.b or off the grid")
    return gap


def place_row(spec, devices, rules):
    """The row's core part and its side part (None where it has none), unplaced."""
    if spec["kind"] == "res":
        return place_res_row(spec["groups"], devices, rules), None
    core = [group for group in spec["groups"] if group.get("column", "core") == "core"]
    side = [group for group in spec["groups"] if group.get("column", "core") == "side"]
    gap = gap_of(spec, rules)
    return (place_mos_row(spec["kind"], core, devices, rules, gap) if core else None,
            place_mos_row(spec["kind"], side, devices, rules, gap) if side else None)
