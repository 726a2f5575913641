"""The shortfall list: every figure Kitedge has not yet met, in one file (shortfall.yaml).

    python -m kitedge.shortfall            print the list (one block per row)
    python -m kitedge.shortfall --ids      print the row ids only
    python -m kitedge.shortfall --check    the gates below: one line per fault, exit 1 on any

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

What is asked and not built (issue 17, item 6). kitedge/asked.yaml holds, per open issue,
the cells, the Liberty corners and the error-detecting styles it asks for, by the names the
issue uses (KITEDGE_ASKED points at another file). A row may name what it stands for:
`cells:` (cell names without the `kitedge_` prefix), `corners:` (kit-style Liberty corner
names) and `rules:` (rule-table entries, kitedge/rules/sky130.yaml). `gaps()` holds the
list to them, and tests/test_asked.py asserts it finds nothing:
- every cell asked for is a MACRO kitedge_<cell> in lib/kitedge.lef or is named by a row,
  and every corner asked for has lib/kitedge_<corner>.lib or is named by a row;
- no open row names a cell or corner that now exists (the row moves to `met`, or stays as
  a figure without the name); a `met` entry's cells and corners exist;
- a row names only cells and corners some issue asks for, and its `asked` names that issue;
- every rule-table entry that Magic does not confirm (`checker` other than magic) is named
  by exactly one row, whose `measured` carries the table's `why`; a row names no other entry.
"""
from __future__ import annotations

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import yaml

from .charz.spec import LIB_DIR
from .tools import REPO, cli

DEFAULT = REPO / "shortfall.yaml"
ASKED = REPO / "kitedge" / "asked.yaml"
LEF = REPO / "lib" / "kitedge.lef"
PREFIX = "kitedge_"                  # our MACRO and Liberty names: kitedge_<cell>, kitedge_<corner>.lib
ID_RE = re.compile(r"^[a-z0-9]+(?:-[a-z0-9]+)*$")
CELL_RE = re.compile(r"^[A-Z][A-Z0-9]*(?:_[A-Z0-9]+)*$")
RULE_RE = re.compile(r"^[a-z][a-z0-9_]*(?:\.[a-z0-9_]+)+$")
# optional lists naming what an entry stands for
NAMES = ("cells", "corners", "rules")
ROW_KEYS = {"id": True, "goal": True, "measured": True, "command": True, "asked": True, "test": False,
            "cells": False, "corners": False, "rules": False}
MET_KEYS = {"id": True, "goal": True, "met": True, "test": False, "cells": False, "corners": False}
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
    cells: tuple[str, ...] = ()
    corners: tuple[str, ...] = ()
    rules: tuple[str, ...] = ()

    def line(self) -> str:
        return f"{self.id}: {self.goal} -- measured {self.measured} ({self.asked})"


@dataclass(frozen=True)
class Met:
    id: str
    goal: str
    met: str
    tests: tuple[str, ...] = ()
    cells: tuple[str, ...] = ()
    corners: tuple[str, ...] = ()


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
        if k == "test" or k in NAMES:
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
    names = {k: _names(where, k, e[k]) for k in NAMES if k in keys and k in e}
    return {**{k: e[k].strip() for k in keys if k != "test" and k not in NAMES and k in e},
            "tests": tuple(tests), **names}


def _corner_ok(name: str) -> bool:
    from .charz.spec import CornerError, conditions
    try:
        conditions(name)
    except CornerError:
        return False
    return True


NAME_CHECK = {
    "cells": (lambda n: bool(CELL_RE.match(n)),
              "a cell name as the issues write it, upper case without the kitedge_ prefix (e.g. DFFR, BUF_X4)"),
    "corners": (_corner_ok, "a kit-style Liberty corner <tt|ss|ff|sf|fs>_<[n]temp>C_<v>v<mv> (e.g. ss_100C_1v60)"),
    "rules": (lambda n: bool(RULE_RE.match(n)), "a rule-table entry key (e.g. nsdm.width)"),
    "conditions": (lambda n: bool(n.strip()), "a non-empty string"),
}


def _names(where: str, key: str, v) -> tuple[str, ...]:
    """A non-empty list of distinct names of one kind (cells, corners, rules)."""
    ok, what = NAME_CHECK[key]
    if not isinstance(v, list) or not v:
        raise ShortfallError(f"{where}: '{key}' must be a non-empty list")
    for n in v:
        if not isinstance(n, str) or not ok(n):
            raise ShortfallError(f"{where}: '{key}' entry {n!r} is not {what}")
    dup = sorted({n for n in v if v.count(n) > 1})
    if dup:
        raise ShortfallError(f"{where}: '{key}' names {', '.join(dup)} twice")
    return tuple(v)


def _read_yaml(p: Path, what: str):
    """One YAML file with unique keys; any read or parse error as one ShortfallError line."""
    try:
        return yaml.load(p.read_text(), Loader=_UniqueKeyLoader)
    except ShortfallError as e:
        raise ShortfallError(f"{p.name}: {e}") from None
    except (OSError, yaml.YAMLError) as e:
        raise ShortfallError(f"{p.name}: cannot read {what}: {str(e).splitlines()[0]}") from None


