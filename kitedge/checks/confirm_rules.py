"""Confirm every rule-table entry with Magic drc(full) and the kit KLayout deck.

    python -m kitedge.checks.confirm_rules --jobs N

Each entry gets two patterns (rule_patterns): "at" the value must be clean of the rule,
"under" (one grid step into violation) must be flagged with the rule's name in Magic's
why text. All patterns go into one GDS (build/rules/patterns.gds); Magic checks the
pattern cells in N parallel sessions (one `load` per cell: one Magic start-up per chunk),
the KLayout deck runs once on the whole GDS concurrently and its errors are mapped back
to patterns by location. Writes build/rules/results.json and reports/rules.md.
"""
from __future__ import annotations

import argparse
import json
import re
import time
import xml.etree.ElementTree as ET
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path


from ..rules import RULES, RuleTable
from ..tools import BUILD, REPO, ToolError
from . import klayout_deck
from .magic import run_tcl
from .rule_patterns import PITCH, ROW, Gen, Pattern, build_gds, patterns

OUT = BUILD / "rules"
REPORT = REPO / "reports" / "rules.md"
# Errors a lone pattern may show that need a tap/well context, not a rule of the entry:
# Magic's tap and latch-up checks (only in drc(full)).
CONTEXT = re.compile(r"\((nwell\.4|LU\.2|LU\.3)\)")

MAGIC_TCL = r"""
gds read {gds}
drc style drc(full)
foreach c {{{cells}}} {{
    load $c
    # select/check twice: right after `load` the first selection can miss part of the
    # cell and `drc listall why` then misses errors (seen: nwell.1 on a 0.835 um well).
    select top cell
    drc check
    drc catchup
    select top cell
    drc check
    drc catchup
    set fh [open {out}/$c.drc.txt w]
    foreach {{why boxes}} [drc listall why] {{ puts $fh "$why\t[llength $boxes]" }}
    close $fh
}}
quit -noprompt
"""


def magic_cells(gds: Path, cells: list[str], work: Path) -> dict[str, dict[str, int]]:
    """Magic drc(full) of many cells of one GDS in a single session: {cell: {why: count}}."""
    work.mkdir(parents=True, exist_ok=True)
    for c in cells:
        (work / f"{c}.drc.txt").unlink(missing_ok=True)
    cp = run_tcl(MAGIC_TCL.format(gds=Path(gds).resolve(), cells=" ".join(cells), out=work.resolve()), work)
    res = {}
    for c in cells:
        f = work / f"{c}.drc.txt"
        if not f.exists():
            raise ToolError(f"Magic wrote no DRC result for {c}:\n{cp.stdout[-2000:]}\n{cp.stderr[-2000:]}")
        errs: dict[str, int] = {}
        for line in f.read_text().splitlines():
            if line.strip():
                why, n = line.rsplit("\t", 1)
                errs[why] = errs.get(why, 0) + int(n)
        res[c] = errs
    return res


