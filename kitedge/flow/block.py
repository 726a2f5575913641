"""`make block`: designs through ORFS on the Kitedge platform and on the kit's sky130hd, checks, report.

    python -m kitedge.flow.block [--flops dff|latchpair] [--skip-hd] [--only RUN ...] [--seed N] [--jobs N]

Runs (each an ORFS WORK_HOME under build/block/<run>/, fresh each time):
  kitedge          pipe8, output register -> kitedge_RZ2DFF + OR tree + ERRSYNC (port stage_err)
  kitedge_rz2dffs  pipe8, output register -> kitedge_RZ2DFFS, one kitedge_DCGEN per <= 8 flops
  kitedge_cover    libcover.v: the cells pipe8 does not need (latches, ties, X2/X4, DLYBUF, ...)
  sky130hd         pipe8 on the kit's library (plain flops), the side-by-side reference
The Razor insertion is the Yosys step kitedge/flow/platform/razor.tcl (KITEDGE_RAZOR).
build/block/results.json holds every figure (read by tests/test_flow.py); reports/block.md
the side-by-side table.

Checks on every Kitedge run: routing DRC (ORFS 5_route_drc.rpt), Magic drc(full) and the kit
KLayout deck on 6_final.gds (our cell GDS merged under the routed DEF), netgen LVS of
the Magic extraction against the routed netlist (OpenROAD write_verilog -include_pwr_gnd,
turned into SPICE) with schematics/*.spice as cell definitions, OpenSTA at tt and ss on the
routed netlist with the ORFS SPEF (setup, hold, the hold of every Razor D pin, and the clock's
high time at every Razor CLK pin against its Liberty min_pulse_width_high: a violation, or a
Razor CLK pin without that check, makes the command fail after writing its results), and for
pipe8 Icarus: the routed netlist (verilog/ models) against the RTL on random vectors, every
cycle, stage_err 0 throughout; then a late-data case (a Razor flop's D forced to a new
value inside the error window) that must raise the stage error in the next cycle.
The functional models have no delays; a Razor flop is a latch open while CLK = 1, so the
simulation gives each Razor D pin (and the ERRSYNC input) its minimum data arrival from
OpenSTA (tt, routed, less the clock latency of the capturing pin) as a transport delay:
the short-path condition the hold repair establishes is then part of what is simulated.

Each figure a check reads comes from a reader, a pure function over the tool's text
(read_sta, read_pin_paths, read_mpw, read_route_drc, read_orfs_metrics, read_def_cells,
read_equal, read_late): a missing file or report section, a line that does not parse, a
pin without its path, or a tool that exits with an error (OpenSTA's `Error` lines, vvp's
exit status) raises ToolError naming it. A check that could not run is recorded in that
run's results (check_errors, the step's {"ok": false, "error"}), the other checks and runs
go on, and the command exits 1 without replacing reports/block.md.
"""
from __future__ import annotations

import argparse
import json
import os
import random
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from kitedge import proc, share
from kitedge.checks import klayout_deck, lvs as lvs_mod, magic
from kitedge.flow import prepare
from kitedge.tools import BUILD, REPO, ToolError, cli, pdk, pdk_dir, pdk_root, tool

OUT = BUILD / "block"
FLOW = REPO / "kitedge" / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
HD_LIB = "libs.ref/sky130_fd_sc_hd/lib"       # in the kit variant (tools.pdk_dir())
# Cores of each ORFS run: one (the detailed router's result can depend on its thread count,
# so the figures do not change with the machine). Runs go in parallel as far as the worker's
# share of the cores allows (kitedge.share.slots; --jobs / BLOCK_JOBS at most).
ORFS_CORES = 1
SDC = FLOW / "designs" / "src" / "constraint.sdc"


def sdc_clock(sdc: Path = SDC) -> tuple[float, float]:
    """(period, high time) in ns of the block's clock, as its SDC sets them."""
    txt = Path(sdc).read_text()
    val = {k: float(v) for k, v in re.findall(r"^set\s+(clk_period|clk_high)\s+(\S+)", txt, re.M)}
    if set(val) != {"clk_period", "clk_high"}:
        raise ToolError(f"{sdc.name}: no `set clk_period` / `set clk_high`")
    return val["clk_period"], val["clk_high"]


CLK_PERIOD, CLK_HIGH = sdc_clock()
RAZOR_CELLS = ("kitedge_RZ2DFF", "kitedge_RZ2DFFS")


@dataclass(frozen=True)
class Run:
    name: str
    platform: str
    design: str
    razor: str = "none"

    @property
    def kitedge(self) -> bool:
        return self.platform == "kitedge"


RUNS = (Run("kitedge", "kitedge", "pipe8", "rz2dff"),
        Run("kitedge_rz2dffs", "kitedge", "pipe8", "rz2dffs"),
        Run("sky130hd", "sky130hd", "pipe8"),
        Run("kitedge_cover", "kitedge", "libcover"))


def paths(run: Run) -> dict[str, Path]:
    w = OUT / run.name
    sub = Path(run.platform) / run.design / "base"
    return {"work": w, "res": w / "results" / sub, "rep": w / "reports" / sub,
            "logs": w / "logs" / sub, "checks": OUT / "checks" / run.name}


# -- ORFS ----------------------------------------------------------------------------
def run_orfs(run: Run, flops: str, cores: int) -> dict:
    p = paths(run)
    shutil.rmtree(p["work"], ignore_errors=True)
    p["work"].mkdir(parents=True)
    cmd = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={FLOW / 'designs' / run.platform / 'config.mk'}",
           f"WORK_HOME={p['work']}", f"NUM_CORES={cores}", f"KITEDGE_FLOPS={flops}",
           f"KITEDGE_DESIGN={run.design}", f"KITEDGE_RAZOR={run.razor}",
           f"KITEDGE_BUILD={BUILD.resolve()}"]   # the platform's run-time files and GDS
    t0 = time.time()
    with share.slot(), open(p["work"] / "flow.log", "w") as log:
        rc = subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT,
                            env={**os.environ, "PDK_ROOT": str(pdk_root()), "PDK": pdk(), "TMPDIR": "/tmp"}).returncode
    dt = time.time() - t0
    r = {"rc": rc, "runtime_s": round(dt, 1), "ok": rc == 0 and (p["res"] / "6_final.gds").exists()}
    if not r["ok"]:
        errs = [l for l in (p["work"] / "flow.log").read_text().splitlines() if "ERROR" in l or "Error" in l]
        r["errors"] = ([f"make (ORFS) {proc.exit_text(rc)} in {p['work']}"] if rc < 0 else []) + errs[:10]
    return r


# -- readers: pure functions over a tool's text ----------------------------------------
# Every figure a gate reads comes through one of these. Whatever they cannot read - a
# missing file or report section, a line that does not parse, fewer results than asked
# for - raises ToolError naming it: a check that could not run is never a pass, a zero
# or a blank figure.
NUM = r"-?\d+(?:\.\d+)?"


def _num(s: str, what: str) -> float:
    """A plain decimal as OpenSTA / Icarus print it (no INF, no NaN: those mean that
    nothing was measured)."""
    if not re.fullmatch(NUM, s.strip()):
        raise ToolError(f"{what}: {s.strip()!r} is not a number")
    return float(s)


def _need(p: Path, what: str) -> Path:
    if not p.is_file():
        raise ToolError(f"{what}: {p} is missing")
    return p


def _read_text(p: Path, what: str) -> str:
    return _need(p, what).read_text()


