"""Monte Carlo of the Razor II flip-flop (kitedge_RZ2DFF) followed by kitedge_ERRSYNC.

ONE ngspice session per corner (tt_mm, ss_mm: process corner + local mismatch) loops
over samples: `setseed N` + `reset` draws mismatch sample N reproducibly, one transient
per sample holds every test cycle, and `meas` statements read the results (no waveform
files). The two corners run as two parallel ngspice processes.

Netlists are passed in (the hand schematics now, Magic extractions later): both cells
are instantiated by port NAME, read from their .subckt lines.

Each sample's transient (CLK period PERIOD, high time HIGH; event times are D's 50 %
crossing relative to CLK's 50 % rising crossing):
  * early data: D settles (rise and fall) EARLY_NS before CLK rises, down to the library
    setup time SETUP_NS -> must give NO error (ERR_OUT of the next cycle = 0, raw ERR
    before the next rise = 0) and Q = new D;
  * borrowing: D moves BORROW_NS after CLK rises (while DC is still low): reported,
    not asserted (late capture without error is the intended behaviour there, but its
    end depends on the TD response: see the measured margin);
  * late data: D moves at LATE_NS after CLK rises (rise and fall) -> an event counts as
    "must detect" if it lies inside [window open + guard, CLK fall - latch setup], where
      open + guard = mean + 4 sigma (over the corner's samples) of DC reaching 90 % VDD
                     (footer fully on) after CLK rises,
      latch setup  = mean + 4 sigma of the transparent D -> NB delay (storage node flipped)
    both MEASURED in this same run; must-detect events need ERR_OUT = 1 next cycle and
    Q = the late value at the end of the cycle. Late-grid points outside that interval
    are reported as edge events, not asserted.
Measured per sample (first early pair, both N directions):
  * DC low-pulse width (50 % to 50 %), DC fall/rise after CLK rise;
  * false-error margin = DC rising through 20 % VDD (footer starts to conduct) minus the
    END of the TD response to the normal clock-to-N transition (the late gate of the
    conducting pulse stack, X2 for N rising / X3 for N falling, falling through 20 % VDD:
    that stack is off); the worse of the two directions per sample.
Planted fault (`plant_dc_stuck`): a copy of the flop whose TD devices have their DC gate
cut and tied to a rail. Stuck at 1 (VPWR): footer always on, precharge always off: the
detector is enabled at the normal clock-to-N transition, so early data gives FALSE errors
(ERR can then never clear: only the DC low pulse precharges DYN). Stuck at 0 (VGND):
precharge always on, footer off: ERR never rises, every late event is MISSED.

CLI: python -m kitedge.checks.razor_mc [--samples 1000] [--report reports/razor_mc.md]
"""
from __future__ import annotations

import math
import re
import shutil
import statistics
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ..tools import BUILD, REPO, ToolError, pdk_file, tool
from .logic_equiv import subckt_ports

VDD = 1.8
PERIOD = 2.5          # ns
HIGH = 1.25           # ns, CLK high time (50 % to 50 %)
SLEW = 0.05           # ns, CLK and D 0-100 % ramps
T0 = 1.0              # ns, first CLK rise (50 %)
SETUP_NS = 0.05       # library setup time (early data must settle this long before CLK)
# Event grid (chosen against the extracted netlists' measured window, see the report):
#   early 1.0 ns = 0.25 ns after the previous CLK fall (the latch's hold side) and the
#   library setup time (the edge that matters); 0.3 / 0.1 ns lie between and gave the
#   same result on every sample of the 200-sample runs, so they were dropped for time.
#   late 0.60 = just before DC rises (edge region, reported, not asserted); 0.90 and 1.00
#   lie inside the guarded window [DC 90 % + 4 sigma, CLK fall - latch setup] of both
#   corners (ss_mm 200 samples: 0.82 .. 1.03 ns).
EARLY_NS = (1.0, SETUP_NS)
BORROW_NS = (0.03,)
LATE_NS = (0.60, 0.90, 1.00)
TSTEP_PS = 20         # transient step (= max internal step): 20 ps
K_SIGMA = 4.0         # guards = mean + K_SIGMA * sigma of the measured quantity
CORNERS = ("tt_mm", "ss_mm")
LOAD_Q_FF = 5.0
LOAD_ERR_FF = 2.0     # wiring / OR-tree input on ERR besides ERRSYNC
PROBES = {"dc": "dc", "n": "n", "nb": "nb", "x2": "x2", "x3": "x3"}

SCH = REPO / "schematics"
FF_NETLIST = SCH / "RZ2DFF.spice"
SYNC_NETLIST = SCH / "ERRSYNC.spice"


# How the run time was cut (measured on the extracted netlists, 8 samples x 2 corners):
SPEED_NOTES = [
    "## Run time: what was cut, what was measured", "",
    "- Event grid 20 -> 14 simulated cycles (early 1.0 / 0.3 / 0.1 / 0.05 ns -> 1.0 / 0.05 ns; "
    "late 0.5 / 0.7 / 0.9 / 1.1 -> 0.6 / 0.9 / 1.0 ns, chosen against the extracted window: "
    "0.6 lies just before DC rises (edge region, reported), 0.9 and 1.0 inside the guarded "
    "window of both corners; 0.5 and 1.1 fell outside it on the extracted netlists and 0.7 "
    "outside it at ss_mm). Simulated time 51 -> 36 ns per sample.",
    "- Max time step kept at 20 ps: 50 ps was measured against 20 ps on the same 8 seeds per "
    "corner and moved the measured edges by up to 25 ps (TD response end; DC 90 % rise 12 ps, "
    "DC 20 % rise 7 ps, DC 50 % 3 ps) and flipped 2 logic outcomes at ss_mm - more than one "
    "sigma of the quantities the guards are built from, so it was rejected.",
    "- One ngspice session per corner (setseed N + reset), the two corners in parallel, the "
    "two fault levels in parallel. Alone on a core a sample costs ~1.6-1.9 s CPU (8 samples "
    "in 17-19 s with the 4 s model load); 200 samples per corner ~6-7 min on 2 cores. On this "
    "shared machine the wall time varies several-fold with other users' jobs pinned to the "
    "same cores (see the wall time above).", ""]


