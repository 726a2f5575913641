"""Measured run times, recorded by the runs themselves, tabled by one command.

    python -m kitedge.timing run NAME -- CMD ...   run CMD, record its wall and CPU time in
                                                   build/times/NAME.json, exit with its status
    python -m kitedge.timing report [--out F]      table every record -> reports/times.md

Records: build/times/<target>.json (a make target's wall and CPU seconds), pytest.json (every
test of the last pytest session: duration, CPU seconds of its worker and of the tools it
waited for, start and stop), units/<name>.json (what a bench measured per unit of work:
the characterization per cell and corner, the Monte Carlo per sample), written with note().

The Makefile runs each capability through `run`, and tests/conftest.py records every
test's duration of a pytest session in build/times/pytest.json. The records stay in
build/ (they change every run); `make times` writes reports/times.md from them, so the
times the README points to are the output of a named command, never typed by hand. Each
row says when, at which commit and under what load it was measured: on a shared machine
the wall time of a loaded run is an upper bound.
"""
from __future__ import annotations

import argparse
import datetime as dt
import json
import os
import resource
import shlex
import subprocess
import sys
import time
from pathlib import Path

from .tools import BUILD, REPO, cli

TIMES = BUILD / "times"
REPORT = REPO / "reports" / "times.md"

# make target -> what it measures (the order of the report)
TARGETS = {
    "library": "build every cell (GDS)",
    "rules": "rule confirmation (Magic, sky130A_mr.drc, sky130A.lydrc)",
    "primitives": "primitive sweep (FETs, taps, guard rings, via stacks)",
    "tapspacing": "tap spacing search (Magic drc(full))",
    "signoff": "per-cell sign-off: DRC, LVS, extracted simulation, every cell",
    "views": "LEF and Liberty regeneration, both corners",
    "kitcompare": "comparison with sky130_fd_sc_hd",
    "mc": "Razor II Monte Carlo, 200 samples x 6 conditions + layout fault",
    "mc-long": "Razor II Monte Carlo, 1000 samples x 6 conditions + layout fault",
    "block": "block flow, four designs through ORFS with their checks",
    "test": "whole `make test`",
}


def cpu_seconds() -> float:
    """User + system seconds of this process and of every child it has waited for (each
    tool it started: ngspice, Magic, netgen, OpenROAD ...)."""
    return sum(r.ru_utime + r.ru_stime for r in (resource.getrusage(resource.RUSAGE_SELF),
                                                  resource.getrusage(resource.RUSAGE_CHILDREN)))


def times_dir() -> Path:
    """Where this run's records go: beside `make test`'s pytest record
    (KITEDGE_PYTEST_TIMES, which the pytest workers inherit), else build/times."""
    p = os.environ.get("KITEDGE_PYTEST_TIMES")
    return Path(p).parent if p else TIMES


def current_test() -> str | None:
    """The node id of the test pytest is running in this process (PYTEST_CURRENT_TEST, without
    xdist's @group suffix), or None: the test a shared result's cost is booked on."""
    cur = os.environ.get("PYTEST_CURRENT_TEST")
    return cur.rsplit(" ", 1)[0].split("@", 1)[0] if cur else None


def note(name: str, rec: dict) -> Path:
    """A unit-cost record (units/<name>.json) a test or bench writes for `make times`."""
    d = times_dir() / "units"
    d.mkdir(parents=True, exist_ok=True)
    p = d / f"{name}.json"
    tmp = p.with_name(f".{p.name}.{os.getpid()}")
    tmp.write_text(json.dumps(rec, indent=1))
    os.replace(tmp, p)
    return p


def git_commit() -> str:
    try:
        rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=REPO, capture_output=True,
                             text=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=REPO,
                               capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.SubprocessError):
        return "unknown"
    return (rev or "unknown") + ("+changes" if dirty else "")


def _shown(arg: str) -> str:
    """A command argument as the report shows it: no machine path."""
    for root, name in ((str(REPO), "."), (str(Path(sys.executable).parent), ".venv/bin")):
        if arg.startswith(root):
            return name + arg[len(root):]
    return arg


def _make_dry_run() -> bool:
    """Inside `make -n`, which still runs recipe lines that call $(MAKE): GNU make puts its
    one-letter flags in the first word of MAKEFLAGS."""
    first = os.environ.get("MAKEFLAGS", "").split(" ")[0]
    return "=" not in first and not first.startswith("--") and "n" in first.lstrip("-")


