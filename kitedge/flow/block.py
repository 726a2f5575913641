"""`make block`: pipe8 through ORFS on the Kitedge platform and on the kit's sky130hd, checks, report.

    python -m kitedge.flow.block [--flops dff|latchpair] [--skip-hd] [--seed N]

Into build/block/:
  kitedge/, sky130hd/        ORFS WORK_HOME of each run (fresh each time)
  checks/                    STA, DRC, LVS, simulation work folders
  results.json               every figure, read by tests/test_flow.py
and reports/block.md (the side-by-side table).

Checks on the Kitedge run: routing DRC (ORFS 5_route_drc.rpt), Magic drc(full) and the kit
KLayout deck on 6_final.gds (our cell GDS merged under the routed DEF), netgen LVS of
the Magic extraction against the routed netlist (OpenROAD write_verilog -include_pwr_gnd,
turned into SPICE) with schematics/*.spice as cell definitions, Icarus simulation of the
routed netlist (verilog/kitedge.v) against the RTL on random vectors, OpenSTA at tt and ss
on the routed netlist with the ORFS SPEF.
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
from pathlib import Path

from kitedge.checks import klayout_deck, lvs as lvs_mod, magic
from kitedge.flow import prepare
from kitedge.tools import BUILD, REPO

OUT = BUILD / "block"
FLOW = REPO / "kitedge" / "flow"
DESIGN = "pipe8"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
HD_LIB = PDK / "libs.ref/sky130_fd_sc_hd/lib"
NUM_CORES = os.environ.get("NUM_CORES", "2")
os.environ.setdefault("PDK_ROOT", str(PDK.parent))


def sh(cmd, **kw) -> subprocess.CompletedProcess:
    return subprocess.run(cmd, capture_output=True, text=True, **kw)


def paths(platform: str) -> dict[str, Path]:
    w = OUT / platform
    return {"work": w, "res": w / "results" / platform / DESIGN / "base",
            "rep": w / "reports" / platform / DESIGN / "base",
            "logs": w / "logs" / platform / DESIGN / "base"}


# -- ORFS ----------------------------------------------------------------------------
def run_orfs(platform: str, flops: str) -> dict:
    p = paths(platform)
    shutil.rmtree(p["work"], ignore_errors=True)
    p["work"].mkdir(parents=True)
    cmd = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={FLOW / 'designs' / platform / 'config.mk'}",
           f"WORK_HOME={p['work']}", f"NUM_CORES={NUM_CORES}", f"KITEDGE_FLOPS={flops}"]
    t0 = time.time()
    with open(p["work"] / "flow.log", "w") as log:
        rc = subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT,
                            env={**os.environ, "PDK_ROOT": str(PDK.parent)}).returncode
    dt = time.time() - t0
    r = {"platform": platform, "rc": rc, "runtime_s": round(dt, 1), "ok": rc == 0 and (p["res"] / "6_final.gds").exists()}
    if not r["ok"]:
        errs = [l for l in (p["work"] / "flow.log").read_text().splitlines() if "ERROR" in l or "Error" in l]
        r["errors"] = errs[:10]
    return r


def orfs_metrics(platform: str) -> dict:
    p = paths(platform)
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


def cell_counts(platform: str) -> dict[str, int]:
    txt = (paths(platform)["res"] / "6_final.def").read_text()
    comp = txt[txt.index("COMPONENTS"):txt.index("END COMPONENTS")]
    counts: dict[str, int] = {}
    for m in re.finditer(r"^\s*- \S+ (\S+)", comp, re.M):
        counts[m.group(1)] = counts.get(m.group(1), 0) + 1
    return dict(sorted(counts.items()))


# -- STA -----------------------------------------------------------------------------
def libs(platform: str) -> dict[str, Path]:
    if platform == "sky130hd":
        return {c: HD_LIB / f"sky130_fd_sc_hd__{c}.lib" for c in prepare.CORNERS}
    mk = (prepare.RUN / "liberty.mk").read_text()
    return {"tt_025C_1v80": Path(re.search(r"KITEDGE_LIB_TT = (\S+)", mk).group(1)),
            "ss_100C_1v60": Path(re.search(r"KITEDGE_LIB_SS = (\S+)", mk).group(1))}


STA_TCL = """
read_liberty {lib}
read_verilog {res}/6_final.v
link_design {top}
read_sdc {res}/6_final.sdc
read_spef {res}/6_final.spef
set_propagated_clock [all_clocks]
puts "WNS [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "TNS [sta::format_time [sta::total_negative_slack_cmd max] 4]"
puts "HOLD [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "HOLDTNS [sta::format_time [sta::total_negative_slack_cmd min] 4]"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
exit
"""


def sta(platform: str) -> dict:
    res = paths(platform)["res"]
    out = {}
    for corner, lib in libs(platform).items():
        w = OUT / "checks" / platform / "sta"
        w.mkdir(parents=True, exist_ok=True)
        tcl = w / f"{corner}.tcl"
        tcl.write_text(STA_TCL.format(lib=lib, res=res, top=DESIGN))
        cp = sh(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], timeout=600)
        (w / f"{corner}.log").write_text(cp.stdout + cp.stderr)
        vals = {k: float(v) for k, v in re.findall(r"^(WNS|TNS|HOLD|HOLDTNS) (\S+)", cp.stdout, re.M)}
        out[corner] = {"wns_ns": vals.get("WNS"), "tns_ns": vals.get("TNS"),
                       "hold_ns": vals.get("HOLD"), "hold_tns_ns": vals.get("HOLDTNS"), "lib": str(lib)}
    return out


# -- DRC -----------------------------------------------------------------------------
def drc(platform: str) -> dict:
    gds = paths(platform)["res"] / "6_final.gds"
    w = OUT / "checks" / platform
    t0 = time.time()
    mg = magic.drc(gds, DESIGN, w / "magic_drc")
    t1 = time.time()
    kl = klayout_deck.drc(gds, DESIGN, w / "klayout_drc.lyrdb")
    t2 = time.time()
    return {"magic": mg, "magic_count": sum(mg.values()), "magic_s": round(t1 - t0, 1),
            "klayout": kl, "klayout_count": sum(kl.values()), "klayout_s": round(t2 - t1, 1)}


# -- LVS -----------------------------------------------------------------------------
def powered_verilog(platform: str, out: Path) -> Path:
    res = paths(platform)["res"]
    p = paths(platform)
    tcl = out.with_suffix(".tcl")
    tcl.write_text(f"read_db {res}/6_final.odb\nwrite_verilog -include_pwr_gnd {out}\nexit\n")
    cp = sh(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], timeout=300)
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


def lvs(platform: str) -> dict:
    w = OUT / "checks" / platform / "lvs"
    w.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    pv = powered_verilog(platform, w / f"{DESIGN}_pwr.v")
    schem = verilog_to_spice(pv, DESIGN, w / f"{DESIGN}_schematic.spice")
    lay = magic.extract(paths(platform)["res"] / "6_final.gds", DESIGN, w / "ext")
    r = lvs_mod.lvs(lay, DESIGN, schem, DESIGN, w)
    return {"match": r.match, "ok": r.ok, "property_errors": r.property_errors, "bad_nets": r.bad_nets,
            "bad_devices": r.bad_devices, "report": str(r.report), "seconds": round(time.time() - t0, 1)}


# -- simulation ------------------------------------------------------------------------
def simulate(platform: str, n: int = 2000, seed: int = 1) -> dict:
    w = OUT / "checks" / platform / "sim"
    w.mkdir(parents=True, exist_ok=True)
    gl = (paths(platform)["res"] / "6_final.v").read_text()
    gl = re.sub(r"\bmodule\s+" + DESIGN + r"\b", f"module {DESIGN}_gl", gl, count=1)
    (w / f"{DESIGN}_gl.v").write_text(gl)
    rnd = random.Random(seed)
    (w / "vectors.hex").write_text("".join(f"{rnd.getrandbits(19):05x}\n" for _ in range(n)))
    tb = FLOW / "sim" / "tb_pipe8.v"
    vvp = w / "tb.vvp"
    cp = sh(["iverilog", "-g2012", "-o", str(vvp), "-I", str(REPO / "verilog"), f"-DNVEC={n}",
             f'-DVECFILE="{w / "vectors.hex"}"', str(tb), str(FLOW / "designs/src/pipe8.v"),
             str(w / f"{DESIGN}_gl.v"), str(REPO / "verilog/kitedge.v")], cwd=w, timeout=300)
    if cp.returncode:
        return {"ok": False, "error": cp.stderr[-2000:]}
    cp = sh(["vvp", "-n", str(vvp)], cwd=w, timeout=600)
    (w / "sim.log").write_text(cp.stdout + cp.stderr)
    m = re.search(r"RESULT cycles=(\d+) compared=(\d+) mismatches=(\d+)", cp.stdout)
    if not m:
        return {"ok": False, "error": cp.stdout[-2000:]}
    cyc, cmp_, bad = map(int, m.groups())
    return {"ok": bad == 0 and cmp_ > 0, "cycles": cyc, "compared": cmp_, "mismatches": bad, "seed": seed}


# -- report ----------------------------------------------------------------------------
def f(x, fmt="{:.3f}"):
    return "—" if x is None else fmt.format(x)


def write_report(res: dict) -> Path:
    k, h = res.get("kitedge", {}), res.get("sky130hd", {})
    L = ["# pipe8 block: Kitedge vs sky130_fd_sc_hd", "",
         "Generated by `python -m kitedge.flow.block` (`make block`); do not edit by hand.", "",
         f"Design: kitedge/flow/designs/src/pipe8.v (8-bit input register, add/sub/and/xor slice, "
         f"output register), clock 5.0 ns, CORE_UTILIZATION 40, PLACE_DENSITY 0.60, NUM_CORES={NUM_CORES}.", "",
         f"Kitedge registers: **{res.get('flops')}**"
         + (" (bring-up: each flop is a LATCHP master-slave pair, because kitedge_DFF D and "
            "kitedge_LATCHN D have no router access point; see below)" if res.get("flops") == "latchpair" else ""), "",
         f"Kitedge Liberty: **{res.get('liberty_kind')}**"
         + (" — timing figures of the Kitedge column are bring-up estimates, not sign-off"
            if res.get("liberty_kind") != "characterized" else ""), "",
         "| | Kitedge | sky130hd |", "|---|---|---|"]

    def row(name, fn):
        L.append(f"| {name} | {fn(k)} | {fn(h)} |")
    row("flow result", lambda r: "ok" if r.get("flow", {}).get("ok") else f"FAILED {r.get('flow', {}).get('errors', '')}")
    row("run time ORFS (s)", lambda r: f(r.get("flow", {}).get("runtime_s"), "{:.0f}"))
    row("die area (um²)", lambda r: f(r.get("metrics", {}).get("die_area_um2"), "{:.1f}"))
    row("core area (um²)", lambda r: f(r.get("metrics", {}).get("core_area_um2"), "{:.1f}"))
    row("cell area (um², incl. taps, excl. fill)", lambda r: f(r.get("metrics", {}).get("cell_area_um2"), "{:.1f}"))
    row("utilisation", lambda r: f(r.get("metrics", {}).get("utilisation"), "{:.3f}"))
    row("wirelength (um)", lambda r: f(r.get("metrics", {}).get("wirelength_um"), "{:.0f}"))
    row("routing DRC", lambda r: f(r.get("metrics", {}).get("route_drc"), "{}"))
    for c in prepare.CORNERS:
        row(f"WNS {c} (ns)", lambda r, c=c: f(r.get("sta", {}).get(c, {}).get("wns_ns")))
        row(f"TNS {c} (ns)", lambda r, c=c: f(r.get("sta", {}).get(c, {}).get("tns_ns")))
        row(f"hold WS {c} (ns)", lambda r, c=c: f(r.get("sta", {}).get(c, {}).get("hold_ns")))
    row("Magic drc(full) on 6_final.gds", lambda r: f(r.get("drc", {}).get("magic_count"), "{}"))
    row("KLayout kit deck on 6_final.gds", lambda r: f(r.get("drc", {}).get("klayout_count"), "{}"))
    row("netgen LVS", lambda r: "—" if "lvs" not in r else ("match" if r["lvs"]["ok"] else f"FAIL {r['lvs']}"))
    row("Icarus routed vs RTL", lambda r: "—" if "sim" not in r else
        (f"equal ({r['sim']['compared']} cycles)" if r["sim"]["ok"] else f"FAIL {r['sim']}"))
    L += ["", "## Cell counts by type", ""]
    for name, r in (("Kitedge", k), ("sky130hd", h)):
        cc = r.get("cells", {})
        L.append(f"**{name}** ({sum(cc.values())} instances): " + ", ".join(f"{c} {n}" for c, n in cc.items()))
        L.append("")
    if k.get("drc"):
        L += ["## DRC detail (Kitedge)", "", f"Magic: {k['drc']['magic'] or 'clean'}; KLayout: {k['drc']['klayout'] or 'clean'}", ""]
    L += ["## Notes", ""] + [f"- {n}" for n in res.get("notes", [])]
    out = REPO / "reports" / "block.md"
    out.write_text("\n".join(L) + "\n")
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--flops", choices=("dff", "latchpair"), default=os.environ.get("KITEDGE_FLOPS", "dff"))
    ap.add_argument("--skip-hd", action="store_true")
    ap.add_argument("--seed", type=int, default=1)
    a = ap.parse_args(argv)
    OUT.mkdir(parents=True, exist_ok=True)
    prepare.main()
    res = {"flops": a.flops, "liberty_kind": re.search(r"KITEDGE_LIB_KIND = (.*)", (prepare.RUN / "liberty.mk").read_text()).group(1).strip(),
           "notes": []}
    t_all = time.time()
    for plat in ("kitedge",) + (() if a.skip_hd else ("sky130hd",)):
        r = res[plat] = {"flow": run_orfs(plat, a.flops)}
        print(f"[{plat}] ORFS {'ok' if r['flow']['ok'] else 'FAILED'} in {r['flow']['runtime_s']} s", flush=True)
        if not r["flow"]["ok"]:
            print("\n".join(r["flow"].get("errors", [])))
            continue
        r["metrics"] = orfs_metrics(plat)
        r["cells"] = cell_counts(plat)
        r["sta"] = sta(plat)
        if plat == "kitedge":
            r["drc"] = drc(plat)
            r["lvs"] = lvs(plat)
            r["sim"] = simulate(plat, seed=a.seed)
        print(f"[{plat}] " + json.dumps({x: r.get(x) for x in ("sta", "drc", "lvs", "sim")}, default=str)[:1500], flush=True)
    res["total_s"] = round(time.time() - t_all, 1)
    if a.flops == "latchpair":
        res["notes"].append("kitedge_DFF/D and kitedge_LATCHN/D: OpenROAD DRT-0073 'No access point' — the D pin "
                            "(li1, x 1.555-1.725 in DFF) is flanked by the cell's own met1 (x 1.770) and li1 "
                            "obstructions, so no mcon+met1 landing fits (cell issue; flow run with --flops latchpair).")
        res["notes"].append("With latch-pair registers OpenSTA lets paths borrow time through the transparent "
                            "latches: a setup WNS of exactly 0 means borrowing, not a zero-margin flop path.")
    res["notes"].append("ORFS repairs timing at the tt Liberty only (LIB_FILES); the ss figures are an "
                        "after-the-fact OpenSTA run on the routed netlist + SPEF with the ss Liberty, on both platforms.")
    res["notes"].append(f"total `make block` time {res['total_s']:.0f} s (both ORFS runs sequential, NUM_CORES={NUM_CORES}, plus checks).")
    (OUT / "results.json").write_text(json.dumps(res, indent=1, default=str))
    print(write_report(res))
    return 0


if __name__ == "__main__":
    sys.exit(main())
