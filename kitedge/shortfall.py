"""The shortfall list: every figure Kitedge has not yet met, in one file (shortfall.yaml).

    python -m kitedge.shortfall            print the list (one block per row)
    python -m kitedge.shortfall --ids      print the row ids only

It is the only place where a check may be expected to fail. A test that asserts a listed
figure carries `@pytest.mark.shortfall("<row id>")` (tests/conftest.py):
- while the row is in `rows`, the test must fail by an assertion; if it passes, the run
  fails until the row is moved to `met`;
- once the row is in `met`, the test runs as any other and must pass;
- a marker naming an id in neither section is an error, as is a row whose `test` names a
  collected test that does not carry its marker.
`make test` prints the list at the end of every run; `make release` refuses while `rows`
holds anything. KITEDGE_SHORTFALL points the loader at another file (the damaged cases
in tests/ use it).
"""
from __future__ import annotations

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import yaml

from .tools import REPO, cli

DEFAULT = REPO / "shortfall.yaml"
ID_RE = re.compile(r"^[a-z0-9]+(?:-[a-z0-9]+)*$")
ROW_KEYS = {"id": True, "goal": True, "measured": True, "command": True, "asked": True, "test": False}
MET_KEYS = {"id": True, "goal": True, "met": True, "test": False}
NOT_MEASURED = "not yet measured"


class ShortfallError(ValueError):
    """The list itself is malformed: the message names the file and the entry."""


@dataclass(frozen=True)
class Row:
    id: str
    goal: str
    measured: str
    command: str
    asked: str
    tests: tuple[str, ...] = ()

    def line(self) -> str:
        return f"{self.id}: {self.goal} -- measured {self.measured} ({self.asked})"


@dataclass(frozen=True)
class Met:
    id: str
    goal: str
    met: str
    tests: tuple[str, ...] = ()


@dataclass(frozen=True)
class Shortfall:
    path: Path
    rows: tuple[Row, ...]
    met: tuple[Met, ...]

    @property
    def open_ids(self) -> set[str]:
        return {r.id for r in self.rows}

    @property
    def met_ids(self) -> set[str]:
        return {m.id for m in self.met}

    def row(self, rid: str) -> Row | None:
        return next((r for r in self.rows if r.id == rid), None)

    def tests_of(self, rid: str) -> tuple[str, ...]:
        for e in (*self.rows, *self.met):
            if e.id == rid:
                return e.tests
        return ()


def path() -> Path:
    return Path(os.environ.get("KITEDGE_SHORTFALL", DEFAULT))


class _UniqueKeyLoader(yaml.SafeLoader):
    """SafeLoader that refuses a key given twice in one mapping (PyYAML keeps the last)."""


def _mapping(loader, node, deep=False):
    seen = set()
    for k, _ in node.value:
        key = loader.construct_object(k, deep=deep)
        if key in seen:
            raise ShortfallError(f"duplicate key '{key}' (line {k.start_mark.line + 1})")
        seen.add(key)
    return loader.construct_mapping(node, deep)


_UniqueKeyLoader.add_constructor(yaml.resolver.BaseResolver.DEFAULT_MAPPING_TAG, _mapping)


def _entry(p: Path, section: str, i: int, e, keys: dict[str, bool]) -> dict:
    where = f"{p.name}: {section}[{i}]"
    if not isinstance(e, dict):
        raise ShortfallError(f"{where}: an entry must be a mapping, got {type(e).__name__}")
    if isinstance(e.get("id"), str):
        where = f"{p.name}: {section} '{e['id']}'"
    unknown = sorted(set(e) - set(keys))
    if unknown:
        raise ShortfallError(f"{where}: unknown key(s) {', '.join(map(str, unknown))}; allowed: {', '.join(keys)}")
    for k, required in keys.items():
        if k == "test":
            continue
        v = e.get(k)
        if required and (not isinstance(v, str) or not v.strip()):
            raise ShortfallError(f"{where}: '{k}' must be a non-empty string")
    if not ID_RE.match(e["id"]):
        raise ShortfallError(f"{where}: id must be lower-case words joined by '-'")
    t = e.get("test")
    tests = () if t is None else (t,) if isinstance(t, str) else t
    if not isinstance(tests, (list, tuple)) or not all(isinstance(x, str) and "::" in x and x.startswith("tests/")
                                                       for x in tests):
        raise ShortfallError(f"{where}: 'test' must be a pytest node id (tests/<file>.py::<test>) or a list of them")
    return {**{k: e[k].strip() for k in keys if k != "test" and k in e}, "tests": tuple(tests)}