# The ORFS metrics the report and the gates read (their JSON keys), from the metrics
# files of the routing and final-report steps (later files win, as ORFS merges them).
METRIC_FILES = ("5_2_route.json", "6_report.json")
METRICS = {"die_area_um2": "finish__design__die__area",
           "core_area_um2": "finish__design__core__area",
           "cell_area_um2": "finish__design__instance__area__stdcell",
           "utilisation": "finish__design__instance__utilization",
           "wirelength_um": "detailedroute__route__wirelength",
           "route_drc": "detailedroute__route__drc_errors"}


def read_orfs_metrics(texts: dict[str, str | None], where: str = "ORFS logs") -> dict:
    """The ORFS metrics JSON files ({file name: text, None when missing}) -> the figures of
    METRICS and the instance counts by class. A metric absent from every file, a file that
    is not JSON, or a value that is not a number raises ToolError naming it."""
    m: dict = {}
    for name, txt in texts.items():
        if txt is None:
            continue
        try:
            d = json.loads(txt)
        except json.JSONDecodeError as e:
            raise ToolError(f"{where}/{name}: not JSON ({e})") from None
        if not isinstance(d, dict):
            raise ToolError(f"{where}/{name}: not a JSON object of metrics")
        m.update(d)
    missing_files = [n for n, t in texts.items() if t is None]
    out = {}
    for fig, key in METRICS.items():
        if key not in m:
            raise ToolError(f"{where}: ORFS metric {key} ({fig}) in none of {', '.join(texts)}"
                            + (f" (missing: {', '.join(missing_files)})" if missing_files else ""))
        v = m[key]
        if isinstance(v, bool) or not isinstance(v, (int, float)) or v != v or v in (float("inf"), float("-inf")):
            raise ToolError(f"{where}: ORFS metric {key} ({fig}) is {v!r}, not a number")
        out[fig] = v
    out["classes"] = {k.split(":", 1)[1]: v for k, v in m.items()
                      if k.startswith("finish__design__instance__count__class:")}
    return out


# One violation of OpenROAD's detailed-route DRC report (the TritonRoute text format, as
# OpenROAD's own marker reader parses it): a `violation type:` line, a `srcs:` line,
# optional `comment:` / `congestion information:` lines, and a `bbox = ( x, y ) - ( x, y )
# on Layer L` line.
_BBOX = re.compile(rf"bbox = \(\s*{NUM}\s*,\s*{NUM}\s*\)\s*-\s*\(\s*{NUM}\s*,\s*{NUM}\s*\)\s+on Layer \S+")


def read_route_drc(text: str, where: str = "5_route_drc.rpt") -> int:
    """The number of violations in a detailed-route DRC report; an empty report has none.
    A line that is not part of a violation record, or a record without its sources or its
    box (a report cut short), raises ToolError."""
    recs: list[dict] = []

    def close(ln_no):
        if recs and not ({"srcs", "bbox"} <= recs[-1].keys()):
            lack = sorted({"srcs", "bbox"} - recs[-1].keys())
            raise ToolError(f"{where}: violation record {len(recs)} (line {recs[-1]['line']}) has no "
                            f"{' / '.join(lack)} line before line {ln_no}")
    for i, ln in enumerate(text.splitlines(), 1):
        s = ln.strip()
        if not s:
            continue
        if s.startswith("violation type:"):
            close(i)
            if not s.split(":", 1)[1].strip():
                raise ToolError(f"{where} line {i}: violation type without a name")
            recs.append({"line": i})
        elif not recs:
            raise ToolError(f"{where} line {i}: does not parse (no `violation type:` before it): {s[:120]}")
        elif s.startswith("srcs:"):
            recs[-1]["srcs"] = s
        elif re.match(r"(comment|congestion information):", s):
            pass
        elif _BBOX.fullmatch(s):
            recs[-1]["bbox"] = s
        else:
            raise ToolError(f"{where} line {i}: does not parse: {s[:120]}")
    close("end of file")
    return len(recs)


def route_drc_count(rpt: Path) -> int:
    """Violations in ORFS's 5_route_drc.rpt, which the detailed router always writes (empty
    when clean): a missing report is an error, not a clean route."""
    return read_route_drc(_read_text(rpt, "detailed-route DRC report"), str(rpt))


def read_def_cells(text: str, where: str = "6_final.def") -> dict[str, int]:
    """{cell: instances} of a DEF's COMPONENTS section, whose count must be the one the
    section header declares."""
    m = re.search(r"^COMPONENTS\s+(\d+)\s*;\n(.*?)^END COMPONENTS", text, re.M | re.S)
    if not m:
        raise ToolError(f"{where}: no COMPONENTS ... END COMPONENTS section")
    counts: dict[str, int] = {}
    for c in re.findall(r"^\s*- \S+ (\S+)", m.group(2), re.M):
        counts[c] = counts.get(c, 0) + 1
    if sum(counts.values()) != int(m.group(1)):
        raise ToolError(f"{where}: COMPONENTS declares {m.group(1)} instances, {sum(counts.values())} read")
    return dict(sorted(counts.items()))


def read_razor_instances(text: str) -> dict[str, list[tuple[str, str]]]:
    """Razor flops, ERRSYNCs and DCGENs of a routed (OpenROAD) Verilog netlist:
    {cell: [(instance, the pin STA and the simulation look at)]}."""
    out: dict[str, list] = {}
    for cell, inst in re.findall(r"^\s*(kitedge_RZ2DFFS?|kitedge_ERRSYNC|kitedge_DCGEN)\s+(\\\S+|\w+)", text, re.M):
        pin = {"kitedge_ERRSYNC": "ERR_IN", "kitedge_DCGEN": "CLK"}.get(cell, "D")
        out.setdefault(cell, []).append((inst.lstrip("\\"), pin))
    return out


def orfs_metrics(run: Run) -> dict:
    """The figures of METRICS from ORFS's metrics files, and the violations of its routing
    DRC report (route_drc_rpt)."""
    p = paths(run)
    texts = {f: (p["logs"] / f).read_text() if (p["logs"] / f).is_file() else None for f in METRIC_FILES}
    m = read_orfs_metrics(texts, str(p["logs"]))
    classes = m.pop("classes")
    return {**m, "route_drc_rpt": route_drc_count(p["rep"] / "5_route_drc.rpt"), "classes": classes}


def cell_counts(run: Run) -> dict[str, int]:
    f = paths(run)["res"] / "6_final.def"
    return read_def_cells(_read_text(f, "routed DEF"), str(f))


def razor_instances(run: Run) -> dict[str, list[tuple[str, str]]]:
    """Razor flops and ERRSYNCs of the routed netlist: {cell: [(instance, data pin)]}. A
    run that inserts Razor flops (run.razor) and has none, or no ERRSYNC, raises: the
    Razor checks would otherwise have no pin to look at."""
    f = paths(run)["res"] / "6_final.v"
    out = read_razor_instances(_read_text(f, "routed netlist"))
    if run.razor != "none" and not (any(out.get(c) for c in RAZOR_CELLS) and out.get("kitedge_ERRSYNC")):
        raise ToolError(f"{f}: a Razor run ({run.razor}) without Razor flops or an ERRSYNC "
                        f"(found {', '.join(f'{c} {len(v)}' for c, v in out.items()) or 'none'})")
    return out


