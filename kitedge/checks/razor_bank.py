"""Razor II bank: one DC generator (DCGEN) driving its designed fan-out of kitedge_RZ2DFFS,
as a placed row, and the energy benches of the Razor cells.

Layout: a row of library cells TAP | DCGEN | RZ2DFFS x N | TAP (kitedge.checks.rows,
with_taps adds TAPs where the template's tap spacing requires), flattened into one
generated GDS. N = the DC generator's designed fan-out (DCGEN_FANOUT, set by the cell's
designer). Every pin label is renamed per instance (D0.., Q0.., ERR0.., CLK0.., DC0..;
DCGEN: CLKG, DCG; internal labels N0, NB0, X20, X30, ...), the rails keep their names.
The row is extracted AS A WHOLE (Magic, parasitic C). DC and CLK are NOT wired in the
layout: they are joined in the SPICE bench (DCG, DC0.. -> one node; CLKG, CLK0.. -> the
clock source), ideal connections without route parasitics.

Bench: the razor_mc early/late sweep (same events, same measurements, guards from the
measured spread, late grid planned by a pilot run of this same bank per condition) on
every flop of the bank at once, each flop's ERR into its own extracted ERRSYNC, one ngspice
session per condition (razor_mc.CONDITIONS) with setseed/reset samples.

Energy (ENERGY_COND: tt, no mismatch, 25 C, 1.8 V; CLK 2.5 ns period; Q loaded 5 fF;
2 warm-up cycles then the integrated cycles), every item in ONE bench with its own supply
source and its own clock source (same waveform), E = VDD x supply charge plus the energy
the ideal CLK source delivers into the clock pin:
  * clock energy (D held at 0): the extracted bank per bit (its total / N), one extracted
    RZ2DFF, our extracted DFF, and sky130_fd_sc_hd__dfxtp_1 twice: the kit's SPICE netlist
    (no parasitics) and Magic-extracted with parasitic C from the kit's GDS at run time
    (the cell copied out of the kit GDS into build/, never into the repository);
  * energy per cycle at 10 % data activity (D toggles in 2 of 20 cycles, early data): the
    same flops, plus RZ2DFF split PER BLOCK: a copy of the HAND SCHEMATIC (the extraction
    is flat, its internal nets mostly unnamed) in which every device's VPWR / VPB terminal
    goes to its block's own supply port (razor_mc.BLOCKS: DC generator, local clock
    buffer, latch, detector, Q inverter, ERR inverter); the unsplit hand schematic sits in
    the same bench as a check (sum of the blocks = its total) and the extracted RZ2DFF
    shows what the layout parasitics add.

CLI: python -m kitedge.checks.razor_bank [--samples 20] [--report reports/razor_bank.md]
"""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import spice
from ..tools import BUILD, ToolError, pdk_file
from . import razor_mc as R

WORK = BUILD / "razor_bank"
# Designed fan-out of each DC generator cell (the cell's designer sets it here; a DCGEN*
# cell of the library missing from this table is an error, not a silent default).
DCGEN_FANOUT = {"DCGEN": 8}
KIT_SPICE = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_GDS = "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
KIT_DFF = "sky130_fd_sc_hd__dfxtp_1"
KIT_DFF_AREA = 20.02          # um^2 (kit LEF 7.36 x 2.72; TOOLCHAIN.md)
RAILS = {"VPWR", "VGND", "VPB", "VNB"}
ENERGY_COND = R.Condition("tt_025C_1v80", "tt", 25, 1.8)
BANK_CONDITIONS = R.CI_CONDITIONS


def dcgens() -> dict[str, int]:
    """The library's DC generator cells with their designed fan-out."""
    from ..cells import CELLS
    names = [c for c in CELLS if c.startswith("DCGEN")]
    missing = [c for c in names if c not in DCGEN_FANOUT]
    if missing:
        raise ToolError(f"razor_bank.DCGEN_FANOUT has no designed fan-out for {missing}")
    return {c: DCGEN_FANOUT[c] for c in names}


# ------------------------------------------------------------------ layout + extraction

