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


def orfs_metrics(run: Run) -> dict:
    p = paths(run)
    m = {}
    for f in ("2_1_floorplan.json", "5_2_route.json", "6_report.json"):
        fp = p["logs"] / f
        if fp.exists():
            m.update(json.loads(fp.read_text()))
    drc_rpt = p["rep"] / "5_route_drc.rpt"
    # an empty 5_route_drc.rpt = no violations; otherwise count the violation records
    n_rpt = len(re.findall(r"violation type", drc_rpt.read_text())) if drc_rpt.exists() else None
    return {"die_area_um2": m.get("finish__design__die__area"),
            "core_area_um2": m.get("finish__design__core__area"),
            "cell_area_um2": m.get("finish__design__instance__area__stdcell"),
            "utilisation": m.get("finish__design__instance__utilization"),
            "wirelength_um": m.get("detailedroute__route__wirelength"),
            "route_drc": m.get("detailedroute__route__drc_errors"), "route_drc_rpt": n_rpt,
            "classes": {k.split(":", 1)[1]: v for k, v in m.items()
                        if k.startswith("finish__design__instance__count__class:")}}


def cell_counts(run: Run) -> dict[str, int]:
    txt = (paths(run)["res"] / "6_final.def").read_text()
    comp = txt[txt.index("COMPONENTS"):txt.index("END COMPONENTS")]
    counts: dict[str, int] = {}
    for m in re.finditer(r"^\s*- \S+ (\S+)", comp, re.M):
        counts[m.group(1)] = counts.get(m.group(1), 0) + 1
    return dict(sorted(counts.items()))


def razor_instances(run: Run) -> dict[str, list[tuple[str, str]]]:
    """Razor flops and ERRSYNCs of the routed netlist: {cell: [(instance, data pin)]}."""
    txt = (paths(run)["res"] / "6_final.v").read_text()
    out: dict[str, list] = {}
    for cell, inst in re.findall(r"^\s*(kitedge_RZ2DFFS?|kitedge_ERRSYNC|kitedge_DCGEN)\s+(\\\S+|\w+)", txt, re.M):
        pin = {"kitedge_ERRSYNC": "ERR_IN", "kitedge_DCGEN": "CLK"}.get(cell, "D")
        out.setdefault(cell, []).append((inst.lstrip("\\"), pin))
    return out


# -- STA -----------------------------------------------------------------------------
def libs(platform: str) -> dict[str, Path]:
    if platform == "sky130hd":
        return {c: pdk_dir() / HD_LIB / f"sky130_fd_sc_hd__{c}.lib" for c in prepare.CORNERS}
    mk = (prepare.RUN / "liberty.mk").read_text()
    return {"tt_025C_1v80": Path(re.search(r"KITEDGE_LIB_TT = (\S+)", mk).group(1)),
            "ss_100C_1v60": Path(re.search(r"KITEDGE_LIB_SS = (\S+)", mk).group(1))}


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


def _mpw(log: str) -> list[dict]:
    """The min pulse width checks of an OpenSTA log (MPW_BEGIN .. MPW_END): one per clock
    pin and sense, {pin, sense (high|low), required, actual, slack} in ns."""
    m = re.search(r"^MPW_BEGIN\n(.*?)^MPW_END", log, re.M | re.S)
    if not m:
        raise ToolError("OpenSTA printed no min pulse width report")
    return [{"pin": p, "sense": s, "required": float(r), "actual": float(a), "slack": float(sl)}
            for p, s, r, a, sl in re.findall(
                r"^(\S+) \((high|low)\)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)", m.group(1), re.M)]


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
    work.mkdir(parents=True, exist_ok=True)
    tcl = work / f"mpw_{corner}.tcl"
    tcl.write_text(MPW_TCL.format(lib=libs(run.platform)[corner], res=res, top=run.design, sdc=sdc))
    cp = proc.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], work,
                  env={**os.environ, **(env or {})})
    (work / f"mpw_{corner}.log").write_text(cp.stdout + cp.stderr)
    return mpw_summary(_mpw(cp.stdout), razor_clock_pins(run))


def _pin_paths(log: str) -> dict[str, dict]:
    """PINPATH/PINMAX sections -> {pin: {hold_slack, min_arrival, clock_latency, setup_slack}}."""
    out: dict[str, dict] = {}
    for kind, pin, body in re.findall(r"^(PINPATH|PINMAX) (\S+)\n(.*?)^PINEND", log, re.M | re.S):
        d = out.setdefault(pin, {})
        sl = re.search(r"^\s*(-?[\d.]+)\s+slack", body, re.M)
        if kind == "PINPATH":
            arr = re.search(r"^\s*(-?[\d.]+)\s+data arrival time", body, re.M)
            lat = re.findall(r"^\s*-?[\d.]+\s+(-?[\d.]+)\s+clock network delay", body, re.M)
            d.update(hold_slack=float(sl.group(1)) if sl else None,
                     min_arrival=float(arr.group(1)) if arr else None,
                     clock_latency=float(lat[-1]) if lat else 0.0)
        else:
            d["setup_slack"] = float(sl.group(1)) if sl else None
    return out


