"""4-bit Razor II bank: one kitedge_DCGEN driving four kitedge_RZ2DFFS, as a placed row.

Layout: a row of library cells TAP | DCGEN | RZ2DFFS x 4 | TAP (kitedge.checks.rows,
with_taps adds TAPs where the template's tap spacing requires), flattened into one
generated GDS. Every pin label is renamed per instance (D0..D3, Q0.., ERR0.., CLK0..,
DC0..; DCGEN: CLKG, DCG; internal labels N0, NB0, X20, X30, ...), the rails keep their
names. The row is extracted AS A WHOLE (Magic, parasitic C). DC and CLK are NOT wired in
the layout: they are joined in the SPICE bench (DCG, DC0..3 -> one node; CLKG, CLK0..3 ->
the clock source), ideal connections without route parasitics.

Bench: the razor_mc early/late sweep (same events, same measurements, guards from the
measured spread) on every flop of the bank at once, each flop's ERR into its own extracted
ERRSYNC, one ngspice session per corner (tt_mm, ss_mm) with setseed/reset samples.

Energy (tt, nominal, 25 C): clock energy per cycle with D held at 0, CLK 2.5 ns period,
Q loaded 5 fF, 2 warm-up cycles then 8 integrated: E = VDD x supply charge (what
kit_compare calls clock energy) and, separately, the energy the ideal CLK source delivers
into the clock pins; the bank vs four extracted RZ2DFF vs four sky130_fd_sc_hd__dfxtp_1
(kit SPICE netlist, no parasitics: the kit ships none). Plus (context) the single-flop
energy per cycle at 10 % data activity (D toggles in 2 of 20 cycles, early data) for RZ2DFF,
our DFF and dfxtp_1, and the FO4 delay of our INV_X1 (extracted, tt) to express the
detection window in FO4.

CLI: python -m kitedge.checks.razor_bank [--samples 50] [--report reports/razor_bank.md]
"""
from __future__ import annotations

import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..tools import BUILD, ToolError, pdk_file, tool
from . import razor_mc as R

NBITS = 4
WORK = BUILD / "razor_bank"
KIT_SPICE = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_DFF = "sky130_fd_sc_hd__dfxtp_1"
KIT_DFF_AREA = 20.02          # um^2 (kit LEF 7.36 x 2.72; TOOLCHAIN.md)
RAILS = {"VPWR", "VGND", "VPB", "VNB"}


# ------------------------------------------------------------------ layout + extraction

def bank_gds(work: Path = WORK) -> tuple[Path, str, dict]:
    import klayout.db as db
    from ..template import width_of
    from .rows import row, with_taps
    scratch = db.Layout()
    scratch.dbu = 0.001
    seq = with_taps(["DCGEN"] + ["RZ2DFFS"] * NBITS, scratch)
    ly, top = row(seq, "kitedge_RZ2BANK4")
    # instance x ranges -> suffix
    spans, x, i = [], 0.0, 0
    for n in seq:
        w = width_of(next(c for c in ly.each_cell() if c.name.endswith(n)))
        sfx = "G" if n == "DCGEN" else (str(i) if n == "RZ2DFFS" else None)
        if n == "RZ2DFFS":
            i += 1
        spans.append((x, x + w, sfx, n))
        x += w
    top.flatten(-1, True)
    from ..rules import RULES
    for lay in ("li1_label", "met1_label"):
        li = ly.layer(*RULES.layer(lay))
        for s in list(top.shapes(li).each()):
            if not s.is_text() or s.text.string in RAILS:
                continue
            tx = s.dtext.x
            sfx = next((sp[2] for sp in spans if sp[0] <= tx < sp[1]), None)
            if sfx is None:
                raise ToolError(f"label {s.text.string} at {tx} outside every cell")
            t = s.text
            top.shapes(li).erase(s)
            top.shapes(li).insert(db.Text(t.string + sfx, t.trans))
    work.mkdir(parents=True, exist_ok=True)
    gds = work / "kitedge_RZ2BANK4.gds"
    ly.write(str(gds))
    area = x * 4.08
    return gds, top.name, {"seq": seq, "width": x, "area_row": area,
                           "area_cells": sum(b - a for a, b, _, n in spans if n != "TAP") * 4.08}