def bank_gds(work: Path = WORK, dcgen: str = "DCGEN", nbits: int | None = None
             ) -> tuple[Path, str, dict]:
    import klayout.db as db
    from ..rules import RULES
    from ..template import width_of
    from .rows import row, with_taps
    nbits = nbits or DCGEN_FANOUT[dcgen]
    scratch = db.Layout()
    scratch.dbu = 0.001
    top_name = f"kitedge_RZ2BANK{nbits}_{dcgen}"
    seq = with_taps([dcgen] + ["RZ2DFFS"] * nbits, scratch)
    ly, top = row(seq, top_name)
    # instance x ranges -> suffix
    spans, x, i = [], 0.0, 0
    for n in seq:
        w = width_of(next(c for c in ly.each_cell() if c.name.endswith("_" + n)))
        sfx = "G" if n == dcgen else (str(i) if n == "RZ2DFFS" else None)
        if n == "RZ2DFFS":
            i += 1
        spans.append((x, x + w, sfx, n))
        x += w
    top.flatten(-1, True)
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
    gds = work / f"{top_name}.gds"
    ly.write(str(gds))
    return gds, top.name, {"seq": seq, "width": x, "area_row": x * 4.08, "dcgen": dcgen,
                           "nbits": nbits,
                           "area_cells": sum(b - a for a, b, _, n in spans if n != "TAP") * 4.08}


def bank_netlist(work: Path = WORK, dcgen: str = "DCGEN") -> tuple[Path, str, dict]:
    from . import magic
    gds, top, info = bank_gds(work / dcgen, dcgen)
    sp = magic.extract(gds, top, work / dcgen / "pex", parasitics=True)
    info["devices"] = R.transistor_count(sp, top)
    info["expected_devices"] = (R.transistor_count(R.SCH / f"{dcgen}.spice")
                                + info["nbits"] * R.transistor_count(R.SCH / "RZ2DFFS.spice"))
    return sp, top, info


# ------------------------------------------------------------------ MC sweep

def bank_deck(sp: Path, top: str, sync: Path, corner, samples: int, nbits: int,
              grid: R.Grid) -> tuple[str, list[str]]:
    cond = R.condition(corner)
    ports = R.subckt_ports(sp, top)
    conn = {"VPWR": "vpwr", "VGND": "0", "VPB": "vpwr", "VNB": "0", "CLKG": "clk", "DCG": "dc"}
    for i in range(nbits):
        conn.update({f"D{i}": "d", f"CLK{i}": "clk", f"DC{i}": "dc", f"Q{i}": f"q_{i}",
                     f"ERR{i}": f"err_{i}"})
    missing = [p for p in ports if p.upper() not in conn]
    if missing:
        raise ToolError(f"bank extraction: unexpected ports {missing}")
    absent = [k for k in conn if k not in (p.upper() for p in ports) and k not in RAILS]
    if absent:
        raise ToolError(f"bank extraction: ports {absent} missing (have {ports})")
    sy_sub = R._subckt_name(sync, "kitedge_ERRSYNC")
    d = [*R.bench_head(f"razor_bank {top}", cond, [sp, sync]),
         f"Vd d 0 PWL({R.d_pwl(grid, cond.vdd)})",
         f"Xbank {' '.join(conn[p.upper()] for p in ports)} {top}"]
    meas, names = [], []
    for i in range(nbits):
        d.append(R._instance(f"Xsync{i}", sync, sy_sub, {"ERR_IN": f"err_{i}", "CLK": "clk",
                                                         "ERR_OUT": f"errout_{i}", **R.SUP}))
        d += [f"Cq{i} q_{i} 0 {R.LOAD_Q_FF}f", f"Cerr{i} err_{i} 0 {R.LOAD_ERR_FF}f",
              f"Ceo{i} errout_{i} 0 {R.LOAD_Q_FF}f"]
        m, n = R._meas("", R.probes_for("xbank.", str(i), keep_dc=True), f"_{i}", grid, cond.vdd)
        meas += m
        names += n
    tstop = R.rise_at(R.n_cycles(grid))
    d += [".control", "let run = 1", f"while run < {1 + samples}", "  setseed $&run", "  reset",
          f"  tran {R.TSTEP_PS}p {tstop:.4f}n", *("  " + x for x in meas)]
    for j in range(0, len(names), 60):
        d.append('  echo "@R $&run ' + " ".join(f"{n}=$&{n}" for n in names[j:j + 60]) + '"')
    d += ["  destroy all", "  let run = run + 1", "end", ".endc", ".end"]
    return "\n".join(d) + "\n", names


