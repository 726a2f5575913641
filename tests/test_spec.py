"""The specification (kitedge/spec.yaml) loads, and a damaged copy of it is refused: the
file removed, garbled, a key given twice, an entry or key missing or unknown, a value of the
wrong type, an empty reader list."""
from __future__ import annotations

import pytest
import yaml

from kitedge import spec


def test_spec_loads():
    s = spec.load()
    assert s["seu"]["validity"]["data_path_readers"] and s["seu"]["validity"]["q_right_at_every_capture"] is True


def _damaged(d, name):
    v = d["seu"]["validity"]
    if name == "entry_missing":
        del d["seu"]["validity"]
    elif name == "section_unknown":
        d["nokit"] = {}
    elif name == "key_missing":
        del v["rule"]
    elif name == "key_unknown":
        v["tolerance"] = 1
    elif name == "wrong_type":
        v["q_right_at_every_capture"] = "yes"
    elif name == "empty_readers":
        v["data_path_readers"] = []
    elif name == "blank_rule":
        v["rule"] = " "
    return d


@pytest.mark.parametrize("name", ["entry_missing", "section_unknown", "key_missing", "key_unknown",
                                  "wrong_type", "empty_readers", "blank_rule"])
def test_spec_damaged_refused(tmp_path, name):
    d = _damaged(yaml.safe_load(spec.FILE.read_text()), name)
    p = tmp_path / "spec.yaml"
    p.write_text(f"# DELIBERATE TEST BUG: a damaged copy of kitedge/spec.yaml ({name}).\n"
                 + yaml.safe_dump(d))
    with pytest.raises(spec.SpecError):
        spec.load(p)


def test_spec_removed_garbled_duplicate_refused(tmp_path):
    with pytest.raises(spec.SpecError, match="missing"):
        spec.load(tmp_path / "gone.yaml")
    p = tmp_path / "garbled.yaml"
    p.write_text("# DELIBERATE TEST BUG: a garbled specification.\nseu: [validity: {\n")
    with pytest.raises(spec.SpecError):
        spec.load(p)
    p = tmp_path / "twice.yaml"
    p.write_text("# DELIBERATE TEST BUG: a key given twice.\n" + spec.FILE.read_text() + "\nseu: {}\n")
    with pytest.raises(spec.SpecError, match="duplicate"):
        spec.load(p)