def load(p: Path | None = None) -> Shortfall:
    p = Path(p) if p is not None else path()
    data = _read_yaml(p, "the shortfall list")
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
    for key in NAMES:
        named: dict[str, str] = {}
        for e in (*rows, *met):
            for n in getattr(e, key, ()):
                if n in named:
                    raise ShortfallError(f"{p.name}: {key[:-1]} {n} is named by both '{named[n]}' and '{e.id}'")
                named[n] = e.id
    return Shortfall(p, rows, met)


# ------------------------------------------------------------------ what open issues ask for
ISSUE_KEYS = {"title": True, "cells": False, "corners": False, "styles": False, "conditions": False}


@dataclass(frozen=True)
class AskedIssue:
    number: int
    title: str
    cells: tuple[str, ...] = ()
    corners: tuple[str, ...] = ()
    styles: tuple[tuple[str, tuple[str, ...]], ...] = ()    # (style, its cells)
    conditions: tuple[str, ...] = ()                        # Monte Carlo conditions, as the issue writes them


@dataclass(frozen=True)
class Asked:
    path: Path
    issues: tuple[AskedIssue, ...]

    def names(self, key: str) -> dict[str, list[int]]:
        """Every cell (key 'cells') or corner ('corners') asked for -> the issues asking."""
        out: dict[str, list[int]] = {}
        for i in self.issues:
            for n in getattr(i, key):
                out.setdefault(n, []).append(i.number)
        return out


def asked_path() -> Path:
    return Path(os.environ.get("KITEDGE_ASKED", ASKED))


def load_asked(p: Path | None = None) -> Asked:
    """kitedge/asked.yaml: `issues:` issue number -> title, and the cells, corners, styles
    (style -> its cells, each among the issue's cells) and conditions it asks for."""
    p = Path(p) if p is not None else asked_path()
    data = _read_yaml(p, "the asked names")
    if not isinstance(data, dict) or set(data) != {"issues"} or not isinstance(data["issues"], dict):
        raise ShortfallError(f"{p.name}: must be a mapping with one key 'issues' (issue number -> what it asks for)")
    issues = []
    for num, e in data["issues"].items():
        where = f"{p.name}: issue {num}"
        if isinstance(num, bool) or not isinstance(num, int) or num <= 0:
            raise ShortfallError(f"{where}: the key must be an issue number")
        if not isinstance(e, dict):
            raise ShortfallError(f"{where}: must be a mapping")
        unknown = sorted(set(e) - set(ISSUE_KEYS))
        if unknown:
            raise ShortfallError(f"{where}: unknown key(s) {', '.join(map(str, unknown))}; allowed: {', '.join(ISSUE_KEYS)}")
        if not isinstance(e.get("title"), str) or not e["title"].strip():
            raise ShortfallError(f"{where}: 'title' must be a non-empty string")
        lists = {k: _names(where, k, e[k]) for k in ("cells", "corners", "conditions") if k in e}
        styles = e.get("styles", {})
        if not isinstance(styles, dict) or ("styles" in e and not styles):
            raise ShortfallError(f"{where}: 'styles' must be a non-empty mapping of style -> its cells")
        st = []
        for name, cells in styles.items():
            cells = _names(f"{where}: style {name}", "cells", cells)
            missing = [c for c in cells if c not in lists.get("cells", ())]
            if missing:
                raise ShortfallError(f"{where}: style {name} names {', '.join(missing)}, not among the issue's cells")
            st.append((str(name), cells))
        issues.append(AskedIssue(num, e["title"].strip(), styles=tuple(st), **lists))
    return Asked(p, tuple(issues))


# ------------------------------------------------------------------ the gates
@dataclass(frozen=True)
class Built:
    """What exists: MACROs of the LEF and Liberty corners of the lib folder."""
    cells: frozenset[str]
    corners: frozenset[str]
    lef: Path
    lib_dir: Path


def built(lef: Path = LEF, lib_dir: Path = LIB_DIR) -> Built:
    try:
        text = Path(lef).read_text()
    except OSError as e:
        raise ShortfallError(f"cannot read the LEF {lef}: {e.strerror}") from None
    macros = re.findall(r"^\s*MACRO\s+(\S+)", text, re.M)
    cells = frozenset(m[len(PREFIX):] for m in macros if m.startswith(PREFIX))
    corners = frozenset(f.stem[len(PREFIX):] for f in Path(lib_dir).glob(f"{PREFIX}*.lib"))
    return Built(cells, corners, Path(lef), Path(lib_dir))


def unconfirmed_by_magic(table=None) -> dict:
    """Rule-table entries Magic does not confirm: entry key -> Rule (checker, why)."""
    if table is None:
        from .rules import RULES as table
    return {k: r for k, r in table.rules.items() if r.checker != "magic"}


def _squash(t: str) -> str:
    return " ".join(t.split())


def _names_issue(asked_text: str, num: int) -> bool:
    return re.search(rf"\bissue {num}\b", asked_text) is not None