def sta(run: Run) -> dict:
    """OpenSTA at every corner on the routed netlist and SPEF under the DESIGN's SDC
    (constraint.sdc), not ORFS's 6_final.sdc: ORFS's write_ref_sdc.tcl re-creates the clock
    after global routing with its period only, so from 5_1_grt.sdc on the clock has lost its
    waveform (a 50 % duty cycle instead of the design's high time) - measured on this flow;
    the min pulse width check would then compare the wrong high time."""
    res = paths(run)["res"]
    w = paths(run)["checks"] / "sta"
    w.mkdir(parents=True, exist_ok=True)
    rz = razor_instances(run) if run.kitedge else {}
    pins = [f"{i}/{p}" for c in (*RAZOR_CELLS, "kitedge_ERRSYNC") for i, p in rz.get(c, [])]
    out = {}
    for corner, lib in libs(run.platform).items():
        tcl = w / f"{corner}.tcl"
        tcl.write_text(STA_TCL.format(lib=lib, res=res, top=run.design, pins=" ".join(pins), sdc=SDC))
        cp = proc.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], w)
        (w / f"{corner}.log").write_text(cp.stdout + cp.stderr)
        vals = {k: float(v) for k, v in re.findall(r"^(WNS|TNS|HOLD|HOLDTNS) (\S+)", cp.stdout, re.M)}
        pp = _pin_paths(cp.stdout)
        rzp = {k: v for k, v in pp.items() if k.rsplit("/", 1)[1] == "D"}
        mpw = mpw_summary(_mpw(cp.stdout), razor_clock_pins(run))
        out[corner] = {"min_pulse": mpw, "wns_ns": vals.get("WNS"), "tns_ns": vals.get("TNS"),
                       "hold_ns": vals.get("HOLD"), "hold_tns_ns": vals.get("HOLDTNS"), "lib": str(lib),
                       "pins": pp,
                       "razor_hold_ns": min((v["hold_slack"] for v in rzp.values() if v.get("hold_slack") is not None), default=None),
                       "razor_min_arrival_ns": min((v["min_arrival"] - v["clock_latency"] for v in rzp.values()
                                                    if v.get("min_arrival") is not None), default=None)}
    return out


# -- DRC -----------------------------------------------------------------------------
METALS = ("met1", "met2", "met3", "met4", "met5")


def io_pins_as_metal(gds: Path, top: str, out: Path) -> Path:
    """A copy of the flow's final GDS in which the top cell's pin shapes (the IO pins, which
    ORFS writes on the pin purpose only) are also metal on the drawing purpose: in silicon
    the pin is metal, so sign-off checks the layout with it. Without it a router's short
    met3 stub to an edge pin is a minimum-area fault (m3.6) that the chip would not have."""
    import klayout.db as db
    from kitedge.rules import RULES
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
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
    tcl = out.with_suffix(".tcl")
    tcl.write_text(f"read_db {res}/6_final.odb\nwrite_verilog -include_pwr_gnd {out}\nexit\n")
    cp = proc.run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], tcl.parent)
    if not out.exists():
        raise RuntimeError(f"write_verilog failed: {cp.stdout[-1500:]}{cp.stderr[-1500:]}")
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
            raise RuntimeError(f"no schematic for {cell}")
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
    gl = (paths(run)["res"] / "6_final.v").read_text()
    gl = re.sub(r"\bmodule\s+" + top + r"\b", f"module {top}_gl", gl, count=1)
    delays, decl = {}, []
    pins = sta_tt.get("pins", {})

    def patch(m):
        cell, inst, conns = m.group(1), m.group(2), m.group(3)
        name = inst.lstrip("\\").strip()
        pin = "ERR_IN" if cell == "kitedge_ERRSYNC" else "D"
        info = pins.get(f"{name}/{pin}")
        if not info or info.get("min_arrival") is None:
            raise RuntimeError(f"no OpenSTA min arrival for {name}/{pin}")
        t = max(info["min_arrival"] - info["clock_latency"], 0.0)
        k = len(delays)
        delays[f"{name}/{pin}"] = round(t, 4)

        def sub(mm):
            decl.append((f"  wire simdly_{k};", f"  assign #({t:.4f}) simdly_{k} = {mm.group(1)};"))
            return f".{pin}(simdly_{k})"
        conns2, n = re.subn(r"\." + pin + r"\s*\(([^()]*)\)", sub, conns, count=1)
        if n != 1:
            raise RuntimeError(f"{name}: no {pin} connection")
        return f"{cell} {inst} ({conns2});"
    gl = re.sub(r"\b(kitedge_RZ2DFFS?|kitedge_ERRSYNC)\s+(\\\S+ |\w+)\s*\((.*?)\);", patch, gl, flags=re.S)
    hdr = re.search(r"\bmodule\s+" + top + r"_gl\s*\(.*?\);", gl, re.S)    # declare before use
    gl = gl[:hdr.end()] + "\n" + "\n".join(d for d, _ in decl) + gl[hdr.end():]
    gl = gl.replace("endmodule", "\n".join(a for _, a in decl) + "\nendmodule", 1)
    out.write_text(gl)
    return out, delays