# -- STA -----------------------------------------------------------------------------
def libs(platform: str) -> dict[str, Path]:
    if platform == "sky130hd":
        return {c: pdk_dir() / HD_LIB / f"sky130_fd_sc_hd__{c}.lib" for c in prepare.CORNERS}
    mk = _read_text(prepare.RUN / "liberty.mk", "the platform's Liberty list (kitedge.flow.prepare)")
    out = {c: re.search(rf"\bKITEDGE_LIB_{c[:2].upper()} = (\S+)", mk) for c in prepare.CORNERS}
    if not all(out.values()):
        raise ToolError(f"{prepare.RUN / 'liberty.mk'}: no KITEDGE_LIB_TT / KITEDGE_LIB_SS")
    return {c: Path(m.group(1)) for c, m in out.items()}


STA_HEAD = """
read_liberty {lib}
read_verilog {res}/6_final.v
link_design {top}
read_sdc {sdc}
read_spef {res}/6_final.spef
set_propagated_clock [all_clocks]
"""

STA_TCL = STA_HEAD + """puts "WNS [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "TNS [sta::format_time [sta::total_negative_slack_cmd max] 4]"
puts "HOLD [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "HOLDTNS [sta::format_time [sta::total_negative_slack_cmd min] 4]"
foreach pin {{{pins}}} {{
  puts "PINPATH $pin"
  report_checks -path_delay min -to [get_pins $pin] -format full -digits 4
  puts "PINEND"
  puts "PINMAX $pin"
  report_checks -path_delay max -to [get_pins $pin] -format full -digits 4
  puts "PINEND"
}}
puts "MPW_BEGIN"
report_check_types -min_pulse_width -digits 4 -max_count 1000000
puts "MPW_END"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
exit
"""

# The clock's high (and low) time at every clock pin with a Liberty min_pulse_width
# (RZ2DFF / RZ2DFFS: the shortest CLK high time that leaves the guarded window) against it;
# the same report as in STA_TCL, alone, for a given SDC (tests: a damaged clock).
MPW_TCL = STA_HEAD + """puts "MPW_BEGIN"
report_check_types -min_pulse_width -digits 4 -max_count 1000000
puts "MPW_END"
exit
"""


def mpw_summary(checks: list[dict], razor_pins: list[str]) -> dict:
    """The checks, the worst slack, the violations, and the Razor CLK pins without a high
    check (a Liberty that lost min_pulse_width_high would otherwise pass unseen)."""
    high = {c["pin"] for c in checks if c["sense"] == "high"}
    rz = [c for c in checks if c["pin"] in razor_pins and c["sense"] == "high"]
    return {"checks": checks, "worst_slack": min((c["slack"] for c in checks), default=None),
            "violations": [c for c in checks if c["slack"] < 0],
            "razor_unchecked": sorted(set(razor_pins) - high),
            "razor_required": max((c["required"] for c in rz), default=None),
            "razor_actual": min((c["actual"] for c in rz), default=None),
            "razor_worst_slack": min((c["slack"] for c in rz), default=None)}


def mpw_failures(name: str, corner: str, s: dict) -> list[str]:
    """What makes `make block` fail: a clock pulse shorter than a pin's min pulse width, or
    a Razor CLK pin with no high pulse-width check."""
    out = [f"{name} {corner}: {c['pin']} {c['sense']} pulse {c['actual']:.4f} ns < min pulse width "
           f"{c['required']:.4f} ns (slack {c['slack']:.4f})" for c in s["violations"]]
    if s["razor_unchecked"]:
        out.append(f"{name} {corner}: no min_pulse_width_high check on {', '.join(s['razor_unchecked'])}")
    return out


def razor_clock_pins(run: Run) -> list[str]:
    return [f"{i}/CLK" for c in RAZOR_CELLS for i, _ in razor_instances(run).get(c, [])] \
        if run.kitedge else []


def min_pulse_check(run: Run, corner: str, sdc: Path, work: Path, env: dict | None = None) -> dict:
    """OpenSTA's min pulse width checks of a routed run at one corner under a given SDC
    (the routed netlist and SPEF, propagated clock): mpw_summary()."""
    res = paths(run)["res"]
    log = run_sta(work / f"mpw_{corner}.tcl",
                  MPW_TCL.format(lib=libs(run.platform)[corner], res=res, top=run.design, sdc=sdc), env)
    return mpw_summary(read_mpw(log), razor_clock_pins(run))


# -- OpenSTA's log -------------------------------------------------------------------
# The figures STA_TCL prints with `puts`, each once: results.json key by log name.
STA_FIGURES = {"WNS": "wns_ns", "TNS": "tns_ns", "HOLD": "hold_ns", "HOLDTNS": "hold_tns_ns"}


def _section(log: str, begin: str, end: str, what: str) -> str:
    """The text between the lines `begin` and `end`, each present exactly once."""
    b = [m.end() for m in re.finditer(rf"^{begin}\n", log, re.M)]
    e = [m.start() for m in re.finditer(rf"^{end}$", log, re.M)]
    if not b:
        raise ToolError(f"{what}: no {begin} line (OpenSTA printed no {what})")
    if len(b) > 1 or len(e) > 1:
        raise ToolError(f"{what}: {len(b)} {begin} and {len(e)} {end} lines, expected one of each")
    if not e or e[0] < b[0]:
        raise ToolError(f"{what}: cut short, no {end} after {begin}")
    return log[b[0]:e[0]]


# report_check_types -min_pulse_width: the column heads, then one line per clock pin and
# sense: `pin (high|low)  required  actual  slack (MET|VIOLATED)`.
_MPW_HEAD = (re.compile(r"\s*Required\s+Actual"), re.compile(r"Pin\s+Width\s+Width\s+Slack"), re.compile(r"-+"))
_MPW_ROW = re.compile(rf"(\S+) \((high|low)\)\s+({NUM})\s+({NUM})\s+({NUM})(?:\s+\((?:MET|VIOLATED)\))?")


def read_mpw(log: str) -> list[dict]:
    """The min pulse width checks of an OpenSTA log (MPW_BEGIN .. MPW_END): one per clock
    pin and sense, {pin, sense (high|low), required, actual, slack} in ns. Every line of
    the section is a column head, blank or a check; anything else, or a check whose slack
    is not its actual less its required width (a garbled figure), raises ToolError."""
    out = []
    for ln in _section(log, "MPW_BEGIN", "MPW_END", "min pulse width report").splitlines():
        if not ln.strip() or any(h.fullmatch(ln.rstrip()) for h in _MPW_HEAD):
            continue
        m = _MPW_ROW.fullmatch(ln.rstrip())
        if not m:
            raise ToolError(f"min pulse width report: line does not parse: {ln.strip()[:160]}")
        p, s, r, a, sl = m.groups()
        c = {"pin": p, "sense": s, "required": float(r), "actual": float(a), "slack": float(sl)}
        # each figure printed to 4 digits: the three agree within three half-units
        if abs(c["actual"] - c["required"] - c["slack"]) > 2e-4:
            raise ToolError(f"min pulse width report: {p} ({s}) slack {sl} is not actual {a} - required {r}")
        out.append(c)
    return out


def _path_lines(body: str, keyword: str, pattern: str, where: str) -> list[tuple]:
    """The figures of every line of a path report that names `keyword`; each must parse."""
    out = []
    for ln in body.splitlines():
        if keyword in ln:
            m = re.fullmatch(pattern, ln.rstrip())
            if not m:
                raise ToolError(f"{where}: line does not parse: {ln.strip()[:160]}")
            out.append(tuple(float(g) for g in m.groups()))
    return out


def _one(vals: list, what: str, where: str):
    if len(vals) != 1:
        raise ToolError(f"{where}: {len(vals)} {what} lines, expected one")
    return vals[0][0]