# ------------------------------------------------------------------ events

@dataclass(frozen=True)
class Event:
    kind: str          # 'early' | 'borrow' | 'late'
    t: float           # ns: early = before the rise, borrow/late = after the rise
    rising: bool       # direction of D
    cycle: int


def events() -> list[Event]:
    """Test cycles in order; D is 0 before and after every pair (rise, fall)."""
    ev: list[Event] = []
    cyc = 1            # cycle 0 initialises (D = 0 captured)
    for kind, times in (("early", EARLY_NS), ("borrow", BORROW_NS), ("late", LATE_NS)):
        for t in times:
            for rising in (True, False):
                ev.append(Event(kind, t, rising, cyc))
                cyc += 1
    return ev


def n_cycles() -> int:
    return len(events()) + 2      # + init cycle + one rise to synchronise the last flag


def rise_at(cycle: int) -> float:
    return T0 + cycle * PERIOD


def d_pwl() -> str:
    pts = [(0.0, 0)]
    for e in events():
        t50 = rise_at(e.cycle) + (-e.t if e.kind == "early" else e.t)
        v0, v1 = (0, 1) if e.rising else (1, 0)
        pts += [(t50 - SLEW / 2, v0), (t50 + SLEW / 2, v1)]
    return " ".join(f"{t:.4f}n {v * VDD:g}" for t, v in pts)


# ------------------------------------------------------------------ netlist helpers

def _subckt_name(netlist: Path, prefer: str) -> str:
    names = re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.M | re.I)
    for n in names:
        if n.lower() == prefer.lower():
            return n
    if len(names) == 1:
        return names[0]
    raise ValueError(f"{netlist}: no .subckt {prefer} among {names}")


def _subckt_lines(netlist: Path, subckt: str) -> list[str]:
    out, inside = [], False
    for ln in Path(netlist).read_text().splitlines():
        tok = ln.split()
        if tok and tok[0].lower() == ".subckt" and len(tok) > 1:
            inside = tok[1].lower() == subckt.lower()
            continue
        if tok and tok[0].lower() == ".ends":
            inside = False
            continue
        if inside:
            out.append(ln)
    return out


def transistor_count(netlist: Path, subckt: str | None = None) -> int:
    sub = _subckt_name(netlist, subckt or "")
    return sum(1 for ln in _subckt_lines(netlist, sub)
               if ln.strip() and ln.strip()[0].upper() in "XM"
               and re.search(r"(nfet|pfet)", ln, re.I))


def plant_dc_stuck(netlist: Path, out: Path, level: int = 1, subckt: str = "kitedge_RZ2DFF",
                   dc_net: str = "DC") -> Path:
    """Copy `netlist` with every device GATE on net `dc_net` (the TD's precharge pfet,
    footer nfet) cut from DC and tied to VPWR (level 1) or VGND (level 0). The DC
    generator itself (which drives DC) is left in place."""
    rail = "VPWR" if level else "VGND"
    lines, inside, n = [], False, 0
    for ln in Path(netlist).read_text().splitlines():
        tok = ln.split()
        if tok and tok[0].lower() == ".subckt" and len(tok) > 1:
            inside = tok[1].lower() == subckt.lower()
        elif tok and tok[0].lower() == ".ends":
            inside = False
        elif inside and tok and tok[0][0].upper() in "XM" and len(tok) > 5 \
                and tok[2].lower() == dc_net.lower():
            tok[2] = rail
            ln = " ".join(tok)
            n += 1
        lines.append(ln)
    if not n:
        raise ValueError(f"no device gate on {dc_net} in {subckt} of {netlist}")
    hdr = (f"* PLANTED FAULT (kitedge.checks.razor_mc.plant_dc_stuck): copy of {Path(netlist).name}"
           f" with the DC gate of the {n} transition-detector devices cut and tied to {rail}"
           f" (DC stuck at {level}).\n")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(hdr + "\n".join(lines) + "\n")
    return out


# ------------------------------------------------------------------ extracted netlists

@dataclass
class Netlists:
    """What the bench instantiates: the flop (RZ2DFF ports D CLK Q ERR), ERRSYNC, and the
    names of the flop's internal nodes (PROBES keys -> node path below the instance)."""
    ff: Path
    sync: Path
    ff_subckt: str
    probes: dict
    source: str                      # human description for the report
    counts: dict = field(default_factory=dict)   # cell -> devices in the extracted netlist


def _pex(cell: str, tag: str) -> Path:
    from .signoff import extract
    return extract(cell, parasitics=True, tag=tag)


def composite_rz2dff(ffs: Path, dcgen: Path, out: Path) -> Path:
    """kitedge_RZ2DFF as a SPICE wrapper of an extracted RZ2DFFS and an extracted DCGEN
    (DC and CLK joined in the netlist): the stand-in while the RZ2DFF layout is missing."""
    s_sub, g_sub = _subckt_name(ffs, "kitedge_RZ2DFFS"), _subckt_name(dcgen, "kitedge_DCGEN")
    sup = {"VPWR": "VPWR", "VGND": "VGND", "VPB": "VPB", "VNB": "VNB"}
    lines = [f"* kitedge_RZ2DFF composite (razor_mc.composite_rz2dff): {Path(ffs).name} + "
             f"{Path(dcgen).name}, DC/CLK joined here",
             f".include {Path(ffs).resolve()}", f".include {Path(dcgen).resolve()}",
             ".subckt kitedge_RZ2DFF D CLK Q ERR VPWR VGND VPB VNB",
             _instance("Xs", ffs, s_sub, {"D": "D", "CLK": "CLK", "Q": "Q", "ERR": "ERR",
                                          "DC": "DC", **sup}),
             _instance("Xg", dcgen, g_sub, {"CLK": "CLK", "DC": "DC", **sup}),
             ".ends"]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


