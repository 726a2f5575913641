"""The design-rule table: load, validate and serve the numbers of sky130.yaml.

    from kitedge.rules import RULES
    RULES["poly.width"]      -> 0.15      (um)
    RULES.dbu("poly.width")  -> 150       (database units)
    RULES.layer("poly")      -> (66, 20)

The table defends itself: every entry's `rule` must name kit rules listed in
kit_values.yaml beside it (`a + b` names a sum, e.g. licon.9 + psd.5a), its value may not
be below that kit value (an `exact` cut size must equal it), and a key given twice anywhere
in the file is an error (YAML would silently keep the last one). Each failure is one line
naming the entry.
"""
from __future__ import annotations

import os
from dataclasses import dataclass
from pathlib import Path

import yaml

TABLE = Path(__file__).with_name("sky130.yaml")
KIT_VALUES = Path(__file__).with_name("kit_values.yaml")
KINDS = {"width", "spacing", "enclosure", "extension", "area", "exact", "device"}
UNITS = {"area": "um2"}  # every other kind is a length in um
# Layers that appear as `inner` but are derived, not drawn.
DERIVED = {"gate"}
# Who confirms an entry in `make rules`: Magic drc(full) (default), the kit KLayout deck
# (Magic has no check for it), or nobody (neither deck checks it; `why` says so).
CHECKERS = ("magic", "klayout", "lydrc", "none")


class RuleTableError(ValueError):
    """A malformed rule table; the message names the entry at fault."""


class _UniqueKeyLoader(yaml.SafeLoader):
    """safe_load that refuses a mapping key given twice (PyYAML keeps the last silently)."""


def _unique_mapping(loader, node, deep=False):
    seen = {}
    for k, _ in node.value:
        key = loader.construct_object(k, deep=deep)
        if key in seen:
            raise RuleTableError(f"duplicate key '{key}' at line {k.start_mark.line + 1} "
                                 f"(first at line {seen[key]})")
        seen[key] = k.start_mark.line + 1
    return yaml.SafeLoader.construct_mapping(loader, node, deep)


_UniqueKeyLoader.add_constructor(yaml.resolver.BaseResolver.DEFAULT_MAPPING_TAG, _unique_mapping)


def load_yaml(path: Path):
    """YAML with duplicate keys refused; any failure is a RuleTableError naming the file."""
    try:
        return yaml.load(Path(path).read_text(), Loader=_UniqueKeyLoader)
    except RuleTableError as e:
        raise RuleTableError(f"{Path(path).name}: {e}") from None
    except (OSError, yaml.YAMLError) as e:
        one = " ".join(str(e).split())
        raise RuleTableError(f"{Path(path).name}: cannot read: {one}") from None


@dataclass(frozen=True)
class KitRule:
    value: float
    stdcell: float | None = None    # the value inside areaid.standardc, where it differs


def load_kit_values(path: Path = KIT_VALUES) -> dict[str, KitRule]:
    raw = load_yaml(path)
    if not isinstance(raw, dict) or not isinstance(raw.get("rules"), dict):
        raise RuleTableError(f"{Path(path).name}: needs a 'rules' mapping of kit rule -> value")
    out = {}
    for name, v in raw["rules"].items():
        ent = v if isinstance(v, dict) else {"value": v}
        nums = [ent.get("value"), ent.get("stdcell", 1.0)]
        if set(ent) - {"value", "stdcell"} or not all(
                isinstance(x, (int, float)) and not isinstance(x, bool) and x > 0 for x in nums):
            raise RuleTableError(f"{Path(path).name}: kit rule '{name}': want a positive number "
                                 f"or {{value: v, stdcell: v}}, got {v!r}")
        out[str(name)] = KitRule(float(ent["value"]),
                                 float(ent["stdcell"]) if "stdcell" in ent else None)
    return out


def kit_names(rule: str) -> list[str]:
    """The kit rule names an entry's `rule` field gives: 'licon.9 + psd.5a' -> both."""
    return [t.strip() for t in str(rule).split("+")]


@dataclass(frozen=True)
class Rule:
    name: str
    value: float
    unit: str
    rule: str
    kind: str
    layer: str
    other: str | None = None
    inner: str | None = None
    stdcell: bool = False
    checker: str = "magic"
    why: str | None = None


