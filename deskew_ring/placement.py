# ============================================================================
# placement.py   finger orders and diffusion sharing
# ============================================================================
from .devices import Gate, LayoutError


def spread(first, second):
    """Interleave two counts of units about the middle, mirror-symmetric
    wherever one count is even."""
    if not first:
        return ["B"] * second
    if not second:
        return ["A"] * first
    half = spread(first // 2, second // 2)
    middle = {(1, 0): ["A"], (0, 1): ["B"], (1, 1): ["A", "B"]}.get((first % 2, second % 2), [])
    return half + middle + half[::-1]


def pair_order(count_a, count_b):
    """Strips of a matched pair, each a list of 'A' and 'B' fingers.

    Fingers go in units of two that share a drain, so a strip of units ends
    on the common source and each side owns the same drain area. Equal counts
    are drawn as two strips side by side, the second the first with A and B
    swapped (ABBA beside BAAB for four units each, AB beside BA for two), so
    the centroids coincide and each side has one strip end beside a dummy.
    Two fingers each give the strips AB and BA of single fingers, which end
    on the two drains. Unequal counts are interleaved in units as evenly as
    they allow, and an odd finger goes to a strip end.
    """
    if count_a < 1 or count_b < 1:
        raise LayoutError("a pair needs at least one finger on each side")
    if count_a == count_b:
        if count_a % 2:
            raise LayoutError(f"a matched pair of {count_a} fingers each cannot share a centroid")
        strips = []
        if count_a >= 4:
            half = spread(count_a // 4, count_a // 4)
            first = [letter for unit in half for letter in (unit, unit)]
            strips += [first, ["B" if letter == "A" else "A" for letter in first]]
        if count_a % 4:
            strips += [["A", "B"], ["B", "A"]]
        return strips
    units = spread(count_a // 2, count_b // 2)
    order = []
    if count_b % 2:
        order.append("B")
    for unit in units:
        order += [unit, unit]
    if count_a % 2:
        order.append("A")
    return [order]


def centroid(strips, letter, pitch=1, gap=1):
    """Mean finger position of one side, strips laid end to end with a gap."""
    places = []
    start = 0
    for strip in strips:
        places += [start + index * pitch for index, item in enumerate(strip) if item == letter]
        start += len(strip) * pitch + gap
    return sum(places) / len(places)


def diffusions(gates, devices):
    """Split a gate order into strips whose neighbouring fingers share a net.

    gates is a list of device names. Each finger is turned so that its left
    diffusion matches the one before it, and the first finger of a strip is
    turned so that it can share with the next. A finger that can share with
    neither side starts a new strip.
    """
    strips = []
    current = []
    for index, name in enumerate(gates):
        device = devices[name]
        pair = (device["s"], device["d"])
        if current and current[-1].right in pair:
            left = current[-1].right
        else:
            if current:
                strips.append(current)
                current = []
            following = devices[gates[index + 1]] if index + 1 < len(gates) else None
            left = pair[0]
            if following is not None:
                shared = {following["s"], following["d"]}
                if pair[1] not in shared and pair[0] in shared:
                    left = pair[1]
        right = pair[1] if left == pair[0] else pair[0]
        current.append(Gate(name, device["g"], left, right))
    if current:
        strips.append(current)
    return strips


def with_dummies(strip, rail):
    """A dummy finger at each end that is rail diffusion, gate and both sides on the rail.

    A strip that ends on a drain or on an inner net gets no dummy there, so
    no dummy gate or diffusion loads a signal net.
    """
    first, last = strip[0].left, strip[-1].right
    head = [Gate(None, rail, rail, rail)] if first == rail else []
    tail = [Gate(None, rail, rail, rail)] if last == rail else []
    return head + strip + tail