def _vvp(w: Path, name: str, defines: list[str], sources: list[Path]) -> str:
    vvp = w / f"{name}.vvp"
    cp = proc.run(["iverilog", "-g2012", "-o", str(vvp), "-I", str(REPO / "verilog"), *defines,
                   *map(str, sources)], w, cwd=w)
    if cp.returncode:
        raise RuntimeError(cp.stderr[-2000:])
    cp = proc.run(["vvp", "-n", str(vvp)], w, cwd=w)
    (w / f"{name}.log").write_text(cp.stdout + cp.stderr)
    return cp.stdout


def simulate(run: Run, sta_res: dict, n: int = 2000, seed: int = 1) -> dict:
    w = paths(run)["checks"] / "sim"
    w.mkdir(parents=True, exist_ok=True)
    top = run.design
    razor = run.razor != "none"
    try:
        gl, delays = sim_netlist(run, sta_res["tt_025C_1v80"], w / f"{top}_gl.v")
    except RuntimeError as e:
        return {"ok": False, "error": str(e)}
    rnd = random.Random(seed)
    (w / "vectors.hex").write_text("".join(f"{rnd.getrandbits(19):05x}\n" for _ in range(n)))
    tb = FLOW / "sim" / "tb_pipe8.v"
    src = [tb, FLOW / "designs/src/pipe8.v", gl, REPO / "verilog/kitedge.v"]
    base = [f"-DNVEC={n}", f'-DVECFILE="{w / "vectors.hex"}"', f"-DPERIOD={CLK_PERIOD}", f"-DHIGH={CLK_HIGH}"]
    base += ["-DRAZOR"] if razor else []
    out = {"seed": seed, "razor_pin_delays_ns": delays}
    try:
        log = _vvp(w, "equal", base, src)
    except RuntimeError as e:
        return {"ok": False, "error": str(e)}
    m = re.search(r"RESULT cycles=(\d+) compared=(\d+) mismatches=(\d+) stage_err=(\d+)", log)
    if not m:
        return {"ok": False, "error": log[-2000:]}
    cyc, cmp_, bad, serr = map(int, m.groups())
    out.update(cycles=cyc, compared=cmp_, mismatches=bad, stage_err_cycles=serr,
               ok=bad == 0 and cmp_ > 0 and serr == 0)
    if razor:
        rz = [i for c in RAZOR_CELLS for i, _ in razor_instances(run).get(c, [])]
        target = sorted(rz)[0]
        try:
            log = _vvp(w, "late", base + [f"-DLATE=gl.{target}"], src)
        except RuntimeError as e:
            out["late"] = {"ok": False, "error": str(e)}
            return out
        m = re.search(r"LATE cycle=(\d+) err=(\S) q_late=(\S) stage_err_before=(\S) stage_err_after=(\S) "
                      r"stage_err_other=(\d+) mismatches=(\d+)", log)
        if not m:
            out["late"] = {"ok": False, "error": log[-2000:]}
            return out
        cyc, err, ql, sb, sa, so, mm = m.groups()
        out["late"] = {"flop": target, "cycle": int(cyc), "err": err, "q_late": ql, "stage_err_before": sb,
                       "stage_err_after": sa, "stage_err_other_cycles": int(so), "mismatches": int(mm),
                       "ok": err == "1" and ql == "1" and sb == "0" and sa == "1" and so == "0"}
    return out


