"""Malformed rule tables fail to load with a RuleTableError naming the entry at fault."""
from pathlib import Path

import pytest

from kitedge.rules import RuleTable, RuleTableError

CASES = Path(__file__).parent / "cases" / "rules"


@pytest.mark.parametrize("case, entry, why", [
    ("missing_field", "poly.width", "missing field 'rule'"),
    ("wrong_unit", "met1.area", "unit 'um' is wrong"),
    ("off_grid", "poly.space", "off the 0.005 um grid"),
    ("unknown_layer", "li.width", "unknown layer 'li2'"),
    ("not_a_number", "diff.width", "must be a number"),
])
def test_malformed_table_names_entry(case, entry, why):
    with pytest.raises(RuleTableError) as e:
        RuleTable(CASES / f"{case}.yaml")
    assert entry in str(e.value) and why in str(e.value), str(e.value)


def test_kit_table_loads():
    assert RuleTable().rules
