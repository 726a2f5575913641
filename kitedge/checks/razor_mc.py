"""Monte Carlo of the Razor II flip-flop (kitedge_RZ2DFF) followed by kitedge_ERRSYNC.

CONDITIONS. A condition is (name, model section, temperature, VDD), defined once in
CONDITIONS below; every level in a bench follows its VDD (supply, CLK and D sources, the
0.1 / 0.9 VDD logic levels, the VDD/2 timing points, the 20 % / 90 % DC points). CI runs
CI_CONDITIONS, the six sign-off conditions of issue 19: tt_mm 25 C 1.80 V, ss_mm 100 C 1.60 V
(the conditions of the Liberty's ss_100C_1v60), ss_mm -40 C 1.60 V, ff_mm -40 C 1.95 V,
fs_mm -40 C 1.80 V, sf_mm 25 C 1.80 V, each at its FO4-SCALED CLOCK (clock_for: the 2.5 ns /
50 % reference at tt 25 C 1.8 V times FO4(condition) / FO4(tt), FO4 from fo4_of, the one FO4
figure of every Razor bench; --fixed-clock keeps 2.5 ns). (The Liberty corners are defined in
kitedge/charz/spec.py; this table is the Razor benches' own until the two are merged.)

ONE ngspice session per condition (process corner + local mismatch) loops over samples:
`setseed N` + `reset` draws mismatch sample N reproducibly, one transient per sample holds
every test cycle, and `meas` statements read the results (no waveform files). The
conditions run as parallel ngspice processes, as many at a time as the worker's share of
the cores (kitedge.share.slots); a session whose deck and netlists are the same is simulated
once per run and read by every later caller (kitedge.spice.batch_once).

Netlists are passed in (the hand schematics, or the Magic extractions): both cells are
instantiated by port NAME, read from their .subckt lines. The flop's internal nodes are
named in one place, PROBES (per-cell description), so a redesign renames them there.

Each sample's transient (CLK period / high time from a Clock, 2.5 / 1.25 ns by default;
event times are D's 50 % crossing relative to CLK's 50 % rising crossing):
  * early data: D settles (rise and fall) 0.4 x period before CLK rises (just after the
    previous CLK fall: the latch's hold side) and at the library setup time SETUP_NS (times
    the clock's FO4 scale Clock.k, as BORROW_NS and the transient step) ->
    must give NO error (ERR_OUT of the next cycle = 0, raw ERR before the next rise = 0)
    and Q = new D;
  * borrowing (the report's runs only, borrow=True: no verdict reads them, so the CI decks
    leave them out): D moves BORROW_NS after CLK rises (while DC is still low): reported,
    not asserted (late capture without error is the intended behaviour there, but its
    end depends on the TD response: see the measured margin);
  * late data: D moves at the late-grid times after CLK rises (rise and fall) -> an event
    counts as "must detect" if it lies inside the GUARDED WINDOW
      [DC 90 % + K sigma, CLK fall - latch setup], where
      DC 90 %      = DC reaching 90 % VDD (footer fully on) after CLK rises,
      latch setup  = mean + K sigma of the transparent D -> NB delay (storage node flipped)
    both MEASURED in this same run (mean + K_SIGMA sigma over the condition's samples);
    must-detect events need ERR_OUT = 1 next cycle and Q = the late value at the end of
    the cycle. Late-grid points outside that interval are reported as edge events.
THE LATE GRID ADAPTS TO THE CELL AND THE CONDITION (plan_grid): a cheap pilot run per
condition (PILOT_SAMPLES mismatch samples of a short transient: one early pair for the DC
timing, one late pair for the latch delay) estimates the guarded window; the main run then
places late events at its two edges and at two points inside it (1/3 and 2/3 of the window
narrowed by guards INFLATE times the pilot's sigma, so that they stay inside the final
window when the full run's sigma is larger than the pilot's). Nothing is tuned to one
cell's timing. An EMPTY guarded window (opens after it closes) is reported as such; the
tests assert it is non-empty at every CI condition in a test of its own.
Measured per sample (first early pair, both N directions):
  * DC low-pulse width (50 % to 50 %), DC fall/rise after CLK rise;
  * false-error margin = DC rising through 20 % VDD (footer starts to conduct) minus the
    END of the TD response to the normal clock-to-N transition (PROBES td_end_r / td_end_f:
    the late gate of the conducting pulse stack falling through 20 % VDD: that stack is
    off; md_end_r / md_end_f the same for the metastability stack; the later of the two,
    td_end); the worse of the two directions per sample. Reported also in sigmas (mean /
    sigma over the samples).
Planted fault (`plant_dc_stuck`): a copy of the flop whose TD devices have their DC gate
cut and tied to a rail. Stuck at 1 (VPWR): footer always on, precharge always off: the
detector is enabled at the normal clock-to-N transition, so early data gives FALSE errors
(ERR can then never clear: only the DC low pulse precharges DYN). Stuck at 0 (VGND):
precharge always on, footer off: ERR never rises, every late event is MISSED.
Planted LAYOUT fault (`plant_dc_cut_layout`, `run_layout_fault`): the RZ2DFF GDS with the
met2 bridge from the DC generator to the detector's DC input cut, re-extracted; the
detector side of the cut (FAULT_NODE, DCTD) is simulated as an OPEN: a bench node with no
source and no element of the bench's own (its only coupling the extracted netlist's),
started by `.ic` at each of OPEN_STARTS x VDD (one session per start, the same seeds), and
v(DCTD) measured in every sample at the first time point (the start ngspice applied), as
min / max over the run and at the end. Verdict (open_cut_verdict, shortfall row
dc-cut-fails-loud): the cut FAILS LOUD when the early-data Monte Carlo gives false errors
from every start; a start that is missing, not applied or not measured leaves the verdict
UNDECIDED, never a pass.

CLI: python -m kitedge.checks.razor_mc [--samples 1000] [--report reports/razor_mc.md]
     python -m kitedge.checks.razor_mc --fault-only [--fault-samples 50] [--report FILE]
       (the planted layout fault alone; with --report, its section of FILE is replaced)
"""
from __future__ import annotations

import math
import os
import re
import statistics
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from .. import spice
from ..tools import BUILD, REPO, ToolError
from .logic_equiv import subckt_ports


@dataclass(frozen=True)
class Condition:
    """An operating condition: model section (process corner [+ mismatch]), temperature
    (C), supply (V)."""
    name: str
    section: str
    temp: float
    vdd: float

    @property
    def nominal(self) -> str:
        """The same process corner without mismatch (tt_mm -> tt)."""
        return self.section.removesuffix("_mm")

    @property
    def label(self) -> str:
        return f"{self.section}, {self.temp:g} C, {self.vdd:.2f} V"

    def at(self, vdd: float) -> "Condition":
        """The same corner and temperature at another supply."""
        t = f"n{-self.temp:g}" if self.temp < 0 else f"{self.temp:03g}"
        return replace(self, name=f"{self.section}_{t}C_{vdd:.2f}".replace(".", "v"), vdd=vdd)


def _cond(section: str, temp: float, vdd: float) -> Condition:
    return Condition("", section, temp, vdd).at(vdd)


# The one table of the Razor benches' conditions (name -> Condition): the six sign-off
# conditions of issue 19, each simulated at its FO4-scaled clock (clock_for).
CONDITIONS = {c.name: c for c in (
    _cond("tt_mm", 25, 1.80),
    _cond("ss_mm", 100, 1.60),       # the Liberty's ss_100C_1v60
    _cond("ss_mm", -40, 1.60),
    _cond("ff_mm", -40, 1.95),
    _cond("fs_mm", -40, 1.80),
    _cond("sf_mm", 25, 1.80),
)}
CI_CONDITIONS = tuple(CONDITIONS)
TT = CONDITIONS[CI_CONDITIONS[0]]


def condition(c: "Condition | str") -> Condition:
    """A Condition from itself or its name; a bare model section (tt, ss_mm, ...) means
    that section at the reference 25 C and VDD (e.g. the nominal corner of
    dcgen_fanout)."""
    if isinstance(c, Condition):
        return c
    if c in CONDITIONS:
        return CONDITIONS[c]
    m = re.fullmatch(r"([a-z]{2}(?:_mm)?)_(n?)(\d+)C_(\d)v(\d\d)", c)
    if m:          # a condition's name at another supply or temperature (Condition.at)
        t = float(m.group(3)) * (-1 if m.group(2) else 1)
        return _cond(m.group(1), t, float(f"{m.group(4)}.{m.group(5)}"))
    if re.fullmatch(r"[a-z]{2}(_mm)?|mc", c):
        return Condition(c, c, 25, VDD)
    raise ValueError(f"unknown condition {c!r}; known: {', '.join(CONDITIONS)}, one of them at "
                     f"another supply (tt_mm_025C_1v20) or a model section such as tt / tt_mm")


@dataclass(frozen=True)
class Clock:
    """CLK source: period and high time (50 %-50 %, ns), 0-100 % slew of CLK and D (ns),
    first rise (50 %) at t0. `k`: the factor this clock was scaled by from the 2.5 ns
    reference (the FO4 ratio, clock_for): the bench's event offsets (setup, borrowing) and
    its transient step scale with it, so every condition is simulated in the same number of
    steps per gate delay."""
    period: float = 2.5
    high: float = 1.25
    slew: float = 0.05
    t0: float = 1.0
    k: float = 1.0

    def scaled(self, k: float) -> "Clock":
        """Same duty cycle, period x k (slews and t0 kept)."""
        return replace(self, period=self.period * k, high=self.high * k, k=self.k * k)

    @property
    def tstep_ps(self) -> float:
        return TSTEP_PS * self.k


CLOCK = Clock()
# Reference values (the 1.8 V tt bench) kept as module names for the other Razor benches.
VDD = 1.8
PERIOD = CLOCK.period
HIGH = CLOCK.high
SLEW = CLOCK.slew
T0 = CLOCK.t0
SETUP_NS = 0.05       # library setup time (early data must settle this long before CLK)
EARLY_FRAC = 0.4      # early data 0.4 x period before the rise (1.0 ns at 2.5 ns: 0.25 ns
                      # after the previous CLK fall, the latch's hold side)
BORROW_NS = (0.03,)
TSTEP_PS = 20         # transient step (= max internal step): 20 ps
K_SIGMA = 4.0         # guards = mean + K_SIGMA * sigma of the measured quantity
PILOT_SAMPLES = 32    # mismatch samples of the pilot run that places the late grid: the
                      # Liberty's min_pulse_width run (kitedge.charz.window) is this same deck
                      # (seeds 1..32), so one simulation serves both (kitedge.share.once)