# -- report ----------------------------------------------------------------------------
def f(x, fmt="{:.3f}"):
    return "—" if x is None else fmt.format(x)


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
    row("die area (um²)", lambda r: f(r.get("metrics", {}).get("die_area_um2"), "{:.1f}"))
    row("core area (um²)", lambda r: f(r.get("metrics", {}).get("core_area_um2"), "{:.1f}"))
    row("cell area (um², incl. taps, excl. fill)", lambda r: f(r.get("metrics", {}).get("cell_area_um2"), "{:.1f}"))
    row("utilisation", lambda r: f(r.get("metrics", {}).get("utilisation"), "{:.3f}"))
    row("wirelength (um)", lambda r: f(r.get("metrics", {}).get("wirelength_um"), "{:.0f}"))
    row("instances (excl. fill/tap)", lambda r: f(sum(v for k, v in r.get("cells", {}).items()
                                                      if not re.search(r"FILL|TAP|fill|tapvpwr|decap", k)) if r.get("cells") else None, "{}"))
    row("routing DRC", lambda r: f(r.get("metrics", {}).get("route_drc"), "{}"))
    for c in prepare.CORNERS:
        row(f"WNS {c} (ns)", lambda r, c=c: f(r.get("sta", {}).get(c, {}).get("wns_ns")))
        row(f"TNS {c} (ns)", lambda r, c=c: f(r.get("sta", {}).get(c, {}).get("tns_ns")))
        row(f"hold WS {c} (ns)", lambda r, c=c: f(r.get("sta", {}).get(c, {}).get("hold_ns")))
        row(f"Razor D hold WS {c} (ns)", lambda r, c=c: f(r.get("sta", {}).get(c, {}).get("razor_hold_ns")))
    for c in prepare.CORNERS:
        def mpw(r, c=c):
            m = r.get("sta", {}).get(c, {}).get("min_pulse")
            if not m:
                return "—"
            if m["razor_required"] is None:
                return f"worst slack {f(m['worst_slack'])}" if m["checks"] else "—"
            return (f"{m['razor_actual']:.3f} vs {m['razor_required']:.3f} "
                    f"({'VIOLATED' if m['razor_worst_slack'] < 0 else 'met'})")
        row(f"Razor CLK high time at the pins vs min_pulse_width_high {c} (ns)", mpw)
        row(f"min pulse width violations {c}", lambda r, c=c: f(len(r["sta"][c]["min_pulse"]["violations"]), "{}")
            if r.get("sta", {}).get(c, {}).get("min_pulse") else "—")
    row("Razor D min arrival tt, from CLK at the pin (ns)", lambda r: f(r.get("sta", {}).get("tt_025C_1v80", {}).get("razor_min_arrival_ns")))
    row("Magic drc(full) on 6_final.gds, IO pins as metal", lambda r: f(r.get("drc", {}).get("magic_count"), "{}"))
    row("KLayout kit deck on 6_final.gds, IO pins as metal", lambda r: f(r.get("drc", {}).get("klayout_count"), "{}"))
    row("netgen LVS", lambda r: "—" if "lvs" not in r else ("match" if r["lvs"]["ok"] else f"FAIL {r['lvs']}"))
    row("Icarus routed vs RTL", lambda r: "—" if "sim" not in r else
        (f"equal ({r['sim']['compared']} cycles, stage_err 0)" if r["sim"].get("ok") else f"FAIL {r['sim']}"))
    row("late data in the window", lambda r: "—" if "late" not in r.get("sim", {}) else
        ("stage_err raised" if r["sim"]["late"].get("ok") else f"FAIL {r['sim']['late']}"))
    L += ["", "## Cell counts by type", ""]
    for name, r in cols:
        cc = r.get("cells", {})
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
    r["metrics"] = orfs_metrics(run)
    r["cells"] = cell_counts(run)
    r["sta"] = sta(run)
    if run.kitedge:
        r["drc"] = drc(run)
        r["lvs"] = lvs(run)
        if run.design == "pipe8":
            r["sim"] = simulate(run, r["sta"], seed=seed)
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
            used |= set(res[r.name].get("cells", {}))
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
    mpw_bad = [b for r in runs if res[r.name].get("flow", {}).get("ok")
               for c, s in res[r.name].get("sta", {}).items() for b in mpw_failures(r.name, c, s["min_pulse"])]
    res["min_pulse_failures"] = mpw_bad
    (OUT / "results.json").write_text(json.dumps(res, indent=1, default=str))
    failed = [r.name for r in runs if not res[r.name].get("flow", {}).get("ok")]
    if failed or a.only or a.skip_hd:
        # a failed or partial run does not replace the committed report
        print(write_report(res, OUT / "block.md"))
        if failed:
            print(f"error: ORFS failed for {', '.join(failed)} (logs under {OUT}); reports/block.md left as it was",
                  file=sys.stderr)
            return 1
        for b in mpw_bad:
            print(f"error: min pulse width: {b}", file=sys.stderr)
        return 1 if mpw_bad else 0
    print(write_report(res))
    for b in mpw_bad:
        print(f"error: min pulse width: {b}", file=sys.stderr)
    return 1 if mpw_bad else 0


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