def _hold_path(body: str, where: str) -> dict:
    """A `report_checks -path_delay min -format full` path: its slack, its data arrival
    time and the clock network delay of the capturing pin (the line after the arrival)."""
    if not body.strip() or "No paths found" in body:
        raise ToolError(f"{where}: OpenSTA reported no path")
    slack = _one(_path_lines(body, "slack", rf"\s*({NUM})\s+slack \((?:MET|VIOLATED)\)", where), "slack", where)
    # the arrival twice: where the data path ends, and subtracted in the slack sum
    arr = _path_lines(body, "data arrival time", rf"\s*({NUM})\s+data arrival time", where)
    if len(arr) != 2 or arr[1][0] != -arr[0][0]:
        raise ToolError(f"{where}: data arrival time lines {[a[0] for a in arr]}, expected t and -t")
    capture = body.split("data arrival time", 1)[1].split("data required time", 1)[0]
    lat = _one(_path_lines(capture, "clock network delay", rf"\s*{NUM}\s+({NUM})\s+clock network delay \(\w+\)",
                           where + " (capturing clock)"), "clock network delay", where + " (capturing clock)")
    return {"hold_slack": slack, "min_arrival": arr[0][0], "clock_latency": lat}


def read_pin_paths(log: str, pins: list[str]) -> dict[str, dict]:
    """The PINPATH (hold) and PINMAX (setup) sections of an OpenSTA log, each pin of `pins`
    exactly once in each: {pin: {hold_slack, min_arrival, clock_latency, setup_slack}}.
    A pin without its section, a section cut short (no PINEND), a path without its slack,
    arrival or capturing clock delay, or a line among those that does not parse raises
    ToolError naming the pin."""
    sections: dict[tuple[str, str], str] = {}
    cur = None
    for ln in log.splitlines():
        m = re.fullmatch(r"(PINPATH|PINMAX) (\S+)", ln)
        if m:
            if cur:
                raise ToolError(f"OpenSTA log: {cur[0]} {cur[1]} cut short (no PINEND before `{ln}`)")
            cur = (m.group(1), m.group(2), [])
        elif ln == "PINEND":
            if not cur:
                raise ToolError("OpenSTA log: PINEND outside a PINPATH / PINMAX section")
            if cur[:2] in sections:
                raise ToolError(f"OpenSTA log: {cur[0]} {cur[1]} twice")
            sections[cur[:2]] = "\n".join(cur[2])
            cur = None
        elif cur:
            cur[2].append(ln)
    if cur:
        raise ToolError(f"OpenSTA log: {cur[0]} {cur[1]} cut short (no PINEND)")
    extra = sorted({p for _, p in sections} - set(pins))
    if extra:
        raise ToolError(f"OpenSTA log: path sections for pins not asked for: {', '.join(extra)}")
    out = {}
    for pin in pins:
        for kind in ("PINPATH", "PINMAX"):
            if (kind, pin) not in sections:
                raise ToolError(f"OpenSTA log: no {kind} section for {pin} "
                                f"({'hold: slack, arrival, clock latency' if kind == 'PINPATH' else 'setup slack'})")
        where = f"OpenSTA hold path to {pin}"
        d = _hold_path(sections["PINPATH", pin], where)
        body = sections["PINMAX", pin]
        where = f"OpenSTA setup path to {pin}"
        if not body.strip() or "No paths found" in body:
            raise ToolError(f"{where}: OpenSTA reported no path")
        d["setup_slack"] = _one(_path_lines(body, "slack", rf"\s*({NUM})\s+slack \((?:MET|VIOLATED)\)", where),
                                "slack", where)
        out[pin] = d
    return out


def read_sta(log: str, pins: list[str], razor_clk_pins: list[str]) -> dict:
    """One corner's OpenSTA log of STA_TCL -> its results.json entry (without the Liberty's
    name): WNS, TNS, HOLD, HOLDTNS (each exactly once, a number: INF means no path was
    timed), the hold and setup paths of `pins` (read_pin_paths), the worst Razor D hold
    slack and minimum arrival, and the min pulse width checks (read_mpw, mpw_summary)."""
    out = {}
    for key, name in STA_FIGURES.items():
        vals = re.findall(rf"^{key}\b(.*)$", log, re.M)
        if len(vals) != 1:
            raise ToolError(f"OpenSTA log: {len(vals)} {key} lines, expected one")
        if vals[0].strip() in ("INF", "-INF"):
            raise ToolError(f"OpenSTA log: {key} {vals[0].strip()}: no constrained path was timed")
        out[name] = _num(vals[0], f"OpenSTA log: {key}")
    pp = read_pin_paths(log, pins)
    rzp = [v for k, v in pp.items() if k.rsplit("/", 1)[1] == "D"]
    out.update(min_pulse=mpw_summary(read_mpw(log), razor_clk_pins), pins=pp,
               razor_hold_ns=min((v["hold_slack"] for v in rzp), default=None),
               razor_min_arrival_ns=min((v["min_arrival"] - v["clock_latency"] for v in rzp), default=None))
    return out


def run_sta(tcl: Path, script: str, env: dict | None = None) -> str:
    """Run OpenSTA on `script` (written to `tcl`; its log beside it, .log): its stdout.
    OpenSTA prints `Error...` and stops the script on what it cannot read (a Liberty that
    does not parse, a missing netlist or SPEF, a pin that is not there), and `Warning...`
    where it reads on without part of its input (a SPEF net whose pin the netlist lacks:
    that parasitic is dropped) - an exit status other than 0 or any such line raises
    ToolError quoting it. The routed runs of make block print neither."""
    tcl.parent.mkdir(parents=True, exist_ok=True)
    tcl.write_text(script)
    cp = proc.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], tcl.parent,
                  env={**os.environ, **(env or {})})
    log = cp.stdout + cp.stderr
    tcl.with_suffix(".log").write_text(log)
    errs = [ln.strip() for ln in log.splitlines() if re.match(r"\s*(Error|Warning)\b", ln)]
    if cp.returncode or errs:
        raise ToolError(f"OpenSTA {proc.exit_text(cp.returncode)} on {tcl}: "
                        + ("; ".join(errs[:3]) if errs else log.strip()[-500:]))
    return cp.stdout


def sta_at(lib: Path, res: Path, top: str, pins: list[str], razor_clk_pins: list[str], tcl: Path,
           sdc: Path = SDC) -> dict:
    """STA_TCL at one Liberty on <res>/6_final.v and 6_final.spef: read_sta() of its log,
    with the Liberty's name."""
    log = run_sta(tcl, STA_TCL.format(lib=lib, res=res, top=top, pins=" ".join(pins), sdc=sdc))
    return {**read_sta(log, pins, razor_clk_pins), "lib": str(lib)}


def sta_pins(run: Run) -> list[str]:
    """The pins whose hold and setup paths STA_TCL prints: every Razor D and ERRSYNC ERR_IN."""
    rz = razor_instances(run) if run.kitedge else {}
    return [f"{i}/{p}" for c in (*RAZOR_CELLS, "kitedge_ERRSYNC") for i, p in rz.get(c, [])]


def sta(run: Run, corner: str) -> dict:
    """OpenSTA at one corner on the routed netlist and SPEF under the DESIGN's SDC
    (constraint.sdc), not ORFS's 6_final.sdc: ORFS's write_ref_sdc.tcl re-creates the clock
    after global routing with its period only, so from 5_1_grt.sdc on the clock has lost its
    waveform (a 50 % duty cycle instead of the design's high time) - measured on this flow;
    the min pulse width check would then compare the wrong high time."""
    return sta_at(libs(run.platform)[corner], paths(run)["res"], run.design, sta_pins(run),
                  razor_clock_pins(run), paths(run)["checks"] / "sta" / f"{corner}.tcl")