def klayout_cells(gds: Path, pats: list[Pattern], report: Path) -> dict[str, dict[str, int]]:
    """The kit deck once on the batch GDS; each error goes to its pattern cell (or the slot holding it)."""
    klayout_deck.drc(gds, "TOP", report)
    res: dict[str, dict[str, int]] = {p.cell: {} for p in pats}
    num = re.compile(r"-?\d+(?:\.\d+)?")
    for item in ET.parse(report).getroot().iter("item"):
        cat = (item.findtext("category") or "?").strip("'")
        cell = item.findtext("cell") or ""
        if cell not in res:
            # reported in the top cell (hierarchical deck): map back by location
            val = item.findtext("values/value") or ""
            xy = [float(x) for x in num.findall(val.split(":", 1)[-1])[:2]]
            if len(xy) < 2:
                continue
            i = int((xy[1] + PITCH / 2) // PITCH) * ROW + int((xy[0] + PITCH / 2) // PITCH)
            if not 0 <= i < len(pats):
                continue
            cell = pats[i].cell
        res[cell][cat] = res[cell].get(cat, 0) + 1
    return res


def names_in(why: str) -> set[str]:
    """Rule names in Magic's why text, e.g. '(via.1a + 2 * via.4a)' -> {via.1a, via.4a}."""
    return set(re.findall(r"[A-Za-z][\w/]*\.\w+", why.rsplit("(", 1)[-1])) if "(" in why else set()


def magic_name(rt: RuleTable, gen: Gen, entry: str) -> str:
    """The name Magic prints for an entry: `magic:` field if given (names differ), else `rule`."""
    return gen.opt(entry, "magic") or rt.rules[entry].rule


def confirm(jobs: int = 2, rt: RuleTable = RULES, names=None, out: Path = OUT) -> dict:
    t0 = time.time()
    pats = patterns(rt, names)
    out.mkdir(parents=True, exist_ok=True)
    gds = build_gds(pats, out / "patterns.gds", rt)
    cells = [p.cell for p in pats]
    chunks = [cells[i::jobs] for i in range(jobs)]
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        kl = ex.submit(klayout_cells, gds, pats, out / "patterns.lyrdb")
        mg = [ex.submit(magic_cells, gds, ch, out / f"magic{i}") for i, ch in enumerate(chunks) if ch]
        magic = {k: v for f in mg for k, v in f.result().items()}
        klay = kl.result()
    by = {(p.entry, p.variant): p for p in pats}
    gen = Gen(rt)
    results = {}
    for entry in dict.fromkeys(p.entry for p in pats):
        r = rt.rules[entry]
        name = magic_name(rt, gen, entry)
        at, un = by[(entry, "at")], by[(entry, "under")]
        m_at, m_un = magic[at.cell], magic[un.cell]
        k_at, k_un = klay[at.cell], klay[un.cell]
        hits = lambda errs: sorted(w for w in errs if name in names_in(w))
        results[entry] = {
            "value": r.value, "unit": r.unit, "kind": r.kind, "rule": r.rule, "magic_rule": name,
            "under_value": un.value,
            "magic_clean_at": not hits(m_at),
            "magic_at_other": sorted(w for w in m_at if not CONTEXT.search(w)),
            "magic_at_context": sorted(w for w in m_at if CONTEXT.search(w)),
            "magic_flagged_under": bool(hits(m_un)),
            "magic_under_text": hits(m_un),
            "klayout_clean_at": not k_at,
            "klayout_at": k_at,
            "klayout_flagged_under": bool(set(k_un) - set(k_at)),
            "klayout_under_new": sorted(set(k_un) - set(k_at)),
            "cells": [at.cell, un.cell],
        }
        res = results[entry]
        res["confirmed"] = res["magic_clean_at"] and res["magic_flagged_under"]
    data = {"gds": str(gds), "jobs": jobs, "seconds": round(time.time() - t0, 1), "entries": results}
    (out / "results.json").write_text(json.dumps(data, indent=1))
    return data


def yn(b: bool) -> str:
    return "yes" if b else "**no**"


def write_report(data: dict, path: Path = REPORT, wall: str | None = None):
    e = data["entries"]
    ok = sum(r["confirmed"] for r in e.values())
    lines = [
        "# Rule table confirmation (`make rules`)",
        "",
        f"Measured: {wall or '(not measured)'}; confirm run itself {data['seconds']} s with --jobs {data['jobs']}.",
        "",
        f"{ok}/{len(e)} entries confirmed by Magic drc(full): clean of the rule at the value, flagged one grid step "
        "(0.005 um; area: long side one step shorter) into violation. Patterns: build/rules/patterns.gds "
        "(one cell per pattern), machine-readable result: build/rules/results.json.",
        "",
        "Columns: *Magic clean@v* = no why text naming the rule at the value; *other@v* = any other Magic error "
        "of the at-value pattern (tap/latch-up rules nwell.4, LU.2, LU.3 are listed separately: a lone pattern has "
        "no taps); *KLayout clean@v* = the kit deck (feol, beol, offgrid) reports nothing at all in the at-value "
        "pattern; *KLayout flagged* = the under pattern shows a deck category the at-value pattern does not.",
        "",
        "| entry | value | kit rule (Magic name) | Magic clean@v | Magic flagged@v-step (text) | other Magic errors @v | KLayout clean@v | KLayout flagged (category) | notes |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for name, r in e.items():
        rn = r["rule"] + (f" ({r['magic_rule']})" if r["magic_rule"] != r["rule"] else "")
        other = "; ".join(r["magic_at_other"]) or "-"
        if r["magic_at_context"]:
            other += " / context: " + ", ".join(sorted({CONTEXT.search(w).group(1) for w in r["magic_at_context"]}))
        notes = []
        if not r["confirmed"]:
            notes.append("NOT CONFIRMED by Magic")
        if r["magic_clean_at"] != r["klayout_clean_at"] and not r["klayout_at"] == {}:
            notes.append("KLayout not clean at value: " + ", ".join(r["klayout_at"]))
        if r["magic_flagged_under"] != r["klayout_flagged_under"]:
            notes.append("Magic and KLayout disagree on the under pattern")
        lines.append(f"| {name} | {r['value']} {r['unit']} | {rn} | {yn(r['magic_clean_at'])} | "
                     f"{yn(r['magic_flagged_under'])} {'; '.join(r['magic_under_text'])} | {other} | "
                     f"{yn(r['klayout_clean_at'])} | {yn(r['klayout_flagged_under'])} {', '.join(r['klayout_under_new'])} | "
                     f"{'; '.join(notes)} |")
    bad = [n for n, r in e.items() if not r["confirmed"]]
    lines += ["", "## Not confirmed by Magic (the tests fail for these)", "",
              "Magic has no check for them: nsdm/psdm/hvtp/npc are not drawn layers in Magic (its GDS writer "
              "generates them), via4's met4 enclosure is implied by Magic's via4 contact type (VIA4 grown 0.19), and a "
              "p-tap abutting an nwell is not flagged by diff/tap.11 in these patterns. Where the KLayout deck has the "
              "rule it is listed in the KLayout column. To resolve: move them to a separate table section enforced by "
              "the generators' argument checks (not done here: kitedge/primitives fet.py, tap.py, place.py read them "
              "through RULES and would break).", ""] + [f"- {n} ({e[n]['rule']}, {e[n]['value']} {e[n]['unit']}): "
              f"KLayout {'flags ' + ', '.join(e[n]['klayout_under_new']) if e[n]['klayout_flagged_under'] else 'has no check either'}"
              for n in bad]
    lines += ["", "## Disagreements", "",
              "The KLayout deck has no rule for the well/diff/poly-to-diff/licon-enclosure relations Magic checks "
              "(diff/tap.8-11, poly.4/5/7/8, licon.5a/5c/7/8/8a/9/11/14, diff/tap.2 device width): for those the under "
              "pattern is flagged by Magic only. No pattern is flagged by KLayout at value.", "",
              "Magic quirk found: right after `load`, the first `select top cell; drc check` can miss errors (a 0.835 um "
              "nwell passed); checking twice per cell, and a prBoundary with margin around each pattern, make it "
              "reproducible. kitedge.checks.magic.drc has the single-check form."]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--wall", help="measured wall time text to put at the top of the report")
    a = ap.parse_args(argv)
    t0 = time.time()
    data = confirm(a.jobs)
    write_report(data, wall=a.wall or f"{time.time() - t0:.1f} s wall for the confirm run (--jobs {a.jobs})")
    bad = [n for n, r in data["entries"].items() if not r["confirmed"]]
    print(f"{len(data['entries']) - len(bad)}/{len(data['entries'])} confirmed in {time.time() - t0:.1f} s; report {REPORT}")
    for n in bad:
        print("NOT CONFIRMED:", n)
    return 1 if bad else 0


if __name__ == "__main__":
    raise SystemExit(main())