def record(name: str, cmd: list[str], out_dir: Path = TIMES) -> int:
    """Run cmd, write its record (not in `make -n`), return its exit status."""
    if not cmd:
        raise SystemExit("timing run: no command after --")
    if _make_dry_run():
        return subprocess.run(cmd).returncode
    load0 = os.getloadavg()[0]
    ru0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    t0 = time.time()
    started = dt.datetime.now(dt.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    rc = subprocess.run(cmd).returncode
    wall = time.time() - t0
    ru1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    rec = {"name": name, "command": " ".join(shlex.quote(_shown(c)) for c in cmd), "rc": rc,
           "wall_s": round(wall, 1), "cpu_s": round((ru1.ru_utime - ru0.ru_utime) + (ru1.ru_stime - ru0.ru_stime), 1),
           "jobs": os.environ.get("JOBS", ""), "cores": len(os.sched_getaffinity(0)), "load_start": round(load0, 1),
           "load_end": round(os.getloadavg()[0], 1), "started": started, "commit": git_commit()}
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / f"{name}.json").write_text(json.dumps(rec, indent=1))
    return rc


def _mmss(s: float) -> str:
    s = round(s)
    return f"{s // 60} min {s % 60:02d} s" if s >= 60 else f"{s} s"


def report(times: Path = TIMES) -> list[str]:
    recs = {p.stem: json.loads(p.read_text()) for p in sorted(times.glob("*.json")) if p.stem != "pytest"}
    L = ["# Measured run times", "",
         "Generated by `make times` (`python -m kitedge.timing report`) from the timing records the runs "
         "themselves wrote into build/times/ (the Makefile runs each target through `python -m kitedge.timing "
         "run`); do not edit. Wall = elapsed time; CPU = user + system time of every process the command "
         "started; load = the 1-minute load average when it started, against the machine's cores: a run "
         "started above the core count shared the machine, so its wall time is an upper bound. A target "
         "with no record in this checkout says so.", "",
         "| target | what | command | wall | CPU | JOBS | load at start / cores | measured | commit |",
         "|---|---|---|---|---|---|---|---|---|"]
    names = list(TARGETS) + sorted(set(recs) - set(TARGETS))
    for n in names:
        r = recs.get(n)
        what = TARGETS.get(n, "")
        if r is None:
            L.append(f"| `make {n}` | {what} | — | not measured in this checkout | | | | | |")
            continue
        wall = _mmss(r["wall_s"]) + ("" if r["rc"] == 0 else f" (FAILED, exit {r['rc']})")
        L.append(f"| `make {n}` | {what} | `{r['command']}` | {wall} | {_mmss(r['cpu_s'])} | {r['jobs'] or '—'} "
                 f"| {r['load_start']} / {r['cores']} | {r['started']} | {r['commit']} |")
    py = times / "pytest.json"
    if py.exists():
        units = merge_units({q.stem: json.loads(q.read_text()) for q in sorted((times / "units").glob("*.json"))})
        L += _pytest_section(json.loads(py.read_text()), units, recs.get("test"))
    return L


# make test's capabilities, in the order of the flow (rules -> ... -> flow), each with its
# test files; tests/test_reports.py holds every test file to exactly one of them.
CAPABILITIES = {
    "rules": ("test_rules", "test_rule_table"),
    "template, primitives, cell generators": ("test_template", "test_primitives", "test_cmos", "test_hvt"),
    "sign-off: DRC between taps and abutted, LVS": ("test_signoff", "test_cells_seq", "test_extract_order",
                                                     "test_lvs_damage", "test_cannot_run_lvs",
                                                     "test_cannot_run_signoff"),
    "netlists against the Verilog models (extracted at every corner; schematics)":
        ("test_extracted_corners", "test_schematics"),
    "characterization and Liberty (regeneration, OpenSTA, damaged tables)": ("test_liberty", "test_damage_liberty"),
    "LEF and pin access": ("test_lef", "test_pin_access"),
    "damaged layout copies": ("test_damage",),
    "Razor II: Monte Carlo, bank, planted faults, voltage sweep": ("test_razor_ext", "test_razor"),
    "Razor II: soft errors": ("test_razor_seu",),
    "block flow (ORFS, DRC, LVS, STA, simulation)": ("test_flow", "test_cannot_run_block"),
    "comparison with the kit, no kit cell copied": ("test_kit_compare", "test_kit_xor"),
    "CI, shortfall list, records, house rules": (
        "test_ci", "test_shortfall", "test_asked", "test_errors", "test_time_limits",
        "test_ngspice_threads", "test_run_folders", "test_reports", "test_suite_kept", "test_models",
        "test_share", "test_cannot_run_sim", "test_spec", "test_detector_cost"),
}
HOUR_S = 3600
TWO_CORES = 2
# The size issue 18 asks the hour to hold: cells x corners, error-detecting styles x conditions
GOAL = {"cells": 60, "corners": 6, "styles": 4, "conditions": 6}