def extracted_netlists(tag: str = "mc", composite: bool | None = None) -> Netlists:
    """Magic-extracted netlists with parasitic capacitances (kitedge.checks.signoff.extract,
    parasitics=True) of RZ2DFF and ERRSYNC, freshly generated from the cell sources. RZ2DFF
    = its own layout (flat DCGEN + RZ2DFFS) when the library has it; otherwise (or with
    composite=True) RZ2DFFS + DCGEN, each extracted, joined in a SPICE wrapper."""
    from ..cells import CELLS
    if composite is None:
        composite = "RZ2DFF" not in CELLS
    sync = _pex("ERRSYNC", tag)
    counts = {"ERRSYNC": transistor_count(sync)}
    ffs = _pex("RZ2DFFS", tag)
    dcg = _pex("DCGEN", tag)
    counts["RZ2DFFS"] = transistor_count(ffs)
    counts["DCGEN"] = transistor_count(dcg)
    if composite:
        ff = composite_rz2dff(ffs, dcg, BUILD / "razor_mc" / "netlists" / "RZ2DFF_composite.spice")
        counts["RZ2DFF"] = counts["RZ2DFFS"] + counts["DCGEN"]
        probes = {"dc": "dc", "n": "xs.n", "nb": "xs.nb", "x2": "xs.x2", "x3": "xs.x3"}
        src = ("Magic-extracted with parasitic C: RZ2DFFS + DCGEN (each extracted, joined "
               "in a SPICE wrapper) and ERRSYNC")
    else:
        ff = _pex("RZ2DFF", tag)
        counts["RZ2DFF"] = transistor_count(ff)
        probes = dict(PROBES)
        src = "Magic-extracted with parasitic C (ext2spice cthresh 0): RZ2DFF layout and ERRSYNC"
    return Netlists(ff, sync, "kitedge_RZ2DFF", probes, src, counts)


def schematic_netlists() -> Netlists:
    counts = {c: transistor_count(SCH / f"{c}.spice") for c in
              ("RZ2DFF", "RZ2DFFS", "DCGEN", "ERRSYNC")}
    return Netlists(FF_NETLIST, SYNC_NETLIST, "kitedge_RZ2DFF", dict(PROBES),
                    "hand schematics", counts)