def bank_netlist(work: Path = WORK) -> tuple[Path, str, dict]:
    from . import magic
    gds, top, info = bank_gds(work)
    sp = magic.extract(gds, top, work / "pex", parasitics=True)
    info["devices"] = R.transistor_count(sp, top)
    return sp, top, info


# ------------------------------------------------------------------ MC sweep

def bank_deck(sp: Path, top: str, sync: Path, corner: str, samples: int) -> tuple[str, list[str]]:
    ports = R.subckt_ports(sp, top)
    conn = {"VPWR": "vpwr", "VGND": "0", "VPB": "vpwr", "VNB": "0", "CLKG": "clk", "DCG": "dc"}
    for i in range(NBITS):
        conn.update({f"D{i}": "d", f"CLK{i}": "clk", f"DC{i}": "dc", f"Q{i}": f"q_{i}",
                     f"ERR{i}": f"err_{i}"})
    missing = [p for p in ports if p.upper() not in conn]
    if missing:
        raise ToolError(f"bank extraction: unexpected ports {missing}")
    absent = [k for k in conn if k not in (p.upper() for p in ports) and k not in RAILS]
    if absent:
        raise ToolError(f"bank extraction: ports {absent} missing (have {ports})")
    sy_sub = R._subckt_name(sync, "kitedge_ERRSYNC")
    sup = R.SUP
    d = [*R.bench_head(f"razor_bank {top}", corner, [sp, sync]),
         f"Vd d 0 PWL({R.d_pwl()})",
         f"Xbank {' '.join(conn[p.upper()] for p in ports)} {top}"]
    meas, names = [], []
    for i in range(NBITS):
        d.append(R._instance(f"Xsync{i}", sync, sy_sub, {"ERR_IN": f"err_{i}", "CLK": "clk",
                                                         "ERR_OUT": f"errout_{i}", **sup}))
        d += [f"Cq{i} q_{i} 0 {R.LOAD_Q_FF}f", f"Cerr{i} err_{i} 0 {R.LOAD_ERR_FF}f",
              f"Ceo{i} errout_{i} 0 {R.LOAD_Q_FF}f"]
        pr = {"dc": "dc", "n": f"xbank.n{i}", "nb": f"xbank.nb{i}", "x2": f"xbank.x2{i}",
              "x3": f"xbank.x3{i}"}
        m, n = R._meas("", pr, f"_{i}")
        meas += m
        names += n
    tstop = R.rise_at(R.n_cycles())
    d += [".control", "let run = 1", f"while run < {1 + samples}", "  setseed $&run", "  reset",
          f"  tran {R.TSTEP_PS}p {tstop:.4f}n", *("  " + x for x in meas)]
    for j in range(0, len(names), 60):
        d.append('  echo "@R $&run ' + " ".join(f"{n}=$&{n}" for n in names[j:j + 60]) + '"')
    d += ["  destroy all", "  let run = run + 1", "end", ".endc", ".end"]
    return "\n".join(d) + "\n", names


def run_bank_corner(corner: str, samples: int, sp: Path, top: str, sync: Path) -> list[R.CornerResult]:
    work = (WORK / f"mc_{corner}").resolve()
    text, names = bank_deck(sp, top, sync, corner, samples)
    rc, out, secs = R.run_ngspice(work, "bank.sp", text, 6 * 3600)
    parts = R._parse(out, names)
    merged: dict[int, dict] = {}
    for s in parts:
        merged.setdefault(s.seed, {}).update({k: x for k, x in s.v.items() if x is not None})
    if rc or len(merged) != samples:
        raise ToolError(f"bank MC {corner}: {len(merged)}/{samples} samples, see {work / 'ngspice.log'}")
    out = []
    base = [n[:-2] for n in names if n.endswith("_0")]
    for i in range(NBITS):
        smp = [R.Sample(seed, {b: v.get(f"{b}_{i}") for b in base}) for seed, v in sorted(merged.items())]
        r = R.analyse(R.CornerResult(f"{corner} bit {i}", smp, secs))
        out.append(r)
    return out