def capability(nodeid: str) -> str | None:
    mod = Path(nodeid.split("::")[0]).stem
    return next((c for c, mods in CAPABILITIES.items() if mod in mods), None)


def _union(spans: list[tuple[float, float]]) -> float:
    """Seconds during which at least one of the spans was running."""
    tot, end = 0.0, None
    for a, b in sorted(spans):
        if end is None or a > end:
            tot += b - a
            end = b
        elif b > end:
            tot += b - end
            end = b
    return tot


def merge_units(units: dict) -> dict:
    """Unit records written in parts (<name>__<part>.json: a Monte Carlo condition, a Liberty
    corner, each run on the worker that asked first) merged into one record per name: their
    conditions / corners joined, their CPU summed, each part's cost kept with the test it was
    booked on (parts)."""
    out: dict = {}
    for stem, rec in units.items():
        name = stem.split("__", 1)[0]
        m = out.setdefault(name, {"parts": []})
        for k in ("conditions", "corners"):
            if k in rec:
                m.setdefault(k, {}).update(rec[k])
        for k in ("booked_in", "what"):
            if k in rec:
                m[k] = rec[k]
        m["cpu_total"] = m.get("cpu_total", 0.0) + rec.get("cpu_total", 0.0)
        m["parts"].append({"booked_in": rec.get("booked_in"), "booked_on": rec.get("booked_on"),
                           "cpu_total": rec.get("cpu_total", 0.0)})
    return out


def _params(nodeid: str) -> list[str]:
    return nodeid.split("[", 1)[1].rstrip("]").split("-") if "[" in nodeid else []