class RuleTable:
    def __init__(self, path: Path | str = TABLE, kit_values: Path | str = KIT_VALUES):
        self.path = Path(path)
        self.kit = load_kit_values(Path(kit_values))
        raw = load_yaml(self.path)
        if not isinstance(raw, dict):
            raise RuleTableError(f"{self.path}: rule table is not a mapping")
        for key in ("grid", "dbu", "layers", "rules"):
            if key not in raw:
                raise RuleTableError(f"{self.path}: missing top-level entry '{key}'")
        self.grid = self._num("grid", raw["grid"])
        self.dbu_um = self._num("dbu", raw["dbu"])
        if round(self.grid / self.dbu_um) * self.dbu_um - self.grid > 1e-9:
            raise RuleTableError(f"{self.path}: grid {self.grid} is not a multiple of dbu {self.dbu_um}")
        self.layers: dict[str, tuple[int, int]] = {}
        for name, ent in raw["layers"].items():
            gds = (ent or {}).get("gds")
            if not (isinstance(gds, list) and len(gds) == 2 and all(isinstance(x, int) for x in gds)):
                raise RuleTableError(f"layer '{name}': 'gds' must be [layer, datatype], got {gds!r}")
            self.layers[name] = (gds[0], gds[1])
        self.rules: dict[str, Rule] = {}
        for name, ent in raw["rules"].items():
            self.rules[name] = self._rule(name, ent)

    # -- validation -------------------------------------------------------
    def _num(self, name, v):
        if isinstance(v, bool) or not isinstance(v, (int, float)):
            raise RuleTableError(f"entry '{name}': value must be a number, got {v!r}")
        return float(v)

    def _rule(self, name, ent) -> Rule:
        if not isinstance(ent, dict):
            raise RuleTableError(f"rule '{name}': entry must be a mapping")
        for key in ("value", "unit", "rule", "kind", "layer"):
            if key not in ent:
                raise RuleTableError(f"rule '{name}': missing field '{key}'")
        kind = ent["kind"]
        if kind not in KINDS:
            raise RuleTableError(f"rule '{name}': unknown kind '{kind}' (one of {sorted(KINDS)})")
        value = self._num(f"rules.{name}", ent["value"])
        want = UNITS.get(kind, "um")
        if ent["unit"] != want:
            raise RuleTableError(f"rule '{name}': unit '{ent['unit']}' is wrong for a {kind} rule, want '{want}'")
        if value <= 0:
            raise RuleTableError(f"rule '{name}': value {value} must be positive")
        step = self.grid * self.grid if kind == "area" else self.grid
        if abs(value / step - round(value / step)) > 1e-6:
            raise RuleTableError(f"rule '{name}': value {value} {want} is off the {self.grid} um grid")
        for key in ("layer", "other", "inner"):
            lay = ent.get(key)
            if lay is not None and lay not in self.layers and lay not in DERIVED:
                raise RuleTableError(f"rule '{name}': unknown layer '{lay}' in '{key}'")
        checker = ent.get("checker", "magic")
        if checker not in CHECKERS:
            raise RuleTableError(f"rule '{name}': unknown checker '{checker}' (one of {list(CHECKERS)})")
        why = ent.get("why")
        if checker != "magic" and not why:
            raise RuleTableError(f"rule '{name}': checker '{checker}' needs a 'why' (why Magic cannot confirm it)")
        self._against_kit(name, ent, kind, value, bool(ent.get("stdcell", False)))
        return Rule(name=name, value=value, unit=ent["unit"], rule=str(ent["rule"]), kind=kind,
                    layer=ent["layer"], other=ent.get("other"), inner=ent.get("inner"),
                    stdcell=bool(ent.get("stdcell", False)), checker=checker, why=why)

    def _against_kit(self, name, ent, kind, value, stdcell):
        """The entry's value against the kit value of the rule(s) it names."""
        names = kit_names(ent["rule"])
        unknown = [n for n in names if n not in self.kit]
        if unknown:
            raise RuleTableError(f"rule '{name}': unknown kit rule name '{unknown[0]}' "
                                 f"(not in {KIT_VALUES.name})")
        kit = sum((self.kit[n].stdcell if stdcell and self.kit[n].stdcell else self.kit[n].value)
                  for n in names)
        where = " inside areaid.standardc" if stdcell else ""
        if kind == "exact" and abs(value - kit) > 1e-9:
            raise RuleTableError(f"rule '{name}': value {value:g} differs from the kit's exact "
                                 f"{ent['rule']} = {kit:g}{where}")
        if value < kit - 1e-9:
            raise RuleTableError(f"rule '{name}': value {value:g} is below the kit's "
                                 f"{ent['rule']} = {kit:g}{where}")

    # -- access -----------------------------------------------------------
    def __getitem__(self, name: str) -> float:
        try:
            return self.rules[name].value
        except KeyError:
            raise RuleTableError(f"rule table {self.path.name} has no entry '{name}'") from None

    def dbu(self, name: str) -> int:
        """A length rule in database units."""
        return round(self[name] / self.dbu_um)

    def layer(self, name: str) -> tuple[int, int]:
        try:
            return self.layers[name]
        except KeyError:
            raise RuleTableError(f"rule table {self.path.name} has no layer '{name}'") from None

    def to_dbu(self, um: float) -> int:
        d = round(um / self.dbu_um)
        g = round(self.grid / self.dbu_um)
        if d % g:
            raise RuleTableError(f"{um} um is off the {self.grid} um grid")
        return d

    def snap_up(self, um: float) -> float:
        """Round a length up to the manufacturing grid."""
        g = self.grid
        return round(-(-round(um / g, 6) // 1) * g, 6)


RULES = RuleTable(os.environ.get("KITEDGE_RULES", TABLE))