def run_bank(samples: int = 50, corners=R.CORNERS) -> dict:
    sp, top, info = bank_netlist()
    sync = R._pex("ERRSYNC", "bank")
    with ThreadPoolExecutor(len(corners)) as ex:
        futs = {c: ex.submit(run_bank_corner, c, samples, sp, top, sync) for c in corners}
        res = {c: f.result() for c, f in futs.items()}
    return {"info": info, "netlist": sp, "top": top, "mc": res}


# ------------------------------------------------------------------ energy

def _energy_deck(items: list[tuple[str, str, dict]], include: list[Path], cycles: int,
                 warm: int, d_toggle: tuple[int, ...] = ()) -> str:
    """items: (instance name, subckt, conn without supply/clk/d). Each item on its own
    supply source V<name> (VPWR+VPB) and its own clock source C<name> (same waveform)."""
    lib = pdk_file("libs.tech/combined/sky130.lib.spice")
    p = R.PERIOD
    ck = (f"PULSE(0 {R.VDD} {R.T0 - R.SLEW / 2:.4f}n {R.SLEW}n {R.SLEW}n "
          f"{R.HIGH - R.SLEW:.4f}n {p}n)")
    pts, v = [(0.0, 0)], 0
    for c in d_toggle:
        t50 = R.rise_at(c) - 0.5
        pts += [(t50 - R.SLEW / 2, v), (t50 + R.SLEW / 2, 1 - v)]
        v = 1 - v
    dp = "PWL(" + " ".join(f"{t:.4f}n {x * R.VDD:g}" for t, x in pts) + ")"
    t0, t1 = R.rise_at(warm) - 0.5, R.rise_at(warm + cycles) - 0.5
    L = ["* razor_bank energy", f".lib {lib} tt", ".option scale=1.0u", ".temp 25",
         *(f".include {Path(x).resolve()}" for x in include), f"Vd d 0 {dp}"]
    meas = []
    for name, sub, conn in items:
        L += [f"V{name} vdd_{name} 0 {R.VDD}", f"Vc{name} ck_{name} 0 {ck}"]
        L.append(f"X{name} " + " ".join(conn[k] for k in conn["_ports"]) + f" {sub}")
        L += [f"Cl{name}_{k} {v} 0 {R.LOAD_Q_FF}f" for k, v in conn.items()
              if k != "_ports" and k.upper().startswith("Q")]
        # clock-source power as a node voltage (B source), so meas can integrate it
        L.append(f"Bp{name} pw_{name} 0 V=v(ck_{name})*i(Vc{name})")
        meas += [f"meas tran qs_{name} integ i(V{name}) from={t0:.4f}n to={t1:.4f}n",
                 f"meas tran qc_{name} integ v(pw_{name}) from={t0:.4f}n to={t1:.4f}n"]
    L += [".control", f"tran 10p {t1 + 0.1:.4f}n", *meas, ".endc", ".end"]
    return "\n".join(L) + "\n"


def run_energy(name: str, items, include, cycles=8, warm=2, d_toggle=()) -> dict[str, dict]:
    work = (WORK / f"energy_{name}").resolve()
    work.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(pdk_file("libs.tech/combined/spinit"), work / ".spiceinit")
    (work / "bench.sp").write_text(_energy_deck(items, include, cycles, warm, d_toggle))
    cp = subprocess.run([tool("ngspice"), "-b", "bench.sp"], cwd=work, capture_output=True,
                        text=True, timeout=1200)
    (work / "bench.log").write_text(cp.stdout + cp.stderr)
    out = {}
    for nm, _, _ in items:
        vals = {}
        for k in ("qs", "qc"):
            m = re.search(rf"^{k}_{nm}\s*=\s*([-0-9.eE+]+)", cp.stdout, re.M | re.I)
            if not m:
                raise ToolError(f"energy {name}: no {k}_{nm}, see {work / 'bench.log'}")
            # delivering sources carry negative current: E = -VDD * Q (supply), -integral
            # of v*i (clock source); fJ per cycle
            vals[k] = -(R.VDD if k == "qs" else 1.0) * float(m.group(1)) / cycles * 1e15
        out[nm] = {"supply": vals["qs"], "clk_src": vals["qc"], "total": vals["qs"] + vals["qc"]}
    return out