def unit_costs(p: dict, units: dict) -> dict:
    """The CPU-seconds of one unit of work, from a make test session's records."""
    from .cells import CELLS
    from .charz.spec import CELLS as CHARZ
    from .charz.spec import lib_corners
    tests = dict(p["tests"])
    # a fixture's cost is booked on the first test that used it: take the costs a units
    # record accounts for off that test ("booked_on"), or else off the costliest test of its
    # module ("booked_in")
    for rec in units.values():
        for part in rec.get("parts") or [rec]:
            mod, cpu, on = part.get("booked_in"), part.get("cpu_total"), part.get("booked_on")
            on = next((n for n in tests if n.split("@", 1)[0] == on), None) if on else None
            host = on if on else max(
                (n for n in tests if n.startswith(f"{mod}::")), key=lambda n: tests[n]["cpu_s"],
                default=None) if mod and cpu else None
            if host and cpu:
                tests[host] = {**tests[host], "cpu_s": max(0.0, tests[host]["cpu_s"] - cpu)}
    corners = set(lib_corners())
    cells = set(CELLS)
    u: dict = {"n_cells": len(cells), "n_corners": len(corners)}
    # characterization: the regeneration's own record, per cell and corner (logic cells)
    ch = units.get("charz", {}).get("corners", {})
    per = [(c, k, v) for k, row in ch.items() for c, v in row.items() if CHARZ[c].kind != "phys"]
    if per:
        u["charz"] = sum(v for *_, v in per) / len(per)
        u["charz_n"] = len(per)
        kinds: dict[str, list[float]] = {}
        for c, _, v in per:
            kinds.setdefault("sequential" if CHARZ[c].kind in ("latch", "ff", "razor") else
                             CHARZ[c].kind, []).append(v)
        u["charz_kinds"] = {k: (sum(v) / len(v), len(v)) for k, v in kinds.items()}
        u["charz_total"] = sum(v for *_, v in per)
    xv = [t["cpu_s"] for n, t in tests.items() if "::test_extracted_sim_at_corner[" in n]
    if xv:
        u["xv"], u["xv_n"] = sum(xv) / len(xv), len(xv)
    # sign-off per cell: DRC between taps, DRC abutted, LVS (or its stated test)
    so: dict[str, float] = {}
    for n, t in tests.items():
        if n.startswith("tests/test_signoff.py::"):
            ps = _params(n)
            if len(ps) == 1 and ps[0] in cells:
                so[ps[0]] = so.get(ps[0], 0.0) + t["cpu_s"]
    if so:
        u["signoff"], u["signoff_n"] = sum(so.values()) / len(so), len(so)
    # every test parametrized by one cell and nothing else: what one more cell adds (the
    # Razor checks, whose condition names can look like corners, are the styles' term)
    lib = {n: t for n, t in tests.items() if not (capability(n) or "").startswith("Razor II")}
    pc = [t["cpu_s"] for n, t in lib.items() if (lambda ps: len(ps) == 1 and ps[0] in cells)(_params(n))]
    u["per_cell"] = sum(pc) / len(cells)
    # every test parametrized by one Liberty corner and no cell: what one more corner adds
    pk = [t["cpu_s"] for n, t in lib.items()
          if (lambda ps: any(x in corners for x in ps) and not any(x in cells for x in ps))(_params(n))]
    u["per_corner"] = sum(pk) / max(1, len(corners))
    # Monte Carlo: main sessions and their pilots, per sample, per condition
    for name in ("razor_mc", "razor_bank"):
        m = units.get(name)
        if m:
            conds = m["conditions"]
            smp = sum(c["samples"] for c in conds.values())
            cpu = sum(c["cpu"] for c in conds.values())
            pil = sum(c["pilot_cpu"] for c in conds.values())
            u[name] = {"per_sample": cpu / smp, "samples": smp, "conditions": len(conds),
                       "per_condition": (cpu + pil) / len(conds), "pilot_per_condition": pil / len(conds),
                       **({"what": m["what"]} if "what" in m else {})}
    return u


def projection(p: dict, u: dict) -> dict | None:
    """CPU-seconds of make test as a function of the library's size, fitted to this session:
    fixed + cells x per_cell + logic cells x corners x (characterization + extracted check)
    + corners x per_corner + styles x conditions x (MC + bank per condition) + (styles - 1) x
    the rest of one style's Razor checks."""
    if not all(k in u for k in ("charz", "xv", "razor_mc", "razor_bank")):
        return None
    total = sum(t["cpu_s"] for t in p["tests"].values())
    n_logic = u["charz_n"] / u["n_corners"]
    cc = u["charz"] + u["xv"]
    rc = u["razor_mc"]["per_condition"] + u["razor_bank"]["per_condition"]
    conds = u["razor_mc"]["conditions"]
    razor = sum(t["cpu_s"] for n, t in p["tests"].items()
                if capability(n) and capability(n).startswith("Razor II"))
    style = razor - conds * rc                     # one style's checks besides MC and bank
    fixed = (total - u["n_cells"] * u["per_cell"] - n_logic * u["n_corners"] * cc
             - u["n_corners"] * u["per_corner"] - razor)
    logic_share = n_logic / u["n_cells"]

    def cpu(cells: int, corners: int, styles: int, conditions: int) -> float:
        return (fixed + cells * u["per_cell"] + cells * logic_share * corners * cc
                + corners * u["per_corner"] + styles * (conditions * rc + style))
    return {"total": total, "fixed": fixed, "cc": cc, "rc": rc, "style": style,
            "logic_share": logic_share, "cpu": cpu, "now": (u["n_cells"], u["n_corners"], 1, conds)}