# Monte Carlo samples per sign-off condition in CI (issue 34, item 3). The two conditions the
# use case names keep 200; the other four run OTHER_SAMPLES. What a gate can show at a count
# n (README, reports/razor_mc.md): 0 failures in n samples bounds the per-sample failure rate
# below 3 / n at 95 % confidence (200: 1.5 %, 50: 6 %); a margin in sigma is the mean over a
# sigma estimated from n samples, whose standard error is about 1 / sqrt(2 (n - 1)) of itself
# (200: 5 %, 50: 10 %: a 9-sigma margin is known to +-0.9 sigma at 50 samples); the 4-sigma
# guards of the window move by 4 x that fraction of a sigma. `make mc-long` runs 1000 at all.
USE_CASE_SAMPLES = 200
OTHER_SAMPLES = 50
CI_SAMPLES = {name: (USE_CASE_SAMPLES if name in ("tt_mm_025C_1v80", "ss_mm_100C_1v60") else OTHER_SAMPLES)
              for name in CONDITIONS}
INFLATE = 1.5         # inner late points: guards with the pilot's sigma x INFLATE
LOAD_Q_FF = 5.0
LOAD_ERR_FF = 2.0     # wiring / OR-tree input on ERR besides ERRSYNC
# The flop's internal nodes the benches read (one place: a redesign renames them here).
#   dc: detection clock; n, nb: latch node and storage-inverter output;
#   td_end_r / td_end_f: the node that falls through 20 % VDD when the detector's response
#   to N rising / falling ends (the late gate of the pulse stack that conducts);
#   md_end_r / md_end_f: the same for the metastability stack (NH, NLB), which conducts
#   while N lies between its two readers' switching points: NH falls when N has risen past
#   the high threshold, NLB when N has fallen past the low one. The detector's response
#   ends at the later of the two stacks' ends.
PROBES = {"dc": "dc", "n": "n", "nb": "nb", "td_end_r": "x2", "td_end_f": "x3", "q_src": "x2",
          "md_end_r": "nh", "md_end_f": "nlb"}
# Blocks of the RZ2DFF hand schematic for the per-block energy split (razor_bank): every
# device goes to the block of the first of its drain/source nets listed here.
BLOCKS = {
    "DC generator": ("D1", "D1N", "D1P", "D2", "D2N", "D2P", "D3", "D3N", "D3P", "D4", "S", "SN",
                     "SP", "DC", "DP1"),
    "local clock buffer": ("CKN",),
    "latch": ("N", "NB", "F1", "F2"),
    "detector": ("X1", "X2", "X3", "P1", "P2", "FT", "DYN", "K", "NH", "NL", "NLB", "PM"),
    "Q inverter": ("Q",),
    "ERR inverter": ("ERR",),
}

SCH = REPO / "schematics"
FF_NETLIST = SCH / "RZ2DFF.spice"
SYNC_NETLIST = SCH / "ERRSYNC.spice"


# How the run time was cut (measured on the extracted netlists, 8 samples x 2 corners):
SPEED_NOTES = [
    "## Run time: what was cut, what was measured", "",
    "- Early grid: 1.0 / 0.3 / 0.1 / 0.05 ns -> 0.4 x period (1.0 ns) and the setup time "
    "(0.3 / 0.1 ns gave the same result on every sample of the 200-sample runs). Late grid: "
    "four times placed from a pilot run per condition (two edges of the guarded window, two "
    "points inside) instead of a fixed list tuned to one cell.",
    "- Max time step kept at 20 ps: 50 ps was measured against 20 ps on the same 8 seeds per "
    "corner and moved the measured edges by up to 25 ps (TD response end; DC 90 % rise 12 ps, "
    "DC 20 % rise 7 ps, DC 50 % 3 ps) and flipped 2 logic outcomes at ss_mm - more than one "
    "sigma of the quantities the guards are built from, so it was rejected.",
    "- One ngspice session per condition (setseed N + reset), the conditions in parallel; "
    "the planted layout fault's starts in parallel.", ""]


# ------------------------------------------------------------------ events

@dataclass(frozen=True)
class Event:
    kind: str          # 'early' | 'borrow' | 'late'
    t: float           # ns: early = before the rise, borrow/late = after the rise
    rising: bool       # direction of D
    cycle: int


@dataclass(frozen=True)
class Grid:
    """Event times (ns): early before the rise, borrow / late after it."""
    early: tuple
    borrow: tuple
    late: tuple
    note: str = ""


def pilot_grid(clk: Clock = CLOCK) -> Grid:
    """The pilot's events: one early pair (DC timing, TD response) and one late pair in the
    middle of the CLK high time (latch D -> NB delay while transparent)."""
    return Grid((round(EARLY_FRAC * clk.period, 4),), (), (round(clk.high / 2, 4),), "pilot")


def events(grid: Grid) -> list[Event]:
    """Test cycles in order; D is 0 before and after every pair (rise, fall)."""
    ev: list[Event] = []
    cyc = 1            # cycle 0 initialises (D = 0 captured)
    for kind, times in (("early", grid.early), ("borrow", grid.borrow), ("late", grid.late)):
        for t in times:
            for rising in (True, False):
                ev.append(Event(kind, t, rising, cyc))
                cyc += 1
    return ev


def n_cycles(grid: Grid) -> int:
    return len(events(grid)) + 2      # + init cycle + one rise to synchronise the last flag


def rise_at(cycle: int, clk: Clock = CLOCK) -> float:
    return clk.t0 + cycle * clk.period


def d_pwl(grid: Grid, vdd: float = VDD, clk: Clock = CLOCK) -> str:
    pts = [(0.0, 0)]
    for e in events(grid):
        t50 = rise_at(e.cycle, clk) + (-e.t if e.kind == "early" else e.t)
        v0, v1 = (0, 1) if e.rising else (1, 0)
        pts += [(t50 - clk.slew / 2, v0), (t50 + clk.slew / 2, v1)]
    return " ".join(f"{t:.4f}n {v * vdd:g}" for t, v in pts)


def guarded_window(stats: dict, clk: Clock, inflate: float = 1.0) -> tuple[float, float]:
    """(opens, closes) of the guarded window, ns after the CLK rise, from measured stats
    (dc90, dnb: mean/sigma); inf/-inf when a measurement is missing."""
    dc90, dnb = stats.get("dc90", {}), stats.get("dnb", {})
    if not dc90.get("n") or not dnb.get("n"):
        return math.inf, -math.inf
    lo = dc90["mean"] + K_SIGMA * inflate * dc90["sigma"]
    hi = clk.high - (dnb["mean"] + K_SIGMA * inflate * dnb["sigma"])
    return lo, hi


def plan_grid(pilot_stats: dict, clk: Clock = CLOCK, borrow: bool = False) -> Grid:
    """The main run's events from the pilot's measured spread: early data at 0.4 x period
    and the setup time, borrowing as fixed (borrow=True: the report's runs; no verdict reads
    those events, so the CI decks leave them out), late data at the two edges of the pilot's
    guarded window and at 1/3 and 2/3 of the window narrowed by the inflated guards (or of
    the window itself when that is too narrow; of the gap between the two edges when the
    window is empty: those points are then outside it and reported as edge events)."""
    lo, hi = guarded_window(pilot_stats, clk)
    if not (math.isfinite(lo) and math.isfinite(hi)):
        # the pilot could not measure DC or the latch: spread the late events over the
        # CLK high time; the main run reports the same missing measurements as failures
        late = tuple(round(clk.high * f, 4) for f in (0.2, 0.4, 0.6, 0.8))
        return Grid(_early(clk), _borrow(clk) if borrow else (), late,
                    "pilot measurements missing: late grid spread over the CLK high time")
    li, hi_i = guarded_window(pilot_stats, clk, INFLATE)
    if hi_i <= li:
        li, hi_i = (lo, hi) if hi > lo else (min(lo, hi), max(lo, hi))
    inner = [li + (hi_i - li) * f for f in (1 / 3, 2 / 3)]
    clamp = lambda t: round(min(max(t, 0.0), clk.high), 3)
    late = tuple(clamp(t) for t in (lo, *inner, hi))
    note = (f"pilot window {lo:.3f} .. {hi:.3f} ns" + ("" if hi > lo else " (EMPTY)"))
    return Grid(_early(clk), _borrow(clk) if borrow else (), late, note)


def _early(clk: Clock) -> tuple:
    return (round(EARLY_FRAC * clk.period, 4), round(SETUP_NS * clk.k, 4))