def _bank_session(work: Path, cond: R.Condition, samples: int, sp: Path, top: str, sync: Path,
                  nbits: int, grid: R.Grid) -> tuple[list[list[R.Sample]], float, float]:
    """Per bit, the samples of one bank session; (per-bit samples, wall s, CPU s)."""
    text, names = bank_deck(sp, top, sync, cond, samples, nbits, grid)
    smp, secs, cpu = R._session(work.resolve(), text, names, samples, f"bank {cond.name}")
    base = [n[:-2] for n in names if n.endswith("_0")]
    return ([[R.Sample(s.seed, {b: s.v.get(f"{b}_{i}") for b in base}) for s in smp]
             for i in range(nbits)], secs, cpu)


def run_bank_corner(corner, samples: int, sp: Path, top: str, sync: Path,
                    nbits: int) -> list[R.CornerResult]:
    """Pilot (all bits pooled: DC is shared, the latch spread includes every bit) then the
    main sweep; one CornerResult per bit."""
    cond = R.condition(corner)
    work = WORK / top / f"mc_{cond.name}"
    pg = R.pilot_grid()
    bits, psecs, pcpu = _bank_session(work / "pilot", cond, R.PILOT_SAMPLES, sp, top, sync,
                                      nbits, pg)
    pooled = R.analyse(R.CornerResult(cond.name, [s for b in bits for s in b], psecs,
                                      cond=cond, grid=pg))
    grid = R.plan_grid(pooled.stats)
    pil = {"stats": pooled.stats, "seconds": psecs, "cpu": pcpu, "grid": grid}
    bits, secs, cpu = _bank_session(work, cond, samples, sp, top, sync, nbits, grid)
    return [R.analyse(R.CornerResult(cond.name, b, secs, cond=cond, grid=grid, pilot=pil,
                                     cpu=cpu)) for b in bits]


def run_bank(samples: int = 20, corners=BANK_CONDITIONS, dcgen: str = "DCGEN",
             jobs: int | None = None) -> dict:
    """The bank sweep, one session per condition, `jobs` at a time (default all)."""
    sp, top, info = bank_netlist(dcgen=dcgen)
    sync = R._pex("ERRSYNC", "bank")
    with ThreadPoolExecutor(jobs or len(corners)) as ex:
        futs = {c: ex.submit(run_bank_corner, c, samples, sp, top, sync, info["nbits"])
                for c in corners}
        res = {c: f.result() for c, f in futs.items()}
    return {"info": info, "netlist": sp, "top": top, "mc": res}


# ------------------------------------------------------------------ energy

def split_supplies(netlist: Path, subckt: str, out: Path, blocks: dict = R.BLOCKS
                   ) -> tuple[Path, dict[str, str]]:
    """Copy of `subckt` in which each device's VPWR / VPB terminals go to its block's own
    supply port (block = that of the first drain/source net named in `blocks`). Returns the
    copy and {block: port}. A device drawing from the supply whose drain/source nets are
    in no block is an error naming it (a redesign adds its nets to razor_mc.BLOCKS)."""
    net_block = {n.upper(): b for b, nets in blocks.items() for n in nets}
    port = {b: "VPWR_" + re.sub(r"\W+", "_", b).upper() for b in blocks}
    lines, inside, used, unassigned = [], False, set(), []
    for ln in Path(netlist).read_text().splitlines():
        tok = ln.split()
        if tok and tok[0].lower() == ".subckt" and len(tok) > 1:
            inside = tok[1].lower() == subckt.lower()
            if inside:
                ln = ln + " " + " ".join(port.values())
        elif tok and tok[0].lower() == ".ends":
            inside = False
        elif inside and tok and tok[0][0].upper() in "XM" and len(tok) > 5:
            d, _g, s, b = (t.upper() for t in tok[1:5])
            if {d, s, b} & {"VPWR", "VPB"}:
                blk = next((net_block[n] for n in (d, s) if n in net_block), None)
                if blk is None:
                    unassigned.append(tok[0])
                else:
                    used.add(blk)
                    tok = [tok[0], *(port[blk] if t.upper() in ("VPWR", "VPB") else t
                                     for t in tok[1:5]), *tok[5:]]
                    ln = " ".join(tok)
        lines.append(ln)
    if unassigned:
        raise ToolError(f"{subckt}: devices {unassigned} draw from the supply but none of their "
                        f"drain/source nets is in razor_mc.BLOCKS")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* {subckt} with one supply port per block (razor_bank.split_supplies)\n"
                   + "\n".join(lines) + "\n")
    return out, port