def _pytest_section(p: dict, units: dict | None = None, test_rec: dict | None = None) -> list[str]:
    units = units or {}
    tests = p["tests"]
    L = ["", "## Last pytest session", "",
         f"`{p['command']}`: {len(tests)} tests, wall {_mmss(p['wall_s'])}, {p['workers']} worker(s), "
         f"measured {p['started']} at {p['commit']}."]
    if test_rec:
        L.append(f"The whole `make test` of that run: wall {_mmss(test_rec['wall_s'])}, CPU "
                 f"{_mmss(test_rec['cpu_s'])} (user + system of every process), on {test_rec['cores']} "
                 f"core(s), JOBS={test_rec['jobs']}, load at start {test_rec['load_start']}.")
    have_cpu = all("cpu_s" in t for t in tests.values())
    if have_cpu:
        L += ["", "### Per capability", "",
              "CPU = user + system seconds of the pytest worker and of every tool it waited for "
              "(ngspice, Magic, netgen, KLayout, OpenROAD), summed over the capability's tests; wall = "
              "the time during which at least one of its tests was running (so the capabilities overlap "
              "when several workers run).", "",
              "| capability | tests | wall | CPU | share of CPU |", "|---|---|---|---|---|"]
        total = sum(t["cpu_s"] for t in tests.values()) or 1.0
        groups: dict[str, list] = {}
        for n, t in tests.items():
            groups.setdefault(capability(n) or "(no capability: tests/test_reports.py fails)", []).append(t)
        order = list(CAPABILITIES) + sorted(set(groups) - set(CAPABILITIES))
        for c in order:
            ts = groups.get(c, [])
            if not ts:
                continue
            cpu = sum(t["cpu_s"] for t in ts)
            wall = _union([(t["start"], t["stop"]) for t in ts if "start" in t])
            L.append(f"| {c} | {len(ts)} | {_mmss(wall)} | {_mmss(cpu)} | {100 * cpu / total:.0f} % |")
        L.append(f"| all | {len(tests)} | {_mmss(p['wall_s'])} | {_mmss(total)} | 100 % |")
        L += _units_section(p, units)
    by_file: dict[str, list[dict]] = {}
    for nodeid, t in tests.items():
        by_file.setdefault(nodeid.split("::")[0], []).append(t)
    L += ["", "### Per test file", "",
          "Sum of its tests' durations (setup + call + teardown; a module-scoped fixture is booked on "
          "the first test that uses it), which on several workers adds up to more than the wall time.", "",
          "| test file | tests | sum of durations | CPU |", "|---|---|---|---|"]
    for f, ts in sorted(by_file.items(), key=lambda kv: -sum(t.get("cpu_s", t["seconds"]) for t in kv[1])):
        cpu = _mmss(sum(t["cpu_s"] for t in ts)) if have_cpu else "—"
        L.append(f"| {f} | {len(ts)} | {_mmss(sum(t['seconds'] for t in ts))} | {cpu} |")
    key = "cpu_s" if have_cpu else "seconds"
    slow = sorted(tests.items(), key=lambda kv: -kv[1][key])[:20]
    L += ["", f"Costliest 20 tests ({'CPU' if have_cpu else 'duration'}):", "",
          "| test | outcome | seconds | CPU seconds |", "|---|---|---|---|"]
    L += [f"| {n} | {t['outcome']} | {t['seconds']:.1f} | {t.get('cpu_s', float('nan')):.1f} |" for n, t in slow]
    return L


