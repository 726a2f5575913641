"""Confirm every rule-table entry with Magic drc(full) and the kit KLayout deck.

    python -m kitedge.checks.confirm_rules --jobs N

Each entry gets two patterns (rule_patterns): "at" the value must be clean of the rule,
"under" (one grid step into violation) must be flagged. By whom is the entry's `checker`:
magic (default): Magic's why text names the rule; klayout (Magic has no such check): the
kit deck's category (`klayout` field, default the rule name); lydrc (neither Magic nor
sky130A_mr.drc checks it, the kit's older sky130A.lydrc does, run with its FEOL switch on:
its category, `lydrc` field, default the rule name); none (no deck checks
it): confirmed by nobody, and the result records that neither deck flags the under
pattern, so a deck that starts checking it is noticed. All patterns go into one GDS (build/rules/patterns.gds); Magic checks the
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
from ..tools import BUILD, REPO, ToolError, cli
from . import klayout_deck, magic
from .rule_patterns import PITCH, ROW, Gen, Pattern, build_gds, patterns

OUT = BUILD / "rules"
REPORT = REPO / "reports" / "rules.md"
# Errors a lone pattern may show that need a tap/well context, not a rule of the entry:
# Magic's tap and latch-up checks (only in drc(full)).
CONTEXT = re.compile(r"\((nwell\.4|LU\.2|LU\.3)\)")


def magic_cells(gds: Path, cells: list[str], work: Path) -> dict[str, dict[str, int]]:
    """Magic drc(full) of many cells of one GDS in a single session: {cell: {why: count}}
    (each cell's own box: a pattern is drawn to its cell's edge).

    A pattern of a layer Magic's GDS reader does not paint on its own (an implant alone:
    nsdm, psdm, hvtp, npc) holds nothing in Magic, which drc_many refuses to call clean;
    here Magic has no check for it: {} (no entry whose checker is Magic is confirmed by
    that, nothing being flagged one step under). Any other cell not checked is an error."""
    try:
        return magic.drc_many(gds, cells, work, grow=False)
    except magic.DrcReportError as e:
        if not e.unchecked or any(why != magic.HOLDS_NOTHING for why in e.unchecked.values()):
            raise
        return {**e.checked, **{c: {} for c in e.unchecked}}


def klayout_cells(gds: Path, pats: list[Pattern], report: Path,
                  deck: str = "mr") -> dict[str, dict[str, int]]:
    """A kit deck once on the batch GDS; each error goes to its pattern cell (or the slot holding it).
    deck "mr": sky130A_mr.drc (feol, beol, offgrid); "lydrc": sky130A.lydrc with FEOL on."""
    if deck == "mr":
        klayout_deck.drc(gds, "TOP", report)
    else:
        klayout_deck.drc_lydrc(gds, report)
    res: dict[str, dict[str, int]] = {p.cell: {} for p in pats}
    num = re.compile(r"-?\d+(?:\.\d+)?")
    for item in ET.parse(report).getroot().iter("item"):
        cat = (item.findtext("category") or "").strip("'")
        if not cat:
            raise ToolError(f"{report}: a marker without a category")
        cell = item.findtext("cell") or ""
        if cell not in res:
            # reported in the top cell (hierarchical deck): map back by location; a marker
            # that belongs to no pattern is an error, never dropped
            val = item.findtext("values/value") or ""
            xy = [float(x) for x in num.findall(val.split(":", 1)[-1])[:2]]
            if len(xy) < 2:
                raise ToolError(f"{report}: a '{cat}' marker in {cell or 'no cell'} without a position")
            i = int((xy[1] + PITCH / 2) // PITCH) * ROW + int((xy[0] + PITCH / 2) // PITCH)
            if not 0 <= i < len(pats):
                raise ToolError(f"{report}: a '{cat}' marker at {xy} lies outside the grid of patterns")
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
        ly = ex.submit(klayout_cells, gds, pats, out / "patterns_lydrc.lyrdb", "lydrc")
        mg = [ex.submit(magic_cells, gds, ch, out / f"magic{i}") for i, ch in enumerate(chunks) if ch]
        magic = {k: v for f in mg for k, v in f.result().items()}
        klay = kl.result()
        lyd = ly.result()
    by = {(p.entry, p.variant): p for p in pats}
    gen = Gen(rt)
    results = {}
    rule_names = lambda errs: set().union(*(names_in(w) or {w} for w in errs)) if errs else set()
    for entry in dict.fromkeys(p.entry for p in pats):
        r = rt.rules[entry]
        name = magic_name(rt, gen, entry)
        at, un = by[(entry, "at")], by[(entry, "under")]
        m_at, m_un = magic[at.cell], magic[un.cell]
        k_at, k_un = klay[at.cell], klay[un.cell]
        l_at, l_un = lyd[at.cell], lyd[un.cell]
        lname = gen.opt(entry, "lydrc") or r.rule
        hits = lambda errs: sorted(w for w in errs if name in names_in(w))
        kname = gen.opt(entry, "klayout") or r.rule
        at_also = set(gen.opt(entry, "at_also") or [])
        results[entry] = {
            "value": r.value, "unit": r.unit, "kind": r.kind, "rule": r.rule, "magic_rule": name,
            "checker": r.checker, "why": r.why, "klayout_rule": kname, "at_also": sorted(at_also),
            "pattern": gen.opt(entry, "pattern") or r.kind,
            "under_value": un.value,
            "magic_clean_at": not hits(m_at),
            "magic_at_other": sorted(w for w in m_at if not CONTEXT.search(w)),
            "magic_at_context": sorted(w for w in m_at if CONTEXT.search(w)),
            "magic_flagged_under": bool(hits(m_un)),
            "magic_under_text": hits(m_un),
            "magic_under_new": sorted(set(m_un) - set(m_at)),
            "klayout_clean_at": not k_at,
            "klayout_at": k_at,
            "klayout_flagged_under": bool(set(k_un) - set(k_at)),
            "klayout_under_new": sorted(set(k_un) - set(k_at)),
            "klayout_clean_at_rule": kname not in k_at,
            "klayout_flagged_under_rule": kname in k_un,
            "lydrc_rule": lname,
            "lydrc_clean_at_rule": lname not in l_at,
            "lydrc_flagged_under_rule": lname in l_un,
            "lydrc_under_new": sorted(set(l_un) - set(l_at)),
            "cells": [at.cell, un.cell],
        }
        res = results[entry]
        # errors of the at-value pattern other than tap/latch-up context and the entry's
        # declared at_also: there must be none (for every checker)
        res["unexpected_at"] = sorted((rule_names(res["magic_at_other"]) | set(k_at)) - at_also)
        if r.checker == "magic":
            res["confirmed"] = res["magic_clean_at"] and res["magic_flagged_under"]
        elif r.checker == "klayout":
            res["confirmed"] = res["klayout_clean_at_rule"] and res["klayout_flagged_under_rule"]
        elif r.checker == "lydrc":
            res["confirmed"] = res["lydrc_clean_at_rule"] and res["lydrc_flagged_under_rule"]
        else:
            res["confirmed"] = False
        # for checker none: does any deck (now) flag the under pattern at all?
        res["unflagged_by_both"] = not res["magic_under_new"] and not res["klayout_under_new"]
        res["ok"] = (res["confirmed"] if r.checker != "none" else res["unflagged_by_both"]) and not res["unexpected_at"]
    data = {"gds": str(gds), "jobs": jobs, "seconds": round(time.time() - t0, 1), "entries": results}
    (out / "results.json").write_text(json.dumps(data, indent=1))
    return data


def yn(b: bool) -> str:
    return "yes" if b else "**no**"


REMOVED = [
    ("nwell.space_ptap", "diff/tap.11", "0.13 um",
     "removed from the table: no generator reads it, and no deck can confirm it. Magic's GDS reader paints "
     "pwell over TAP-not-in-NWELL grown by 0.13 (cifinput `layer pwell TAP,DIFF ... grow 130`), which cuts "
     "back any nwell closer than 0.13 to a p-tap, so its 'P-tap spacing to N-well (diff/tap.11)' check can "
     "never fire from GDS (a 0.05 um gap was clean); sky130A_mr.drc has no difftap.11 (only the kit's older "
     "sky130A.lydrc has it at 0.13; it could now be confirmed there, but nothing reads it)"),
]


def write_report(data: dict, path: Path = REPORT):
    """reports/rules.md. No wall time: it changes every run (build/rules/results.json keeps
    it; `make times` tables it in reports/times.md)."""
    e = data["entries"]
    by = {c: [n for n, r in e.items() if r["checker"] == c] for c in ("magic", "klayout", "lydrc", "none")}
    conf = {c: sum(e[n]["confirmed"] for n in by[c]) for c in by}
    failing = [n for n, r in e.items() if not r["ok"]]
    lines = [
        "# Rule table confirmation (`make rules`)",
        "",
        f"{len(e)} entries. Confirmed both ways (clean at the value, flagged one grid step into violation: "
        "0.005 um; area: long side one step shorter):",
        "",
        f"- by Magic drc(full) (checker magic, the default): {conf['magic']}/{len(by['magic'])}",
        f"- by the kit KLayout deck sky130A_mr.drc only, because Magic has no check for them (checker klayout): "
        f"{conf['klayout']}/{len(by['klayout'])}",
        f"- by the kit's older deck sky130A.lydrc (FEOL switched on in a run-time copy in build/klayout/), because "
        f"neither Magic nor sky130A_mr.drc checks them (checker lydrc): {conf['lydrc']}/{len(by['lydrc'])}",
        f"- by no deck (checker none): {len(by['none'])} entries, listed in the next section",
        f"- failing (test failures): {len(failing)}" + (" -- " + ", ".join(failing) if failing else ""),
        "",
        "Patterns: build/rules/patterns.gds (one cell per pattern), machine-readable result: build/rules/results.json.",
        "",
        "## Not confirmable by either deck",
        "",
        "Entries with `checker: none` would be listed here: "
        "**such numbers are NOT confirmed by any DRC deck.** They are real kit rules that generators read, so "
        "they stay in the table with `checker: none`. tests/test_rules.py asserts for each that neither Magic nor "
        "the KLayout deck flags the one-step-under pattern (any new error at all), so the test fails -- and the "
        "entry must move to a checker -- as soon as a deck starts checking it.",
        "",
    ]
    for n in by["none"]:
        r = e[n]
        st = "neither deck flags the under pattern (as expected)" if r["unflagged_by_both"] else \
            "**a deck now flags the under pattern: " + "; ".join(r["magic_under_new"] + r["klayout_under_new"]) + "**"
        lines.append(f"- **{n}** ({r['rule']}, {r['value']} {r['unit']}): {r['why']}. Measured: {st}.")
    if not by["none"]:
        lines.append("- none left in the table: every entry is confirmed by a deck (Magic, sky130A_mr.drc or sky130A.lydrc).")
    for n, rule, v, why in REMOVED:
        lines.append(f"- *{n}* ({rule}, {v}): {why}.")
    decks = [("klayout", "KLayout", "Confirmed by KLayout only (Magic cannot confirm these)",
              "Magic has no check for these entries; the kit deck (feol, beol, offgrid) confirms them both ways: "
              "its category is absent at the value and present one step under.", "Magic cannot"),
             ("lydrc", "sky130A.lydrc", "Confirmed by sky130A.lydrc only (neither Magic nor sky130A_mr.drc checks these)",
              "The kit's older KLayout deck has these FEOL rules; its `FEOL = false` is hard-coded, so "
              "kitedge.checks.klayout_deck runs a copy in build/klayout/ with only that line switched on.",
              "Why not Magic / sky130A_mr.drc")]
    for ck, deck, title, intro, why in decks:
        lines += ["", f"## {title}", "", intro, ""]
        for n in by[ck]:
            r = e[n]
            lines.append(f"- {n} ({r['rule']}, {r['value']} {r['unit']}): {deck} `{r[f'{ck}_rule']}` "
                         f"clean@v {yn(r[f'{ck}_clean_at_rule'])}, flagged@v-step {yn(r[f'{ck}_flagged_under_rule'])}. "
                         f"{why}: {r['why']}.")
    lines += ["", "## Butted-junction patterns (nsd/psd.5a/5b)", "",
              "Magic encodes the implant enclosures nsd.5a/5b and psd.5a/5b (0.125) as edge checks between a diff and "
              "an opposite-type tap ('P-Diffusion to N-tap spacing < 0.125um across butted junction (nsd.5a)', ...). "
              "nsdm.enc_diff, nsdm.enc_tap, psdm.enc_diff, psdm.enc_tap use that pattern (`pattern: butted_junction`): "
              "a contacted tap with the diff `v` above it, each implant enclosing its own object, meeting half-way. "
              "A non-butting diff-tap gap below 0.27 also violates diff/tap.3, so the at-value pattern shows "
              "diff/tap.3 (Magic) and difftap.3 (KLayout) -- declared in the entry's `at_also`; the tests allow "
              "nothing else at the value.", "",
              "## All entries", "",
              "Columns: *checker* = who must confirm it; *Magic clean@v* = no why text naming the rule at the value; "
              "*other@v* = any other Magic error of the at-value pattern (tap/latch-up rules nwell.4, LU.2, LU.3 are "
              "listed separately as context: a lone pattern has no taps); *KLayout clean@v* = the kit deck reports "
              "nothing at all in the at-value pattern; *KLayout flagged* = the under pattern shows a deck category "
              "the at-value pattern does not.", "",
              "| entry | value | kit rule (Magic name) | checker | confirmed | Magic clean@v | Magic flagged@v-step (text) | other Magic errors @v | KLayout clean@v | KLayout flagged (category) | notes |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, r in e.items():
        rn = r["rule"] + (f" ({r['magic_rule']})" if r["magic_rule"] != r["rule"] else "")
        other = "; ".join(r["magic_at_other"]) or "-"
        if r["magic_at_context"]:
            other += " / context: " + ", ".join(sorted({CONTEXT.search(w).group(1) for w in r["magic_at_context"]}))
        notes = []
        if r["checker"] == "none":
            notes.append("NOT CONFIRMABLE by either deck")
        elif not r["confirmed"]:
            notes.append(f"NOT CONFIRMED by {r['checker']}")
        if r["unexpected_at"]:
            notes.append("unexpected errors at value: " + ", ".join(r["unexpected_at"]))
        if r["at_also"]:
            notes.append("expected at value: " + ", ".join(r["at_also"]))
        if r["pattern"] != r["kind"]:
            notes.append(f"pattern {r['pattern']}")
        if r["checker"] == "magic" and r["magic_flagged_under"] != r["klayout_flagged_under"]:
            notes.append("KLayout does not flag the under pattern")
        if r["checker"] == "klayout" and r["magic_under_new"]:
            notes.append("Magic flags: " + "; ".join(r["magic_under_new"]))
        conf_by = {"magic": "Magic", "klayout": "KLayout", "lydrc": "lydrc", "none": "**none**"}[r["checker"]] if r["confirmed"] or r["checker"] == "none" else "**no**"
        lines.append(f"| {name} | {r['value']} {r['unit']} | {rn} | {r['checker']} | {conf_by} | {yn(r['magic_clean_at'])} | "
                     f"{yn(r['magic_flagged_under'])} {'; '.join(r['magic_under_text'])} | {other} | "
                     f"{yn(r['klayout_clean_at'])} | {yn(r['klayout_flagged_under'])} {', '.join(r['klayout_under_new'])} | "
                     f"{'; '.join(notes)} |")
    lines += ["", "## Disagreements", "",
              "The KLayout deck has no rule for the well/diff/poly-to-diff/licon-enclosure relations Magic checks "
              "(diff/tap.8-10, poly.4/5/7/8, licon.5a/5c/7/8/8a/9/11/14, diff/tap.2 device width, nsd/psd.5a/5b): for "
              "those the under pattern is flagged by Magic only. Magic has no implant, HVTP or NPC layer rules and "
              "does not check the met4 enclosure of via4 (klayout section above).", "",
              "Magic quirk found: right after `load`, the first `select top cell; drc check` can miss errors (a 0.835 um "
              "nwell passed); checking twice per cell, and a prBoundary with margin around each pattern, make it "
              "reproducible. kitedge.checks.magic.drc has the single-check form."]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    t0 = time.time()
    data = confirm(a.jobs)
    write_report(data)
    e = data["entries"]
    bad = [n for n, r in e.items() if not r["ok"]]
    counts = ", ".join(f"{c} {sum(r['confirmed'] for r in e.values() if r['checker'] == c)}/"
                       f"{sum(r['checker'] == c for r in e.values())}" for c in ("magic", "klayout", "lydrc"))
    print(f"confirmed: {counts}; checker none: {sum(r['checker'] == 'none' for r in e.values())}; "
          f"failing {len(bad)}; {time.time() - t0:.1f} s; report {REPORT}")
    for n in bad:
        print("FAILING:", n, e[n]["checker"], e[n]["unexpected_at"])
    return 1 if bad else 0


if __name__ == "__main__":
    cli(main)