def _energy_deck(items: list[tuple[str, str, dict]], include: list[Path], cycles: int,
                 warm: int, d_toggle: tuple[int, ...] = (), cond: R.Condition = ENERGY_COND,
                 clk: R.Clock = R.CLOCK) -> str:
    """items: (instance name, subckt, conn). Each item on its own supply source(s) V<name>
    (VPWR+VPB; a split item has one per block port, named in conn['_supplies']) and its
    own clock source Vc<name> (same waveform)."""
    vdd = cond.vdd
    ck = (f"PULSE(0 {vdd} {clk.t0 - clk.slew / 2:.4f}n {clk.slew}n {clk.slew}n "
          f"{clk.high - clk.slew:.4f}n {clk.period}n)")
    pts, v = [(0.0, 0)], 0
    for c in d_toggle:
        t50 = R.rise_at(c, clk) - 0.2 * clk.period
        pts += [(t50 - clk.slew / 2, v), (t50 + clk.slew / 2, 1 - v)]
        v = 1 - v
    dp = "PWL(" + " ".join(f"{t:.4f}n {x * vdd:g}" for t, x in pts) + ")"
    t0, t1 = R.rise_at(warm, clk) - 0.2 * clk.period, R.rise_at(warm + cycles, clk) - 0.2 * clk.period
    L = [f"* razor_bank energy @ {cond.label}", spice.lib_line(cond.section), ".option scale=1.0u",
         f".temp {cond.temp:g}", *(f".include {Path(x).resolve()}" for x in dict.fromkeys(include)),
         f"Vd d 0 {dp}"]
    meas = []
    for name, sub, conn in items:
        sups = conn.get("_supplies", {"": f"vdd_{name}"})
        for tag, node in sups.items():
            L.append(f"V{name}{tag} {node} 0 {vdd}")
            meas.append(f"meas tran qs_{name}{tag} integ i(V{name}{tag}) from={t0:.4f}n to={t1:.4f}n")
        L.append(f"Vc{name} ck_{name} 0 {ck}")
        L.append(f"X{name} " + " ".join(conn[k] for k in conn["_ports"]) + f" {sub}")
        L += [f"Cl{name}_{k} {v} 0 {R.LOAD_Q_FF}f" for k, v in conn.items()
              if not k.startswith("_") and k.upper().startswith("Q")]
        # clock-source power as a node voltage (B source), so meas can integrate it
        L.append(f"Bp{name} pw_{name} 0 V=v(ck_{name})*i(Vc{name})")
        meas.append(f"meas tran qc_{name} integ v(pw_{name}) from={t0:.4f}n to={t1:.4f}n")
    L += [".control", f"tran 10p {t1 + 0.1:.4f}n", *meas, ".endc", ".end"]
    return "\n".join(L) + "\n"


def run_energy(name: str, items, include, cycles=8, warm=2, d_toggle=(),
               cond: R.Condition = ENERGY_COND) -> dict[str, dict]:
    """{item: {'supply', 'clk_src', 'total', 'blocks': {tag: fJ}}} in fJ per cycle."""
    work = (WORK / f"energy_{name}").resolve()
    rc, out, _ = R.run_ngspice(work, "bench.sp",
                               _energy_deck(items, include, cycles, warm, d_toggle, cond))

    def val(k):
        m = re.search(rf"^{re.escape(k)}\s*=\s*([-0-9.eE+]+)", out, re.M | re.I)
        if not m:
            raise ToolError(f"energy {name}: no {k} ({spice.exit_text(rc)}), see {work / 'ngspice.log'}")
        return float(m.group(1))
    res = {}
    for nm, _, conn in items:
        # delivering sources carry negative current: E = -VDD * Q (supply), -integral of
        # v*i (clock source); fJ per cycle
        blocks = {tag: -cond.vdd * val(f"qs_{nm}{tag}") / cycles * 1e15
                  for tag in conn.get("_supplies", {"": None})}
        sup = sum(blocks.values())
        qc = -val(f"qc_{nm}") / cycles * 1e15
        res[nm] = {"supply": sup, "clk_src": qc, "total": sup + qc, "blocks": blocks}
    return res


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
        else:                                   # Q*, ERR*: own nodes, Q loaded in the deck
            c[p] = f"{u.lower()}_{name}"
    return c