def _units_section(p: dict, units: dict) -> list[str]:
    u = unit_costs(p, units)
    L = ["", "### Per unit of work", "",
         "CPU-seconds of one unit, from this session (mean over the units it ran).", "",
         "| unit | CPU-s | over |", "|---|---|---|"]
    if "charz" in u:
        L.append(f"| characterization, per cell-corner (all its tables, one ngspice session) | "
                 f"{u['charz']:.1f} | {u['charz_n']} cell-corners |")
        for k, (v, n) in sorted(u["charz_kinds"].items()):
            L.append(f"| &nbsp; of a {k} cell | {v:.1f} | {n} |")
    if "xv" in u:
        L.append(f"| extracted netlist against the Verilog model, per cell-corner | {u['xv']:.1f} | "
                 f"{u['xv_n']} cell-corners |")
    if "signoff" in u:
        L.append(f"| sign-off per cell: DRC between taps, DRC abutted, LVS (corner-free; its per-corner part "
                 f"is the extracted check above) | {u['signoff']:.1f} | {u['signoff_n']} cells |")
    L.append(f"| every test of one cell (sign-off, damaged copies, schematic, LEF, ...) | {u['per_cell']:.1f} | "
             f"{u['n_cells']} cells |")
    L.append(f"| every corner test that names no cell (OpenSTA, hold, ...) per corner | {u['per_corner']:.1f} | "
             f"{u['n_corners']} corners |")
    for name, what in (("razor_mc", "Monte Carlo, RZ2DFF + ERRSYNC"), ("razor_bank", "bank")):
        if name in u:
            m = u[name]
            what = m.get("what", what)
            L.append(f"| {what}: per sample of a main run | {m['per_sample']:.2f} | {m['samples']} samples over "
                     f"{m['conditions']} conditions |")
            L.append(f"| {what}: per condition (mean: its samples and its pilot) | "
                     f"{m['per_condition']:.0f} | {m['conditions']} conditions |")
    pr = projection(p, u)
    if pr is None:
        return L + ["", "(No projection: this session has no characterization or Monte Carlo record.)"]
    cells, corners, styles, conds = pr["now"]
    f = pr["cpu"]
    L += ["", "### What growth costs, and the size that fits the hour on two cores", "",
          "Fitted to this session: CPU = fixed + cells x (every test of one cell) + logic cells x corners x "
          "(characterization + extracted check) + corners x (corner tests) + styles x (conditions x "
          "(Monte Carlo + bank per condition) + the rest of one style's Razor checks). Two cores give "
          f"{TWO_CORES * HOUR_S} CPU-seconds an hour when both are busy all the time.", "",
          f"- fixed: {pr['fixed']:.0f} CPU-s; per cell-corner {pr['cc']:.1f}; per style-condition "
          f"{pr['rc']:.0f}; one style's other Razor checks {pr['style']:.0f}.",
          f"- one more cell (at {corners} corners): {f(cells + 1, corners, styles, conds) - f(cells, corners, styles, conds):.0f} CPU-s;",
          f"- one more corner (for {cells} cells): {f(cells, corners + 1, styles, conds) - f(cells, corners, styles, conds):.0f} CPU-s;",
          f"- one more Monte Carlo condition: {pr['rc']:.0f} CPU-s; one more error-detecting style at "
          f"{conds} conditions: {f(cells, corners, styles + 1, conds) - f(cells, corners, styles, conds):.0f} CPU-s.", "",
          "| library | CPU-s | hours on two cores, both busy |", "|---|---|---|"]
    g = GOAL
    rows = [(f"today: {cells} cells x {corners} corners, {styles} style x {conds} conditions",
             (cells, corners, styles, conds)),
            (f"goal: {g['cells']} cells x {g['corners']} corners, {g['styles']} styles x {g['conditions']} conditions",
             (g["cells"], g["corners"], g["styles"], g["conditions"]))]
    for label, a in rows:
        v = f(*a)
        L.append(f"| {label} | {v:.0f} | {v / (TWO_CORES * HOUR_S):.2f} |")
    budget = TWO_CORES * HOUR_S

    def fit(k, st, co):
        """The most cells the two-core hour holds at k corners and st styles x co conditions."""
        per = f(1, k, st, co) - f(0, k, st, co)
        return max(0, int((budget - f(0, k, st, co)) / per))
    L += ["", "The most cells the hour on two cores holds (both cores busy all the time):", "",
          "| corners | error-detecting styles x conditions | cells |", "|---|---|---|"]
    for k in sorted({corners, g["corners"]}):
        for st, co in sorted({(styles, conds), (g["styles"], g["conditions"])}):
            L.append(f"| {k} | {st} x {co} | {fit(k, st, co)} |")
    L += ["", f"At {g['corners']} corners and {g['styles']} styles x {g['conditions']} conditions the hour on two "
          f"cores holds **{fit(g['corners'], g['styles'], g['conditions'])} cells** (the goal: {g['cells']})."]
    return L


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["run"]:
        if "--" not in argv or len(argv) < 3 or argv[2] != "--":
            raise SystemExit("usage: python -m kitedge.timing run NAME -- CMD ...")
        return record(argv[1], argv[3:])
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("what", choices=("report",))
    ap.add_argument("--times", type=Path, default=TIMES, help="folder of the records")
    ap.add_argument("--out", type=Path, default=REPORT)
    a = ap.parse_args(argv)
    a.out.write_text("\n".join(report(a.times)) + "\n")
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    cli(main)
