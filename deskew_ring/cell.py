# ============================================================================
# cell.py   params of a block, read and checked
# ============================================================================
import math
import tomllib
from pathlib import Path

from .canvas import LayoutError
from .floorplan import EDGES, build_block
from .rows import MODELS, RAILS, RESISTORS

__all__ = ["build_block", "read_params"]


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
        if not {"kind", "groups"} <= set(row) <= {"kind", "groups", "flip", "gap"} or not isinstance(groups, list) \
                or not groups or not all(isinstance(group, dict) for group in groups) \
                or not isinstance(row.get("flip", False), bool):
            raise LayoutError(f"{path}: a row needs exactly a kind and a list of groups, and may flip")
        gap = row.get("gap", 1)
        if isinstance(gap, bool) or not isinstance(gap, (int, float)) or not math.isfinite(gap) or gap <= 0 \
                or "gap" in row and row["kind"] == "res":
            raise LayoutError(f"{path}: a strip gap must be a length in um, in a MOS row")
        for group in groups:
            if "space" in group:
                space = group["space"]
                if not {"space"} <= set(group) <= {"space", "split"} or group.get("split", False) not in (True, False) \
                        or isinstance(space, bool) or not isinstance(space, (int, float)) \
                        or not math.isfinite(space) or space <= 0 or row["kind"] == "res":
                    raise LayoutError(f"{path}: garbled group {group}")
                continue
            names = group.get("pair") or group.get("devices")
            keys = set(group) - {"split", "column", "strips"}
            if not isinstance(names, list) or not names or keys - {"pair", "devices"} or len(keys) != 1 \
                    or not all(isinstance(name, str) for name in names) \
                    or group.get("split", False) not in (True, False) \
                    or group.get("column", "core") not in ("core", "side") \
                    or "strips" in group and ("pair" in group or isinstance(group["strips"], bool)
                                              or not isinstance(group["strips"], int) or group["strips"] < 1):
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
                if devices[name].get("fingers", 1) % group.get("strips", 1):
                    raise LayoutError(f"{path}: {name} does not divide into {group['strips']} strips")
                placed.append(name)
    for key in ("quiet", "shield"):
        nets = params.get(key, [])
        if not isinstance(nets, list) or not all(isinstance(net, str) and net for net in nets):
            raise LayoutError(f"{path}: {key} must be a list of nets")
    streets = params.get("streets", {})
    if not isinstance(streets, dict) or not all(isinstance(net, str) and side in ("left", "right")
                                                for net, side in streets.items()):
        raise LayoutError(f"{path}: streets must give nets a side, left or right")
    between = params.get("between", {})
    if not isinstance(between, dict) or not all(
            isinstance(pair, list) and pair in params.get("matched", []) and net not in pair
            for net, pair in between.items()):
        raise LayoutError(f"{path}: between must give a net a matched pair to run between")
    pins = params.get("pins", {})
    if not isinstance(pins, dict) or not all(net in params["ports"] and side in EDGES for net, side in pins.items()):
        raise LayoutError(f"{path}: pins must give ports an edge, one of {', '.join(EDGES)}")
    missing = set(devices) - set(placed)
    if missing or len(placed) != len(set(placed)):
        raise LayoutError(f"{path}: devices placed not exactly once: {sorted(missing) or placed}")
    return params, devices
