# ============================================================================
# devices.py   MOS strips, taps, guard rings and rppd bodies
# ============================================================================
from dataclasses import dataclass

from .canvas import Canvas, LayoutError, around


@dataclass(frozen=True)
class Gate:
    device: str          # None for a dummy
    net: str
    left: str
    right: str


@dataclass(frozen=True)
class Terminal:
    net: str
    x: int               # centre of the Metal1 stub
    y: int               # end of the stub already drawn
    side: str            # "sd" below the strip, "gate" above it


def contact_count(length, rules):
    cnt, space, enclosure = rules.nm("Cnt.a"), rules.nm("Cnt.b"), rules.nm("Cnt.c")
    return (length - 2 * enclosure + space) // (cnt + space)


def contact_column(canvas, xc, y0, y1, rules, margin):
    """Contacts centred in x at xc, filling y0..y1 with the given end margin."""
    cnt, space = rules.nm("Cnt.a"), rules.nm("Cnt.b")
    count = (y1 - y0 - 2 * margin + space) // (cnt + space)
    if count < 1:
        raise LayoutError(f"no room for a contact between {y0} and {y1}")
    span = count * cnt + (count - 1) * space
    grid = rules.nm("grid")
    start = y0 + ((y1 - y0 - span) // 2 // grid) * grid
    left, right = around(xc, cnt, grid)
    for index in range(count):
        bottom = start + index * (cnt + space)
        canvas.add("Cont", left, bottom, right, bottom + cnt)
    return start, start + span


def stub_width(rules):
    return max(rules.nm("M1.a"), rules.nm("Cnt.a") + 2 * rules.nm("M1.c"),
               rules.nm("V1.a") + 2 * rules.nm("V1.c"))


def strip_pitch(rules, length):
    return length + 2 * rules.nm("Cnt.f") + rules.nm("Cnt.a")


def strip_end(rules):
    return max(rules.nm("Act.c"), rules.nm("Cnt.c") + rules.nm("Cnt.a") + rules.nm("Cnt.f"))


def strip_width(rules, count, length):
    return 2 * strip_end(rules) + count * length + (count - 1) * (strip_pitch(rules, length) - length)


def draw_strip(rules, gates, width, length):
    """One Activ strip of fingers, origin at its lower left corner.

    Returns the canvas and the terminals: a Metal1 stub on every diffusion
    column running down from the contacts, and one on every gate head running
    up from its contact.
    """
    if width < max(rules.nm("Act.a"), rules.nm("Cnt.a") + 2 * rules.nm("Cnt.c")):
        raise LayoutError(f"finger width {width} nm leaves no room for a contact")
    if length < rules.nm("Gat.a"):
        raise LayoutError(f"gate length {length} nm is below Gat.a")
    canvas = Canvas()
    terminals = []
    end = strip_end(rules)
    pitch = strip_pitch(rules, length)
    stub = stub_width(rules)
    grid = rules.nm("grid")
    cnt = rules.nm("Cnt.a")
    total = strip_width(rules, len(gates), length)
    canvas.add("Activ", 0, 0, total, width)

    # diffusion columns
    columns = [end - rules.nm("Cnt.f") - cnt // 2]
    columns += [end + index * pitch + length + (pitch - length) // 2 for index in range(len(gates) - 1)]
    columns.append(total - columns[0])
    nets = [gates[0].left] + [gate.right for gate in gates]
    for index in range(len(gates) - 1):
        if gates[index].right != gates[index + 1].left:
            raise LayoutError(f"diffusion {index + 1} is both {gates[index].right} and {gates[index + 1].left}")
    strap_top = 0
    for xc, net in zip(columns, nets):
        bottom, top = contact_column(canvas, xc, 0, width, rules, rules.nm("Cnt.c"))
        strap_top = top + rules.nm("M1.c1")
        left, right = around(xc, stub, grid)
        canvas.add("Metal1", left, bottom - rules.nm("M1.c1"), right, strap_top, net)
        terminals.append(Terminal(net, xc, bottom - rules.nm("M1.c1"), "sd"))

    # gates and their heads
    pad = cnt + 2 * rules.nm("Cnt.d")
    if pitch - max(pad, length) < rules.nm("Gat.b"):
        raise LayoutError(f"gate heads of {length} nm fingers are closer than Gat.b")
    contact_bottom = max(width + rules.nm("Cnt.e"), width + rules.nm("Gat.d") + rules.nm("Cnt.d"),
                         strap_top + rules.nm("M1.b") + rules.nm("M1.c1"))
    contact_bottom = -(-contact_bottom // grid) * grid
    pad_bottom = contact_bottom - rules.nm("Cnt.d")
    pad_top = contact_bottom + cnt + rules.nm("Cnt.d")
    heads = []
    for index, gate in enumerate(gates):
        x0 = end + index * pitch
        xc = x0 + length // 2
        canvas.add("GatPoly", x0, -rules.nm("Gat.c"), x0 + length, pad_bottom)
        pad_left, pad_right = around(xc, pad, grid)
        canvas.add("GatPoly", min(x0, pad_left), pad_bottom, max(x0 + length, pad_right), pad_top)
        left, right = around(xc, cnt, grid)
        canvas.add("Cont", left, contact_bottom, right, contact_bottom + cnt)
        top = contact_bottom + cnt + rules.nm("M1.c1")
        left, right = around(xc, stub, grid)
        canvas.add("Metal1", left, contact_bottom - rules.nm("M1.c1"), right, top, gate.net)
        outer = {0: (columns[0], nets[0]), len(gates) - 1: (columns[-1], nets[-1])}.get(index)
        if gate.device is None and outer is not None and outer[1] == gate.net:
            # a dummy at a strip end ties its gate to its outer diffusion
            column_left, column_right = around(outer[0], stub, grid)
            canvas.add("Metal1", column_left, strap_top - rules.nm("M1.c1"), column_right, top, gate.net)
            canvas.add("Metal1", min(column_left, left), contact_bottom - rules.nm("M1.c1"),
                       max(column_right, right), top, gate.net)
            continue
        heads.append((gate.net, xc, left, right, top))

    # neighbouring gates of one net share a Metal1 bar and one terminal
    bottom = contact_bottom - rules.nm("M1.c1")
    run = []
    for head in heads + [None]:
        if run and (head is None or head[0] != run[-1][0] or head[1] - run[-1][1] != pitch):
            if len(run) > 1:
                canvas.add("Metal1", run[0][2], bottom, run[-1][3], run[0][4], run[0][0])
            # the terminal stands at the middle of the bar, so that a strip
            # drawn end for end puts it at the mirrored place
            centre = (run[0][1] + run[-1][1]) // 2 // grid * grid
            terminals.append(Terminal(run[0][0], centre, run[0][4], "gate"))
            run = []
        if head is not None:
            run.append(head)
    return canvas, terminals, (total, pad_top)


def gate_centres(rules, count, length):
    end = strip_end(rules)
    pitch = strip_pitch(rules, length)
    return [end + index * pitch + length // 2 for index in range(count)]