def gaps(sf: Shortfall, asked: Asked, have: Built, table=None) -> list[str]:
    """Every way the list falls short of what is asked and not built, one line each (the
    gates of the module docstring); `table` is the rule table (default kitedge.rules.RULES)."""
    out = []
    where = {"cells": f"MACRO {PREFIX}<name> in {have.lef.name}", "corners": f"{PREFIX}<name>.lib in {have.lib_dir.name}/"}
    for key, exists in (("cells", have.cells), ("corners", have.corners)):
        what = key[:-1]
        named = {n: r for r in sf.rows for n in getattr(r, key)}
        asked_names = asked.names(key)
        for n, nums in asked_names.items():
            if n not in exists and n not in named:
                out.append(f"{what} {n} (asked by issue {', '.join(map(str, nums))}): not built (no "
                           f"{where[key].replace('<name>', n)}) and named by no row's '{key}'")
        for r in sf.rows:
            for n in getattr(r, key):
                if n in exists:
                    out.append(f"row '{r.id}' names {what} {n}, which now exists ({where[key].replace('<name>', n)}): "
                               f"move the row to 'met', or drop the {what} and keep the row as a figure")
                if n not in asked_names:
                    out.append(f"row '{r.id}' names {what} {n}, which no issue in {asked.path.name} asks for")
                for num in asked_names.get(n, []):
                    if not _names_issue(r.asked, num):
                        out.append(f"row '{r.id}' names {what} {n}, asked by issue {num}, but its 'asked' "
                                   f"({r.asked}) does not name issue {num}")
        for m in sf.met:
            for n in getattr(m, key):
                if n not in exists:
                    out.append(f"met '{m.id}' names {what} {n}, which does not exist (no {where[key].replace('<name>', n)})")
    if table is None:
        from .rules import RULES as table
    rules = unconfirmed_by_magic(table)
    by_row = {n: r for r in sf.rows for n in r.rules}
    for k, rule in rules.items():
        r = by_row.get(k)
        if r is None:
            out.append(f"rule entry {k} ({rule.rule}, checker {rule.checker}): Magic does not confirm it and "
                       f"no row names it in 'rules'")
        elif _squash(rule.why) not in _squash(r.measured):
            out.append(f"row '{r.id}' names rule entry {k} but its 'measured' does not say why Magic cannot confirm "
                       f"it (the rule table's why: {rule.why})")
    for n, r in by_row.items():
        if n not in table.rules:
            out.append(f"row '{r.id}' names rule entry {n}, which is not in the rule table ({table.path.name})")
        elif n not in rules:
            out.append(f"row '{r.id}' names rule entry {n}, which Magic confirms (checker magic)")
    return out


def render(sf: Shortfall) -> list[str]:
    """The list as printed at the end of `make test` (also when it is empty)."""
    try:
        shown = sf.path.resolve().relative_to(REPO)
    except ValueError:
        shown = sf.path.name
    if not sf.rows:
        return [f"Shortfall list ({shown}): empty -- every listed figure is met ({len(sf.met)} met)."]
    out = [f"Shortfall list ({shown}): {len(sf.rows)} figure(s) not yet met; no release while it holds a row."]
    counts = {k: sum(len(getattr(r, k)) for r in sf.rows) for k in NAMES}
    said = [f"{counts['cells']} cell{'s' * (counts['cells'] != 1)} not built",
            f"{counts['corners']} Liberty corner{'s' * (counts['corners'] != 1)} not built",
            f"{counts['rules']} rule-table entr{'y' if counts['rules'] == 1 else 'ies'} no Magic run confirms"]
    if any(counts.values()):
        out.append("  named by the rows: " + "; ".join(t for t, k in zip(said, NAMES) if counts[k]))
    for r in sf.rows:
        out += [f"- {r.id}  [{r.asked}]",
                f"    goal:     {r.goal}",
                f"    measured: {r.measured}",
                f"    command:  {r.command}"]
        out += [f"    {k + ':':<9} {', '.join(getattr(r, k))}" for k in NAMES if getattr(r, k)]
        out += [f"    test:     {', '.join(r.tests) if r.tests else 'none (figure measured by the command only)'}"]
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--ids", action="store_true", help="print the open row ids only")
    ap.add_argument("--check", action="store_true",
                    help="hold the list to what is asked (kitedge/asked.yaml) and built (lib/) and to the rule "
                         "table: one line per fault, exit 1 on any")
    ap.add_argument("--file", type=Path, help="another list (default: shortfall.yaml or $KITEDGE_SHORTFALL)")
    ap.add_argument("--asked", type=Path, help="another asked file (default: kitedge/asked.yaml or $KITEDGE_ASKED)")
    a = ap.parse_args(argv)
    sf = load(a.file)
    if a.check:
        found = gaps(sf, load_asked(a.asked), built())
        print("\n".join(found) if found else f"{sf.path.name}: every asked cell and corner is built or a row; "
              "every rule entry Magic does not confirm is a row")
        return 1 if found else 0
    print("\n".join(r.id for r in sf.rows) if a.ids else "\n".join(render(sf)))
    return 0


if __name__ == "__main__":
    cli(main)