def _conn(name: str, ports: list[str]) -> dict:
    """Full port map for one energy-bench item named `name`."""
    c: dict = {"_ports": ports}
    for p in ports:
        u = p.upper()
        if u in ("VPWR", "VPB"):
            c[p] = f"vdd_{name}"
        elif u in ("VGND", "VNB"):
            c[p] = "0"
        elif u.startswith("CLK"):
            c[p] = f"ck_{name}"
        elif u.startswith("DC"):
            c[p] = f"dc_{name}"
        elif u == "D" or re.fullmatch(r"D\d+", u):
            c[p] = "d"
        else:                                   # Q*, ERR*: own nodes, Q loaded below
            c[p] = f"{u.lower()}_{name}"
    return c


def _items(n: int, prefix: str, sub: str, netlist: Path):
    ports = R.subckt_ports(netlist, sub)
    return [(f"{prefix}{i}", sub, _conn(f"{prefix}{i}", ports)) for i in range(n)]


def energies(bank_sp: Path, bank_top: str) -> dict:
    from .signoff import extract
    rz = R._pex("RZ2DFF", "bank")
    dff = extract("DFF", parasitics=True, tag="bank")
    inv = extract("INV_X1", parasitics=True, tag="bank")
    kit = pdk_file(KIT_SPICE)
    bconn = _conn("bank", R.subckt_ports(bank_sp, bank_top))
    jobs = {
        "bank": ([("bank", bank_top, bconn)], [bank_sp]),
        "rz2dff4": (_items(4, "rz", "kitedge_RZ2DFF", rz), [rz]),
        "dfxtp4": (_items(4, "kit", KIT_DFF, kit), [kit]),
        # 10 % data activity, single flops: D toggles in 2 of 20 cycles
        "act10": (_items(1, "rz", "kitedge_RZ2DFF", rz) + _items(1, "dff", "kitedge_DFF", dff)
                  + _items(1, "kit", KIT_DFF, kit), [rz, dff, kit]),
    }
    with ThreadPoolExecutor(2) as ex:
        futs = {}
        for k, (items, inc) in jobs.items():
            kw = dict(cycles=20, warm=2, d_toggle=(5, 15)) if k == "act10" else {}
            futs[k] = ex.submit(run_energy, k, items, inc, **kw)
        futs["fo4"] = ex.submit(fo4, inv)
        out = {k: f.result() for k, f in futs.items()}
    return out


