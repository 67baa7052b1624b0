# ============================================================================
# cell.py   rows, guard rings, channels and spine of a block
# ============================================================================
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .canvas import Canvas, around
from .devices import LayoutError, Terminal, contact_column, draw_strip, gate_centres, stub_width
from .placement import diffusions, pair_order, with_dummies

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
RESISTORS = {"rppd"}
RAILS = {"nmos": "VSS", "pmos": "VDD", "res": "VSS"}


def snap(value, grid):
    return -(-value // grid) * grid


# ---------------------------------------------------------------- params ----
def read_params(path):
    path = Path(path)
    try:
        params = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise LayoutError(f"{path}: not found") from None
    except tomllib.TOMLDecodeError as error:
        raise LayoutError(f"{path}: {error}") from None
    for key in ("cell", "ports", "device", "row"):
        if key not in params:
            raise LayoutError(f"{path}: no {key}")
    if not isinstance(params["cell"], str):
        raise LayoutError(f"{path}: cell must be a name")
    for key in ("ports", "outputs"):
        names = params.get(key, [])
        if not isinstance(names, list) or not all(isinstance(name, str) and name for name in names):
            raise LayoutError(f"{path}: {key} must be a list of names")
    matched = params.get("matched", [])
    if not isinstance(matched, list) or not all(
            isinstance(pair, list) and len(pair) == 2 and all(isinstance(net, str) and net for net in pair)
            and pair[0] != pair[1] for pair in matched):
        raise LayoutError(f"{path}: matched must be a list of net pairs")
    if not isinstance(params["device"], list) or not all(isinstance(entry, dict) for entry in params["device"]):
        raise LayoutError(f"{path}: device must be a list of tables")
    if not isinstance(params["row"], list) or not all(isinstance(row, dict) for row in params["row"]):
        raise LayoutError(f"{path}: row must be a list of tables")
    devices = {}
    for entry in params["device"]:
        name = entry.get("name")
        model = entry.get("model")
        if model in MODELS:
            needed = {"name", "model", "w", "l", "fingers", "d", "g", "s", "b"}
        elif model in RESISTORS:
            needed = {"name", "model", "w", "l", "segments", "a", "b"}
        else:
            raise LayoutError(f"{path}: device {name} has unknown model {model!r}")
        if set(entry) != needed:
            raise LayoutError(f"{path}: device {name} needs exactly {', '.join(sorted(needed))}")
        for key in ("w", "l"):
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise LayoutError(f"{path}: device {name} has a garbled {key}")
        for key in needed - {"w", "l", "fingers", "segments", "model"}:
            if not isinstance(entry[key], str) or not entry[key]:
                raise LayoutError(f"{path}: device {name} has a garbled {key}")
        count = entry.get("fingers", entry.get("segments"))
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise LayoutError(f"{path}: device {name} has a garbled finger count")
        if name in devices:
            raise LayoutError(f"{path}: device {name} is listed twice")
        devices[name] = dict(entry)
    placed = []
    for row in params["row"]:
        if row.get("kind") not in RAILS:
            raise LayoutError(f"{path}: row of unknown kind {row.get('kind')!r}")
        groups = row.get("groups")
        if set(row) != {"kind", "groups"} or not isinstance(groups, list) or not groups \
                or not all(isinstance(group, dict) for group in groups):
            raise LayoutError(f"{path}: a row needs exactly a kind and a list of groups")
        for group in groups:
            names = group.get("pair") or group.get("devices")
            if not isinstance(names, list) or not names or set(group) - {"pair", "devices"} or len(group) != 1 \
                    or not all(isinstance(name, str) for name in names):
                raise LayoutError(f"{path}: garbled group {group}")
            if "pair" in group and len(names) != 2:
                raise LayoutError(f"{path}: pair {names} needs two devices")
            for name in names:
                if name not in devices:
                    raise LayoutError(f"{path}: row names unknown device {name}")
                device = devices[name]
                kind = MODELS.get(device["model"], "res")
                if kind != row["kind"]:
                    raise LayoutError(f"{path}: {name} ({device['model']}) in a {row['kind']} row")
                if kind != "res" and device["b"] != RAILS[kind]:
                    raise LayoutError(f"{path}: {name} bulk {device['b']} is not {RAILS[kind]}")
                placed.append(name)
    missing = set(devices) - set(placed)
    if missing or len(placed) != len(set(placed)):
        raise LayoutError(f"{path}: devices placed not exactly once: {sorted(missing) or placed}")
    return params, devices


# ---------------------------------------------------------------- blocks ----
@dataclass
class Row:
    kind: str
    canvas: Canvas = field(default_factory=Canvas)
    terminals: list = field(default_factory=list)
    width: int = 0
    top: int = 0        # top of the tallest gate head
    bottom: int = 0     # bottom of the drawn devices
    actives: list = field(default_factory=list)
    centroids: dict = field(default_factory=dict)
    fingers: dict = field(default_factory=dict)


def finger_size(device, rules):
    width = round(device["w"] * 1000 / device["fingers"])
    grid = rules.nm("grid")
    if width % grid:
        raise LayoutError(f"{device['name']}: finger width {width} nm is off the grid")
    return width, round(device["l"] * 1000)


def place_mos_row(kind, groups, devices, rules):
    row = Row(kind)
    gap = 2 * rules.nm("Act.b")
    x = 0
    for group in groups:
        names = group.get("pair") or group["devices"]
        sizes = {finger_size(devices[name], rules) for name in names}
        if len(sizes) != 1:
            raise LayoutError(f"group {names} mixes finger sizes {sorted(sizes)}")
        width, length = sizes.pop()
        if "pair" in group:
            first, second = names
            strips = []
            for order in pair_order(devices[first]["fingers"], devices[second]["fingers"]):
                gates = [first if letter == "A" else second for letter in order]
                strips += [with_dummies(strip) for strip in diffusions(gates, devices)]
        else:
            gates = [name for name in names for _ in range(devices[name]["fingers"])]
            strips = diffusions(gates, devices)
        positions = {name: [] for name in names}
        for strip in strips:
            canvas, terminals, (total, top) = draw_strip(rules, strip, width, length)
            row.canvas.merge(canvas, x, 0)
            row.terminals += [Terminal(t.net, t.x + x, t.y, t.side) for t in terminals]
            row.actives.append((x, 0, x + total, width))
            row.top = max(row.top, top)
            row.bottom = min(row.bottom, -rules.nm("Gat.c"))
            for gate, centre in zip(strip, gate_centres(rules, len(strip), length)):
                if gate.device is not None:
                    positions[gate.device].append((x + centre, width / 2))
            x += total + gap
        for name in names:
            places = positions[name]
            row.fingers[name] = len(places)
            row.centroids[name] = (sum(p[0] for p in places) / len(places), sum(p[1] for p in places) / len(places))
    row.width = x - gap
    return row


def place_res_row(groups, devices, rules):
    """rppd bodies standing in y, in series through Metal1 jumpers at alternate ends."""
    row = Row("res")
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
            length = round(device["l"] * 1000 / device["segments"])
            length = snap(length, grid)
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
            for index, net in ((0, nets[0]), (count - 1, nets[-1])):
                bottom_pad = pads[index][0]
                xc = (bottom_pad[0] + bottom_pad[2]) // 2
                row.terminals.append(Terminal(net, xc, bottom_pad[1], "sd"))
            row.actives.append((x_first - margin, -head, x_last + margin, length + head))
            row.top = max(row.top, length + head)
            row.bottom = min(row.bottom, -head)
            row.width = x_last + margin
            x = row.width + rules.nm("EXTB.c") + margin
    return row


# ---------------------------------------------------------------- block -----
@dataclass
class Block:
    name: str
    canvas: Canvas
    size: tuple
    ports: dict
    centroids: dict
    fingers: dict
    pairs: list


def contact_line(canvas, x0, x1, yc, rules):
    """Contacts along x, centred at yc, filling x0..x1."""
    cnt, space = rules.nm("Cnt.a"), rules.nm("Cnt.b")
    count = (x1 - x0 + space) // (cnt + space)
    span = count * cnt + (count - 1) * space
    start = x0 + snap((x1 - x0 - span) // 2 - rules.nm("grid") + 1, rules.nm("grid"))
    for index in range(count):
        left = start + index * (cnt + space)
        bottom, top = around(yc, cnt, rules.nm("grid"))
        canvas.add("Cont", left, bottom, left + cnt, top)


def draw_ring(canvas, inner, kind, rules):
    """Closed tap ring around inner = (x0, y0, x1, y1), fully contacted."""
    x0, y0, x1, y1 = inner
    band = rules.nm("Cnt.a") + 2 * rules.nm("Cnt.c")
    rail = RAILS[kind]
    outer = (x0 - band, y0 - band, x1 + band, y1 + band)
    sides = [(outer[0], outer[1], outer[2], y0), (outer[0], y1, outer[2], outer[3]),
             (outer[0], y0, x0, y1), (x1, y0, outer[2], y1)]
    for side in sides:
        canvas.add("Activ", *side)
        canvas.add("Metal1", *side, rail)
    for yc in (y0 - band // 2, y1 + band // 2):
        contact_line(canvas, outer[0] + rules.nm("Cnt.c"), outer[2] - rules.nm("Cnt.c"), yc, rules)
    for xc in (x0 - band // 2, x1 + band // 2):
        keep = rules.nm("Cnt.b") - rules.nm("Cnt.c")
        contact_column(canvas, xc, y0 + keep, y1 - keep, rules, 0)
    if kind in ("nmos", "res"):
        grow = max(rules.nm("pSD.c1"), (rules.nm("pSD.a") - band + 1) // 2)
        rim = (outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
        cut = (x0 + grow, y0 + grow, x1 - grow, y1 - grow)
        canvas.add("pSD", rim[0], rim[1], rim[2], cut[1])
        canvas.add("pSD", rim[0], cut[3], rim[2], rim[3])
        canvas.add("pSD", rim[0], cut[1], cut[0], cut[3])
        canvas.add("pSD", cut[2], cut[1], rim[2], cut[3])
        return outer, outer
    well = rules.nm("NW.e")
    return outer, (outer[0] - well, outer[1] - well, outer[2] + well, outer[3] + well)


def track_order(nets, rail, matched, flip=False):
    """Track nets of a channel, from the devices outward.

    Each net of a matched pair lies between two rail tracks, so both nets see
    the same neighbours and not each other. The stubs of the outer net cross
    the inner one, so flip swaps the two in alternate channels. Every other
    net lies beyond the pairs, so its stubs cross both nets of a pair or
    neither.
    """
    pairs = [pair[::-1] if flip else pair for pair in matched if pair[0] in nets and pair[1] in nets]
    paired = {net for pair in pairs for net in pair}
    order = [rail] if pairs or rail in nets else []
    for first, second in pairs:
        order += [first, rail, second, rail]
    return order + sorted(nets - paired - {rail})


def trunk_order(nets, matched):
    """Spine trunks from the core outward: each net of a pair between rails, then the rest."""
    pairs = [pair for pair in matched if pair[0] in nets and pair[1] in nets]
    paired = {net for pair in pairs for net in pair}
    rails = [rail for rail in ("VSS", "VDD") if rail in nets]
    order = []
    for first, second in pairs:
        order += rails[:1] + [first] + rails[-1:] + [second]
    if pairs and rails:
        order.append(rails[0])
    order += sorted(nets - paired - set(rails))
    return order + [rail for rail in rails if rail not in order]


def build_block(params, devices, rules):
    grid = rules.nm("grid")
    via = rules.nm("V1.a")
    cap2 = rules.nm("M2.c1")
    cap1 = rules.nm("V1.c1")
    track_width = max(rules.nm("M2.a"), via + 2 * rules.nm("M2.c"))
    track_pitch = snap(max(track_width + rules.nm("M2.b"), via + rules.nm("V1.b")), grid)
    stub = stub_width(rules)
    trunk_pitch = snap(stub + rules.nm("M1.b"), grid)
    band = rules.nm("Cnt.a") + 2 * rules.nm("Cnt.c")
    row_gap = snap(max(rules.nm("NW.e") + rules.nm("NW.f") + rules.nm("Act.b"), rules.nm("NW.b")), grid)
    min_track = snap(-(-round(rules.um("M2.d") * 1e6) // track_width), grid)
    matched = [tuple(pair) for pair in params.get("matched", [])]
    pSD_rim = rules.nm("pSD.c1")
    clear_mos = snap(max(rules.nm("pSD.j"), rules.nm("pSD.d")) + pSD_rim, grid)
    clear_mos = max(clear_mos, snap(rules.nm("pSD.d1") + rules.nm("pSD.i"), grid))
    clear_res = snap(rules.nm("EXTB.c") + max(rules.nm("Rppd.d"), rules.nm("Rppd.b")) + pSD_rim, grid)
    clear_track = snap(via // 2 + cap1 - track_width // 2 + rules.nm("M1.b"), grid)

    canvas = Canvas()
    tracks = []        # dicts: net, channel, y, lo, hi, vias
    wells = []
    rings = []
    centroids, fingers = {}, {}
    y_cursor = 0

    for row_index, spec in enumerate(params["row"]):
        kind = spec["kind"]
        if kind == "res":
            row = place_res_row(spec["groups"], devices, rules)
        else:
            row = place_mos_row(kind, spec["groups"], devices, rules)
        rail = RAILS[kind]
        clear = clear_res if kind == "res" else clear_mos
        local = Canvas()
        local.merge(row.canvas)

        # channels, below for diffusions and above for gates
        row_tracks = []
        for side, step in (("sd", -1), ("gate", 1)):
            ends = [t.y for t in row.terminals if t.side == side]
            nets = {t.net for t in row.terminals if t.side == side} | ({rail} if side == "sd" else set())
            if side == "sd":
                start = min([row.bottom] + ends) - via // 2 - cap1
            else:
                start = max([row.top] + ends) + via // 2 + cap1
            flip = (row_index + (side == "gate")) % 2 == 1
            for index, net in enumerate(track_order(nets, rail, matched, flip)):
                row_tracks.append({"net": net, "channel": (row_index, side), "y": start + step * index * track_pitch,
                                   "vias": []})
        # stubs of a matched pair all run to the outer of its two tracks, so
        # both nets have the same Metal1 and cross the same tracks
        reach = {}
        for side in ("sd", "gate"):
            own = {t["net"]: t["y"] for t in row_tracks if t["channel"][1] == side and t["net"] != rail}
            for first, second in matched:
                if first in own and second in own:
                    outer_y = (min if side == "sd" else max)(own[first], own[second])
                    reach[(side, first)] = reach[(side, second)] = outer_y
        for terminal in row.terminals:
            track = next(t for t in row_tracks if t["channel"][1] == terminal.side and t["net"] == terminal.net)
            y = reach.get((terminal.side, terminal.net), track["y"])
            left, right = around(terminal.x, stub, grid)
            if terminal.side == "sd":
                local.add("Metal1", left, y - via // 2 - cap1, right, terminal.y, terminal.net)
            else:
                local.add("Metal1", left, terminal.y, right, y + via // 2 + cap1, terminal.net)
            track["vias"].append(terminal.x)

        # ring and wells
        ys = [t["y"] for t in row_tracks]
        low = min(min(ys) - track_width // 2 - clear_track, row.bottom - clear)
        high = max(max(ys) + track_width // 2 + clear_track, row.top + clear)
        inner = (-clear, low, row.width + clear, high)
        tie_reach = rules.nm("LU.a" if kind == "pmos" else "LU.b")
        for x0, y0, x1, y1 in row.actives:
            nearest = min(x0 - inner[0], inner[2] - x1, y0 - inner[1], inner[3] - y1)
            if max(x1 - x0, y1 - y0) / 2 + nearest > tie_reach:
                raise LayoutError(f"a {kind} device lies more than {tie_reach} nm from its tap ring")
        outer, extent = draw_ring(local, inner, kind, rules)
        if kind == "pmos":
            xs = [a[0] for a in row.actives] + [a[2] for a in row.actives]
            ys = [a[1] for a in row.actives] + [a[3] for a in row.actives]
            grow = max(rules.nm("pSD.c"), rules.nm("pSD.i"))
            local.add("pSD", min(xs) - grow, min(ys) - grow, max(xs) + grow, max(ys) + grow)
        for track in row_tracks:
            if track["net"] == rail:
                track["vias"].append(-clear - band // 2)

        # into cell coordinates, ring outer edges at x = 0
        dx, dy = -outer[0], y_cursor - extent[1]
        canvas.merge(local, dx, dy)
        for track in row_tracks:
            track["y"] += dy
            track["vias"] = [x + dx for x in track["vias"]]
            track["lo"] = around(min(track["vias"]), via, grid)[0] - cap2
            track["hi"] = around(max(track["vias"]), via, grid)[1] + cap2
            tracks.append(track)
        moved = tuple(v + d for v, d in zip(extent, (dx, dy, dx, dy)))
        rings.append((kind, moved))
        if kind == "pmos":
            wells.append(moved)
        for name, (x, y) in row.centroids.items():
            centroids[name] = (x + dx, y + dy)
        fingers.update(row.fingers)
        y_cursor = moved[3] + row_gap

    # wells, bridged between neighbouring pMOS rows
    for well in wells:
        canvas.add("NWell", *well)
    for (kind, below), (other, above) in zip(rings, rings[1:]):
        if kind == other == "pmos":
            canvas.add("NWell", max(below[0], above[0]), below[3], min(below[2], above[2]), above[1])

    # spine: Metal1 trunks for nets in more than one channel, left of the wells
    channels = {}
    for track in tracks:
        channels.setdefault(track["net"], set()).add(track["channel"])
    spread = {net for net, places in channels.items() if len(places) > 1}
    edge = min(0, canvas.bbox()[0]) - rules.nm("M1.b") - stub
    trunks = [(net, edge - index * trunk_pitch) for index, net in enumerate(trunk_order(spread, matched))]
    span = {}
    for net, _ in trunks:
        ys = [track["y"] for track in tracks if track["net"] == net]
        span[net] = (min(ys), max(ys))
    for first, second in matched:
        if first in span and second in span:
            span[first] = span[second] = (min(span[first][0], span[second][0]), max(span[first][1], span[second][1]))
    for index, (net, x) in enumerate(trunks):
        low, high = span[net]
        for neighbour, _ in trunks[max(0, index - 1):index + 2]:
            if net in ("VSS", "VDD") and neighbour not in ("VSS", "VDD"):
                low, high = min(low, span[neighbour][0]), max(high, span[neighbour][1])
        left, right = around(x, stub, grid)
        canvas.add("Metal1", left, low - via // 2 - cap1, right, high + via // 2 + cap1, net)
        for track in tracks:
            if track["net"] == net:
                track["lo"] = min(track["lo"], around(x, via, grid)[0] - cap2)
                track["vias"].append(x)

    # ports at the right edge
    right = canvas.bbox()[2]
    ports = {}
    for port in params["ports"]:
        partner = next((a if b == port else b for a, b in matched if port in (a, b)), None)
        candidates = [t for t in tracks if t["net"] == port]
        both = [t for t in candidates if any(o["net"] == partner and o["channel"] == t["channel"] for o in tracks)]
        if not candidates:
            raise LayoutError(f"port {port} has no track")
        track = min(both or candidates, key=lambda t: (t["channel"], t["y"]))
        track["hi"] = right
        ports[port] = (right - 2 * track_pitch, track["y"] - track_width // 2, right, track["y"] + track_width // 2)

    # matched nets get tracks of one length in every channel
    for first, second in matched:
        for track in tracks:
            if track["net"] != first:
                continue
            other = next((t for t in tracks if t["net"] == second and t["channel"] == track["channel"]), None)
            if other is not None:
                for key, pick in (("lo", min), ("hi", max)):
                    track[key] = other[key] = pick(track[key], other[key])

    for track in tracks:
        hi = max(track["hi"], track["lo"] + min_track)
        y = track["y"]
        canvas.add("Metal2", track["lo"], y - track_width // 2, hi, y + track_width // 2, track["net"])
        for x in track["vias"]:
            left, right_edge = around(x, via, grid)
            bottom, top = around(y, via, grid)
            canvas.add("Via1", left, bottom, right_edge, top)
    for port, box in ports.items():
        canvas.add("Metal2.pin", *box, port)
        canvas.label("Metal2.pin", (box[0] + box[2]) // 2, (box[1] + box[3]) // 2, port)

    # origin at the lower left of the boundary
    x0, y0, x1, y1 = canvas.bbox()
    x0, y0 = (x0 // grid) * grid, (y0 // grid) * grid
    shifted = Canvas()
    shifted.merge(canvas, -x0, -y0)
    size = (x1 - x0, y1 - y0)
    shifted.add("prBoundary", 0, 0, *size)
    ports = {name: (a - x0, b - y0, c - x0, d - y0) for name, (a, b, c, d) in ports.items()}
    centroids = {name: (x - x0, y - y0) for name, (x, y) in centroids.items()}
    shifted.check_grid(grid)
    pairs = [tuple(group["pair"]) for spec in params["row"] for group in spec["groups"] if "pair" in group]
    return Block(params["cell"], shifted, size, ports, centroids, fingers, pairs)