def _borrow(clk: Clock) -> tuple:
    return tuple(round(b * clk.k, 4) for b in BORROW_NS)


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
    hdr = ("* DELIBERATE TEST BUG: a planted fault for the tests, never a cell of the library.\n"
           f"* PLANTED FAULT (kitedge.checks.razor_mc.plant_dc_stuck): copy of {Path(netlist).name}"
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


def probes_for(prefix: str = "", suffix: str = "", keep_dc: bool = False) -> dict:
    """PROBES below a wrapper instance (prefix 'xs.') or renamed per bank bit (suffix);
    keep_dc: DC is the wrapper's own net (joined outside the flop)."""
    return {k: v if (keep_dc and k == "dc") else f"{prefix}{v}{suffix}" for k, v in PROBES.items()}


_EXTRACTED: dict[tuple, Netlists] = {}


def extracted_netlists(tag: str = "mc", composite: bool | None = None) -> Netlists:
    """_extracted_netlists, once per process and tag (the layouts do not change during a
    run; every later caller reads the same files)."""
    k = (tag, composite)
    if k not in _EXTRACTED or not _EXTRACTED[k].ff.exists():
        _EXTRACTED[k] = _extracted_netlists(tag, composite)
    return _EXTRACTED[k]


def _extracted_netlists(tag: str = "mc", composite: bool | None = None) -> Netlists:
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
        probes = probes_for("xs.", keep_dc=True)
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
    """Planted LAYOUT fault: the RZ2DFF GDS with the met2 bridge that joins the DC
    generator's output to the transition detector's DC column (TD footer nfet and
    precharge pfet gates) cut: a 0.30 um gap across the bridge's vertical met2 run, which
    leaves the flop part's DC point (the via stack on its li1 DC line) and goes down to the
    generator's DC pin row (kitedge/cells/rz2dff.py; nothing else joins them). The TD side
    keeps its plain li1 label, renamed DCTD, so the extraction names it. Re-extracted with
    parasitic C; DCTD appended to the subckt ports so the bench can tie it (the cut leaves
    it undriven). Returns {'gds', 'netlist', 'gates': devices gated by DCTD, 'dc_gates': by
    DC}."""
    import klayout.db as db
    from ..cells import build
    from ..rules import RULES
    from . import magic
    work = Path(work or BUILD / "razor_mc" / "fault_layout").resolve()
    work.mkdir(parents=True, exist_ok=True)
    ly = db.Layout()
    ly.dbu = 0.001
    top = build("RZ2DFF", ly)
    top.flatten(-1, True)
    m2 = ly.layer(*RULES.layer("met2"))
    lab = ly.layer(*RULES.layer("li1_label"))
    dcs = sorted((s for s in top.shapes(lab).each() if s.is_text() and s.text.string == "DC"),
                 key=lambda s: s.dtext.x)
    if len(dcs) != 2:
        raise ToolError(f"RZ2DFF layout: expected two DC labels (TD side, DCGEN), got {len(dcs)}")
    x, y = dcs[0].dtext.x, dcs[0].dtext.y
    # the bridge's vertical run below the TD side's via stack: cut it between the stack
    # and the generator's pin row
    allm2 = db.Region(top.shapes(m2)).merged()
    probe = db.DBox(x - 0.01, y - 0.6, x + 0.01, y - 0.3).to_itype(ly.dbu)
    run = allm2 & db.Region(probe)
    if run.count() != 1 or run.bbox().height() != probe.height():
        raise ToolError(f"no vertical DC met2 run below the TD side's DC point at ({x}, {y})")
    w = RULES["met2.width"]
    cut = db.DBox(x - w, y - 0.6, x + w, y - 0.3)
    ci = cut.to_itype(ly.dbu)
    inbox = allm2 & db.Region(ci)
    if inbox.count() != 1 or inbox.bbox().bottom != ci.bottom or inbox.bbox().top != ci.top:
        raise ToolError(f"fault cut box {cut} does not hold exactly the DC met2 run: {inbox}")
    top.shapes(m2).clear()
    top.shapes(m2).insert(allm2 - db.Region(ci))
    t = dcs[0].text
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


def _meas(ff: str, probes: dict | None = None, sfx: str = "", grid: Grid | None = None,
          vdd: float = VDD, clk: Clock = CLOCK) -> tuple[list[str], list[str]]:
    """meas statements and the names echoed per sample. ff = '': probes are full node
    paths; sfx: appended to the bench signals (q, err, errout) and to every name."""
    p = {k: (f"{ff}.{v}" if ff else v) for k, v in (probes or PROBES).items()}
    m: list[str] = []
    names: list[str] = []
    ev = events(grid or pilot_grid(clk))
    before = 0.12 * clk.period           # 0.3 ns at 2.5 ns: sampling point before a rise

    def add(name, stmt):
        name += sfx
        stmt = re.sub(r"v\((q|err|errout)\)", lambda mm: f"v({mm.group(1)}{sfx})", stmt)
        m.append(f"meas tran {name} {stmt}")
        names.append(name)

    # characterisation on the first early pair (N rises at the clock, then falls)
    for e in ev[:2]:
        tr = rise_at(e.cycle, clk)
        td = f"td={tr - before:.4f}n"
        s = "r" if e.rising else "f"
        add(f"clk_{s}", f"when v(clk)={vdd / 2:.4f} rise=1 {td}")
        add(f"dcf_{s}", f"when v({p['dc']})={vdd / 2:.4f} fall=1 {td}")
        add(f"dcr_{s}", f"when v({p['dc']})={vdd / 2:.4f} rise=1 {td}")
        add(f"dcr20_{s}", f"when v({p['dc']})={0.2 * vdd:.4f} rise=1 {td}")
        add(f"dcr90_{s}", f"when v({p['dc']})={0.9 * vdd:.4f} rise=1 {td}")
        add(f"n_{s}", f"when v({p['n']})={vdd / 2:.4f} cross=1 {td}")
        late = p["td_end_r"] if e.rising else p["td_end_f"]
        add(f"tde_{s}", f"when v({late})={0.2 * vdd:.4f} fall=1 {td}")
        meta = p["md_end_r"] if e.rising else p["md_end_f"]
        add(f"tdm_{s}", f"when v({meta})={0.2 * vdd:.4f} fall=1 {td}")
    # latch D -> NB delay (transparent) on the late pair nearest the middle of the CLK high
    # time: surely while the latch is open, even when the grid's edges lie outside it
    lates = [x for x in ev if x.kind == "late"]
    mid = min((x.t for x in lates), key=lambda t: abs(t - clk.high / 2), default=None)
    for e in [x for x in lates if x.t == mid]:
        t50 = rise_at(e.cycle, clk) + e.t
        s = "r" if e.rising else "f"
        add(f"dnb_{s}", f"when v({p['nb']})={vdd / 2:.4f} cross=1 td={t50 - 0.02:.4f}n")
        names.append(f"dnb0_{s}{sfx}")
        m.append(f"let dnb0_{s}{sfx} = {t50 * 1e-9:.6e}")
    # per event: ERR_OUT next cycle, raw ERR before next rise, Q at end of cycle
    for e in ev:
        nxt = rise_at(e.cycle + 1, clk)
        add(f"eo{e.cycle}", f"find v(errout) at={nxt + clk.high:.4f}n")
        add(f"er{e.cycle}", f"find v(err) at={nxt - before:.4f}n")
        add(f"q{e.cycle}", f"find v(q) at={nxt - before:.4f}n")
    return m, names


# Supplies of every cell instance in the Razor benches (rails as sources, body = rail).
SUP = {"VPWR": "vpwr", "VGND": "0", "VPB": "vpwr", "VNB": "0"}


def bench_head(title: str, corner: "Condition | str", includes, temp: float | None = 25,
               clk: Clock = CLOCK) -> list[str]:
    """First lines of every Razor bench: models, temperature, scale, netlists, VPWR and CLK
    at the condition's VDD. `corner`: a Condition (its temperature wins over `temp`) or a
    model section at the reference VDD and `temp` (None: ngspice's default)."""
    c = condition(corner)
    if isinstance(corner, Condition) or corner in CONDITIONS:
        temp = c.temp
    incl = list(dict.fromkeys(str(Path(p).resolve()) for p in includes))
    # KLU: the direct solver for these benches' sparse matrices (the bank's 9 flops and 8
    # synchronisers: 12 % less CPU than ngspice's default Sparse 1.3, figures equal to 1e-13)
    return [f"* {title} @ {c.label if temp is not None else c.section}",
            spice.lib_line(c.section), ".option scale=1.0u klu",
            *([f".temp {temp:g}"] if temp is not None else []),
            *(f".include {p}" for p in incl),
            f"Vvpwr vpwr 0 {c.vdd}",
            f"Vclk clk 0 PULSE(0 {c.vdd} {clk.t0 - clk.slew / 2:.4f}n {clk.slew}n {clk.slew}n "
            f"{clk.high - clk.slew:.4f}n {clk.period}n)"]


CPU_SECONDS: dict[str, float] = {}   # work folder -> CPU seconds of its last ngspice run
REUSED: dict[str, bool] = {}         # work folder -> its last run's output was another caller's
                                     # (kitedge.spice.batch_once): its CPU was spent there


def run_ngspice(work: Path, name: str, text: str, once: bool = False) -> tuple[int, str, float]:
    """Write deck `name` into work and run `ngspice -b` there through kitedge.spice (one
    thread per run, its init file beside the deck, the thread count read while it runs).
    Standard output goes to work/ngspice.log, standard error to work/ngspice.err: in one
    file ngspice's unbuffered notes ("Note: Starting dynamic gmin stepping", printed at
    the operating point of a sample) landed in the middle of a buffered '@R' line and cut
    it (measured: ff_mm -40 C bank runs lost values). Returns (exit code,
    standard output followed by standard error, wall seconds); the process's own CPU
    seconds go to CPU_SECONDS[str(work)] (on a shared machine the wall time says more
    about the other users than about the bench). The run is bounded by its deck's work
    (samples, points), never by a clock; an ngspice killed by a signal raises
    spice.SpiceDied naming the deck, the folder and the signal."""
    r = (spice.batch_once if once else spice.batch)(work, name, text)
    CPU_SECONDS[str(work)] = r.cpu_s
    REUSED[str(work)] = r.reused
    return r.returncode, r.stdout + "\n" + r.stderr, r.wall_s


def deck(ff_netlist: Path, sync_netlist: Path, corner: "Condition | str", samples: int,
         first_seed: int = 1, ff_subckt: str = "kitedge_RZ2DFF",
         sync_subckt: str = "kitedge_ERRSYNC", probes: dict | None = None,
         extra: list[str] = (), tstep_ps: float | None = None, grid: Grid | None = None,
         clk: Clock = CLOCK, lets: dict[str, str] | None = None) -> tuple[str, list[str]]:
    """The Monte Carlo deck and the names its '@R' lines echo per sample. `extra`: netlist
    lines of the bench (a source, an `.ic`); `lets`: {name: vector expression} computed
    after each sample's transient and echoed with its measurements (OPEN_LETS)."""
    cond = condition(corner)
    grid = grid or pilot_grid(clk)
    ff_sub = _subckt_name(ff_netlist, ff_subckt)
    sy_sub = _subckt_name(sync_netlist, sync_subckt)
    sup = SUP
    tstop = rise_at(n_cycles(grid), clk)
    meas, names = _meas("xff", probes, grid=grid, vdd=cond.vdd, clk=clk)
    d = [*bench_head(f"razor_mc {ff_sub} -> {sy_sub}", cond, [ff_netlist, sync_netlist], clk=clk),
         f"Vd d 0 PWL({d_pwl(grid, cond.vdd, clk)})",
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
         f"  tran {tstep_ps or clk.tstep_ps:.4g}p {tstop:.4f}n",
         *("  " + x for x in meas)]
    for k, expr in (lets or {}).items():
        d.append(f"  let {k} = {expr}")
        names.append(k)
    for j in range(0, len(names), 60):        # ngspice's echo line length is limited
        d.append('  echo "@R $&run ' + " ".join(f"{n}=$&{n}" for n in names[j:j + 60]) + '"')
    d += ["  destroy all", "  let run = run + 1", "end", ".endc", ".end"]
    return "\n".join(d) + "\n", names


# ------------------------------------------------------------------ run + analysis

@dataclass
class Sample:
    seed: int
    v: dict[str, float | None]
    grid: "Grid | None" = None      # the events of its deck when they are not the result's
                                    # (a pilot's samples pooled with a main run's)


@dataclass
class CornerResult:
    corner: str                          # the condition's name (or a label given by a caller)
    samples: list[Sample]
    seconds: float
    stats: dict = field(default_factory=dict)
    counts: dict = field(default_factory=dict)
    failures: list[str] = field(default_factory=list)
    cond: Condition = TT
    grid: Grid | None = None
    clk: Clock = CLOCK
    pilot: dict = field(default_factory=dict)   # the pilot's stats, seconds, cpu, grid
    cpu: float = 0.0                             # CPU seconds of the main session
    reused: bool = False                         # ... spent by another caller (share.once)

    @property
    def false_errors(self) -> int:
        return self.counts.get("false", 0)

    @property
    def missed_errors(self) -> int:
        return self.counts.get("missed", 0)

    @property
    def window_empty(self) -> bool:
        return not self.stats.get("late_lo", math.inf) < self.stats.get("late_hi", -math.inf)

    @property
    def window_fo4(self) -> float:
        """Guarded window length in FO4 of the condition (fo4_of); -inf when empty."""
        if self.window_empty:
            return -math.inf
        return (self.stats["late_hi"] - self.stats["late_lo"]) / fo4_of(self.cond)

    @property
    def margin_sigmas(self) -> float:
        """False-error margin mean / sigma (worse direction per sample)."""
        m = self.stats.get("margin", {})
        if not m.get("n") or m["sigma"] <= 0:
            return math.nan
        return m["mean"] / m["sigma"]


class MeasureError(ToolError):
    """ngspice's '@R' measurement lines do not give every sample asked for, each once."""


# ngspice's own words for a `meas` it could not take, on standard output before the
# sample's '@R' lines (its variable is then undefined and `$&name` echoes nothing):
#   " meas tran dcr_r when v(xff.dc)=0.9000 rise=1 td=4.2000n failed!"
_MEAS_FAILED = re.compile(r"^\s*meas\s+\S+\s+(\S+)\s+(.*?)\s*failed!\s*$", re.I)
# a number as ngspice's `$&name` prints it (%g-like: 1.6, -0.000172329, 4.5922E-09)
_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def _event_measure(stmt: str) -> bool:
    """True for a measurement of an event (`when`, `trig`/`targ`): failing means the
    event never happened in this sample (no ERR rise, DC never back high), an outcome.
    A `find ... at=` fails only when its time lies outside the transient: a bench error."""
    s = f" {stmt.lower()} "
    return (" when " in s or " trig " in s) and " at=" not in s


def _parse(text: str, names: list[str], seeds: range) -> list[Sample]:
    """Samples from ngspice's output: the '@R seed name=value ...' lines (several lines
    per seed merge), exactly the seeds `seeds` (in any order), each giving every name of
    `names` once. A value is a number, or empty where that sample's `meas` of an event
    failed (ngspice printed 'meas ... NAME ... failed!' for it after the previous sample's
    lines): that sample's value is None, the event never happened. Anything else is a
    MeasureError naming the line: a value that is not a number, an empty value without
    its failed event measurement (a `let` that did not run, a `find ... at=` outside the
    transient), a name not asked for, a name given twice with two values, a seed outside
    `seeds`, a seed or a name missing, a probe naming a vector ngspice does not have."""
    want = set(names)
    out: dict[int, Sample] = {}
    given: dict[int, set] = {}
    pending: dict[str, str] = {}          # failed measurements since the last '@R' line
    failed: dict[str, str] = {}           # ... of the sample being read
    last = None
    for n, ln in enumerate(text.splitlines(), 1):
        if "no such vector" in ln.lower():
            raise MeasureError(f"ngspice output line {n}: {ln.strip()!r} (a probe that names "
                               f"no node of the bench)")
        m = _MEAS_FAILED.match(ln)
        if m:
            pending[m.group(1).lower()] = m.group(2)
            continue
        if not ln.startswith("@R "):
            continue
        f = ln.split()
        if len(f) < 2 or not _NUMBER.fullmatch(f[1]) or not float(f[1]).is_integer():
            raise MeasureError(f"ngspice output line {n}: {ln[:160]!r}: no seed after '@R'")
        seed = int(float(f[1]))
        if seed not in seeds:
            raise MeasureError(f"ngspice output line {n}: seed {seed} outside the seeds asked "
                               f"for ({seeds.start}..{seeds.stop - 1})")
        if seed != last:
            if seed in out:
                raise MeasureError(f"ngspice output line {n}: seed {seed} again after other "
                                   f"seeds")
            failed = {}
        failed.update(pending)
        pending = {}
        last = seed
        s = out.setdefault(seed, Sample(seed, {k: None for k in names}))
        got = given.setdefault(seed, set())
        for tok in f[2:]:
            k, eq, val = tok.partition("=")
            if not eq or k not in want:
                raise MeasureError(f"ngspice output line {n}: {tok!r} is not one of the "
                                   f"measurements asked for (seed {seed})")
            if val:
                if not _NUMBER.fullmatch(val):
                    raise MeasureError(f"ngspice output line {n}: seed {seed} {k}={val!r} is "
                                       f"not a number")
                v = float(val)
            elif k.lower() in failed and _event_measure(failed[k.lower()]):
                v = None
            else:
                raise MeasureError(f"ngspice output line {n}: seed {seed} {k} has no value "
                                   f"and ngspice reported no failed event measurement of it")
            if k in got and s.v[k] != v:
                raise MeasureError(f"ngspice output line {n}: seed {seed} {k}={val!r}, "
                                   f"given before as {s.v[k]!r}")
            got.add(k)
            s.v[k] = v
    lost = sorted(set(seeds) - set(out))
    if lost:
        raise MeasureError(f"{len(out)} of {len(seeds)} samples in ngspice's output; no '@R' "
                           f"line for seed(s) {', '.join(map(str, lost[:10]))}"
                           f"{' ...' if len(lost) > 10 else ''}")
    for seed, got in given.items():
        miss = [k for k in names if k not in got]
        if miss:
            raise MeasureError(f"seed {seed}: {len(miss)} measurement(s) never echoed, e.g. "
                               f"{', '.join(miss[:5])}")
    return [out[k] for k in sorted(out)]


def _session(work: Path, text: str, names: list[str], samples: int,
             what: str, first_seed: int = 1) -> tuple[list[Sample], float, float]:
    """Run one MC deck (seeds first_seed .. first_seed + samples - 1); (samples, wall
    seconds, CPU seconds). A non-zero exit or output that does not give every sample is a
    ToolError naming the log."""
    rc, out, secs = run_ngspice(work, "mc.sp", text, once=True)
    if rc != 0:
        raise ToolError(f"ngspice {what}: {spice.exit_text(rc)}, see {work / 'ngspice.log'}")
    try:
        res = _parse(out, names, range(first_seed, first_seed + samples))
    except MeasureError as e:
        raise MeasureError(f"ngspice {what} ({work / 'ngspice.log'}): {e}") from None
    return res, secs, CPU_SECONDS[str(work)]


def pilot(corner: "Condition | str", ff_netlist: Path, sync_netlist: Path, work: Path,
          ff_subckt: str = "kitedge_RZ2DFF", probes: dict | None = None, extra: list[str] = (),
          clk: Clock = CLOCK, samples: int = PILOT_SAMPLES, tstep_ps: float | None = None,
          borrow: bool = False) -> dict:
    """Short run (pilot_grid) of `samples` mismatch samples: the measured spread that
    places the main run's late grid. Returns {'stats', 'seconds', 'grid'}."""
    cond = condition(corner)
    g = pilot_grid(clk)
    text, names = deck(Path(ff_netlist), Path(sync_netlist), cond, samples, 1, ff_subckt,
                       probes=probes, extra=extra, grid=g, clk=clk, tstep_ps=tstep_ps)
    res, secs, cpu = _session(Path(work).resolve(), text, names, samples, f"pilot {cond.name}")
    r = analyse(CornerResult(cond.name, res, secs, cond=cond, grid=g, clk=clk))
    return {"stats": r.stats, "seconds": secs, "cpu": cpu, "grid": plan_grid(r.stats, clk, borrow),
            "reused": REUSED.get(str(Path(work).resolve()), False)}


def run_corner(corner: "Condition | str", samples: int, ff_netlist: Path = FF_NETLIST,
               sync_netlist: Path = SYNC_NETLIST, work: Path | None = None,
               first_seed: int = 1, ff_subckt: str = "kitedge_RZ2DFF",
               probes: dict | None = None, extra: list[str] = (),
               tstep_ps: float | None = None, grid: Grid | None = None,
               clk: Clock = CLOCK, pilot_samples: int = PILOT_SAMPLES,
               borrow: bool = False) -> CornerResult:
    """One condition: the pilot (unless a grid is given), then the main run."""
    cond = condition(corner)
    work = Path(work or BUILD / "razor_mc" / f"{Path(ff_netlist).stem}_{cond.name}").resolve()
    pil = {}
    if grid is None:
        pil = pilot(cond, ff_netlist, sync_netlist, work / "pilot", ff_subckt, probes, extra, clk,
                    pilot_samples, tstep_ps, borrow)
        grid = pil["grid"]
    text, names = deck(Path(ff_netlist), Path(sync_netlist), cond, samples, first_seed,
                       ff_subckt=ff_subckt, probes=probes, extra=extra, tstep_ps=tstep_ps,
                       grid=grid, clk=clk)
    res, secs, cpu = _session(work, text, names, samples, f"MC {cond.name}", first_seed)
    return analyse(CornerResult(cond.name, res, secs, cond=cond, grid=grid, clk=clk, pilot=pil,
                                cpu=cpu, reused=REUSED.get(str(work), False)))


def _st(xs: list[float]) -> dict:
    xs = [x for x in xs if x is not None and math.isfinite(x)]
    if not xs:
        return {"n": 0}
    return {"n": len(xs), "mean": statistics.fmean(xs),
            "sigma": statistics.stdev(xs) if len(xs) > 1 else 0.0,
            "min": min(xs), "max": max(xs)}


def _lvl(v: float | None, vdd: float = VDD) -> int | None:
    if v is None:
        return None
    return 1 if v > 0.9 * vdd else 0 if v < 0.1 * vdd else None


def td_end(v: dict, d: str) -> float:
    """The end of the detector's response to N moving at the clock (direction d, r / f):
    the later of the pulse stack's end (tde) and the metastability stack's end (tdm)."""
    return max(v[f"tde_{d}"], v[f"tdm_{d}"])


def analyse(r: CornerResult) -> CornerResult:
    ns = 1e9
    vdd, clk, grid = r.cond.vdd, r.clk, r.grid or pilot_grid(r.clk)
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
                per["tdend"].append((td_end(v, d) - c) * ns)
            mr = (v["dcr20_r"] - td_end(v, "r")) * ns
            mf = (v["dcr20_f"] - td_end(v, "f")) * ns
            per["margin_r"].append(mr)
            per["margin_f"].append(mf)
            per["margin"].append(min(mr, mf))
            per["dnb"].append(max(v["dnb_r"] - v["dnb0_r"], v["dnb_f"] - v["dnb0_f"]) * ns)
        except TypeError:
            r.failures.append(f"seed {s.seed}: characterisation measurement missing")
    r.stats = {k: _st(x) for k, x in per.items()}
    late_lo, late_hi = guarded_window(r.stats, clk)
    dnb = r.stats["dnb"]
    setup = dnb["mean"] + K_SIGMA * dnb["sigma"] if dnb["n"] else math.inf
    r.stats["late_lo"], r.stats["late_hi"], r.stats["latch_setup"] = late_lo, late_hi, setup
    grids = [grid] + [s.grid for s in r.samples if s.grid is not None and s.grid != grid]
    r.stats["late_inside"] = sorted({t for g in grids for t in g.late if late_lo <= t <= late_hi})
    c = {"early": 0, "false": 0, "q_early_bad": 0, "late_checked": 0, "missed": 0,
         "q_late_bad": 0, "late_edge": 0, "late_edge_flagged": 0, "borrow": 0,
         "borrow_flagged": 0, "q_borrow_bad": 0, "raw_err_mismatch": 0,
         "late_checked_rise": 0, "late_checked_fall": 0}
    for s in r.samples:
        for e in events(s.grid or grid):
            eo, er, q = (_lvl(s.v[f"eo{e.cycle}"], vdd), _lvl(s.v[f"er{e.cycle}"], vdd),
                         _lvl(s.v[f"q{e.cycle}"], vdd))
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
                c["late_checked_rise" if e.rising else "late_checked_fall"] += 1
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


def run(samples: "int | dict[str, int]" = 200, corners=CI_CONDITIONS, ff_netlist: Path | None = None,
        sync_netlist: Path | None = None, tag: str | None = None,
        ff_subckt: str = "kitedge_RZ2DFF", probes: dict | None = None,
        extra: list[str] = (), clk: Clock | None = None, grid: Grid | None = None,
        jobs: int | None = None, borrow: bool = False) -> dict[str, CornerResult]:
    """One ngspice session per condition (after its pilot), conditions in parallel
    (`jobs` at a time, default all), each at its FO4-scaled clock (clock_for) unless a
    clock is given. Without netlists: the Magic-extracted ones (extracted_netlists()).
    `samples`: one count for every condition, or {condition name: count} (CI_SAMPLES)."""
    if ff_netlist is None:
        nl = extracted_netlists()
        ff_netlist, probes = nl.ff, nl.probes
        sync_netlist = sync_netlist or nl.sync
    sync_netlist = sync_netlist or SYNC_NETLIST
    tag = tag or Path(ff_netlist).stem
    conds = [condition(c) for c in corners]
    with ThreadPoolExecutor(jobs or len(conds)) as ex:
        futs = {c.name: ex.submit(run_corner, c, samples[c.name] if isinstance(samples, dict) else samples,
                                  ff_netlist, sync_netlist,
                                  BUILD / "razor_mc" / f"{tag}_{c.name}", 1, ff_subckt, probes,
                                  extra, None, grid, clk or clock_for(c), PILOT_SAMPLES, borrow)
                for c in conds}
        return {c: f.result() for c, f in futs.items()}


# ------------------------------------------------------------------ FO4

def fo4(inv: Path, corner: "Condition | str" = TT, work: Path | None = None) -> float:
    """FO4 delay (ns) of an inverter netlist (our extracted INV_X1) at a condition's process
    corner WITHOUT mismatch (tt_mm -> tt), temperature and VDD: a chain of four, each stage
    loaded by three more copies (fan-out 4); mean of the rise and fall 50 %-50 % delays of
    the third stage (input and output edges shaped by the chain itself)."""
    cond = condition(corner)
    work = Path(work or BUILD / "razor_mc" / f"fo4_{cond.name}").resolve()
    sub = _subckt_name(inv, "kitedge_INV_X1")
    ports = subckt_ports(inv, sub)

    def inst(name, a, y):
        m = {"A": a, "Y": y, "VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
        return f"X{name} {' '.join(m[p.upper()] for p in ports)} {sub}"
    v, h = cond.vdd, cond.vdd / 2
    for scale in (1, 6, 36):        # pulse and step grow until the chain's edges fit
        w = 8 * scale
        L = [f"* FO4 @ {cond.nominal}, {cond.temp:g} C, {v:.2f} V",
             spice.lib_line(cond.nominal),
             ".option scale=1.0u", f".temp {cond.temp:g}", f".include {Path(inv).resolve()}",
             f"Vdd vdd 0 {v}", f"Vin in 0 PULSE(0 {v} 1n 0.05n 0.05n {w}n {2 * w}n)"]
        stages = ["in", "s1", "s2", "s3", "s4"]
        for k in range(4):
            L.append(inst(f"m{k}", stages[k], stages[k + 1]))
            for j in range(3):                      # three more loads: fan-out 4
                L.append(inst(f"l{k}_{j}", stages[k + 1], f"dummy{k}_{j}"))
        L += [".control", f"tran {2 * scale}p {2 * w + 1}n",
              f"meas tran tf when v(s3)={h:.4f} fall=1", f"meas tran t2f when v(s2)={h:.4f} rise=1",
              f"meas tran tr when v(s3)={h:.4f} rise=1", f"meas tran t2r when v(s2)={h:.4f} fall=1",
              'echo "@R 0 tf=$&tf t2f=$&t2f tr=$&tr t2r=$&t2r"', ".endc", ".end"]
        rc, out, _ = run_ngspice(work, "fo4.sp", "\n".join(L) + "\n")
        if rc != 0:
            raise ToolError(f"FO4 bench at {cond.label}: ngspice {spice.exit_text(rc)}, "
                            f"see {work / 'ngspice.log'}")
        s = _parse(out, ["tf", "t2f", "tr", "t2r"], range(1))
        if s and all(x is not None for x in s[0].v.values()) and s[0].v["tr"] > (w + 1) * 1e-9:
            break
    else:
        raise ToolError(f"FO4 bench at {cond.label}: no delay measured, see {work / 'ngspice.log'}")
    d = s[0].v
    return ((d["tf"] - d["t2f"]) + (d["tr"] - d["t2r"])) / 2 * 1e9


_FO4: dict[tuple, float] = {}
_FO4_LOCK = threading.Lock()


def fo4_of(corner: "Condition | str") -> float:
    """THE FO4 figure (ns) of every Razor bench: fo4() of our Magic-extracted INV_X1 (with
    parasitic C, extracted once per process) at the condition's process corner without
    mismatch, temperature and VDD. Every bench that scales a clock or reports a window in
    FO4 takes it from here, so they all measure it the same way."""
    cond = condition(corner)
    key = (cond.nominal, cond.temp, cond.vdd)
    # the extraction and the bench folder carry the process id: the Liberty's
    # characterization asks for it from several worker processes at once (one layout
    # gives one netlist, so every process measures the same figure)
    pid = os.getpid()
    with _FO4_LOCK:
        if key not in _FO4:
            if "inv" not in _FO4_INV:
                from .signoff import extract
                _FO4_INV["inv"] = extract("INV_X1", parasitics=True, tag=f"fo4_{pid}")
            name = f"{cond.nominal}_{cond.name.split('_', 2)[-1]}"
            _FO4[key] = fo4(_FO4_INV["inv"], cond, BUILD / "razor_mc" / "fo4" / str(pid) / name)
        return _FO4[key]


_FO4_INV: dict[str, Path] = {}


def clock_for(corner: "Condition | str", ref: Clock = CLOCK) -> Clock:
    """The condition's clock: the reference clock (2.5 ns, 50 %, at tt 25 C 1.8 V) scaled by
    FO4(condition) / FO4(tt, 25 C, 1.8 V), same duty cycle (issue 19: a Razor flop runs at
    the clock its logic allows at that condition, not at a margined fixed clock)."""
    return ref.scaled(fo4_of(corner) / fo4_of(TT))


# ------------------------------------------------------------------ report

def _fmt(st: dict, unit: str = "ns", k: int = 3) -> str:
    if not st.get("n"):
        return "n/a"
    return (f"{st['mean']:.{k}f} / {st['sigma']:.{k}f} / {st['min']:.{k}f} / "
            f"{st['max']:.{k}f}")


def _t(x: float) -> str:
    return f"{x:.3f}" if math.isfinite(x) else "n/a"


def window_rows(results: dict[str, CornerResult], fo4s: dict | None = None) -> list[str]:
    """The guarded-window and margin table (shared by the MC and the voltage-sweep reports)."""
    rs = list(results.values())
    L = ["| | " + " | ".join(r.cond.label for r in rs) + " |", "|---|" + "---|" * len(rs)]

    def row(label, f):
        L.append(f"| {label} | " + " | ".join(f(r) for r in rs) + " |")
    row("CLK period / high, ns", lambda r: f"{r.clk.period:.3f} / {r.clk.high:.3f}")
    row(f"guarded window opens (DC 90 % mean + {K_SIGMA:g} sigma), ns",
        lambda r: _t(r.stats["late_lo"]))
    row(f"latch setup at CLK fall (D->NB mean + {K_SIGMA:g} sigma), ns",
        lambda r: _t(r.stats["latch_setup"]))
    row("guarded window closes (CLK fall - latch setup), ns", lambda r: _t(r.stats["late_hi"]))
    row("guarded window length, ns",
        lambda r: "EMPTY" if r.window_empty else _t(r.stats["late_hi"] - r.stats["late_lo"]))
    if fo4s:
        row("FO4 of our INV_X1 (nominal corner), ps", lambda r: f"{fo4s[r.corner] * 1000:.1f}")
        row("window CLK fall - DC 50 % rise, FO4",
            lambda r: (f"{(r.clk.high - r.stats['dcr']['mean']) / fo4s[r.corner]:.1f}"
                       if r.stats["dcr"].get("n") else "n/a"))
        row("guarded window, FO4",
            lambda r: "EMPTY" if r.window_empty else
            f"{(r.stats['late_hi'] - r.stats['late_lo']) / fo4s[r.corner]:.1f}")
    row("pilot's estimate of the window, ns", lambda r: r.grid.note.replace("pilot window ", "")
        if r.grid and r.grid.note else "given grid")
    row("late grid (D after CLK rise), ns", lambda r: ", ".join(f"{t:g}" for t in r.grid.late))
    row("late times inside the guarded window", lambda r: ", ".join(
        f"{t:g}" for t in r.stats["late_inside"]) or "none")
    row("false-error margin mean / sigma / min, ns", lambda r: (
        f"{r.stats['margin']['mean']:.3f} / {r.stats['margin']['sigma']:.3f} / "
        f"{r.stats['margin']['min']:.3f}" if r.stats["margin"].get("n") else "n/a"))
    row("false-error margin mean / sigma (aim >= 6)", lambda r: f"{r.margin_sigmas:.1f}")
    return L


def report(results: dict[str, CornerResult], cmd: str, fault: dict | None = None,
           nl: Netlists | None = None, wall: float | None = None, notes: list[str] = (),
           fo4s: dict | None = None) -> str:
    nl = nl or schematic_netlists()
    sch = schematic_netlists().counts
    n_ff, n_ffs, n_dcg, n_sync = (nl.counts[c] for c in ("RZ2DFF", "RZ2DFFS", "DCGEN", "ERRSYNC"))
    wall_s = f"Wall time {wall / 60:.1f} min. " if wall else ""
    rs = list(results.values())
    heads = " | ".join(r.cond.label for r in rs)
    clk = rs[0].clk
    L = ["# Razor II flip-flop Monte Carlo (kitedge_RZ2DFF -> kitedge_ERRSYNC)", "",
         f"{wall_s}Command: `{cmd}`", "",
         "Generated by `kitedge/checks/razor_mc.py` (see its docstring for the method). "
         f"Netlists: {nl.source} ({nl.ff.name}, {nl.sync.name}). "
         f"Conditions (model section, temperature, VDD): {'; '.join(r.cond.label for r in rs)}"
         " (table `CONDITIONS` in razor_mc; every level follows the condition's VDD). "
         + ("CLK at each condition's FO4-scaled clock (clock_for: 2.5 ns x FO4 / FO4 at tt "
            "25 C 1.8 V, 50 % duty; setup, borrowing offsets and the 20 ps transient step "
            "scale with it: the periods in the window table); "
            if len({r.clk for r in rs}) > 1 else
            f"CLK period {clk.period} ns, high {clk.high} ns at every condition; ")
         + f"slews {clk.slew} ns; Q and ERR_OUT "
         f"loaded {LOAD_Q_FF} fF, ERR {LOAD_ERR_FF} fF + ERRSYNC. Mismatch sample N = "
         "`setseed N` + `reset` in one ngspice session per condition.", "",
         "## Design and timing contract", "",
         "- RZ2DFF = local clock inverter (2) + positive latch (TG, storage inverter, "
         "clocked keeper, output inverter: 10) + DC generator (CLK -> three stacked "
         "inverters -> inverter -> stacked inverter -> NAND with CLK: 22) + transition detector (3-inverter chain from NB, two 2-high "
         "pulse stacks (N, X2) / (NB, X3), DC footer, DC precharge, keeper inverter + full "
         "keeper, ERR output inverter: 18). RZ2DFFS = the same without the DC generator, "
         "DC a pin; DCGEN = the same DC generator with a stronger tail and a three-finger "
         "NAND for up to 8 RZ2DFFS.",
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
         "## Transistor counts (counted in the netlists simulated here; any condition)", "",
         "| cell | devices (these netlists) | hand schematic | paper (Razor II, ISSCC 2008) |",
         "|---|---|---|---|",
         f"| RZ2DFF (own DC generator) | {n_ff} | {sch['RZ2DFF']} | 47 |",
         f"| RZ2DFFS (shared DC) | {n_ffs} | {sch['RZ2DFFS']} | 39 |",
         f"| DCGEN (shared, drives up to 8 RZ2DFFS) | {n_dcg} | {sch['DCGEN']} | - |",
         f"| ERRSYNC | {n_sync} | {sch['ERRSYNC']} | - |", "",
         "## Timing spread (mean / sigma / min / max, ns, relative to CLK rising 50 %)", "",
         "| quantity | " + heads + " |",
         "|---|" + "---|" * len(rs)]
    rows = [("DC low-pulse width (50 %-50 %)", "width"),
            ("DC falls (50 %)", "dcf"), ("DC rises (50 %) = window opens", "dcr"),
            ("DC rises (90 %)", "dc90"),
            ("TD response end (pulse-stack gate < 20 % VDD)", "tdend"),
            ("false-error margin: DC 20 % rise - TD end (worse dir.)", "margin"),
            ("  margin, N rising at the clock", "margin_r"),
            ("  margin, N falling at the clock", "margin_f"),
            ("latch D -> NB delay (transparent)", "dnb")]
    for label, k in rows:
        L.append(f"| {label} | " + " | ".join(_fmt(r.stats[k]) for r in rs) + " |")
    L += ["", "## Window, guards and false-error margin (derived from the spread above)", "",
          *window_rows(results, fo4s)]
    L += ["", "## Results", "", "| | " + heads + " |", "|---|" + "---|" * len(rs)]
    crow = [("samples", None), ("CPU seconds, pilot + main session", None),
            ("early-data events", "early"), ("FALSE errors", "false"),
            ("early Q wrong", "q_early_bad"),
            ("late events checked (inside guarded window)", "late_checked"),
            ("MISSED errors", "missed"), ("late Q wrong", "q_late_bad"),
            ("raw ERR disagreeing with ERR_OUT expectation", "raw_err_mismatch"),
            ("late-grid events outside guarded window (not asserted)", "late_edge"),
            ("  of which flagged", "late_edge_flagged"),
            (f"borrowing events (D {', '.join(map(str, BORROW_NS))} ns x the clock's FO4 scale "
             "after CLK rise)", "borrow"),
            ("  of which flagged (expected 0)", "borrow_flagged"),
            ("  borrowing Q wrong", "q_borrow_bad")]
    for label, k in crow:
        if k is None:
            vals = [str(len(r.samples)) if "samples" in label else
                    f"{r.pilot.get('cpu', 0):.0f} + {r.cpu:.0f}" for r in rs]
        else:
            vals = [str(r.counts[k]) for r in rs]
        L.append(f"| {label} | " + " | ".join(vals) + " |")
    if fault:
        L += ["", *fault_section(fault)]
    L += ["", *ci_counts_section(results)]
    fails = [f for r in rs for f in r.failures]
    if fails:
        L += ["", "## Failures (first 30)", ""] + [f"- {f}" for f in fails[:30]]
    return "\n".join(L) + "\n"


def failure_rate_bound(n: int) -> float:
    """The per-sample failure rate that 0 failures in n samples excludes at 95 % confidence:
    1 - 0.05^(1/n) (about 3 / n, the rule of three)."""
    return 1 - 0.05 ** (1 / n)


def sigma_rel_se(n: int) -> float:
    """Relative standard error of a sigma estimated from n samples (about 1/sqrt(2 (n - 1)))."""
    return 1 / math.sqrt(2 * (n - 1))


def ci_counts_section(results: dict[str, CornerResult] | None = None) -> list[str]:
    """What the CI sample counts (CI_SAMPLES, issue 34) can show at each condition: the failure
    rate 0 failures excludes, the margin's uncertainty in sigma at this report's margin, and
    whether the 6-sigma gate is decided at that count (the margin more than two standard
    errors from 6)."""
    L = ["## What the CI counts can show", "",
         "`make test` runs the Monte Carlo at the counts below (`razor_mc.CI_SAMPLES`: 200 at the two "
         "conditions the use case names, 50 at the other four; fixed in the code). Zero failures in n "
         "samples excludes a per-sample failure rate above 1 - 0.05^(1/n) at 95 % confidence (about "
         "3 / n). A sigma estimated from n samples has a relative standard error of about 1 / sqrt(2 "
         "(n - 1)), so a margin of m sigma is known to about +- m / sqrt(2 (n - 1)); the guarded "
         "window's 4-sigma guards move by 4 x that fraction of a sigma. The margin column is this "
         "report's (its own sample count); the gate (>= 6 sigma) is decided at the CI count where "
         "the margin lies more than two of those standard errors from 6.", "",
         "| condition | CI samples | failure rate 0 failures excludes (95 %) | sigma known to (1 s.e.) "
         "| this report's margin, sigma | +- 2 s.e. at the CI count | 6-sigma gate decided at the CI count |",
         "|---|---|---|---|---|---|---|"]
    for name, n in CI_SAMPLES.items():
        r = (results or {}).get(name)
        m = r.margin_sigmas if r is not None else math.nan
        se = sigma_rel_se(n)
        if math.isfinite(m):
            band = 2 * m * se
            dec = "yes" if abs(m - 6) > band else "NO: within two standard errors of 6"
            ms, bs = f"{m:.1f}", f"{m - band:.1f} .. {m + band:.1f}"
        else:
            ms, bs, dec = "not in this run", "—", "—"
        L.append(f"| {CONDITIONS[name].label} | {n} | {failure_rate_bound(n) * 100:.1f} % | "
                 f"{se * 100:.0f} % | {ms} | {bs} | {dec} |")
    return L


def verdict(r: CornerResult) -> list[str]:
    """What is wrong with one condition's result ([] = correct): the acceptance the tests
    assert, in words."""
    bad = []
    if r.window_empty:
        bad.append(f"guarded window EMPTY at {r.cond.label} (opens {_t(r.stats['late_lo'])}, "
                   f"closes {_t(r.stats['late_hi'])} ns)")
    if len(r.stats.get("late_inside", [])) < 2:
        bad.append(f"{len(r.stats.get('late_inside', []))} late times inside the guarded "
                   f"window at {r.cond.label} (need >= 2 per direction)")
    for k, what in (("false", "false errors"), ("missed", "missed errors"),
                    ("q_early_bad", "early Q wrong"), ("q_late_bad", "late Q wrong")):
        if r.counts.get(k):
            bad.append(f"{r.counts[k]} {what} at {r.cond.label}")
    if r.failures and not bad:
        bad.append(f"{len(r.failures)} failures at {r.cond.label}: {r.failures[0]}")
    return bad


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
    ap.add_argument("--conditions", nargs="+", default=list(CI_CONDITIONS),
                    help=f"names from CONDITIONS ({', '.join(CONDITIONS)})")
    ap.add_argument("--fixed-clock", action="store_true",
                    help="every condition at the 2.5 ns / 50 %% reference clock (issue 10's "
                         "figures) instead of its FO4-scaled clock")
    ap.add_argument("--fault-samples", type=int, default=FAULT_SAMPLES,
                    help="samples per start of the planted layout fault (0: leave it out)")
    ap.add_argument("--fault-only", action="store_true",
                    help="only the planted layout fault; with --report, replace that section "
                         "of the existing report")
    ap.add_argument("--report", type=Path, help="write a Markdown report here")
    a = ap.parse_args(argv)
    t0 = time.time()
    cmd = "python -m kitedge.checks.razor_mc " + " ".join(sys.argv[1:] if argv is None else argv)
    if a.fault_only:
        return fault_main(a.fault_samples, a.report, cmd.strip())
    if a.schematics:
        nl = schematic_netlists()
    else:
        nl = extracted_netlists(composite=True if a.composite else None)
    if a.netlist:
        nl.ff, nl.probes = a.netlist, dict(PROBES)
        nl.source = f"given ({a.netlist.name})"
    if a.sync_netlist:
        nl.sync = a.sync_netlist
    res = run(a.samples, tuple(a.conditions), nl.ff, nl.sync, ff_subckt=a.subckt,
              probes=nl.probes, tag="mc_" + nl.ff.stem + ("_fixed" if a.fixed_clock else ""),
              clk=CLOCK if a.fixed_clock else None, borrow=True)
    fo4s = {c: fo4_of(r.cond) for c, r in res.items()}
    fault = None
    if a.fault_samples:
        fault = run_layout_fault(a.fault_samples)
    text = report(res, cmd, fault, nl, time.time() - t0, fo4s=fo4s)
    print(text)
    if a.report:
        a.report.parent.mkdir(parents=True, exist_ok=True)
        a.report.write_text(text)
    bad = [b for r in res.values() for b in verdict(r)]
    if fault:
        bad += fault_failures(fault)
    for b in bad:
        print("FAIL:", b, file=sys.stderr)
    return 1 if bad else 0


def fault_failures(fault: dict) -> list[str]:
    """The planted layout fault's verdict as failures ([] = the open cut fails loud)."""
    v, why = open_cut_verdict(fault["starts"], fault["cond"].vdd)
    if v == "fails loud":
        return []
    return [f"planted layout fault, the cut as an open: {v}"] + [f"  {x}" for x in why]


def fault_main(samples: int, out: Path | None, cmd: str) -> int:
    """--fault-only: the planted layout fault alone; its section printed, and spliced into
    the report `out` (which must exist and hold one such section) with the command and
    commit that made it."""
    import sys
    from ..timing import git_commit
    if samples < 1:
        print("FAIL: --fault-only with no samples", file=sys.stderr)
        return 1
    if out is not None and not out.exists():
        print(f"FAIL: {out}: no report to splice the planted-fault section into", file=sys.stderr)
        return 1
    fault = run_layout_fault(samples)
    sec = fault_section(fault, cmd, git_commit())
    print("\n".join(sec))
    if out is not None:
        out.write_text(splice_fault_section(out.read_text(), sec))
    bad = fault_failures(fault)
    for b in bad:
        print("FAIL:", b, file=sys.stderr)
    return 1 if bad else 0


# ------------------------------------------------------------------ the layout fault as an open

# The planted layout fault (plant_dc_cut_layout) is simulated as an OPEN: the detector's side
# of the cut (FAULT_NODE) is a bench node with no source and no element of the bench's own,
# its only coupling the extracted netlist's, started by `.ic` at each of these fractions of
# the condition's VDD (specification: at least five starting voltages between the rails;
# shortfall row dc-cut-fails-loud).
OPEN_STARTS = (0.0, 0.25, 0.5, 0.75, 1.0)
# A start is applied when v(FAULT_NODE) at the first time point (t = 0, the operating point
# the transient starts from) lies within this of its `.ic` value. ngspice holds an `.ic` node
# at its value while it solves that point (measured: every sample of every start at exactly
# its value, printed to 6 digits); without the `.ic` the open node settles where ngspice's
# fall-back "transient op" leaves it (measured: 0.72 V at tt_mm 1.8 V, 0.27 V from the
# nearest start), so a start it did not apply is seen.
OPEN_IC_TOL_V = 1e-3
# make mc: mismatch samples per start (seeds 1..n at every start); CI runs its own count
# (tests/test_razor_ext.py). Sessions at a time: the machine's share for this bench.
FAULT_SAMPLES = 50
FAULT_JOBS = 3
# v(FAULT_NODE) read per sample (deck `lets`): time of the first point, the value there,
# min / max over the transient, the value at its last point.
_VOPEN = f"v({FAULT_NODE.lower()})"
OPEN_LETS = {"dctd_t0": "time[0]", "dctd0": f"{_VOPEN}[0]", "dctdmin": f"vecmin({_VOPEN})",
             "dctdmax": f"vecmax({_VOPEN})", "dctdend": f"{_VOPEN}[length({_VOPEN})-1]"}


@dataclass
class OpenStart:
    """One starting voltage of the open cut node: the fraction of VDD asked for, the `.ic`
    value written into its deck (V), and its Monte Carlo result (each sample carries the
    OPEN_LETS values)."""
    frac: float
    volts: float
    result: "CornerResult | None"

    @property
    def label(self) -> str:
        return f"start {self.frac:g} x VDD ({self.volts:.4g} V)"


def open_deck(ff_netlist: Path, sync_netlist: Path, cond: Condition, samples: int, volts: float,
              grid: Grid, clk: Clock) -> tuple[str, list[str]]:
    """The Monte Carlo deck of one start: the flop's FAULT_NODE port on bench node dctd, an
    `.ic` on it and nothing else; OPEN_LETS read per sample."""
    node = FAULT_NODE.lower()
    return deck(ff_netlist, sync_netlist, cond, samples, 1, probes=dict(PROBES),
                extra=[f".ic v({node})={volts:.6g}"], grid=grid, clk=clk, lets=OPEN_LETS)


def open_deck_problems(text: str, volts: float, node: str = FAULT_NODE.lower()) -> list[str]:
    """What keeps a deck from modelling the cut as an open started at `volts` ([] = it
    does): the flop instance must carry the node; no other element may touch it (a source,
    a resistor, a capacitor of the bench's own); exactly one `.ic` of it, at `volts`; no
    `.nodeset` of it."""
    net = text.split("\n.control", 1)[0].replace("\n+", " ")
    bad, on_ff, ics = [], False, []
    for ln in net.splitlines():
        tok = ln.split()
        if not tok or tok[0].startswith("*"):
            continue
        low = ln.lower()
        if tok[0].lower() in (".ic", ".nodeset"):
            for m in re.finditer(r"v\(\s*([^)\s]+)\s*\)\s*=\s*(\S+)", low):
                if m.group(1) == node:
                    if tok[0].lower() == ".nodeset":
                        bad.append(f"a .nodeset of {node}: {ln.strip()}")
                    else:
                        ics.append(m.group(2))
            continue
        if tok[0].startswith("."):
            continue
        if node in (t.lower() for t in tok[1:]):
            if tok[0].lower() == "xff":
                on_ff = True
            else:
                bad.append(f"element {tok[0]} of the bench on the open node {node}: {ln.strip()}")
    if not on_ff:
        bad.append(f"the flop instance Xff does not carry {node}")
    if len(ics) != 1:
        bad.append(f"{len(ics)} .ic of {node} (one wanted, at {volts:.6g} V)")
    else:
        try:
            v = float(ics[0])
        except ValueError:
            v = math.nan
        if not abs(v - volts) <= 1e-9:
            bad.append(f".ic of {node} at {ics[0]}, not at {volts:.6g} V")
    return bad


def open_start_problems(s: OpenStart, vdd: float) -> list[str]:
    """Why one start's result cannot be read ([] = it can): its `.ic` value is not its
    fraction of VDD or lies outside the rails; no samples; early events not as many as its
    grid gives; a sample without a v(DCTD) reading, whose first point is not t = 0, whose
    value there is more than OPEN_IC_TOL_V from the start (ngspice did not apply it), or whose
    readings contradict each other (the start or the end outside min .. max)."""
    bad = []
    if not (0 <= s.frac <= 1) or not abs(s.volts - s.frac * vdd) <= 1e-6:
        bad.append(f"{s.label}: not a start between the rails at {s.frac:g} x {vdd} V")
    r = s.result
    if r is None or not r.samples:
        return bad + [f"{s.label}: no samples"]
    want = len(r.samples) * 2 * len(r.grid.early) if r.grid else None
    early = r.counts.get("early")
    if not early or early != want or not isinstance(r.counts.get("false"), int):
        bad.append(f"{s.label}: {early} early events counted ({want} in its grid), false errors "
                   f"{r.counts.get('false')!r}")
    for smp in r.samples:
        v = {k: smp.v.get(k) for k in OPEN_LETS}
        miss = [k for k, x in v.items() if not isinstance(x, (int, float)) or not math.isfinite(x)]
        if miss:
            bad.append(f"{s.label} seed {smp.seed}: {', '.join(miss)} not measured")
            continue
        if v["dctd_t0"] != 0:
            bad.append(f"{s.label} seed {smp.seed}: first time point at {v['dctd_t0']} s, not 0")
        if not abs(v["dctd0"] - s.volts) <= OPEN_IC_TOL_V:
            bad.append(f"{s.label} seed {smp.seed}: {FAULT_NODE} at {v['dctd0']:.6g} V at the first "
                       f"time point, not at its .ic value {s.volts:.6g} V: ngspice did not apply "
                       f"the start")
        if not (v["dctdmin"] <= min(v["dctd0"], v["dctdend"]) <= max(v["dctd0"], v["dctdend"])
                <= v["dctdmax"]):
            bad.append(f"{s.label} seed {smp.seed}: readings contradict each other (start "
                       f"{v['dctd0']}, end {v['dctdend']}, min {v['dctdmin']}, max {v['dctdmax']})")
    return bad


def open_cut_verdict(starts: list[OpenStart], vdd: float,
                     fracs: tuple = OPEN_STARTS) -> tuple[str, list[str]]:
    """('fails loud', []) when the early-data Monte Carlo gives false errors from EVERY start
    (shortfall row dc-cut-fails-loud); ('SILENT', the starts without one) when some start
    gives none; ('UNDECIDED', why) when a start of `fracs` is missing or given twice, or a
    start's result cannot be read (open_start_problems): never a pass."""
    bad = []
    for f in fracs:
        n = sum(abs(s.frac - f) < 1e-9 for s in starts)
        if n != 1:
            bad.append(f"start {f:g} x VDD: {'missing' if not n else f'given {n} times'}")
    for s in starts:
        bad += open_start_problems(s, vdd)
    if len(starts) < len(fracs):
        bad.append(f"{len(starts)} starts, at least {len(fracs)} wanted")
    if bad:
        return "UNDECIDED", bad
    silent = [s for s in starts if s.result.counts["false"] == 0]
    if silent:
        return "SILENT", [f"{s.label}: 0 false errors in {s.result.counts['early']} early events "
                          f"(missed {s.result.counts['missed']} of {s.result.counts['late_checked']} "
                          f"late events)" for s in silent]
    return "fails loud", []


def open_start_row(s: OpenStart) -> dict:
    """One start's figures for the report: counts, and v(DCTD) at the start, over the run
    and at the end (min .. max over the samples; None where a reading is missing)."""
    r = s.result
    smp = r.samples if r else []

    def rng(k):
        xs = [x.v.get(k) for x in smp]
        if not xs or any(not isinstance(x, (int, float)) for x in xs):
            return None
        return (min(xs), max(xs))
    c = r.counts if r else {}
    return {"frac": s.frac, "volts": s.volts, "samples": len(smp), "early": c.get("early"),
            "false": c.get("false"), "late": c.get("late_checked"), "missed": c.get("missed"),
            "start": rng("dctd0"), "min": rng("dctdmin"), "max": rng("dctdmax"),
            "end": rng("dctdend"), "cpu": r.cpu if r else None, "reused": r.reused if r else None}


def run_layout_fault(samples: int = FAULT_SAMPLES, corner: "Condition | str" = TT,
                     starts: tuple = OPEN_STARTS, jobs: int = FAULT_JOBS) -> dict:
    """The planted layout fault (plant_dc_cut_layout) simulated as an OPEN from each start
    (fraction of VDD): one Monte Carlo session per start (seeds 1..samples), `jobs` at a
    time, the late grid from a pilot on the intact extracted RZ2DFF (the faulty cell may have
    no window), at the condition's clock. Each deck is checked (open_deck_problems) before
    it runs. Returns {'layout': info, 'cond', 'clk', 'grid', 'pilot', 'samples',
    'starts': [OpenStart], 'cap_ff': extracted capacitance on the node}."""
    from .razor_bank import net_cap_ff
    cond = condition(corner)
    clk = clock_for(cond)
    info = plant_dc_cut_layout()
    nl = extracted_netlists("mc")
    pil = pilot(cond, nl.ff, nl.sync, BUILD / "razor_mc" / f"fault_layout_pilot_{cond.name}",
                probes=nl.probes, clk=clk)
    grid = pil["grid"]

    def one(frac: float) -> OpenStart:
        volts = round(frac * cond.vdd, 6)
        text, names = open_deck(info["netlist"], nl.sync, cond, samples, volts, grid, clk)
        bad = open_deck_problems(text, volts)
        if bad:
            raise ToolError(f"open-cut deck at {frac:g} x VDD: " + "; ".join(bad))
        work = (BUILD / "razor_mc" / f"fault_open_{cond.name}_{frac:g}").resolve()
        res, secs, cpu = _session(work, text, names, samples, f"open cut {frac:g} x VDD {cond.name}")
        r = analyse(CornerResult(cond.name, res, secs, cond=cond, grid=grid, clk=clk, cpu=cpu,
                                 reused=REUSED.get(str(work), False)))
        return OpenStart(frac, volts, r)
    with ThreadPoolExecutor(max(1, min(jobs, len(starts)))) as ex:
        out = list(ex.map(one, starts))
    return {"layout": info, "cond": cond, "clk": clk, "grid": grid, "pilot": pil,
            "samples": samples, "starts": out,
            "cap_ff": net_cap_ff(info["netlist"], "kitedge_RZ2DFF", FAULT_NODE)}


def _rng(x, k: int = 3) -> str:
    if x is None:
        return "NOT MEASURED"
    a, b = (f"{v:.{k}f}" for v in x)
    return a if a == b else f"{a} .. {b}"


def fault_section(fault: dict, cmd: str | None = None, commit: str | None = None) -> list[str]:
    """The report's planted-fault section: the cut, the open's model, one row per start,
    the verdict; `cmd` (and `commit`) when the section was made apart from its report."""
    info, cond = fault["layout"], fault["cond"]
    verdict, why = open_cut_verdict(fault["starts"], cond.vdd)
    L = ["## Planted fault: TD's DC input cut in the LAYOUT, simulated as an open", ""]
    if cmd:
        L += [f"Command: `{cmd}`" + (f" at commit `{commit}`" if commit else ""), ""]
    L += [f"A copy of the RZ2DFF GDS (`plant_dc_cut_layout`) with the met2 bridge from the "
          f"generator's DC output to the detector's DC column cut (box {info.get('cut')} um, "
          f"met2 removed; the only connection), re-extracted with parasitic C. The extraction "
          f"shows the detector's DC gates on their own net {FAULT_NODE} "
          f"({', '.join(info.get('gates', []))}: footer nfet, precharge pfet) and no device "
          f"gate left on DC; {fault['cap_ff']:.3f} fF of extracted capacitance has a terminal "
          f"on {FAULT_NODE} (devices not included).", "",
          f"The cut is simulated as an OPEN (`run_layout_fault`): {FAULT_NODE} is a bench node "
          f"with no source and no element of the bench's own (`open_deck_problems` checks each "
          f"deck), its only coupling the extracted netlist's, started by `.ic` at each of "
          f"{', '.join(f'{f:g}' for f in OPEN_STARTS)} x VDD; ngspice solves it without any "
          f"added element. One Monte Carlo session per start, {fault['samples']} samples "
          f"(seeds 1..{fault['samples']}, the same at every start), {cond.label}, the early "
          f"and late events of the CI Monte Carlo, the late grid from a pilot on the intact "
          f"extracted RZ2DFF ({fault['grid'].note}). In every sample v({FAULT_NODE}) is read at "
          f"the first time point (t = 0: the start ngspice applied; more than "
          f"{OPEN_IC_TOL_V * 1000:g} mV from the `.ic` value makes the verdict UNDECIDED), as "
          f"min / max over the transient and at its end; each range below is min .. max over "
          f"the samples.", "",
          f"| start, x VDD | .ic, V | samples | false errors / early events | missed / late "
          f"events (guarded window of this run) | {FAULT_NODE} at t = 0, V | {FAULT_NODE} lowest "
          f"in the run, V | {FAULT_NODE} highest in the run, V | {FAULT_NODE} at the end, V |",
          "|---|---|---|---|---|---|---|---|---|"]
    for s in fault["starts"]:
        w = open_start_row(s)
        def frac(a, b):
            return "NOT COUNTED" if a is None or b is None else f"{a}/{b}"
        L.append(f"| {w['frac']:g} | {w['volts']:.4g} | {w['samples']} | {frac(w['false'], w['early'])} "
                 f"| {frac(w['missed'], w['late'])} | {_rng(w['start'])} | {_rng(w['min'])} | "
                 f"{_rng(w['max'])} | {_rng(w['end'])} |")
    what = {"fails loud": "false errors from every start",
            "SILENT": f"no false error from {len(why)} of {len(fault['starts'])} starts",
            "UNDECIDED": "the starts' results cannot be read, so no verdict (a failure)"}[verdict]
    L += ["", f"Verdict (fails loud = false errors from every start; shortfall row "
          f"dc-cut-fails-loud): **{verdict}**, {what}" + ("." if not why else ":"), ""]
    L += [f"- {x}" for x in why[:20]] + ([f"- ... {len(why) - 20} more"] if len(why) > 20 else [])
    while L[-1] == "":
        L.pop()
    return L


FAULT_HEADING = "## Planted fault: "


def splice_fault_section(text: str, section: list[str]) -> str:
    """`text` (a razor_mc report) with its planted-fault section (from FAULT_HEADING to the
    next '## ' heading) replaced by `section`; a report without exactly one such section is
    a ToolError."""
    lines = text.split("\n")
    at = [i for i, ln in enumerate(lines) if ln.startswith(FAULT_HEADING)]
    if len(at) != 1:
        raise ToolError(f"{len(at)} planted-fault sections ('{FAULT_HEADING}...') in the report, "
                        f"one wanted")
    i = at[0]
    j = next((k for k in range(i + 1, len(lines)) if lines[k].startswith("## ")), len(lines))
    sec = list(section)
    while sec and sec[-1] == "":
        sec.pop()
    return "\n".join(lines[:i] + sec + [""] + lines[j:])


# ------------------------------------------------------------------ shared DC fan-out

def dcgen_fanout(corner: "Condition | str" = "tt", fanout: int = 4, work: Path | None = None,
                 dcgen_netlist: Path = SCH / "DCGEN.spice",
                 ffs_netlist: Path = SCH / "RZ2DFFS.spice", dcgen_subckt: str = "kitedge_DCGEN",
                 clk: Clock = CLOCK) -> dict:
    """One DC generator driving `fanout` kitedge_RZ2DFFS on one CLK (no mismatch).
    Even-numbered flops get early data (D toggles 0.12 x period before every rise), odd ones
    late data at the middle of the window measured on this same bench: a first run (every
    flop early) measures DC reaching 90 % VDD after the rise (t90); late data then moves
    at (t90 + CLK high) / 2. Returns the DC pulse width and t90 (ns) and, per flop and
    cycle, ERR before the next rise and Q that disagree with the expectation: early flops
    never flag and capture, late flops always flag and capture the late value."""
    cond = condition(corner)
    work = Path(work or BUILD / "razor_mc" / f"dcgen_fanout_{cond.name}").resolve()
    ncyc = 6
    before = 0.12 * clk.period

    def bench(late_ns: float | None) -> dict:
        d = [*bench_head(f"DCGEN fan-out {fanout}", cond, [dcgen_netlist, ffs_netlist],
                         temp=None, clk=clk),
             _instance("Xdcg", dcgen_netlist, _subckt_name(dcgen_netlist, dcgen_subckt),
                       {"CLK": "clk", "DC": "dc", **SUP})]
        for i in range(fanout):
            pts, v = [(0.0, 0)], 0
            for c in range(1, ncyc):
                t50 = rise_at(c, clk) + (-before if i % 2 == 0 or late_ns is None else late_ns)
                pts += [(t50 - clk.slew / 2, v), (t50 + clk.slew / 2, 1 - v)]
                v = 1 - v
            d.append(f"Vd{i} d{i} 0 PWL(" + " ".join(f"{t:.4f}n {x * cond.vdd:g}" for t, x in pts)
                     + ")")
            d.append(_instance(f"Xf{i}", ffs_netlist, _subckt_name(ffs_netlist, "kitedge_RZ2DFFS"),
                               {"D": f"d{i}", "CLK": "clk", "DC": "dc", "Q": f"q{i}",
                                "ERR": f"err{i}", **SUP}))
            d.append(f"Cq{i} q{i} 0 {LOAD_Q_FF}f")
        d.append("Cdc dc 0 2f")  # local DC wiring
        td = f"td={rise_at(2, clk) - before:.4f}n"
        d += [".control", f"tran {TSTEP_PS}p {rise_at(ncyc, clk):.4f}n",
              f"meas tran clk when v(clk)={cond.vdd / 2:.4f} rise=1 {td}",
              f"meas tran dcf when v(dc)={cond.vdd / 2:.4f} fall=1 {td}",
              f"meas tran dcr when v(dc)={cond.vdd / 2:.4f} rise=1 {td}",
              f"meas tran dc90 when v(dc)={0.9 * cond.vdd:.4f} rise=1 {td}"]
        names = ["clk", "dcf", "dcr", "dc90"]
        for i in range(fanout):
            for c in range(1, ncyc - 1):
                for sig, nm in (("err", "e"), ("q", "q")):
                    d.append(f"meas tran {nm}{i}_{c} find v({sig}{i}) "
                             f"at={rise_at(c + 1, clk) - 0.04 * clk.period:.4f}n")
                    names.append(f"{nm}{i}_{c}")
        d += ['echo "@R 0 ' + " ".join(f"{n}=$&{n}" for n in names) + '"', ".endc", ".end"]
        rc, out, _ = run_ngspice(work / ("late" if late_ns else "early"), "fanout.sp",
                                 "\n".join(d) + "\n")
        if rc != 0:
            raise ToolError(f"DCGEN fan-out bench: ngspice {spice.exit_text(rc)}, see "
                            f"{work / ('late' if late_ns else 'early') / 'ngspice.log'}")
        s = _parse(out, names, range(1))
        if not s or any(s[0].v[k] is None for k in ("clk", "dcf", "dcr", "dc90")):
            raise ToolError(f"DCGEN fan-out bench: DC not measured, see {work / 'ngspice.log'}")
        return s[0].v

    v0 = bench(None)
    t90 = (v0["dc90"] - v0["clk"]) * 1e9
    late = (t90 + clk.high) / 2
    v = bench(late)
    bad = []
    for i in range(fanout):
        for c in range(1, ncyc - 1):
            e, q = _lvl(v[f"e{i}_{c}"], cond.vdd), _lvl(v[f"q{i}_{c}"], cond.vdd)
            qexp = c % 2       # D toggles 0 -> 1 in cycle 1, 1 -> 0 in cycle 2, ...
            eexp = 0 if i % 2 == 0 else 1
            if e != eexp or q != qexp:
                bad.append(f"flop {i} cycle {c}: ERR {v[f'e{i}_{c}']} (exp {eexp}), "
                           f"Q {v[f'q{i}_{c}']} (exp {qexp})")
    return {"width_ns": (v["dcr"] - v["dcf"]) * 1e9, "t90_ns": t90, "late_ns": late,
            "high_ns": clk.high, "bad": bad}

if __name__ == "__main__":
    raise SystemExit(main())