def fo4(inv: Path) -> float:
    """FO4 delay (ns) of the extracted INV_X1 at tt: a chain of INV_X1 each loaded by four,
    average of rise and fall 50 %-50 % delays of the third stage."""
    work = (WORK / "fo4").resolve()
    work.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(pdk_file("libs.tech/combined/spinit"), work / ".spiceinit")
    sub = R._subckt_name(inv, "kitedge_INV_X1")
    ports = R.subckt_ports(inv, sub)

    def inst(name, a, y):
        m = {"A": a, "Y": y, "VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
        return f"X{name} {' '.join(m[p.upper()] for p in ports)} {sub}"
    L = ["* FO4", f".lib {pdk_file('libs.tech/combined/sky130.lib.spice')} tt", ".option scale=1.0u",
         ".temp 25", f".include {Path(inv).resolve()}", f"Vdd vdd 0 {R.VDD}",
         f"Vin in 0 PULSE(0 {R.VDD} 1n 0.05n 0.05n 2n 4n)"]
    stages = ["in", "s1", "s2", "s3", "s4"]
    for k in range(4):
        L.append(inst(f"m{k}", stages[k], stages[k + 1]))
        for j in range(3):                      # three more loads: fan-out 4
            L.append(inst(f"l{k}_{j}", stages[k + 1], f"dummy{k}_{j}"))
    L += [".control", "tran 2p 9n",
          "meas tran tf when v(s3)=0.9 fall=1", "meas tran t2f when v(s2)=0.9 rise=1",
          "meas tran tr when v(s3)=0.9 rise=1", "meas tran t2r when v(s2)=0.9 fall=1",
          'echo "@R 0 tf=$&tf t2f=$&t2f tr=$&tr t2r=$&t2r"', ".endc", ".end"]
    (work / "fo4.sp").write_text("\n".join(L) + "\n")
    cp = subprocess.run([tool("ngspice"), "-b", "fo4.sp"], cwd=work, capture_output=True, text=True,
                        timeout=300)
    (work / "fo4.log").write_text(cp.stdout + cp.stderr)
    s = R._parse(cp.stdout, ["tf", "t2f", "tr", "t2r"])
    v = s[0].v
    return ((v["tf"] - v["t2f"]) + (v["tr"] - v["t2r"])) / 2 * 1e9


# ------------------------------------------------------------------ report

def report(b: dict, en: dict | None, cmd: str, wall: float) -> str:
    from .kit_compare import our_width
    info = b["info"]
    L = ["# Razor II 4-bit bank: DCGEN + 4 x RZ2DFFS as one extracted row", "",
         f"Wall time {wall / 60:.1f} min. Command: `{cmd}`", "",
         "Generated by `kitedge/checks/razor_bank.py` (method in its docstring).", "",
         f"- Row: {' | '.join(info['seq'])}, width {info['width']:.2f} um, height 4.08 um; "
         f"extracted as a whole (Magic, parasitic C): {info['devices']} devices "
         f"(DCGEN 14 + 4 x 32 = 142 expected).",
         "- DC and CLK: joined in the SPICE bench (pins DCG, DC0..3 on one node; CLKG, "
         "CLK0..3 on the clock source), not wired in the layout: the bank's DC net has no "
         "route capacitance (the four pin-to-pin met2 runs, ~50 um, would add roughly "
         "5-10 fF; not modelled).", ""]
    L += ["## Early/late sweep on every bit (same events and guards as razor_mc)", "",
          "| corner | bit | samples | DC width mean/sigma (ns) | DC 50 % rise mean (ns) | "
          "margin mean / sigma / min (ns) | guarded window (ns) | early | FALSE | late checked | "
          "MISSED | Q wrong |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for c, rs in b["mc"].items():
        for i, r in enumerate(rs):
            st = r.stats
            L.append(f"| {c} | {i} | {len(r.samples)} | {st['width']['mean']:.3f} / "
                     f"{st['width']['sigma']:.3f} | {st['dcr']['mean']:.3f} | "
                     f"{st['margin']['mean']:.3f} / {st['margin']['sigma']:.3f} / "
                     f"{st['margin']['min']:.3f} | {st['late_lo']:.3f} .. {st['late_hi']:.3f} | "
                     f"{r.counts['early']} | {r.false_errors} | {r.counts['late_checked']} | "
                     f"{r.missed_errors} | {r.counts['q_early_bad'] + r.counts['q_late_bad']} |")
    if en:
        rzw = our_width("RZ2DFF")
        a_rz4 = 4 * rzw * 4.08
        L += ["", "## Area and clock energy per cycle (tt, 25 C, D = 0, 2.5 ns clock, Q 5 fF)", "",
              "Supply = VDD x charge from VPWR (kit_compare's clock energy); CLK source = energy "
              "delivered by the ideal clock source into the clock pins; our cells extracted with "
              "parasitic C, the kit's dfxtp_1 from its SPICE netlist (no parasitics).", "",
              "| | area (um^2) | supply fJ/cycle | CLK source fJ/cycle | total fJ/cycle |",
              "|---|---|---|---|---|"]
        bank = en["bank"]["bank"]
        rz = {k: sum(v[k] for v in en["rz2dff4"].values()) for k in ("supply", "clk_src", "total")}
        kt = {k: sum(v[k] for v in en["dfxtp4"].values()) for k in ("supply", "clk_src", "total")}
        L.append(f"| bank: DCGEN + 4 x RZ2DFFS (cells only; row with TAPs {info['area_row']:.1f}) | "
                 f"{info['area_cells']:.1f} | {bank['supply']:.1f} | {bank['clk_src']:.1f} | {bank['total']:.1f} |")
        L.append(f"| 4 x RZ2DFF | {a_rz4:.1f} | {rz['supply']:.1f} | {rz['clk_src']:.1f} | {rz['total']:.1f} |")
        L.append(f"| 4 x sky130_fd_sc_hd__dfxtp_1 | {4 * KIT_DFF_AREA:.1f} | {kt['supply']:.1f} | "
                 f"{kt['clk_src']:.1f} | {kt['total']:.1f} |")
        a = en["act10"]
        L += ["", "## Context: energy per cycle at 10 % data activity (single flop, tt)", "",
              "D toggles in 2 of 20 cycles (early data, 0.5 ns before the rise); CLK as above.", "",
              "| flop | supply fJ/cycle | + CLK source fJ/cycle | overhead of RZ2DFF (total) |",
              "|---|---|---|---|"]
        for nm, lab in (("rz0", "RZ2DFF (extracted)"), ("dff0", "kitedge DFF (extracted)"),
                        ("kit0", "sky130_fd_sc_hd__dfxtp_1 (kit SPICE)")):
            ov = "" if nm == "rz0" else f"{(a['rz0']['total'] / a[nm]['total'] - 1) * 100:+.1f} %"
            L.append(f"| {lab} | {a[nm]['supply']:.1f} | {a[nm]['total']:.1f} | {ov} |")
        L.append("")
        L.append("Paper: 28.5 % power overhead of a Razor II FF over a conventional FF at 10 % "
                 "activity (0.13 um; its DC generator is shared, ours here is RZ2DFF with its own).")
        f = en["fo4"]
        L += ["", "## Context: detection window in FO4", "",
              f"FO4 of our INV_X1 (extracted, tt, 25 C, 1.8 V): {f * 1000:.1f} ps. "
              "Window = CLK fall - DC rise (50 %), from the bank sweep above; it grows with "
              "the clock high time, so it is a property of the clock plan more than of the "
              "cell: at 40 % duty the window is 0.4 T - (DC rise), i.e. 25 FO4 needs "
              "T = (25 FO4 + DC rise) / 0.4."]
        mc = b["mc"]
        for c, rs in mc.items():
            w = R.HIGH - rs[0].stats["dcr"]["mean"]
            L.append(f"- {c} (bank, bit 0): window {w:.3f} ns = {w / f:.1f} FO4 at 50 % duty; "
                     f"at 40 % duty (CLK high {0.4 * R.PERIOD:.2f} ns) "
                     f"{(0.4 * R.PERIOD - rs[0].stats['dcr']['mean']) / f:.1f} FO4 (paper: ~25 FO4 "
                     f"at 40 % duty in 0.13 um); 25 FO4 at 40 % duty needs T = "
                     f"{(25 * f + rs[0].stats['dcr']['mean']) / 0.4:.2f} ns here.")
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    import argparse
    import sys
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--samples", type=int, default=50)
    ap.add_argument("--no-energy", action="store_true")
    ap.add_argument("--report", type=Path)
    a = ap.parse_args(argv)
    t0 = time.time()
    b = run_bank(a.samples)
    en = None if a.no_energy else energies(b["netlist"], b["top"])
    cmd = "python -m kitedge.checks.razor_bank " + " ".join(sys.argv[1:] if argv is None else argv)
    text = report(b, en, cmd, time.time() - t0)
    print(text)
    if a.report:
        a.report.write_text(text)
    ok = all(r.false_errors == 0 and r.missed_errors == 0 and r.counts["late_checked"] > 0
             and not r.failures for rs in b["mc"].values() for r in rs)
    return 0 if ok else 1


if __name__ == "__main__":
    raise SystemExit(main())