def expose_nodes(netlist: Path, subckt: str, nodes: list[str], out: Path) -> Path:
    """Copy of `netlist` with internal nodes of `subckt` appended to its port list, so a
    bench can drive or load them (a tie source, an SEU current source)."""
    text = Path(netlist).read_text().replace("\n+", " ")
    pat = re.compile(rf"^(\.subckt\s+{re.escape(subckt)}\s+.*)$", re.M | re.I)
    m = pat.search(text)
    if not m:
        raise ValueError(f"no .subckt {subckt} in {netlist}")
    body = text[m.end():text.lower().index(".ends", m.end())]
    for n in nodes:
        if not re.search(rf"(?<![\w#/.]){re.escape(n)}(?![\w#/])", body):
            raise ValueError(f"{subckt}: no node {n} in {netlist}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(pat.sub(lambda mm: mm.group(1) + " " + " ".join(nodes), text, count=1))
    return out


FAULT_NODE = "DCTD"     # the detector's side of the cut DC line (label added in the fault GDS)


def plant_dc_cut_layout(work: Path | None = None) -> dict:
    """Planted LAYOUT fault: the RZ2DFF GDS with the li1 line that joins the DC generator's
    output to the transition detector's DC column (TD footer nfet and precharge pfet gates)
    cut: a 0.30 um gap in the li1 line between the RZ2DFFS part's DC label and DCGEN's DC
    column (nothing else on li1 in that box; no met1/contact joins them elsewhere). The TD
    side keeps a plain label DCTD so the extraction names it. Re-extracted with parasitic C;
    DCTD appended to the subckt ports so the bench can tie it (the cut leaves it undriven).
    Returns {'gds', 'netlist', 'gates': devices gated by DCTD, 'dc_gates': by DC}."""
    import klayout.db as db
    from ..cells import build
    from ..rules import RULES
    from . import magic
    work = Path(work or BUILD / "razor_mc" / "fault_layout").resolve()
    work.mkdir(parents=True, exist_ok=True)
    ly = db.Layout()
    ly.dbu = 0.001
    top = build("RZ2DFF", ly)
    li = ly.layer(*RULES.layer("li1"))
    lab = ly.layer(*RULES.layer("li1_label"))
    dcs = sorted((s for s in top.shapes(lab).each() if s.is_text() and s.text.string == "DC"),
                 key=lambda s: s.dtext.x)
    if len(dcs) != 2:
        raise ToolError(f"RZ2DFF layout: expected two DC labels (TD side, DCGEN), got {len(dcs)}")
    x, y = dcs[0].dtext.x, dcs[0].dtext.y
    cut = db.DBox(x + 0.11, y - 0.11, x + 0.41, y + 0.11)
    ci = cut.to_itype(ly.dbu)
    allli = db.Region(top.begin_shapes_rec(li)).merged()
    inbox = allli & db.Region(ci)
    # the box must hold one horizontal strip of li1 (the DC line) running right through it
    if inbox.count() != 1 or inbox.bbox().left != ci.left or inbox.bbox().right != ci.right:
        raise ToolError(f"fault cut box {cut} does not hold exactly the DC li1 line: {inbox}")
    top.flatten(-1, True)
    li_shapes = db.Region(top.shapes(li))
    top.shapes(li).clear()
    top.shapes(li).insert(li_shapes - db.Region(ci))
    t = dcs[0].text.dup() if hasattr(dcs[0].text, "dup") else dcs[0].text
    top.shapes(lab).erase(dcs[0])
    top.shapes(lab).insert(db.Text(FAULT_NODE, t.trans))
    gds = work / "kitedge_RZ2DFF_dc_cut.gds"
    ly.write(str(gds))
    sp = magic.extract(gds, top.name, work / "pex", parasitics=True)
    net = expose_nodes(sp, top.name, [FAULT_NODE], work / "kitedge_RZ2DFF_dc_cut.pex.spice")
    gates = {n: [ln.split()[0] for ln in _subckt_lines(sp, top.name)
                 if ln.startswith("X") and ln.split()[2] == n] for n in (FAULT_NODE, "DC")}
    return {"gds": gds, "netlist": net, "cut": cut, "gates": gates[FAULT_NODE],
            "dc_gates": gates["DC"]}


# ------------------------------------------------------------------ deck

def _instance(name: str, netlist: Path, subckt: str, conn: dict[str, str]) -> str:
    ports = subckt_ports(netlist, subckt)
    nodes = []
    for p in ports:
        if p.upper() not in conn:
            raise ValueError(f"{subckt}: unexpected port {p} (ports {ports})")
        nodes.append(conn[p.upper()])
    return f"{name} {' '.join(nodes)} {subckt}"


def _meas(ff: str, probes: dict | None = None, sfx: str = "") -> tuple[list[str], list[str]]:
    """meas statements and the names echoed per sample. ff = '': probes are full node
    paths; sfx: appended to the bench signals (q, err, errout) and to every name."""
    p = {k: (f"{ff}.{v}" if ff else v) for k, v in (probes or PROBES).items()}
    m: list[str] = []
    names: list[str] = []
    ev = events()

    def add(name, stmt):
        name += sfx
        stmt = re.sub(r"v\((q|err|errout)\)", lambda mm: f"v({mm.group(1)}{sfx})", stmt)
        m.append(f"meas tran {name} {stmt}")
        names.append(name)

    # characterisation on the first early pair (N rises at the clock, then falls)
    for e in ev[:2]:
        tr = rise_at(e.cycle)
        td = f"td={tr - 0.3:.4f}n"
        s = "r" if e.rising else "f"
        add(f"clk_{s}", f"when v(clk)={VDD / 2} rise=1 {td}")
        add(f"dcf_{s}", f"when v({p['dc']})={VDD / 2} fall=1 {td}")
        add(f"dcr_{s}", f"when v({p['dc']})={VDD / 2} rise=1 {td}")
        add(f"dcr20_{s}", f"when v({p['dc']})={0.2 * VDD} rise=1 {td}")
        add(f"dcr90_{s}", f"when v({p['dc']})={0.9 * VDD} rise=1 {td}")
        add(f"n_{s}", f"when v({p['n']})={VDD / 2} cross=1 {td}")
        late = p["x2"] if e.rising else p["x3"]
        add(f"tde_{s}", f"when v({late})={0.2 * VDD} fall=1 {td}")
    # latch D -> NB delay on the first late pair
    for e in [x for x in ev if x.kind == "late"][:2]:
        t50 = rise_at(e.cycle) + e.t
        s = "r" if e.rising else "f"
        add(f"dnb_{s}", f"when v({p['nb']})={VDD / 2} cross=1 td={t50 - 0.02:.4f}n")
        names.append(f"dnb0_{s}{sfx}")
        m.append(f"let dnb0_{s}{sfx} = {t50 * 1e-9:.6e}")
    # per event: ERR_OUT next cycle, raw ERR before next rise, Q at end of cycle
    for e in ev:
        nxt = rise_at(e.cycle + 1)
        add(f"eo{e.cycle}", f"find v(errout) at={nxt + HIGH:.4f}n")
        add(f"er{e.cycle}", f"find v(err) at={nxt - 0.3:.4f}n")
        add(f"q{e.cycle}", f"find v(q) at={nxt - 0.3:.4f}n")
    return m, names


# Supplies of every cell instance in the Razor benches (rails as sources, body = rail).
SUP = {"VPWR": "vpwr", "VGND": "0", "VPB": "vpwr", "VNB": "0"}


def bench_head(title: str, corner: str, includes, temp: float | None = 25) -> list[str]:
    """First lines of every Razor bench: models at corner, scale, netlists, VPWR and CLK."""
    lib = pdk_file("libs.tech/combined/sky130.lib.spice")
    incl = list(dict.fromkeys(str(Path(p).resolve()) for p in includes))
    return [f"* {title} @ {corner}", f".lib {lib} {corner}", ".option scale=1.0u",
            *([f".temp {temp:g}"] if temp is not None else []),
            *(f".include {p}" for p in incl),
            f"Vvpwr vpwr 0 {VDD}",
            f"Vclk clk 0 PULSE(0 {VDD} {T0 - SLEW / 2:.4f}n {SLEW}n {SLEW}n "
            f"{HIGH - SLEW:.4f}n {PERIOD}n)"]


def run_ngspice(work: Path, name: str, text: str, timeout: float) -> tuple[int, str, float]:
    """Write deck `name` (with the kit's spinit beside it) into work, run ngspice -b there;
    the whole output goes to work/ngspice.log. Returns (exit code, output, seconds)."""
    work.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(pdk_file("libs.tech/combined/spinit"), work / ".spiceinit")
    (work / name).write_text(text)
    t0 = time.time()
    with open(work / "ngspice.log", "w") as log:
        cp = subprocess.run([tool("ngspice"), "-b", name], cwd=work, stdout=log,
                            stderr=subprocess.STDOUT, text=True, timeout=timeout)
    return cp.returncode, (work / "ngspice.log").read_text(), time.time() - t0


def deck(ff_netlist: Path, sync_netlist: Path, corner: str, samples: int,
         first_seed: int = 1, ff_subckt: str = "kitedge_RZ2DFF",
         sync_subckt: str = "kitedge_ERRSYNC", probes: dict | None = None,
         extra: list[str] = (), tstep_ps: float | None = None) -> tuple[str, list[str]]:
    ff_sub = _subckt_name(ff_netlist, ff_subckt)
    sy_sub = _subckt_name(sync_netlist, sync_subckt)
    sup = SUP
    tstop = rise_at(n_cycles())
    meas, names = _meas("xff", probes)
    d = [*bench_head(f"razor_mc {ff_sub} -> {sy_sub}", corner, [ff_netlist, sync_netlist]),
         f"Vd d 0 PWL({d_pwl()})",
         _instance("Xff", ff_netlist, ff_sub, {"D": "d", "CLK": "clk", "Q": "q", "ERR": "err",
                                               FAULT_NODE: FAULT_NODE.lower(), **sup}),
         _instance("Xsync", sync_netlist, sy_sub,
                   {"ERR_IN": "err", "CLK": "clk", "ERR_OUT": "errout", **sup}),
         f"Cq q 0 {LOAD_Q_FF}f",
         f"Cerr err 0 {LOAD_ERR_FF}f",
         f"Ceo errout 0 {LOAD_Q_FF}f",
         *extra,
         ".control",
         f"let run = {first_seed}",
         f"while run < {first_seed + samples}",
         "  setseed $&run",
         "  reset",
         f"  tran {tstep_ps or TSTEP_PS}p {tstop:.4f}n",
         *("  " + x for x in meas),
         '  echo "@R $&run ' + " ".join(f"{n}=$&{n}" for n in names) + '"',
         "  destroy all",
         "  let run = run + 1",
         "end",
         ".endc",
         ".end"]
    return "\n".join(d) + "\n", names


# ------------------------------------------------------------------ run + analysis

@dataclass
class Sample:
    seed: int
    v: dict[str, float | None]


@dataclass
class CornerResult:
    corner: str
    samples: list[Sample]
    seconds: float
    stats: dict = field(default_factory=dict)
    counts: dict = field(default_factory=dict)
    failures: list[str] = field(default_factory=list)

    @property
    def false_errors(self) -> int:
        return self.counts.get("false", 0)

    @property
    def missed_errors(self) -> int:
        return self.counts.get("missed", 0)


def _parse(text: str, names: list[str]) -> list[Sample]:
    out = []
    for ln in text.splitlines():
        if not ln.startswith("@R "):
            continue
        f = ln.split()
        seed = int(float(f[1]))
        v: dict[str, float | None] = {n: None for n in names}
        for tok in f[2:]:
            k, _, val = tok.partition("=")
            try:
                v[k] = float(val)
            except ValueError:
                v[k] = None
        out.append(Sample(seed, v))
    return out


def run_corner(corner: str, samples: int, ff_netlist: Path = FF_NETLIST,
               sync_netlist: Path = SYNC_NETLIST, work: Path | None = None,
               first_seed: int = 1, ff_subckt: str = "kitedge_RZ2DFF",
               probes: dict | None = None, extra: list[str] = (),
               tstep_ps: float | None = None) -> CornerResult:
    work = Path(work or BUILD / "razor_mc" / f"{Path(ff_netlist).stem}_{corner}").resolve()
    text, names = deck(Path(ff_netlist), Path(sync_netlist), corner, samples, first_seed,
                       ff_subckt=ff_subckt, probes=probes, extra=extra, tstep_ps=tstep_ps)
    rc, out, secs = run_ngspice(work, "mc.sp", text, 6 * 3600)
    res = _parse(out, names)
    if rc != 0 or len(res) != samples:
        raise ToolError(f"ngspice MC {corner}: {len(res)}/{samples} samples "
                        f"(rc {rc}), see {work / 'ngspice.log'}")
    return analyse(CornerResult(corner, res, secs))


def _st(xs: list[float]) -> dict:
    xs = [x for x in xs if x is not None and math.isfinite(x)]
    if not xs:
        return {"n": 0}
    return {"n": len(xs), "mean": statistics.fmean(xs),
            "sigma": statistics.stdev(xs) if len(xs) > 1 else 0.0,
            "min": min(xs), "max": max(xs)}


def _lvl(v: float | None) -> int | None:
    if v is None:
        return None
    return 1 if v > 0.9 * VDD else 0 if v < 0.1 * VDD else None


def analyse(r: CornerResult) -> CornerResult:
    ns = 1e9
    per: dict[str, list] = {k: [] for k in ("width", "dcf", "dcr", "dc90", "margin",
                                            "margin_r", "margin_f", "tdend", "dnb")}
    for s in r.samples:
        v = s.v
        try:
            for d in "rf":
                c = v[f"clk_{d}"]
                per["width"].append((v[f"dcr_{d}"] - v[f"dcf_{d}"]) * ns)
                per["dcf"].append((v[f"dcf_{d}"] - c) * ns)
                per["dcr"].append((v[f"dcr_{d}"] - c) * ns)
                per["dc90"].append((v[f"dcr90_{d}"] - c) * ns)
                per["tdend"].append((v[f"tde_{d}"] - c) * ns)
            mr = (v["dcr20_r"] - v["tde_r"]) * ns
            mf = (v["dcr20_f"] - v["tde_f"]) * ns
            per["margin_r"].append(mr)
            per["margin_f"].append(mf)
            per["margin"].append(min(mr, mf))
            per["dnb"].append(max(v["dnb_r"] - v["dnb0_r"], v["dnb_f"] - v["dnb0_f"]) * ns)
        except TypeError:
            r.failures.append(f"seed {s.seed}: characterisation measurement missing")
    r.stats = {k: _st(x) for k, x in per.items()}
    dc90, dnb = r.stats["dc90"], r.stats["dnb"]
    if dc90["n"] and dnb["n"]:
        late_lo = dc90["mean"] + K_SIGMA * dc90["sigma"]
        setup = dnb["mean"] + K_SIGMA * dnb["sigma"]
    else:
        late_lo, setup = math.inf, math.inf
    late_hi = HIGH - setup
    r.stats["late_lo"], r.stats["late_hi"], r.stats["latch_setup"] = late_lo, late_hi, setup
    c = {"early": 0, "false": 0, "q_early_bad": 0, "late_checked": 0, "missed": 0,
         "q_late_bad": 0, "late_edge": 0, "late_edge_flagged": 0, "borrow": 0,
         "borrow_flagged": 0, "q_borrow_bad": 0, "raw_err_mismatch": 0}
    for s in r.samples:
        for e in events():
            eo, er, q = (_lvl(s.v[f"eo{e.cycle}"]), _lvl(s.v[f"er{e.cycle}"]),
                         _lvl(s.v[f"q{e.cycle}"]))
            qexp = 1 if e.rising else 0
            tag = f"seed {s.seed} {e.kind} {'rise' if e.rising else 'fall'} {e.t:g} ns"
            if e.kind == "early":
                c["early"] += 1
                if eo != 0:
                    c["false"] += 1
                    r.failures.append(f"{tag}: false error (ERR_OUT {s.v[f'eo{e.cycle}']})")
                if er != 0:
                    c["raw_err_mismatch"] += 1
                if q != qexp:
                    c["q_early_bad"] += 1
                    r.failures.append(f"{tag}: Q wrong ({s.v[f'q{e.cycle}']})")
            elif e.kind == "borrow":
                c["borrow"] += 1
                c["borrow_flagged"] += eo == 1
                c["q_borrow_bad"] += q != qexp
            elif late_lo <= e.t <= late_hi:
                c["late_checked"] += 1
                if eo != 1:
                    c["missed"] += 1
                    r.failures.append(f"{tag}: missed error (ERR_OUT {s.v[f'eo{e.cycle}']})")
                if er != 1:
                    c["raw_err_mismatch"] += 1
                if q != qexp:
                    c["q_late_bad"] += 1
                    r.failures.append(f"{tag}: Q wrong ({s.v[f'q{e.cycle}']})")
            else:
                c["late_edge"] += 1
                c["late_edge_flagged"] += eo == 1
    r.counts = c
    return r


def run(samples: int = 200, corners=CORNERS, ff_netlist: Path | None = None,
        sync_netlist: Path | None = None, tag: str | None = None,
        ff_subckt: str = "kitedge_RZ2DFF", probes: dict | None = None,
        extra: list[str] = ()) -> dict[str, CornerResult]:
    """One ngspice session per corner, corners in parallel. Without netlists: the
    Magic-extracted ones (extracted_netlists())."""
    if ff_netlist is None:
        nl = extracted_netlists()
        ff_netlist, probes = nl.ff, nl.probes
        sync_netlist = sync_netlist or nl.sync
    sync_netlist = sync_netlist or SYNC_NETLIST
    tag = tag or Path(ff_netlist).stem
    with ThreadPoolExecutor(len(corners)) as ex:
        futs = {c: ex.submit(run_corner, c, samples, ff_netlist, sync_netlist,
                             BUILD / "razor_mc" / f"{tag}_{c}", 1, ff_subckt, probes, extra)
                for c in corners}
        return {c: f.result() for c, f in futs.items()}


# ------------------------------------------------------------------ report

def _fmt(st: dict, unit: str = "ns", k: int = 3) -> str:
    if not st.get("n"):
        return "n/a"
    return (f"{st['mean']:.{k}f} / {st['sigma']:.{k}f} / {st['min']:.{k}f} / "
            f"{st['max']:.{k}f}")


def report(results: dict[str, CornerResult], cmd: str, fault: dict | None = None,
           nl: Netlists | None = None, wall: float | None = None, notes: list[str] = ()) -> str:
    nl = nl or schematic_netlists()
    sch = schematic_netlists().counts
    n_ff, n_ffs, n_dcg, n_sync = (nl.counts[c] for c in ("RZ2DFF", "RZ2DFFS", "DCGEN", "ERRSYNC"))
    wall_s = f"Wall time {wall / 60:.1f} min. " if wall else ""
    L = ["# Razor II flip-flop Monte Carlo (kitedge_RZ2DFF -> kitedge_ERRSYNC)", "",
         f"{wall_s}Command: `{cmd}`", "",
         "Generated by `kitedge/checks/razor_mc.py` (see its docstring for the method). "
         f"Netlists: {nl.source} ({nl.ff.name}, {nl.sync.name}). "
         "25 C, VDD 1.8 V, CLK period "
         f"{PERIOD} ns, high {HIGH} ns, slews {SLEW} ns; Q and ERR_OUT loaded "
         f"{LOAD_Q_FF} fF, ERR {LOAD_ERR_FF} fF + ERRSYNC. Mismatch sample N = `setseed N` "
         "+ `reset` in one ngspice session per corner.", "",
         "## Design and timing contract", "",
         "- RZ2DFF = local clock inverters (4) + positive latch (TG, storage inverter, "
         "clocked keeper, output inverter: 10) + DC generator (CKN -> two long-L inverters "
         "-> NAND with CLK: 8) + transition detector (3-inverter chain from NB, two 2-high "
         "pulse stacks (N, X2) / (NB, X3), DC footer, DC precharge, keeper inverter + full "
         "keeper, ERR output inverter: 18). RZ2DFFS = the same without the DC generator, "
         "DC a pin; DCGEN = the DC generator with a two-finger NAND for >= 4 RZ2DFFS.",
         "- DC is high except a low pulse right after every CLK rise; that pulse precharges "
         "the TD's dynamic node (clears ERR) and masks the normal clock-to-N transition. "
         "The false-error margin is DC rising (through 20 % VDD, footer starting to conduct) "
         "against the END of the TD response (late pulse-stack gate below 20 % VDD), a few "
         "gate delays after N moves.",
         "- Error window: DC rising -> CLK falling. A transition of N inside it sets ERR "
         "(a latched flag, held by a full keeper until the next DC low pulse, i.e. ~0.1 ns "
         "after the next CLK rise); ERRSYNC samples it at that next rise (master open "
         "during the low phase: a TD left metastable at a window edge has the rest of the "
         "cycle to resolve; the slave adds the second latch).",
         f"- Setup (library): D settled {SETUP_NS} ns before CLK rises -> flip-flop behaviour, no "
         "error. Borrowing region: D settling after CLK rises but so early that N's "
         "transition AND the TD response end before DC rises (D + D->N + TD response < DC "
         "rise) is captured late WITHOUT error (Q later by the borrowed time). Between the "
         "end of the borrowing region and DC rising the TD response overlaps the window "
         "opening: the flag may or may not rise (ERRSYNC resolves it); the tables below "
         "report that edge region separately and assert only inside the guarded window.",
         "- Hold (short-path) constraint imposed by the window: a new value may not reach D "
         "before CLK falls (+ latch hold) in the same cycle, i.e. the minimum path delay "
         "from the launching CLK rise must exceed the CLK high time, or the next cycle's "
         "data is flagged as an error (and captured). The duty cycle trades window length "
         "against hold buffering, as in the paper.",
         "- No pfet_01v8_hvt: the dynamic node has a full keeper (the nfet keeper runs "
         "through the DC footer), so nothing relies on an off pull-up's leakage being low.",
         "",
         *(notes or SPEED_NOTES),
         "## Transistor counts (counted in the netlists simulated here)", "",
         "| cell | devices (these netlists) | hand schematic | paper (Razor II, ISSCC 2008) |",
         "|---|---|---|---|",
         f"| RZ2DFF (own DC generator) | {n_ff} | {sch['RZ2DFF']} | 47 |",
         f"| RZ2DFFS (shared DC) | {n_ffs} | {sch['RZ2DFFS']} | 39 |",
         f"| DCGEN (shared, drives >= 4 RZ2DFFS) | {n_dcg} | {sch['DCGEN']} | - |",
         f"| ERRSYNC | {n_sync} | {sch['ERRSYNC']} | - |", "",
         "The paper's 47/39 include its own clock buffering and TD; ours: RZ2DFF = RZ2DFFS + "
         "DCGEN (DCGEN is sized for four flops, so the self-contained flop pays 14 devices for "
         "its DC), RZ2DFFS 32 (7 fewer than the paper's 39).", "",
         "## Timing spread (mean / sigma / min / max, ns, relative to CLK rising 50 %)", "",
         "| quantity | " + " | ".join(results) + " |",
         "|---|" + "---|" * len(results)]
    rows = [("DC low-pulse width (50 %-50 %)", "width"),
            ("DC falls (50 %)", "dcf"), ("DC rises (50 %) = window opens", "dcr"),
            ("DC rises (90 %)", "dc90"),
            ("TD response end (pulse-stack gate < 20 % VDD)", "tdend"),
            ("false-error margin: DC 20 % rise - TD end (worse dir.)", "margin"),
            ("  margin, N rising at the clock", "margin_r"),
            ("  margin, N falling at the clock", "margin_f"),
            ("latch D -> NB delay (transparent)", "dnb")]
    for label, k in rows:
        L.append(f"| {label} | " + " | ".join(_fmt(r.stats[k]) for r in results.values()) + " |")
    L += ["", "## Window and guards (derived from the spread above)", "",
          "| | " + " | ".join(results) + " |", "|---|" + "---|" * len(results)]
    L.append("| late-data check from (DC 90 % mean + 4 sigma), ns | "
             + " | ".join(f"{r.stats['late_lo']:.3f}" for r in results.values()) + " |")
    L.append("| latch setup at CLK fall (D->NB mean + 4 sigma), ns | "
             + " | ".join(f"{r.stats['latch_setup']:.3f}" for r in results.values()) + " |")
    L.append("| late-data check to (CLK fall - latch setup), ns | "
             + " | ".join(f"{r.stats['late_hi']:.3f}" for r in results.values()) + " |")
    L += ["", "## Results", "",
          "| | " + " | ".join(results) + " |", "|---|" + "---|" * len(results)]
    crow = [("samples", None), ("seconds (one session)", None),
            ("early-data events", "early"), ("FALSE errors", "false"),
            ("early Q wrong", "q_early_bad"),
            ("late events checked (inside guarded window)", "late_checked"),
            ("MISSED errors", "missed"), ("late Q wrong", "q_late_bad"),
            ("raw ERR disagreeing with ERR_OUT expectation", "raw_err_mismatch"),
            ("late-grid events outside guarded window (not asserted)", "late_edge"),
            ("  of which flagged", "late_edge_flagged"),
            (f"borrowing events (D {BORROW_NS} ns after CLK rise)", "borrow"),
            ("  of which flagged (expected 0)", "borrow_flagged"),
            ("  borrowing Q wrong", "q_borrow_bad")]
    for label, k in crow:
        if k is None:
            vals = [str(len(r.samples)) if "samples" in label else f"{r.seconds:.0f}"
                    for r in results.values()]
        else:
            vals = [str(r.counts[k]) for r in results.values()]
        L.append(f"| {label} | " + " | ".join(vals) + " |")
    if fault:
        info = fault.get("layout", {})
        L += ["", "## Planted fault: TD's DC input cut in the LAYOUT", "",
              f"A copy of the RZ2DFF GDS (`plant_dc_cut_layout`) with the li1 line from DCGEN's "
              f"DC output to the detector's DC column cut (box {info.get('cut')} um, li1 "
              f"removed; the only connection), re-extracted with parasitic C. The extraction "
              f"shows the detector's DC gates on their own net {FAULT_NODE} "
              f"({', '.join(info.get('gates', []))}: footer nfet, precharge pfet) and no "
              f"device gate left on DC. The cut leaves {FAULT_NODE} undriven (only coupling "
              f"capacitance, no DC path): modelled as stuck at a rail through a voltage "
              f"source in the bench. Stuck at 1 keeps the detector enabled (footer on, "
              f"precharge off) - the fault model asserted; stuck at 0 shown for completeness.", ""]
        for lvl, val in fault.items():
            if lvl == "layout":
                continue
            res, note = val
            r = next(iter(res.values()))
            L.append(f"- {FAULT_NODE} stuck at {lvl} ({note}), {r.corner}, {len(r.samples)} samples: "
                     f"false errors {r.counts['false']}/{r.counts['early']} early events, "
                     f"missed {r.counts['missed']}/{r.counts['late_checked']} late events.")
    fails = [f for r in results.values() for f in r.failures]
    if fails:
        L += ["", "## Failures (first 30)", ""] + [f"- {f}" for f in fails[:30]]
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    import argparse
    import sys
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--samples", type=int, default=200)
    ap.add_argument("--netlist", type=Path, help="flop netlist (default: Magic-extracted RZ2DFF)")
    ap.add_argument("--sync-netlist", type=Path, help="ERRSYNC netlist (default: extracted)")
    ap.add_argument("--schematics", action="store_true", help="simulate the hand schematics")
    ap.add_argument("--composite", action="store_true",
                    help="RZ2DFF = extracted RZ2DFFS + extracted DCGEN joined in SPICE")
    ap.add_argument("--subckt", default="kitedge_RZ2DFF")
    ap.add_argument("--corners", nargs="+", default=list(CORNERS))
    ap.add_argument("--fault-samples", type=int, default=20)
    ap.add_argument("--report", type=Path, help="write a Markdown report here")
    a = ap.parse_args(argv)
    t0 = time.time()
    if a.schematics:
        nl = schematic_netlists()
    else:
        nl = extracted_netlists(composite=True if a.composite else None)
    if a.netlist:
        nl.ff, nl.probes = a.netlist, dict(PROBES)
        nl.source = f"given ({a.netlist})"
    if a.sync_netlist:
        nl.sync = a.sync_netlist
    res = run(a.samples, tuple(a.corners), nl.ff, nl.sync, ff_subckt=a.subckt, probes=nl.probes,
              tag="mc_" + nl.ff.stem)
    fault = None
    if a.fault_samples:
        fault = run_layout_fault(a.fault_samples)
    cmd = "python -m kitedge.checks.razor_mc " + " ".join(sys.argv[1:] if argv is None else argv)
    text = report(res, cmd, fault, nl, time.time() - t0)
    print(text)
    if a.report:
        a.report.parent.mkdir(parents=True, exist_ok=True)
        a.report.write_text(text)
    ok = all(r.false_errors == 0 and r.missed_errors == 0 and r.counts["late_checked"] > 0
             and not r.failures for r in res.values())
    if fault:
        ok = ok and next(iter(fault[1][0].values())).false_errors > 0
    return 0 if ok else 1


def run_layout_fault(samples: int = 20, corner: str = "tt_mm", levels=(1, 0)) -> dict:
    """The planted layout fault (plant_dc_cut_layout) simulated with the cut node tied to
    each level: {'layout': info, level: ({corner: CornerResult}, note)}."""
    info = plant_dc_cut_layout()
    sync = _pex("ERRSYNC", "mc")
    out: dict = {"layout": info}
    notes = {1: "detector always enabled", 0: "detector always disabled"}
    with ThreadPoolExecutor(len(levels)) as ex:
        futs = {lvl: ex.submit(run, samples, (corner,), info["netlist"], sync,
                               f"fault_layout{lvl}", "kitedge_RZ2DFF", dict(PROBES),
                               [f"V{FAULT_NODE.lower()} {FAULT_NODE.lower()} 0 {VDD if lvl else 0}"])
                for lvl in levels}
        for lvl in levels:
            out[lvl] = (futs[lvl].result(), notes[lvl])
    return out


if __name__ == "__main__":
    raise SystemExit(main())


# ------------------------------------------------------------------ shared DC fan-out

def dcgen_fanout(corner: str = "tt", fanout: int = 4, work: Path | None = None,
                 dcgen_netlist: Path = SCH / "DCGEN.spice",
                 ffs_netlist: Path = SCH / "RZ2DFFS.spice") -> dict:
    """One kitedge_DCGEN driving `fanout` kitedge_RZ2DFFS on one CLK (nominal corner).
    Even-numbered flops get early data (D toggles 0.3 ns before every rise), odd ones
    late data (D toggles 0.7 ns after every rise, inside the window). Returns the DC
    pulse width (ns) and, per flop and cycle, ERR before the next rise and Q; the
    expectation: early flops never flag and capture, late flops always flag."""
    work = Path(work or BUILD / "razor_mc" / f"dcgen_fanout_{corner}").resolve()
    sup = SUP
    ncyc = 6
    d = [*bench_head(f"DCGEN fan-out {fanout}", corner, [dcgen_netlist, ffs_netlist], temp=None),
         _instance("Xdcg", dcgen_netlist, _subckt_name(dcgen_netlist, "kitedge_DCGEN"),
                   {"CLK": "clk", "DC": "dc", **sup})]
    for i in range(fanout):
        pts, v = [(0.0, 0)], 0
        for c in range(1, ncyc):
            t50 = rise_at(c) + (-0.3 if i % 2 == 0 else 0.7)
            pts += [(t50 - SLEW / 2, v), (t50 + SLEW / 2, 1 - v)]
            v = 1 - v
        d.append(f"Vd{i} d{i} 0 PWL(" + " ".join(f"{t:.4f}n {x * VDD:g}" for t, x in pts) + ")")
        d.append(_instance(f"Xf{i}", ffs_netlist, _subckt_name(ffs_netlist, "kitedge_RZ2DFFS"),
                           {"D": f"d{i}", "CLK": "clk", "DC": "dc", "Q": f"q{i}",
                            "ERR": f"err{i}", **sup}))
        d.append(f"Cq{i} q{i} 0 {LOAD_Q_FF}f")
    d.append(f"Cdc dc 0 2f")  # local DC wiring
    d += [".control", f"tran {TSTEP_PS}p {rise_at(ncyc):.4f}n",
          f"meas tran dcf when v(dc)={VDD / 2} fall=1 td={rise_at(2) - 0.3:.4f}n",
          f"meas tran dcr when v(dc)={VDD / 2} rise=1 td={rise_at(2) - 0.3:.4f}n"]
    names = ["dcf", "dcr"]
    for i in range(fanout):
        for c in range(1, ncyc - 1):
            for sig, nm in (("err", "e"), ("q", "q")):
                d.append(f"meas tran {nm}{i}_{c} find v({sig}{i}) at={rise_at(c + 1) - 0.1:.4f}n")
                names.append(f"{nm}{i}_{c}")
    d += ['echo "@R 0 ' + " ".join(f"{n}=$&{n}" for n in names) + '"', ".endc", ".end"]
    _, out, _ = run_ngspice(work, "fanout.sp", "\n".join(d) + "\n", 600)
    s = _parse(out, names)
    if not s:
        raise ToolError(f"ngspice failed, see {work / 'ngspice.log'}")
    v = s[0].v
    bad = []
    for i in range(fanout):
        for c in range(1, ncyc - 1):
            e, q = _lvl(v[f"e{i}_{c}"]), _lvl(v[f"q{i}_{c}"])
            qexp = c % 2       # D toggles 0 -> 1 in cycle 1, 1 -> 0 in cycle 2, ...
            eexp = 0 if i % 2 == 0 else 1
            if e != eexp or q != qexp:
                bad.append(f"flop {i} cycle {c}: ERR {v[f'e{i}_{c}']:.2f} (exp {eexp}), "
                           f"Q {v[f'q{i}_{c}']:.2f} (exp {qexp})")
    return {"width_ns": (v["dcr"] - v["dcf"]) * 1e9, "bad": bad}