# -- DRC -----------------------------------------------------------------------------
METALS = ("met1", "met2", "met3", "met4", "met5")


def io_pins_as_metal(gds: Path, top: str, out: Path) -> Path:
    """A copy of the flow's final GDS in which the top cell's pin shapes (the IO pins, which
    ORFS writes on the pin purpose only) are also metal on the drawing purpose: in silicon
    the pin is metal, so sign-off checks the layout with it. Without it a router's short
    met3 stub to an edge pin is a minimum-area fault (m3.6) that the chip would not have."""
    import klayout.db as db
    from kitedge.rules import RULES
    _need(gds, "routed GDS")
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise ToolError(f"{gds}: no top cell {top}")
    for m in METALS:
        pin, draw = ly.layer(*RULES.layer(m + "_pin")), ly.layer(*RULES.layer(m))
        cell.shapes(draw).insert(cell.shapes(pin))
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def drc(run: Run) -> dict:
    w = paths(run)["checks"]
    gds = io_pins_as_metal(paths(run)["res"] / "6_final.gds", run.design, w / "6_final_pins.gds")
    t0 = time.time()
    mg = magic.drc(gds, run.design, w / "magic_drc")
    t1 = time.time()
    kl = klayout_deck.drc(gds, run.design, w / "klayout_drc.lyrdb")
    t2 = time.time()
    return {"magic": mg, "magic_count": sum(mg.values()), "magic_s": round(t1 - t0, 1),
            "klayout": kl, "klayout_count": sum(kl.values()), "klayout_s": round(t2 - t1, 1)}


# -- LVS -----------------------------------------------------------------------------
def powered_verilog(run: Run, out: Path) -> Path:
    res = paths(run)["res"]
    _need(res / "6_final.odb", "routed OpenROAD database")
    tcl = out.with_suffix(".tcl")
    tcl.write_text(f"read_db {res}/6_final.odb\nwrite_verilog -include_pwr_gnd {out}\nexit\n")
    out.unlink(missing_ok=True)
    cp = proc.run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], tcl.parent)
    if cp.returncode or not out.is_file():
        raise ToolError(f"OpenROAD write_verilog of {res}/6_final.odb ({proc.exit_text(cp.returncode)}"
                        f"{'' if out.is_file() else ', no netlist'}): {cp.stdout[-1500:]}{cp.stderr[-1500:]}")
    return out


def subckt_ports() -> dict[str, list[str]]:
    ports = {}
    for f in sorted((REPO / "schematics").glob("*.spice")):
        for m in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)", f.read_text(), re.M | re.I):
            ports[m.group(1)] = m.group(2).split()
    return ports


def verilog_to_spice(v: Path, top: str, out: Path) -> Path:
    """Structural (OpenROAD) Verilog -> a SPICE top cell calling the schematics' subckts."""
    txt = re.sub(r"//[^\n]*", "", v.read_text())
    ports = subckt_ports()
    mod = re.search(r"module\s+" + re.escape(top) + r"\s*\((.*?)\);(.*?)endmodule", txt, re.S)
    if not mod:
        raise ToolError(f"{v}: no module {top}")
    io = [p.strip() for p in mod.group(1).split(",")]
    body = mod.group(2)
    # bus ports: expand from the declarations
    widths = {n: (int(a), int(b)) for a, b, n in re.findall(r"(?:input|output|inout)\s+\[(\d+):(\d+)\]\s+(\w+)", body)}
    pins = []
    for p in io:
        if p in widths:
            a, b = widths[p]
            pins += [f"{p}[{i}]" for i in range(min(a, b), max(a, b) + 1)]
        else:
            pins.append(p)

    def net(s: str) -> str:
        s = s.strip()
        if s.startswith("\\"):
            s = s[1:].strip()
        return s.replace(" ", "")

    lines = [f".subckt {top} " + " ".join(pins)]
    inst_re = re.compile(r"(\w+)\s+(\\\S+|\w+)\s*\((\s*\..*?)\);", re.S)
    for cell, name, conns in inst_re.findall(body):
        if cell not in ports:
            raise ToolError(f"{v}: no schematic (schematics/*.spice) for {cell}")
        cmap = {m.group(1): net(m.group(2)) for m in re.finditer(r"\.(\w+)\s*\(([^()]*)\)", conns)}
        nets = []
        for p in ports[cell]:
            if p not in cmap or not cmap[p]:
                nets.append(f"nc_{name.strip(chr(92))}_{p}")
            else:
                nets.append(cmap[p])
        lines.append(f"X{net(name)} " + " ".join(nets) + f" {cell}")
    lines.append(".ends")
    cells = "".join((REPO / "schematics" / f"{c.removeprefix('kitedge_')}.spice").read_text() + "\n"
                    for c in sorted({c for c, _, _ in inst_re.findall(body)}))
    out.write_text(f"* {top}: routed netlist ({v.name}) with schematics/*.spice\n{cells}\n" + "\n".join(lines) + "\n")
    return out


def lvs(run: Run) -> dict:
    w = paths(run)["checks"] / "lvs"
    w.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    top = run.design
    pv = powered_verilog(run, w / f"{top}_pwr.v")
    schem = verilog_to_spice(pv, top, w / f"{top}_schematic.spice")
    lay = magic.extract(paths(run)["res"] / "6_final.gds", top, w / "ext")
    # the block's port order is the router's, not one its layout carries: pins by name
    r = lvs_mod.lvs(lay, top, schem, top, w, port_order=False)
    return {"match": r.match, "ok": r.ok, "property_errors": r.property_errors, "bad_nets": r.bad_nets,
            "bad_devices": r.bad_devices, "report": str(r.report), "seconds": round(time.time() - t0, 1)}


# -- simulation ------------------------------------------------------------------------
def sim_netlist(run: Run, sta_tt: dict, out: Path) -> tuple[Path, dict]:
    """The routed netlist, module renamed <top>_gl, with each Razor D / ERRSYNC ERR_IN pin fed
    through a transport delay = its OpenSTA minimum data arrival (tt) less the capturing
    clock latency (the zero-delay clock tree of the simulation)."""
    top = run.design
    if "error" in sta_tt:
        raise ToolError(f"no OpenSTA arrival times for the Razor pins (OpenSTA at tt: {sta_tt['error']})")
    f = paths(run)["res"] / "6_final.v"
    src = _read_text(f, "routed netlist")
    gl, n = re.subn(r"\bmodule\s+" + top + r"\b", f"module {top}_gl", src, count=1)
    if not n:
        raise ToolError(f"{f}: no module {top}")
    want = sorted(f"{i}/{p}" for c in (*RAZOR_CELLS, "kitedge_ERRSYNC") for i, p in read_razor_instances(src).get(c, []))
    delays, decl = {}, []
    pins = sta_tt["pins"]

    def patch(m):
        cell, inst, conns = m.group(1), m.group(2), m.group(3)
        name = inst.lstrip("\\").strip()
        pin = "ERR_IN" if cell == "kitedge_ERRSYNC" else "D"
        info = pins.get(f"{name}/{pin}")
        if not info or info.get("min_arrival") is None:
            raise ToolError(f"no OpenSTA min arrival for {name}/{pin}")
        t = max(info["min_arrival"] - info["clock_latency"], 0.0)
        k = len(delays)
        delays[f"{name}/{pin}"] = round(t, 4)

        def sub(mm):
            decl.append((f"  wire simdly_{k};", f"  assign #({t:.4f}) simdly_{k} = {mm.group(1)};"))
            return f".{pin}(simdly_{k})"
        conns2, n = re.subn(r"\." + pin + r"\s*\(([^()]*)\)", sub, conns, count=1)
        if n != 1:
            raise ToolError(f"{f}: {name} has no {pin} connection")
        return f"{cell} {inst} ({conns2});"
    gl = re.sub(r"\b(kitedge_RZ2DFFS?|kitedge_ERRSYNC)\s+(\\\S+ |\w+)\s*\((.*?)\);", patch, gl, flags=re.S)
    if sorted(delays) != want:
        # an instance the pattern missed would be simulated without its arrival time
        raise ToolError(f"{f}: delayed {len(delays)} Razor / ERRSYNC data pins of {len(want)}: "
                        f"missing {', '.join(sorted(set(want) - set(delays))) or 'none'}")
    hdr = re.search(r"\bmodule\s+" + top + r"_gl\s*\(.*?\);", gl, re.S)    # declare before use
    gl = gl[:hdr.end()] + "\n" + "\n".join(d for d, _ in decl) + gl[hdr.end():]
    gl = gl.replace("endmodule", "\n".join(a for _, a in decl) + "\nendmodule", 1)
    out.write_text(gl)
    return out, delays


