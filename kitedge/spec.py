"""The specification the checks cite (spec.yaml beside this file): load and validate.

    from kitedge.spec import SPEC
    SPEC["seu"]["validity"]["data_path_readers"]   -> ["NB"]

The file defends itself as the rule table does (kitedge.rules): a key given twice is an
error, and every section and entry must have exactly the keys of SCHEMA with values of
their types. Each failure is a SpecError naming the entry.
"""
from __future__ import annotations

from pathlib import Path

from .rules import RuleTableError, load_yaml

FILE = Path(__file__).with_name("spec.yaml")

# section -> entry -> {key: type}
SCHEMA = {
    "seu": {
        "validity": {"rule": str, "source": str, "why_detector_readers_are_outside": str,
                     "data_path_readers": list, "q_right_at_every_capture": bool},
    },
}


class SpecError(ValueError):
    """A malformed specification; the message names the entry at fault."""


def load(path: Path = FILE) -> dict:
    path = Path(path)
    if not path.exists():
        raise SpecError(f"{path}: specification missing")
    try:
        data = load_yaml(path)
    except (RuleTableError, Exception) as e:
        raise SpecError(f"{path.name}: {str(e).splitlines()[0]}") from None
    if not isinstance(data, dict) or set(data) != set(SCHEMA):
        got = sorted(data) if isinstance(data, dict) else type(data).__name__
        raise SpecError(f"{path.name}: sections must be {sorted(SCHEMA)}, got {got}")
    for sec, entries in SCHEMA.items():
        if not isinstance(data[sec], dict) or set(data[sec]) != set(entries):
            raise SpecError(f"{path.name}: {sec}: entries must be {sorted(entries)}, "
                            f"got {sorted(data[sec]) if isinstance(data[sec], dict) else data[sec]!r}")
        for ent, keys in entries.items():
            e = data[sec][ent]
            where = f"{path.name}: {sec}.{ent}"
            if not isinstance(e, dict) or set(e) != set(keys):
                raise SpecError(f"{where}: keys must be {sorted(keys)}, "
                                f"got {sorted(e) if isinstance(e, dict) else e!r}")
            for k, t in keys.items():
                if not isinstance(e[k], t) or (t is str and not e[k].strip()):
                    raise SpecError(f"{where}.{k}: expected {t.__name__}, got {e[k]!r}")
            if "data_path_readers" in e and not (e["data_path_readers"] and all(
                    isinstance(x, str) and x for x in e["data_path_readers"])):
                raise SpecError(f"{where}.data_path_readers: a non-empty list of net names")
    return data


SPEC = load()
