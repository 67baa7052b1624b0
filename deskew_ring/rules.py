# ============================================================================
# rules.py   SG13G2 rule table and the kit's DRC deck values
# ============================================================================
import json
import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "rules" / "sg13g2_rules.toml"
KITS = {"ihp-sg13g2"}

RULE_NAME = re.compile(r"^(grid|[A-Za-z][A-Za-z0-9]*\.[a-z][a-z0-9]*)$")
DECK_KEY = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")


class RuleError(ValueError):
    pass


@dataclass(frozen=True)
class Rule:
    name: str
    key: str
    value: float

    @property
    def nm(self):
        return round(self.value * 1000)


class Rules:
    def __init__(self, rules, kit):
        self.kit = kit
        self._rules = {rule.name: rule for rule in rules}
        self.read = set()

    def __getitem__(self, name):
        try:
            rule = self._rules[name]
        except KeyError:
            raise RuleError(f"rule {name} is not in the rule table") from None
        self.read.add(name)
        return rule

    def __contains__(self, name):
        return name in self._rules

    def __iter__(self):
        return iter(self._rules.values())

    def nm(self, name):
        return self[name].nm

    def um(self, name):
        return self[name].value


def check_kit(kit):
    if kit not in KITS:
        raise RuleError(f"kit {kit} is not on this machine (known: {', '.join(sorted(KITS))})")


def load(path=TABLE):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise RuleError(f"{path}: rule table not found") from None
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"{path}: {error}") from None

    kit = data.get("kit")
    if kit is None:
        raise RuleError(f"{path}: no kit named")
    check_kit(kit)

    entries = data.get("rule")
    if not isinstance(entries, dict) or not entries:
        raise RuleError(f"{path}: no [rule] entries")

    rules = []
    for name, entry in entries.items():
        if not RULE_NAME.match(name):
            raise RuleError(f"{path}: {name} is not a rule name")
        if not isinstance(entry, dict) or set(entry) != {"key", "value"}:
            raise RuleError(f"{path}: rule {name} needs exactly key and value")
        key, value = entry["key"], entry["value"]
        if not isinstance(key, str) or not DECK_KEY.match(key):
            raise RuleError(f"{path}: rule {name} has a garbled key {key!r}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise RuleError(f"{path}: rule {name} has a garbled value {value!r}")
        rules.append(Rule(name, key, float(value)))

    return Rules(rules, kit)


# ---------------------------------------------------------------- deck ------
def deck_folder(kit, pdk_root=None):
    check_kit(kit)
    pdk_root = Path(pdk_root or os.environ.get("PDK_ROOT", ""))
    folder = pdk_root / kit / "libs.tech" / "klayout" / "tech" / "drc"
    if not (folder / "ihp-sg13g2.drc").is_file():
        raise RuleError(f"DRC deck of {kit} not found under {folder}")
    return folder


def deck_values(kit="ihp-sg13g2", pdk_root=None):
    """Rule values as the kit's deck merges them.

    The deck reads the technology JSON first and then merges the default JSON
    over it (Ruby Hash#merge), so a key present in both takes the default's
    value and a key missing from the technology JSON comes from the default.
    """
    folder = deck_folder(kit, pdk_root)
    technology = folder.parent.parent / "python" / "sg13g2_pycell_lib" / "sg13g2_tech_mod.json"
    default = folder / "rule_decks" / "sg13g2_tech_default.json"
    merged = {}
    for source in (technology, default):
        try:
            data = json.loads(source.read_text(), parse_constant=_no_constant)
        except (OSError, ValueError) as error:
            raise RuleError(f"{source}: {error}") from None
        section = data.get("drc_rules") if isinstance(data, dict) else None
        if not isinstance(section, dict):
            raise RuleError(f"{source}: no drc_rules object")
        merged.update(section)
    return merged


def _no_constant(name):
    # Ruby's JSON parser refuses NaN and Infinity, so the deck never reads them
    raise ValueError(f"{name} is not a JSON number")


def _number(value):
    if isinstance(value, bool):
        return None
    try:
        value = float(value)
    except (TypeError, ValueError):
        return None
    return value if math.isfinite(value) else None


def compare(table, values):
    """Mismatches between the rule table and the deck's values, as text lines."""
    faults = []
    for rule in table:
        if rule.key not in values:
            faults.append(f"{rule.name}: deck has no key {rule.key}")
            continue
        deck = _number(values[rule.key])
        if deck is None:
            faults.append(f"{rule.name}: deck value {values[rule.key]!r} of {rule.key} is not a number")
            continue
        if abs(deck - rule.value) > 1e-9:
            faults.append(f"{rule.name}: table {rule.value} um, deck {rule.key} = {deck} um")
    return faults