# -- Icarus's log ----------------------------------------------------------------------
_RESULT = re.compile(r"RESULT cycles=(\d+) compared=(\d+) mismatches=(\d+) stage_err=(\d+)")
_LATE = re.compile(r"LATE cycle=(\d+) err=(\S) q_late=(\S) stage_err_before=(\S) stage_err_after=(\S) "
                   r"stage_err_other=(\d+) mismatches=(\d+)")


def _tb_line(log: str, head: str, pattern: re.Pattern, where: str) -> re.Match:
    lines = [ln.strip() for ln in log.splitlines() if ln.startswith(head + " ")]
    if len(lines) != 1:
        raise ToolError(f"{where}: {len(lines)} {head} lines, expected one (the testbench did not finish?)"
                        + (f"; log ends: {log.strip()[-300:]}" if not lines else ""))
    m = pattern.fullmatch(lines[0])
    if not m:
        raise ToolError(f"{where}: {head} line does not parse: {lines[0][:200]}")
    return m


def read_equal(log: str, n: int, where: str = "Icarus routed vs RTL") -> dict:
    """The testbench's RESULT line (exactly one; `n` cycles, as many as vectors were given)
    -> {cycles, compared, mismatches, stage_err_cycles}."""
    cyc, cmp_, bad, serr = map(int, _tb_line(log, "RESULT", _RESULT, where).groups())
    if cyc != n:
        raise ToolError(f"{where}: RESULT counts {cyc} cycles, {n} vectors were given")
    return {"cycles": cyc, "compared": cmp_, "mismatches": bad, "stage_err_cycles": serr}


def read_late(log: str, where: str = "Icarus late data") -> dict:
    """The testbench's LATE line (exactly one) -> the late-data case's figures."""
    cyc, err, ql, sb, sa, so, mm = _tb_line(log, "LATE", _LATE, where).groups()
    return {"cycle": int(cyc), "err": err, "q_late": ql, "stage_err_before": sb, "stage_err_after": sa,
            "stage_err_other_cycles": int(so), "mismatches": int(mm)}


def _vvp(w: Path, name: str, defines: list[str], sources: list[Path]) -> str:
    """Compile with iverilog and run with vvp: vvp's stdout. A compile error, or vvp ending
    with a status other than 0 ($fatal, a runtime error), raises ToolError."""
    vvp = w / f"{name}.vvp"
    cp = proc.run(["iverilog", "-g2012", "-o", str(vvp), "-I", str(REPO / "verilog"), *defines,
                   *map(str, sources)], w, cwd=w)
    if cp.returncode:
        raise ToolError(f"iverilog ({name}) {proc.exit_text(cp.returncode)} in {w}: {cp.stderr[-2000:]}")
    cp = proc.run(["vvp", "-n", str(vvp)], w, cwd=w)
    (w / f"{name}.log").write_text(cp.stdout + cp.stderr)
    if cp.returncode:
        raise ToolError(f"vvp ({name}) {proc.exit_text(cp.returncode)} in {w}: "
                        f"{(cp.stdout + cp.stderr).strip()[-1500:]}")
    return cp.stdout


def _sim_setup(run: Run, sta_tt: dict, n: int, seed: int) -> tuple[Path, list[str], list[Path], dict]:
    """The simulation's folder, defines, sources (testbench, RTL, the delayed routed
    netlist, cell models) and the transport delays given to the Razor pins."""
    w = paths(run)["checks"] / "sim"
    w.mkdir(parents=True, exist_ok=True)
    top = run.design
    gl, delays = sim_netlist(run, sta_tt, w / f"{top}_gl.v")
    rnd = random.Random(seed)
    (w / "vectors.hex").write_text("".join(f"{rnd.getrandbits(19):05x}\n" for _ in range(n)))
    src = [FLOW / "sim" / "tb_pipe8.v", FLOW / "designs/src/pipe8.v", gl, REPO / "verilog/kitedge.v"]
    base = [f"-DNVEC={n}", f'-DVECFILE="{w / "vectors.hex"}"', f"-DPERIOD={CLK_PERIOD}", f"-DHIGH={CLK_HIGH}"]
    base += ["-DRAZOR"] if run.razor != "none" else []
    return w, base, src, delays


def simulate(run: Run, sta_tt: dict, n: int = 2000, seed: int = 1) -> dict:
    """Icarus: the routed netlist against the RTL on `n` random vectors (read_equal)."""
    w, base, src, delays = _sim_setup(run, sta_tt, n, seed)
    out = {"seed": seed, "razor_pin_delays_ns": delays, **read_equal(_vvp(w, "equal", base, src), n)}
    out["ok"] = out["mismatches"] == 0 and out["compared"] > 0 and out["stage_err_cycles"] == 0
    return out


def simulate_late(run: Run, sta_tt: dict, n: int = 2000, seed: int = 1) -> dict:
    """Icarus: one Razor flop's D forced to a new value inside the error window; the stage
    error must rise in the next cycle (read_late)."""
    w, base, src, _ = _sim_setup(run, sta_tt, n, seed)
    target = sorted(i for c in RAZOR_CELLS for i, _ in razor_instances(run).get(c, []))[0]
    lt = read_late(_vvp(w, "late", base + [f"-DLATE=gl.{target}"], src))
    return {"flop": target, **lt, "ok": lt["err"] == "1" and lt["q_late"] == "1" and lt["stage_err_before"] == "0"
            and lt["stage_err_after"] == "1" and lt["stage_err_other_cycles"] == 0}


# -- report ----------------------------------------------------------------------------
class _CouldNotRun:
    """A figure whose check could not run (its step holds an "error")."""


CANNOT = _CouldNotRun()


def f(x, fmt="{:.3f}"):
    if x is CANNOT:
        return "ERROR (could not run)"
    return "—" if x is None else fmt.format(x)


def pick(r: dict, *keys):
    """r[k0][k1]...: None where a figure does not apply (absent), CANNOT where a step on the
    way could not run."""
    d = r
    for k in keys:
        if not isinstance(d, dict):
            return None
        if "error" in d and k not in d:
            return CANNOT
        d = d.get(k)
    return d


