"""Malformed rule tables fail to load with a RuleTableError naming the entry at fault,
in one line: the old malformed copies, and the table's defence against the kit values
(an entry below the kit rule it names, an unknown kit rule name, a duplicate key)."""
from pathlib import Path

import pytest
import yaml

from kitedge.rules import KIT_VALUES, RULES, TABLE, RuleTable, RuleTableError, kit_names, load_kit_values

CASES = Path(__file__).parent / "cases" / "rules"


@pytest.mark.parametrize("case, entry, why", [
    ("missing_field", "poly.width", "missing field 'rule'"),
    ("wrong_unit", "met1.area", "unit 'um' is wrong"),
    ("off_grid", "poly.space", "off the 0.005 um grid"),
    ("unknown_layer", "li.width", "unknown layer 'li2'"),
    ("not_a_number", "diff.width", "must be a number"),
    # the table defends itself against the kit's published values (kit_values.yaml)
    ("below_kit", "poly.width", "value 0.14 is below the kit's poly.1a = 0.15"),
    ("duplicate_key", "poly.width", "duplicate key 'poly.width' at line 11 (first at line 9)"),
    ("unknown_kit_rule", "poly.space", "unknown kit rule name 'poly.2z'"),
])
def test_malformed_table_names_entry(case, entry, why):
    with pytest.raises(RuleTableError) as e:
        RuleTable(CASES / f"{case}.yaml")
    msg = str(e.value)
    assert entry in msg and why in msg and "\n" not in msg, msg


def test_kit_table_loads():
    assert RuleTable().rules


def _edited(tmp_path, entry, **fields):
    raw = yaml.safe_load(TABLE.read_text())
    raw["rules"][entry].update(fields)
    p = tmp_path / "t.yaml"
    p.write_text(yaml.safe_dump(raw))
    return p


@pytest.mark.parametrize("entry, fields, msg", [
    # a standard-cell entry is held to the kit's areaid.standardc value (0.36), not lower
    ("fet.w_min_stdcell", {"value": 0.35}, "below the kit's diff/tap.2 = 0.36 inside areaid.standardc"),
    # the same entry outside standard cells is held to 0.42
    ("fet.w_min_stdcell", {"stdcell": False}, "below the kit's diff/tap.2 = 0.42"),
    # a sum of kit rules: licon.9 + psd.5a = 0.11 + 0.125
    ("licon.poly_space_pdiff", {"value": 0.23}, "below the kit's licon.9 + psd.5a = 0.235"),
    # an exact cut size may not be larger either
    ("via.size", {"value": 0.16}, "differs from the kit's exact via.1a = 0.15"),
])
def test_kit_value_variants(tmp_path, entry, fields, msg):
    with pytest.raises(RuleTableError) as e:
        RuleTable(_edited(tmp_path, entry, **fields))
    assert entry in str(e.value) and msg in str(e.value), str(e.value)


def test_entry_above_kit_value_loads(tmp_path):
    """A table may be more conservative than the kit: poly.width 0.2 loads."""
    assert RuleTable(_edited(tmp_path, "poly.width", value=0.2))["poly.width"] == 0.2


def test_duplicate_in_kit_values_refused(tmp_path):
    p = tmp_path / "kit.yaml"
    p.write_text(KIT_VALUES.read_text() + "  poly.1a: 0.1\n")
    with pytest.raises(RuleTableError, match=r"kit.yaml: duplicate key 'poly.1a'"):
        load_kit_values(p)


def test_every_entry_names_kit_rules():
    """Every entry of the real table names kit rules and sits at or above their value."""
    kit = load_kit_values()
    low = [(r.name, r.value) for r in RULES.rules.values()
           if r.value < sum(kit[n].value if not (r.stdcell and kit[n].stdcell) else kit[n].stdcell
                            for n in kit_names(r.rule)) - 1e-9]
    assert RULES.rules and not low, low