def load(p: Path | None = None) -> Shortfall:
    p = Path(p) if p is not None else path()
    try:
        data = yaml.load(p.read_text(), Loader=_UniqueKeyLoader)
    except ShortfallError as e:
        raise ShortfallError(f"{p.name}: {e}") from None
    except (OSError, yaml.YAMLError) as e:
        raise ShortfallError(f"{p.name}: cannot read the shortfall list: {str(e).splitlines()[0]}") from None
    if not isinstance(data, dict) or set(data) - {"rows", "met"} or "rows" not in data:
        raise ShortfallError(f"{p.name}: must be a mapping with 'rows' (and optionally 'met')")
    rows_in, met_in = data.get("rows") or [], data.get("met") or []
    for name, v in (("rows", rows_in), ("met", met_in)):
        if not isinstance(v, list):
            raise ShortfallError(f"{p.name}: '{name}' must be a list")
    rows = tuple(Row(**_entry(p, "rows", i, e, ROW_KEYS)) for i, e in enumerate(rows_in))
    met = tuple(Met(**_entry(p, "met", i, e, MET_KEYS)) for i, e in enumerate(met_in))
    seen: dict[str, str] = {}
    for sec, e in [("rows", r) for r in rows] + [("met", m) for m in met]:
        if e.id in seen:
            raise ShortfallError(f"{p.name}: id '{e.id}' appears twice ({seen[e.id]} and {sec})")
        seen[e.id] = sec
    for r in rows:
        if r.measured.lower().startswith(NOT_MEASURED) and r.command.lower() in ("", "none", "-"):
            raise ShortfallError(f"{p.name}: rows '{r.id}': not yet measured, so 'command' must say what will measure it")
    owner: dict[str, str] = {}
    for e in (*rows, *met):
        for t in e.tests:
            if t in owner:
                raise ShortfallError(f"{p.name}: test {t} is named by both '{owner[t]}' and '{e.id}'")
            owner[t] = e.id
    return Shortfall(p, rows, met)


def render(sf: Shortfall) -> list[str]:
    """The list as printed at the end of `make test` (also when it is empty)."""
    try:
        shown = sf.path.resolve().relative_to(REPO)
    except ValueError:
        shown = sf.path.name
    if not sf.rows:
        return [f"Shortfall list ({shown}): empty -- every listed figure is met ({len(sf.met)} met)."]
    out = [f"Shortfall list ({shown}): {len(sf.rows)} figure(s) not yet met; no release while it holds a row."]
    for r in sf.rows:
        out += [f"- {r.id}  [{r.asked}]",
                f"    goal:     {r.goal}",
                f"    measured: {r.measured}",
                f"    command:  {r.command}",
                f"    test:     {', '.join(r.tests) if r.tests else 'none (figure measured by the command only)'}"]
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--ids", action="store_true", help="print the open row ids only")
    ap.add_argument("--file", type=Path, help="another list (default: shortfall.yaml or $KITEDGE_SHORTFALL)")
    a = ap.parse_args(argv)
    sf = load(a.file)
    print("\n".join(r.id for r in sf.rows) if a.ids else "\n".join(render(sf)))
    return 0


if __name__ == "__main__":
    cli(main)