def _item(name: str, sub: str, netlist: Path, split: dict | None = None):
    c = _conn(name, R.subckt_ports(netlist, sub))
    if split:
        for blk, p in split.items():
            c[p] = f"vdd_{name}_{p.lower()}"
        # VPWR/VPB of the copy keep a source of their own: what is left on them (nothing,
        # when every supply-drawing device has its block) is reported beside the blocks
        c["_supplies"] = {"_rest": f"vdd_{name}",
                          **{f"_{p.lower()}": f"vdd_{name}_{p.lower()}" for p in split.values()}}
    return (name, sub, c)


def renamed(netlist: Path, subckt: str, new: str, out: Path) -> Path:
    """One subckt of `netlist` alone in a file under a new name, so that netlists defining
    the same cell (kit SPICE and kit extraction, schematic and extraction) share a bench
    (ngspice keeps the first of two same-named subckts and ignores the other)."""
    lines, inside = [], False
    for ln in Path(netlist).read_text().splitlines():
        tok = ln.split()
        if tok and tok[0].lower() == ".subckt" and len(tok) > 1:
            inside = tok[1].lower() == subckt.lower()
            if inside:
                ln = " ".join([tok[0], new, *tok[2:]])
        if inside:
            lines.append(ln)
            if tok and tok[0].lower() == ".ends":
                inside = False
    if not lines:
        raise ToolError(f"no .subckt {subckt} in {netlist}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* {subckt} of {Path(netlist).name} renamed {new}\n" + "\n".join(lines) + "\n")
    return out


def kit_dff_extracted(work: Path = WORK / "kit_dfxtp_1") -> Path:
    """sky130_fd_sc_hd__dfxtp_1 copied out of the kit's GDS into build/ and Magic-extracted
    with parasitic C (nothing of the kit goes into the repository)."""
    import klayout.db as db
    from . import magic
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    ly = db.Layout()
    ly.read(str(pdk_file(KIT_GDS)))
    cell = ly.cell(KIT_DFF)
    if cell is None:
        raise ToolError(f"{KIT_DFF} not in the kit GDS")
    opt = db.SaveLayoutOptions()
    opt.select_cell(cell.cell_index())
    gds = work / f"{KIT_DFF}.gds"
    ly.write(str(gds), opt)
    sp = magic.extract(gds, KIT_DFF, work / "pex", parasitics=True)
    ports = {p.upper() for p in R.subckt_ports(sp, KIT_DFF)}
    if not {"D", "CLK", "Q", "VPWR", "VGND"} <= ports:
        raise ToolError(f"extracted {KIT_DFF}: ports {sorted(ports)} lack D/CLK/Q/VPWR/VGND")
    return sp


def energies(bank_sp: Path, bank_top: str, nbits: int) -> dict:
    from .signoff import extract
    rz = R._pex("RZ2DFF", "bank")
    dff = extract("DFF", parasitics=True, tag="bank")
    kit = pdk_file(KIT_SPICE)
    kitx = kit_dff_extracted()
    nd = WORK / "netlists"
    split, ports = split_supplies(R.FF_NETLIST, "kitedge_RZ2DFF", nd / "RZ2DFF_split.spice")
    # every item under its own subckt name (one bench holds them all)
    net = {"rz": (rz, "kitedge_RZ2DFF"), "dff": (dff, "kitedge_DFF"), "kit": (kit, KIT_DFF),
           "kitx": (kitx, KIT_DFF), "rzsch": (R.FF_NETLIST, "kitedge_RZ2DFF"),
           "rzsplit": (split, "kitedge_RZ2DFF")}
    net = {k: (renamed(f, sub, f"{sub}__{k}", nd / f"{k}.spice"), f"{sub}__{k}")
           for k, (f, sub) in net.items()}
    flops = [_item(k, net[k][1], net[k][0]) for k in ("rz", "dff", "kit", "kitx")]
    clock = [("bank", bank_top, _conn("bank", R.subckt_ports(bank_sp, bank_top))), *flops]
    act = [*flops, _item("rzsch", net["rzsch"][1], net["rzsch"][0]),
           _item("rzsplit", net["rzsplit"][1], net["rzsplit"][0], ports)]
    inc = [f for f, _ in net.values()]
    jobs = {"clock": (clock, [bank_sp, *inc], {}),
            # 10 % data activity: D toggles in 2 of 20 cycles
            "act10": (act, inc,
                      dict(cycles=20, warm=2, d_toggle=(5, 15)))}
    with ThreadPoolExecutor(2) as ex:
        futs = {k: ex.submit(run_energy, k, items, inc, **kw) for k, (items, inc, kw) in jobs.items()}
        out = {k: f.result() for k, f in futs.items()}
    out["ports"] = ports
    out["nbits"] = nbits
    return out