def verdict(r: dict, step: str, good) -> str:
    """A check's cell: — (not run for this design), the verdict `good` gives, FAIL, or
    ERROR when it could not run."""
    if step not in r:
        return "—"
    if r[step].get("error"):
        return f"ERROR (could not run) {r[step]['error'][:300]}"
    return good(r[step]) if r[step].get("ok") else f"FAIL {r[step]}"


def shown_liberty(res: dict) -> str:
    """The Liberty files as the report names them: relative to the checkout (reports carry
    no machine paths); a file outside it by its name under $KITEDGE_LIB_DIR."""
    out = []
    for s in res.get("liberty", "").split(" / "):
        q = Path(s)
        try:
            out.append(str(q.resolve().relative_to(REPO)))
        except ValueError:
            out.append(f"$KITEDGE_LIB_DIR/{q.name}")
    return " / ".join(out)


def write_report(res: dict, out: Path | None = None) -> Path:
    """reports/block.md from results.json. Wall times stay in build/block/results.json (and
    the timing record of `make block`, reports/times.md): a committed report does not change
    from run to run unless a figure does."""
    cols = [(r.name, res.get(r.name, {})) for r in RUNS if r.name in res]
    L = ["# Kitedge blocks vs sky130_fd_sc_hd", "",
         "Generated by `python -m kitedge.flow.block` (`make block`); do not edit by hand.", "",
         "Designs: kitedge/flow/designs/src/pipe8.v (8-bit input register, add/sub/and/xor slice, "
         "output register marked `(* razor *)`) and libcover.v (the cells pipe8 does not need). "
         f"Clock {CLK_PERIOD} ns, high {CLK_HIGH} ns (the Razor flops' characterization high time); "
         f"CORE_UTILIZATION 40, PLACE_DENSITY 0.60; "
         f"each ORFS run on {ORFS_CORES} core (NUM_CORES={ORFS_CORES}).", "",
         "- **kitedge**: pipe8, output register -> kitedge_RZ2DFF per flop, ERR OR tree -> kitedge_ERRSYNC -> `stage_err` "
         "(Yosys step kitedge/flow/platform/razor.tcl, KITEDGE_RAZOR=rz2dff)",
         "- **kitedge_rz2dffs**: the same with kitedge_RZ2DFFS, one kitedge_DCGEN per group of <= 8 flops (KITEDGE_RAZOR=rz2dffs)",
         "- **sky130hd**: pipe8 on the kit's library (no Razor cells: plain flops)",
         "- **kitedge_cover**: libcover.v", "",
         f"Registers other than the Razor ones: **{res.get('flops')}**. Liberty: {shown_liberty(res)}", "",
         "| | " + " | ".join(n for n, _ in cols) + " |", "|---" * (len(cols) + 1) + "|"]

    def row(name, fn):
        L.append(f"| {name} | " + " | ".join(fn(r) for _, r in cols) + " |")
    row("flow result", lambda r: "ok" if r.get("flow", {}).get("ok") else f"FAILED {r.get('flow', {}).get('errors', '')}")
    row("die area (um²)", lambda r: f(pick(r, "metrics", "die_area_um2"), "{:.1f}"))
    row("core area (um²)", lambda r: f(pick(r, "metrics", "core_area_um2"), "{:.1f}"))
    row("cell area (um², incl. taps, excl. fill)", lambda r: f(pick(r, "metrics", "cell_area_um2"), "{:.1f}"))
    row("utilisation", lambda r: f(pick(r, "metrics", "utilisation"), "{:.3f}"))
    row("wirelength (um)", lambda r: f(pick(r, "metrics", "wirelength_um"), "{:.0f}"))

    def instances(r):
        cc = r.get("cells")
        if cc and "error" in cc:
            return f(CANNOT)
        return f(sum(v for k, v in cc.items() if not re.search(r"FILL|TAP|fill|tapvpwr|decap", k)) if cc else None, "{}")
    row("instances (excl. fill/tap)", instances)
    row("routing DRC", lambda r: f(pick(r, "metrics", "route_drc"), "{}"))
    for c in prepare.CORNERS:
        row(f"WNS {c} (ns)", lambda r, c=c: f(pick(r, "sta", c, "wns_ns")))
        row(f"TNS {c} (ns)", lambda r, c=c: f(pick(r, "sta", c, "tns_ns")))
        row(f"hold WS {c} (ns)", lambda r, c=c: f(pick(r, "sta", c, "hold_ns")))
        row(f"Razor D hold WS {c} (ns)", lambda r, c=c: f(pick(r, "sta", c, "razor_hold_ns")))
    for c in prepare.CORNERS:
        def mpw(r, c=c):
            m = pick(r, "sta", c, "min_pulse")
            if not m or m is CANNOT:
                return f(m) if m else "—"
            if m["razor_required"] is None:
                return f"worst slack {f(m['worst_slack'])}" if m["checks"] else "—"
            return (f"{m['razor_actual']:.3f} vs {m['razor_required']:.3f} "
                    f"({'VIOLATED' if m['razor_worst_slack'] < 0 else 'met'})")
        row(f"Razor CLK high time at the pins vs min_pulse_width_high {c} (ns)", mpw)

        def mpw_bad(r, c=c):
            m = pick(r, "sta", c, "min_pulse")
            return f(len(m["violations"]), "{}") if isinstance(m, dict) else f(m) if m is CANNOT else "—"
        row(f"min pulse width violations {c}", mpw_bad)
    row("Razor D min arrival tt, from CLK at the pin (ns)", lambda r: f(pick(r, "sta", "tt_025C_1v80", "razor_min_arrival_ns")))
    row("Magic drc(full) on 6_final.gds, IO pins as metal", lambda r: f(pick(r, "drc", "magic_count"), "{}"))
    row("KLayout kit deck on 6_final.gds, IO pins as metal", lambda r: f(pick(r, "drc", "klayout_count"), "{}"))
    row("netgen LVS", lambda r: verdict(r, "lvs", lambda _: "match"))
    row("Icarus routed vs RTL", lambda r: verdict(r, "sim", lambda s: f"equal ({s['compared']} cycles, stage_err 0)"))
    row("late data in the window", lambda r: f(CANNOT) if r.get("sim", {}).get("error") else
        verdict(r.get("sim", {}), "late", lambda _: "stage_err raised"))
    L += ["", "## Cell counts by type", ""]
    for name, r in cols:
        cc = {k: v for k, v in r.get("cells", {}).items() if k not in ("ok", "error")}
        L.append(f"**{name}** ({sum(cc.values())} instances): " + ", ".join(f"{c} {n}" for c, n in cc.items()))
        L.append("")
    L += ["## Library coverage", "",
          f"Kitedge cells used across the Kitedge designs: {len(res.get('cells_used', []))} of "
          f"{len(res.get('library_cells', []))}; unused: {', '.join(res.get('cells_unused', [])) or 'none'}", ""]
    k = res.get("kitedge", {})
    if k.get("sim", {}).get("late"):
        lt = k["sim"]["late"]
        L += ["## Late-data case (kitedge)", "",
              f"Flop {lt.get('flop')}: D forced to the inverse of the captured value 0.7 ns after CLK rises in cycle "
              f"{lt.get('cycle')} (inside the window), released at CLK fall: ERR {lt.get('err')}, Q took the late value "
              f"{lt.get('q_late')}, stage_err before {lt.get('stage_err_before')}, after the next rising edge "
              f"{lt.get('stage_err_after')}, in other cycles {lt.get('stage_err_other_cycles')} times.", ""]
    L += ["## Notes", ""] + [f"- {n}" for n in res.get("notes", [])]
    if res.get("check_errors"):
        L += ["", "## Checks that could not run", ""] + [f"- {e}" for e in res["check_errors"]]
    out = out or REPO / "reports" / "block.md"
    out.write_text("\n".join(L) + "\n")
    return out