# ------------------------------------------------------------------ report

def report(b: dict, en: dict | None, cmd: str) -> str:
    from .kit_compare import our_width
    info = b["info"]
    n = info["nbits"]
    L = [f"# Razor II bank: {info['dcgen']} + {n} x RZ2DFFS as one extracted row", "",
         f"Command: `{cmd}`", "",
         "Generated by `kitedge/checks/razor_bank.py` (method in its docstring).", "",
         f"- Row: {' | '.join(info['seq'])}, width {info['width']:.2f} um, height 4.08 um; "
         f"extracted as a whole (Magic, parasitic C): {info['devices']} devices "
         f"({info['dcgen']} + {n} x RZ2DFFS = {info['expected_devices']} in the hand schematics).",
         f"- Fan-out {n}: the designed fan-out of {info['dcgen']} (razor_bank.DCGEN_FANOUT).",
         f"- DC and CLK: joined in the SPICE bench (pins DCG, DC0..{n - 1} on one node; CLKG, "
         f"CLK0..{n - 1} on the clock source), not wired in the layout: the bank's DC net has no "
         "route capacitance (not modelled).", ""]
    L += ["## Early/late sweep on every bit (same events and guards as razor_mc)", "",
          "| condition | bit | samples | DC width mean/sigma (ns) | DC 50 % rise mean (ns) | "
          "margin mean / sigma / min (ns) | margin / sigma | guarded window (ns) | late times "
          "inside | early | FALSE | late checked | MISSED | Q wrong |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for c, rs in b["mc"].items():
        for i, r in enumerate(rs):
            st = r.stats
            win = (f"EMPTY ({R._t(st['late_lo'])} .. {R._t(st['late_hi'])})" if r.window_empty
                   else f"{st['late_lo']:.3f} .. {st['late_hi']:.3f}")
            L.append(f"| {r.cond.label} | {i} | {len(r.samples)} | {st['width']['mean']:.3f} / "
                     f"{st['width']['sigma']:.3f} | {st['dcr']['mean']:.3f} | "
                     f"{st['margin']['mean']:.3f} / {st['margin']['sigma']:.3f} / "
                     f"{st['margin']['min']:.3f} | {r.margin_sigmas:.1f} | {win} | "
                     f"{', '.join(f'{t:g}' for t in st['late_inside']) or 'none'} | "
                     f"{r.counts['early']} | {r.false_errors} | {r.counts['late_checked']} | "
                     f"{r.missed_errors} | {r.counts['q_early_bad'] + r.counts['q_late_bad']} |")
    if en:
        c = en["clock"]
        a = en["act10"]
        lab = ENERGY_COND.label
        rzw = our_width("RZ2DFF")
        kit = c["kit"]["total"]
        L += ["", f"## Clock energy per bit ({lab}, no mismatch; D = 0, CLK {R.PERIOD} ns, "
              f"Q {R.LOAD_Q_FF} fF)", "",
              "One bench, every item on its own supply and its own clock source. Supply = "
              "VDD x charge from VPWR+VPB; CLK source = energy the ideal clock source delivers "
              "into the clock pins.", "",
              "| | area per bit (um^2) | supply fJ/cycle | CLK source fJ/cycle | total fJ/cycle | "
              "vs dfxtp_1 (kit SPICE) | vs dfxtp_1 (extracted) |", "|---|---|---|---|---|---|---|"]

        def crow(label, area, e, k=1):
            L.append(f"| {label} | {area} | {e['supply'] / k:.1f} | {e['clk_src'] / k:.1f} | "
                     f"{e['total'] / k:.1f} | {e['total'] / k / kit:.2f}x | "
                     f"{e['total'] / k / c['kitx']['total']:.2f}x |")
        crow(f"bank {info['dcgen']} + {n} x RZ2DFFS, per bit (extracted row / {n})",
             f"{info['area_cells'] / n:.1f}", c["bank"], n)
        crow("RZ2DFF (extracted)", f"{rzw * 4.08:.1f}", c["rz"])
        crow("kitedge DFF (extracted)", f"{our_width('DFF') * 4.08:.1f}", c["dff"])
        crow("sky130_fd_sc_hd__dfxtp_1 (kit SPICE netlist, no parasitics)", f"{KIT_DFF_AREA:.1f}",
             c["kit"])
        crow("sky130_fd_sc_hd__dfxtp_1 (Magic-extracted from the kit GDS, parasitic C)",
             f"{KIT_DFF_AREA:.1f}", c["kitx"])
        L += ["", f"## Energy per cycle at 10 % data activity ({lab}, no mismatch)", "",
              f"D toggles in 2 of 20 cycles (early data, {0.2 * R.PERIOD:g} ns before the rise); "
              "CLK as above; one bench.", "",
              "| flop | supply fJ/cycle | + CLK source = total fJ/cycle | RZ2DFF (extracted) / this |",
              "|---|---|---|---|"]
        for nm, lb in (("rz", "RZ2DFF (extracted)"), ("dff", "kitedge DFF (extracted)"),
                       ("kit", "sky130_fd_sc_hd__dfxtp_1 (kit SPICE)"),
                       ("kitx", "sky130_fd_sc_hd__dfxtp_1 (extracted from the kit GDS)"),
                       ("rzsch", "RZ2DFF (hand schematic, no parasitics)")):
            L.append(f"| {lb} | {a[nm]['supply']:.1f} | {a[nm]['total']:.1f} | "
                     f"{a['rz']['total'] / a[nm]['total']:.2f}x |")
        sp = a["rzsplit"]
        tot = sp["supply"]
        L += ["", f"### RZ2DFF per block, 10 % activity ({lab}; HAND SCHEMATIC with one supply "
              "per block)", "",
              "The extraction is flat with most internal nets unnamed, so the split is made on a "
              "copy of the hand schematic (`split_supplies`, blocks from razor_mc.BLOCKS: each "
              "device's VPWR/VPB goes to the block of the net it drives). The energy charging a "
              "net counts in the block that drives it. The unsplit schematic in the same bench "
              "checks the sum; the extracted RZ2DFF's excess over the schematic is what the "
              "layout parasitics add (not split).", "",
              "| block | fJ/cycle | share |", "|---|---|---|"]
        inv = {f"_{p.lower()}": blk for blk, p in en["ports"].items()}
        inv["_rest"] = "left on VPWR/VPB (no block; expected 0)"
        for tag, e in sp["blocks"].items():
            L.append(f"| {inv[tag]} | {e:.1f} | {e / tot * 100:.0f} % |")
        L.append(f"| CLK source (into the clock pins) | {sp['clk_src']:.1f} | |")
        L.append(f"| **sum of blocks + CLK source** | {sp['total']:.1f} | |")
        L.append(f"| unsplit hand schematic, same bench | {a['rzsch']['total']:.1f} | |")
        L.append(f"| extracted RZ2DFF, same bench (parasitics added) | {a['rz']['total']:.1f} | "
                 f"+{a['rz']['total'] - a['rzsch']['total']:.1f} fJ over the schematic |")
        L += ["", "Paper: 28.5 % power overhead of a Razor II FF over a conventional FF at 10 % "
              "activity (0.13 um; its DC generator is shared, ours here is RZ2DFF with its own)."]
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    import argparse
    import sys
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--samples", type=int, default=20)
    ap.add_argument("--dcgen", default="DCGEN", help=f"one of {', '.join(DCGEN_FANOUT)}")
    ap.add_argument("--conditions", nargs="+", default=list(BANK_CONDITIONS))
    ap.add_argument("--jobs", type=int, help="conditions simulated at a time (default all)")
    ap.add_argument("--no-energy", action="store_true")
    ap.add_argument("--report", type=Path)
    a = ap.parse_args(argv)
    b = run_bank(a.samples, tuple(a.conditions), a.dcgen, a.jobs)
    en = None if a.no_energy else energies(b["netlist"], b["top"], b["info"]["nbits"])
    cmd = "python -m kitedge.checks.razor_bank " + " ".join(sys.argv[1:] if argv is None else argv)
    text = report(b, en, cmd)
    print(text)
    if a.report:
        a.report.write_text(text)
    bad = [x for rs in b["mc"].values() for r in rs for x in R.verdict(r)]
    for x in bad:
        print("FAIL:", x, file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    raise SystemExit(main())