def do_run(run: Run, flops: str, cores: int, seed: int) -> dict:
    t0 = time.time()
    r = {"design": run.design, "platform": run.platform, "razor": run.razor,
         "flow": run_orfs(run, flops, cores)}
    print(f"[{run.name}] ORFS {'ok' if r['flow']['ok'] else 'FAILED'} in {r['flow']['runtime_s']} s", flush=True)
    if not r["flow"]["ok"]:
        print("\n".join(r["flow"].get("errors", [])), flush=True)
        return r
    shutil.rmtree(paths(run)["checks"], ignore_errors=True)
    errors = r["check_errors"] = []

    def step(what: str, fn, *args, **kw):
        """One check: its result, or, when it could not run (ToolError: a missing file or
        section, a tool that failed, a line that does not parse), {"ok": False, "error"}
        recorded in check_errors - the other checks and runs go on, the command fails."""
        try:
            return fn(*args, **kw)
        except ToolError as e:
            msg = " ".join(str(e).split())
            errors.append(f"{what}: {msg}")
            print(f"[{run.name}] {what} could not run: {msg[:600]}", flush=True)
            return {"ok": False, "error": msg}
    r["metrics"] = step("ORFS metrics", orfs_metrics, run)
    r["cells"] = step("cell counts", cell_counts, run)
    r["sta"] = {c: step(f"OpenSTA {c}", sta, run, c) for c in prepare.CORNERS}
    if run.kitedge:
        r["drc"] = step("DRC", drc, run)
        r["lvs"] = step("LVS", lvs, run)
        if run.design == "pipe8":
            r["sim"] = step("Icarus routed vs RTL", simulate, run, r["sta"]["tt_025C_1v80"], seed=seed)
            if run.razor != "none" and "error" not in r["sim"]:
                r["sim"]["late"] = step("Icarus late data", simulate_late, run, r["sta"]["tt_025C_1v80"], seed=seed)
    r["total_s"] = round(time.time() - t0, 1)
    print(f"[{run.name}] done in {r['total_s']} s " + json.dumps(
        {x: r.get(x) for x in ("drc", "lvs")}, default=str)[:600], flush=True)
    return r


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--flops", choices=("dff", "latchpair"), default=os.environ.get("KITEDGE_FLOPS", "dff"))
    ap.add_argument("--skip-hd", action="store_true")
    ap.add_argument("--only", nargs="*", help="run names (default: all)")
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("BLOCK_JOBS", "2")),
                    help="ORFS runs in parallel, at most (never more than the share of the cores, kitedge.share)")
    a = ap.parse_args(argv)
    preflight()
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        prepare.main()
    except prepare.LibertyMissing as e:
        print(f"ERROR {e}", file=sys.stderr)
        return 2
    runs = [r for r in RUNS if (not a.only or r.name in a.only) and not (a.skip_hd and r.platform == "sky130hd")]
    jobs = max(1, min(a.jobs, len(runs), share.slots()))
    cores = ORFS_CORES
    res = {"flops": a.flops, "liberty": " / ".join(str(p) for p in libs("kitedge").values()),
           "jobs": jobs, "notes": []}
    t_all = time.time()
    with ThreadPoolExecutor(jobs) as ex:
        futs = {r.name: ex.submit(do_run, r, a.flops, cores, a.seed) for r in runs}
        for name, fu in futs.items():
            res[name] = fu.result()
    res["total_s"] = round(time.time() - t_all, 1)
    res["library_cells"] = prepare.lef_cells()
    used = set()
    for r in runs:
        if r.kitedge:
            used |= set(res[r.name].get("cells", {})) - {"ok", "error"}
    res["cells_used"] = sorted(used & set(res["library_cells"]))
    res["cells_unused"] = sorted(set(res["library_cells"]) - used)
    res["notes"].append("ORFS repairs timing at the tt Liberty only (LIB_FILES); the ss figures are an "
                        "after-the-fact OpenSTA run on the routed netlist + SPEF with the ss Liberty, on both platforms.")
    res["notes"].append("Razor hold: the Liberty hold of RZ2DFF/RZ2DFFS D is the window hold (CLK high time "
                        f"{CLK_HIGH} ns + latch hold, a same-edge check); the POST_CTS hook platform/hold_fix.tcl "
                        "repairs it with kitedge_DLYBUF only.")
    res["notes"].append("Icarus: functional models without delays; every Razor D pin and the ERRSYNC input get their "
                        "OpenSTA tt minimum arrival (routed, less the capturing clock latency) as a transport delay "
                        "(see block.py).")
    res["notes"].append(f"NUM_CORES={cores} per ORFS run, runs in parallel as far as the share of the cores "
                        "allows; wall times: build/block/results.json and reports/times.md.")
    res["notes"].append("Min pulse width: OpenSTA's report_check_types -min_pulse_width at each corner (routed "
                        "netlist, SPEF, propagated clock): the clock's high time at every RZ2DFF / RZ2DFFS CLK pin "
                        "against the Liberty's min_pulse_width_high (the shortest CLK high time that leaves the "
                        "guarded window of 3 FO4, kitedge/charz/window.py); a violation, or a Razor CLK pin "
                        "without that check, fails `make block`.")
    return conclude(res, runs, partial=bool(a.only or a.skip_hd))


def conclude(res: dict, runs: list[Run], partial: bool) -> int:
    """results.json, the report, and the exit status: 1 when an ORFS run failed, a check
    could not run, or a clock pulse is shorter than a pin's min pulse width. Only a full
    run with every check run replaces reports/block.md."""
    mpw_bad = [b for r in runs if res[r.name].get("flow", {}).get("ok")
               for c, s in res[r.name].get("sta", {}).items() if "min_pulse" in s
               for b in mpw_failures(r.name, c, s["min_pulse"])]
    res["min_pulse_failures"] = mpw_bad
    res["check_errors"] = [f"{r.name}: {e}" for r in runs for e in res[r.name].get("check_errors", [])]
    (OUT / "results.json").write_text(json.dumps(res, indent=1, default=str))
    failed = [r.name for r in runs if not res[r.name].get("flow", {}).get("ok")]
    if failed or res["check_errors"] or partial:
        # a failed or partial run, or one with a check that could not run, does not
        # replace the committed report
        print(write_report(res, OUT / "block.md"))
        if failed:
            print(f"error: ORFS failed for {', '.join(failed)} (logs under {OUT}); reports/block.md left as it was",
                  file=sys.stderr)
    else:
        print(write_report(res))
    for e in res["check_errors"]:
        print(f"error: could not run: {e}", file=sys.stderr)
    for b in mpw_bad:
        print(f"error: min pulse width: {b}", file=sys.stderr)
    return 1 if failed or res["check_errors"] or mpw_bad else 0


def preflight() -> None:
    """Name what is missing in one line before any run starts (ORFS would otherwise fail
    deep inside a log per run)."""
    pdk_root()
    if not (FLOW_HOME / "Makefile").is_file():
        raise ToolError(f"FLOW_HOME={FLOW_HOME} holds no OpenROAD-flow-scripts Makefile: point FLOW_HOME at ORFS's flow/")
    for t in ("make", "yosys", "openroad", "sta", "magic", "netgen", "klayout", "iverilog", "vvp"):
        tool(t)


if __name__ == "__main__":
    cli(main)
