"""Soft-error (SEU) injection at latch node N of the Magic-extracted RZ2DFF (+ ERRSYNC).

Conditions (CONDITIONS): the two CI conditions, tt 25 C 1.8 V and ss 100 C 1.6 V (those of
the library's ss_100C_1v60), nominal models (no mismatch). VPWR, CLK, D and every level
follow the condition's VDD; the clock is the Razor benches' (razor_mc.PERIOD / HIGH).

Measured first, per condition, on the same extracted cell ("pre-run"), so that nothing
below is a number typed for today's cells:
  * the instant DC re-enables the detector (DC rising through 90 % VDD after the CLK rise,
    t_en) and DC's fall, from a strike-free transient;
  * the levels N is judged by: every static gate that reads N (found in the netlist: a
    channel-connected group holding both an nfet and a pfet gated by N; today only the
    storage inverter N -> NB) has its transfer curve swept with N forced by a source (DC
    sweep, CLK low, 1 mV steps); its unity-gain points (dVout/dVin = -1) give V_IL and
    V_IH and Vout = Vin its switching threshold V_M. Least favourable reader: the lowest
    V_IL / V_M for a stored 0, the highest V_IH / V_M for a stored 1.
Strike times are then placed from t_en (GRID_SPECS, FINE_SPECS): fractions of the DC-low
interval (DC fall to t_en), fractions of the CLK-high window after re-enable, offsets from
re-enable (the fine sweep), and fixed times of the bench's clock in the CLK-low phase and
just before the next rise.

Strike model: a double-exponential current I(t) = I0 (exp(-t/TAU_F) - exp(-t/TAU_R)),
TAU_R = 5 ps, TAU_F = 50 ps (ngspice EXP source with td1 = td2), charge Q = I0 (TAU_F -
TAU_R), injected INTO N (positive polarity: charges N up) or OUT OF N (negative), with N
holding 0 or 1 (D held at that value). Every strike has its own cycle A followed by a quiet
cycle B. Outcome (the criterion of issue 10, item 4):
  * DETECTED: ERR_OUT = 1 after ERRSYNC (read at the next rise + CLK high time);
  * BENIGN: no ERR_OUT, N at a valid level (below V_IL for a stored 0, above V_IH for a
    stored 1) when DC next reaches 90 % on re-enable, and Q correct before the next rise
    (what the next stage samples) and at the end of cycle B;
  * UNDETECTED (fails): neither. why = "q": Q wrong (a corruption delivered); "n": Q
    correct but N not valid at re-enable; "e": ERR_OUT at neither logic level.
Also recorded: whether N crossed the reading gate's V_M after the strike (flipped).

Sensitivity (sensitivity()): in two phases with the detector enabled - latch opaque (CLK
low) and latch transparent (CLK high after re-enable) - for both stored values and
polarities, the smallest charge that flips N (crosses V_M) and the smallest that raises
ERR_OUT, by a coarse charge grid then bisection to SENS_REL, one cycle per strike.

Node names come from razor_mc's probes (PROBES: n, nb, dc, x2), nothing else here names a
node of the cell.

CLI: python -m kitedge.checks.razor_seu [--report reports/razor_seu.md]
     [--times NS..] [--en-offsets NS..] [--charges FC..] [--no-sensitivity] [--jobs N]
"""
from __future__ import annotations

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import spice
from ..tools import BUILD, ToolError
from . import razor_mc as R
from .extracted import subckt_devices
from .logic_equiv import subckt_ports

TAU_R_PS = 5.0
TAU_F_PS = 50.0
TSTEP_PS = 10
CHARGES_FC = (2.0, 5.0, 10.0, 20.0, 50.0)
FINE_CHARGES_FC = (5.0, 10.0, 20.0, 30.0, 50.0)
CLK_LOW_NS = 1.60                               # in the CLK-low (opaque) phase
BEFORE_RISE_NS = (0.30, 0.20, 0.15, 0.10, 0.05)  # dense, just before the next CLK rise
FINE_EN_OFFSETS_NS = (-0.25, -0.20, -0.15, -0.10, -0.05, 0.0, 0.05, 0.10)


@dataclass(frozen=True)
class Condition:
    name: str           # the Liberty condition name
    corner: str
    temp: float
    vdd: float

    @property
    def label(self) -> str:
        return f"{self.corner} {self.temp:g} C {self.vdd:g} V"


CONDITIONS = (Condition("tt_025C_1v80", "tt", 25, 1.8),
              Condition("ss_100C_1v60", "ss", 100, 1.6))

# Where a strike falls, (reference, value), resolved against the measured timing:
#   ("dclow", f)   fraction f of [DC fall, t_en]: detector disabled, latch transparent
#   ("window", f)  fraction f of [t_en, CLK fall]: detector enabled, latch transparent
#   ("en", dt)     dt ns after t_en (the fine sweep around re-enable)
#   ("rise", t)    t ns after the bench's CLK rise (the bench's own clock, not the cell's)
GRID_SPECS = (("dclow", 0.15), ("dclow", 0.5), ("dclow", 0.85), ("window", 0.5),
              ("rise", CLK_LOW_NS), *(("rise", round(R.PERIOD - d, 4)) for d in BEFORE_RISE_NS))
FINE_SPECS = tuple(("en", x) for x in FINE_EN_OFFSETS_NS)
SWEEPS = (("grid", GRID_SPECS, CHARGES_FC), ("fine", FINE_SPECS, FINE_CHARGES_FC))
CASES = ((0, 1), (0, -1), (1, 1), (1, -1))      # (stored N, polarity)

# Sensitivity: phases with the detector enabled, coarse charges, bisection resolution
SENS_PHASES = (("opaque", ("rise", CLK_LOW_NS)), ("transparent", ("window", 0.5)))
SENS_GRID_FC = (1.0, 2.0, 5.0, 10.0, 20.0, 50.0, 100.0, 200.0)
SENS_REL = 1.05             # bisect until hi / lo <= 1.05
SENS_MAX_STEPS = 12


def spec_label(spec) -> str:
    ref, x = spec
    return {"dclow": f"DC low {x:.0%}", "window": f"window {x:.0%}",
            "en": f"re-enable {x:+.2f} ns", "rise": f"rise +{x:g} ns"}[ref]


# ------------------------------------------------------------------ netlist

def _bench_node(netlist: Path, subckt: str, probe: str) -> str:
    """The spelling, in `netlist`, of the node razor_mc's probe names (case-insensitive)."""
    devs = subckt_devices(netlist).get(_sub(netlist, subckt), [])
    for d in devs:
        for n in d.nodes:
            if n.lower() == probe.lower():
                return n
    raise ValueError(f"{netlist}: no node {probe} in .subckt {subckt}")


def _sub(netlist: Path, subckt: str) -> str:
    return R._subckt_name(netlist, subckt)


def readers(netlist: Path, subckt: str, node: str) -> list[str]:
    """Outputs of the static gates that read `node`: channel-connected groups (devices
    joined through source/drain, rails excluded) holding both an nfet and a pfet whose gate
    is `node`; their outputs are the group's nets that are gates of other devices or ports."""
    sub = _sub(netlist, subckt)
    devs = subckt_devices(netlist)[sub]
    rails = {"vpwr", "vgnd", "vpb", "vnb", "0"}
    parent: dict[str, str] = {}

    def find(a):
        while parent.setdefault(a, a) != a:
            a = parent[a]
        return a
    for d in devs:
        s, dr = d.nodes[0], d.nodes[2]
        if s.lower() not in rails and dr.lower() not in rails:
            parent[find(s)] = find(dr)
    groups: dict[str, dict] = {}
    for d in devs:
        if d.nodes[1].lower() != node.lower():
            continue
        kind = "p" if "pfet" in d.model.lower() else "n"
        for t in (d.nodes[0], d.nodes[2]):
            if t.lower() not in rails:
                groups.setdefault(find(t), set()).add(kind)
    gates = {d.nodes[1].lower() for d in devs}
    ports = {p.lower() for p in subckt_ports(netlist, sub)}
    out = []
    for root, kinds in groups.items():
        if kinds != {"n", "p"}:
            continue
        nets = {n for d in devs for n in (d.nodes[0], d.nodes[2]) if n.lower() not in rails
                and find(n) == root}
        out += sorted(n for n in nets if n.lower() != node.lower()
                      and (n.lower() in gates or n.lower() in ports))
    return out


def expose_n(nl: R.Netlists, tag: str) -> tuple[Path, str]:
    """Copy of the flop netlist with N appended to its ports (for the strike source)."""
    if "." in nl.probes["n"]:
        raise ToolError(f"SEU bench: N is inside a sub-instance ({nl.probes['n']}); it needs "
                        f"the flop as one extracted subckt")
    n = _bench_node(nl.ff, nl.ff_subckt, nl.probes["n"])
    return R.expose_nodes(nl.ff, nl.ff_subckt, [n], BUILD / "razor_seu" / f"{tag}_RZ2DFF_N.pex.spice"), n


def q_from_nb(netlist: Path, out: Path, probes: dict | None = None) -> Path:
    """Damaged copy: the Q inverter's gates moved from X2 back to NB (the design before
    the SEU fix). The sweep must then report Q wrong with no flag before the CLK rise."""
    p = probes or R.PROBES
    x2, nb = p["q_src"].lower(), p["nb"]
    lines = Path(netlist).read_text().replace("\n+", " ").splitlines()
    n = 0
    for i, ln in enumerate(lines):
        f = ln.split()
        if len(f) > 4 and f[0][0] in "Xx" and "q" in (f[1].lower(), f[3].lower()) \
                and f[2].lower() == x2:
            f[2] = nb.upper()
            lines[i] = " ".join(f)
            n += 1
    if n != 2:
        raise ValueError(f"{netlist}: expected 2 Q-inverter devices gated by {x2}, found {n}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


def detector_off(netlist: Path, out: Path, probes: dict | None = None) -> Path:
    """Damaged copy: the detector's flag disabled (every device gated by DC in the flop,
    i.e. the detector's footer and precharge, tied to VGND: precharged for ever, ERR never
    rises). The DC generator still drives DC, so re-enable is measured as usual."""
    p = probes or R.PROBES
    return R.plant_dc_stuck(netlist, out, level=0, dc_net=p["dc"])


# ------------------------------------------------------------------ bench

def _lvl(v: float | None, vdd: float) -> int | None:
    if v is None:
        return None
    return 1 if v > 0.9 * vdd else 0 if v < 0.1 * vdd else None


def _head(cond: Condition, title: str, includes) -> list[str]:
    """razor_mc.bench_head at the condition's corner and temperature, with VPWR and the
    clock at the condition's VDD."""
    out, seen = [], set()
    for ln in R.bench_head(title, cond.corner, includes, temp=cond.temp):
        tok = ln.split()
        if tok and tok[0].lower() == "vvpwr":
            ln = f"{' '.join(tok[:3])} {cond.vdd}"
            seen.add("vpwr")
        elif tok and tok[0].lower() == "vclk" and tok[3].upper().startswith("PULSE(0"):
            tok[4] = f"{cond.vdd}"            # PULSE(0 <high> ...
            ln = " ".join(tok)
            seen.add("clk")
        out.append(ln)
    if seen != {"vpwr", "clk"}:
        raise ToolError(f"razor_mc.bench_head: no VPWR/CLK source lines to set VDD in ({seen})")
    return out


@dataclass
class Bench:
    cond: Condition
    ff: Path            # flop netlist with N exposed
    n_port: str
    sync: Path
    probes: dict
    ff_subckt: str = "kitedge_RZ2DFF"

    def path(self, key: str) -> str:
        return f"xff.{self.probes[key]}"

    def lines(self, title: str, d_src: str, n_conn: str = "n") -> list[str]:
        ff_sub, sy_sub = _sub(self.ff, self.ff_subckt), _sub(self.sync, "kitedge_ERRSYNC")
        sup = R.SUP
        return [*_head(self.cond, title, [self.ff, self.sync]),
                f"Vd d 0 {d_src}",
                R._instance("Xff", self.ff, ff_sub, {"D": "d", "CLK": "clk", "Q": "q",
                                                     "ERR": "err", self.n_port.upper(): n_conn,
                                                     **sup}),
                R._instance("Xsync", self.sync, sy_sub, {"ERR_IN": "err", "CLK": "clk",
                                                         "ERR_OUT": "errout", **sup}),
                f"Cq q 0 {R.LOAD_Q_FF}f", f"Cerr err 0 {R.LOAD_ERR_FF}f",
                f"Ceo errout 0 {R.LOAD_Q_FF}f"]


def _run(work: Path, name: str, text: str, names: list[str]) -> dict:
    """Every measurement of `names` (the deck's one '@R 0' sample): a non-zero exit, output
    that does not parse (razor_mc._parse) or a failed measurement is a ToolError."""
    rc, out, _ = R.run_ngspice(work, name, text)
    if rc:
        raise ToolError(f"ngspice {name} in {work}: {spice.exit_text(rc)}, see {work / 'ngspice.log'}")
    try:
        v = R._parse(out, names, range(1))[0].v
    except R.MeasureError as e:
        raise R.MeasureError(f"ngspice {name} in {work}: {e}, see {work / 'ngspice.log'}") from None
    missing = [n for n in names if v[n] is None]
    if missing:
        raise ToolError(f"ngspice {name} in {work}: {len(missing)} measurements failed "
                        f"(e.g. {missing[:5]}), see {work / 'ngspice.log'}")
    return v


def _echo(names: list[str]) -> list[str]:
    return ['echo "@R 0 ' + " ".join(f"{n}=$&{n}" for n in names[i:i + 40]) + '"'
            for i in range(0, len(names), 40)]


# ------------------------------------------------------------------ pre-run: timing, levels

@dataclass
class Levels:
    """Transfer curves of the gates reading N and the levels taken from them."""
    curves: dict            # reader net -> (vin list, vout list)
    points: dict            # reader net -> {"vil", "vm", "vih"}
    vil: float              # least favourable: lowest V_IL (stored 0)
    vih: float              # highest V_IH (stored 1)
    vm0: float              # lowest V_M (a stored 0 is flipped above it)
    vm1: float              # highest V_M (a stored 1 is flipped below it)

    def valid(self, state: int, v: float) -> bool:
        return v < self.vil if state == 0 else v > self.vih

    def flipped(self, state: int, vmax: float, vmin: float) -> bool:
        return vmax > self.vm0 if state == 0 else vmin < self.vm1


def _gain(vin: list, vout: list, x: float, h: float = 0.005) -> float:
    def at(t):
        i = max(1, min(len(vin) - 1, next((k for k, u in enumerate(vin) if u >= t), len(vin) - 1)))
        a = (t - vin[i - 1]) / (vin[i] - vin[i - 1])
        return vout[i - 1] + a * (vout[i] - vout[i - 1])
    return (at(x + h) - at(x - h)) / (2 * h)


def unity_gain_points(vin: list, vout: list) -> dict:
    """V_IL / V_IH: first and last input where the slope crosses -1; V_M: Vout = Vin."""
    g = [(vout[i + 1] - vout[i]) / (vin[i + 1] - vin[i]) for i in range(len(vin) - 1)]
    x = [(vin[i + 1] + vin[i]) / 2 for i in range(len(vin) - 1)]
    cross = [x[i] + (x[i + 1] - x[i]) * (-1 - g[i]) / (g[i + 1] - g[i])
             for i in range(len(g) - 1) if (g[i] + 1) * (g[i + 1] + 1) < 0]
    vm = next((vin[i] + (vin[i + 1] - vin[i]) * (vout[i] - vin[i]) /
               ((vout[i] - vin[i]) - (vout[i + 1] - vin[i + 1]))
               for i in range(len(vin) - 1) if (vout[i] - vin[i]) * (vout[i + 1] - vin[i + 1]) <= 0),
              None)
    if len(cross) < 2 or vm is None:
        raise ToolError(f"transfer curve has no two unity-gain points ({len(cross)}) or no V_M")
    return {"vil": cross[0], "vm": vm, "vih": cross[-1]}


def check_levels(lv: Levels, vdd: float, vil: float | None = None, vih: float | None = None) -> list[str]:
    """Problems with the levels used for the criterion (default: lv's own), judged on the
    measured transfer curves: 0 < V_IL < V_M < V_IH < VDD, the least favourable reader's
    slope at V_IL and V_IH within 5 % of -1 and no reader steeper than -1 below V_IL or
    above V_IH (measured on the curve, not taken from the finder)."""
    vil = lv.vil if vil is None else vil
    vih = lv.vih if vih is None else vih
    bad = []
    if not 0 < vil < lv.vm0 <= lv.vm1 < vih < vdd:
        bad.append(f"levels out of order: V_IL {vil:.3f}, V_M {lv.vm0:.3f}/{lv.vm1:.3f}, "
                   f"V_IH {vih:.3f}, VDD {vdd}")
    for level, name in ((vil, "V_IL"), (vih, "V_IH")):
        gs = {r: _gain(*c, level) for r, c in lv.curves.items()}
        if not any(abs(g + 1) <= 0.05 for g in gs.values()):
            bad.append(f"{name} {level:.3f} V: no reader has slope -1 there ({gs})")
    for r, (vin, vout) in lv.curves.items():
        steep = [u for u in vin[5:-5] if (u < vil - 0.01 or u > vih + 0.01) and _gain(vin, vout, u) < -1.05]
        if steep:
            bad.append(f"reader {r}: slope below -1 outside [V_IL, V_IH] at {steep[0]:.3f} V")
    return bad


@dataclass
class Pre:
    cond: Condition
    t_dcf: float        # ns after the CLK rise: DC falls through 50 %
    t_en: float         # ns after the CLK rise: DC rises through 90 % (detector re-enabled)
    levels: Levels
    readers: list

    def resolve(self, spec) -> float:
        ref, x = spec
        t = {"dclow": lambda: self.t_dcf + x * (self.t_en - self.t_dcf), "window": lambda: self.t_en + x * (R.HIGH - self.t_en),
             "en": lambda: self.t_en + x, "rise": lambda: x}[ref]()
        if not 0 < t < R.PERIOD or (ref == "window" and self.t_en >= R.HIGH):
            raise ToolError(f"{self.cond.label}: strike time {spec_label(spec)} = {t:.3f} ns "
                            f"does not fall in the cycle (t_en {self.t_en:.3f} ns)")
        return round(t, 4)


def prerun(b: Bench, work: Path) -> Pre:
    """Nominal, strike-free: DC timing from a transient, reader transfer curves from a DC
    sweep of N forced by a source (two ngspice runs)."""
    vdd = b.cond.vdd
    rdr = readers(b.ff, b.ff_subckt, b.n_port)
    if not rdr:
        raise ToolError(f"{b.ff}: no static gate reads {b.n_port}")
    # transfer curves: CLK low (the PULSE source's t=0 value), D = 0
    d = b.lines("razor_seu VTC", "0", n_conn="n") + [
        "Vn n 0 0", ".control", f"dc vn 0 {vdd} 1m",
        "wrdata vtc.txt " + " ".join(f"v(xff.{r})" for r in rdr), ".endc", ".end"]
    rc, _, _ = R.run_ngspice(work / "vtc", "vtc.sp", "\n".join(d) + "\n")
    data = [[float(x) for x in ln.split()] for ln in (work / "vtc" / "vtc.txt").read_text().splitlines()
            if ln.strip()] if (work / "vtc" / "vtc.txt").exists() else []
    if rc or len(data) < 100:
        raise ToolError(f"ngspice VTC {b.cond.label} failed ({spice.exit_text(rc)}, {len(data)} "
                        f"points), see {work / 'vtc' / 'ngspice.log'}")
    curves, points = {}, {}
    for j, r in enumerate(rdr):
        vin, vout = [row[2 * j] for row in data], [row[2 * j + 1] for row in data]
        if vout[0] > 0.9 * vdd and vout[-1] < 0.1 * vdd:       # switches with N in this state
            curves[r] = (vin, vout)
            points[r] = unity_gain_points(vin, vout)
    if not points:
        raise ToolError(f"{b.cond.label}: none of the readers {rdr} of N switches with N")
    lv = Levels(curves, points, vil=min(p["vil"] for p in points.values()),
                vih=max(p["vih"] for p in points.values()),
                vm0=min(p["vm"] for p in points.values()), vm1=max(p["vm"] for p in points.values()))
    # DC timing: D = 0 throughout; cycle 2
    tr = R.rise_at(2)
    names = ["dcf", "den"]
    d = b.lines("razor_seu timing", "0", n_conn="n") + [
        ".control", f"tran {TSTEP_PS}p {R.rise_at(3):.4f}n",
        f"meas tran dcf when v({b.path('dc')})={vdd / 2} fall=1 td={tr - 0.1:.4f}n",
        f"meas tran den when v({b.path('dc')})={0.9 * vdd} rise=1 td={tr - 0.1:.4f}n",
        *_echo(names), ".endc", ".end"]
    v = _run(work / "timing", "timing.sp", "\n".join(d) + "\n", names)
    return Pre(b.cond, v["dcf"] * 1e9 - tr, v["den"] * 1e9 - tr, lv, rdr)


# ------------------------------------------------------------------ strikes

@dataclass(frozen=True)
class Strike:
    k: int
    state: int          # stored value of N (= D)
    pol: int            # +1 charges N up, -1 pulls it down
    spec: tuple         # where it falls (TIME_SPECS reference, value)
    t: float            # ns after the CLK rise of cycle A (resolved from spec)
    q_fc: float
    cycle: int          # cycle A
    sweep: str = ""


def schedule(pre: Pre, items, per: int = 2) -> list[Strike]:
    """items: (state, pol, spec, charge, sweep); stored 0 first (cycles 0, 1 settle with
    D = 0), then D = 1 loaded; `per` cycles per strike (2: strike cycle + a quiet one)."""
    items = sorted(items, key=lambda x: x[0])
    out, cyc = [], 2
    for k, (state, pol, spec, q, sweep) in enumerate(items):
        if state == 1 and (not out or out[-1].state == 0):
            cyc += 3 - per          # load D = 1 (D moves 1 ns before the rise before cyc)
        out.append(Strike(k, state, pol, spec, pre.resolve(spec), q, cyc, sweep))
        cyc += per
    return out


def _d_pwl(st: list[Strike], vdd: float) -> str:
    first1 = min((s.cycle for s in st if s.state == 1), default=None)
    if first1 is None:
        return "0"
    t50 = R.rise_at(first1 - 1) - 1.0
    return f"PWL(0 0 {t50 - R.SLEW / 2:.4f}n 0 {t50 + R.SLEW / 2:.4f}n {vdd})"


FULL = ("eo", "qa", "qb", "nmax", "nmin", "bmax", "bmin", "ten", "nen")


def deck(b: Bench, st: list[Strike], meas=FULL) -> tuple[str, list[str]]:
    vdd = b.cond.vdd
    last = max(s.cycle for s in st) + 2
    d = b.lines(f"razor_seu {b.cond.label}", _d_pwl(st, vdd))
    tr, tf = TAU_R_PS * 1e-12, TAU_F_PS * 1e-12
    for s in st:
        i0 = s.q_fc * 1e-15 / (tf - tr)
        td = R.rise_at(s.cycle) + s.t
        a, c = ("0", "n") if s.pol > 0 else ("n", "0")
        d.append(f"Iseu{s.k} {a} {c} EXP(0 {i0:.6e} {td:.4f}n {tr:.3e} {td:.4f}n {tf:.3e})")
    d += [".control", f"tran {TSTEP_PS}p {R.rise_at(last):.4f}n"]
    names = []
    nb, dc = b.path("nb"), b.path("dc")
    for s in st:
        t0 = R.rise_at(s.cycle) + s.t
        nxt, nxt2 = R.rise_at(s.cycle + 1), R.rise_at(s.cycle + 2)
        k = s.k
        m = {"eo": f"find v(errout) at={nxt + R.HIGH:.4f}n",
             "qa": f"find v(q) at={nxt - 0.02:.4f}n",
             "qb": f"find v(q) at={nxt2 - 0.02:.4f}n",
             "nmax": f"max v(n) from={t0:.4f}n to={t0 + 0.4:.4f}n",
             "nmin": f"min v(n) from={t0:.4f}n to={t0 + 0.4:.4f}n",
             "bmax": f"max v({nb}) from={t0:.4f}n to={t0 + 0.4:.4f}n",
             "bmin": f"min v({nb}) from={t0:.4f}n to={t0 + 0.4:.4f}n",
             "ten": f"when v({dc})={0.9 * vdd} rise=1 td={t0:.4f}n",
             "nen": f"find v(n) at=$&ten{k}"}
        for x in meas:
            d.append(f"meas tran {x}{k} {m[x]}")
            names.append(f"{x}{k}")
    d += [*_echo(names), ".endc", ".end"]
    return "\n".join(d) + "\n", names


def classify(s: Strike, v: dict, pre: Pre) -> dict:
    """One strike's outcome under the criterion (module docstring)."""
    vdd, lv, k = pre.cond.vdd, pre.levels, s.k
    eo, qa, qb = (_lvl(v[f"{x}{k}"], vdd) for x in ("eo", "qa", "qb"))
    n_ok = lv.valid(s.state, v[f"nen{k}"])
    q_ok = qa == s.state and qb == s.state
    if eo == 1:
        out, why = "detected", ""
    elif eo == 0 and q_ok and n_ok:
        out, why = "benign", ""
    else:
        out, why = "UNDETECTED", "q" if not q_ok else "n" if not n_ok else "e"
    # largest move of NB (output of the storage inverter) away from its rail
    nb_move = (vdd - v[f"bmin{k}"]) if s.state == 0 else v[f"bmax{k}"]
    return {"strike": s, "outcome": out, "why": why, "nb_move": nb_move,
            "flipped": lv.flipped(s.state, v[f"nmax{k}"], v[f"nmin{k}"]),
            "t_en": v[f"ten{k}"] * 1e9 - R.rise_at(s.cycle),
            **{x: v[f"{x}{k}"] for x in ("eo", "qa", "qb", "nen", "nmax", "nmin")}}


def run_strikes(b: Bench, pre: Pre, st: list[Strike], work: Path) -> list[dict]:
    text, names = deck(b, st)
    v = _run(work, "seu.sp", text, names)
    return [classify(s, v, pre) for s in st]


# ------------------------------------------------------------------ sensitivity

@dataclass
class Bracket:
    """Smallest charge giving the event lies in (lo, hi]; hi None: not reached by SENS_GRID_FC[-1]."""
    lo: float
    hi: float | None
    grid: list = field(default_factory=list)        # (charge, event) on the coarse grid

    @property
    def monotone(self) -> bool:
        ev = [e for _, e in sorted(self.grid)]
        return all(b or not a for a, b in zip(ev, ev[1:]))

    @property
    def resolved(self) -> bool:
        return self.hi is None or self.lo == 0 or self.hi / self.lo <= SENS_REL

    def text(self) -> str:
        if self.hi is None:
            return f"> {self.lo:g}"
        return f"<= {self.hi:g}" if self.lo == 0 else f"{self.hi:.3g} ({self.lo:.3g}-{self.hi:.3g})"


def sensitivity(b: Bench, pre: Pre, work: Path) -> dict:
    """{(phase, state, pol): {"flip": Bracket, "flag": Bracket}}: coarse grid of charges,
    then bisection (geometric midpoints) of each bracket to SENS_REL, one ngspice run per
    step, one cycle per strike (N is rewritten by D in the next transparent phase and ERR
    cleared by the next DC low pulse before the next strike)."""
    cases = [(ph, st, pol) for ph, _ in SENS_PHASES for st, pol in CASES]
    spec = dict(SENS_PHASES)

    def simulate(pts, step):
        items = [(st, pol, spec[ph], q, ph) for (ph, st, pol), q in pts]
        sched = schedule(pre, items, per=1)
        text, names = deck(b, sched, meas=("eo", "nmax", "nmin"))
        v = _run(work / f"step{step}", "sens.sp", text, names)
        out = {}
        for s in sched:
            k = s.k
            out[((s.sweep, s.state, s.pol), s.q_fc)] = {
                "flip": pre.levels.flipped(s.state, v[f"nmax{k}"], v[f"nmin{k}"]),
                "flag": _lvl(v[f"eo{k}"], b.cond.vdd) == 1}
        return out
    res = simulate([(c, q) for c in cases for q in SENS_GRID_FC], 0)
    br = {}
    for c in cases:
        br[c] = {}
        for what in ("flip", "flag"):
            grid = [(q, res[(c, q)][what]) for q in SENS_GRID_FC]
            hit = [q for q, e in grid if e]
            if not hit:
                br[c][what] = Bracket(SENS_GRID_FC[-1], None, grid)
            else:
                lower = [q for q, e in grid if q < hit[0]]
                br[c][what] = Bracket(lower[-1] if lower else 0.0, hit[0], grid)
    for step in range(1, SENS_MAX_STEPS + 1):
        todo = {(c, w): round(math.sqrt(x.lo * x.hi), 3) for c in cases for w, x in br[c].items()
                if not x.resolved}
        if not todo:
            break
        res = simulate(sorted(set((c, q) for (c, _), q in todo.items())), step)
        for (c, w), q in todo.items():
            x = br[c][w]
            if res[(c, q)][w]:
                x.hi = q
            else:
                x.lo = q
    return br


# ------------------------------------------------------------------ run

@dataclass
class CondResult:
    pre: Pre
    rows: list
    sens: dict | None


def run(conditions=CONDITIONS, tag: str = "seu", damage=None, sweeps=SWEEPS, cases=CASES,
        sens: bool = True, jobs: int = 2) -> dict:
    """Pre-run, strike sweeps and sensitivity at each condition; ngspice sessions in
    parallel (`jobs`): the sweeps of each condition split by stored value, the sensitivity
    bisection one chain per condition. damage: None, or a function (netlist, out, probes)
    -> damaged netlist (q_from_nb, detector_off). Returns {condition name: CondResult,
    "_netlists": Netlists}."""
    nl = R.extracted_netlists(tag="seu")
    ff, n_port = expose_n(nl, tag)
    if damage:
        ff = damage(ff, BUILD / "razor_seu" / f"{tag}_RZ2DFF_N_damaged.pex.spice", nl.probes)
    benches = {c.name: Bench(c, ff, n_port, nl.sync, nl.probes) for c in conditions}
    root = (BUILD / "razor_seu").resolve()
    with ThreadPoolExecutor(jobs) as ex:
        pre = {c: ex.submit(prerun, b, root / f"{tag}_{c}" / "pre") for c, b in benches.items()}
        pre = {c: f.result() for c, f in pre.items()}
        futs = {}
        for c, b in benches.items():        # the long strike sweeps first, then the bisections
            for state in (0, 1):
                items = [(s, p, spec, q, name) for name, specs, charges in sweeps
                         for s, p in cases if s == state for spec in specs for q in charges]
                if items:
                    st = schedule(pre[c], items)
                    futs[(c, state)] = ex.submit(run_strikes, b, pre[c], st,
                                                 root / f"{tag}_{c}" / f"n{state}")
        for c, b in benches.items():
            if sens:
                futs[(c, "sens")] = ex.submit(sensitivity, b, pre[c], root / f"{tag}_{c}" / "sens")
        out: dict = {}
        for c in benches:
            rows = [r for state in (0, 1) if (c, state) in futs for r in futs[(c, state)].result()]
            out[c] = CondResult(pre[c], rows, futs[(c, "sens")].result() if sens else None)
    out["_netlists"] = nl
    return out


def conds(res: dict) -> list[str]:
    return [c for c in res if not c.startswith("_")]


def undetected(res: dict, why: str | None = None) -> list[str]:
    """Strikes that fail the criterion; why="q" keeps only those that left Q wrong (a
    corruption delivered), why="n" those with Q correct but N not valid at re-enable."""
    out = []
    for c in conds(res):
        lv = res[c].pre.levels
        for r in res[c].rows:
            s = r["strike"]
            if r["outcome"] != "UNDETECTED" or why not in (None, r["why"]):
                continue
            lvl = f"V_IL {lv.vil:.2f} V" if s.state == 0 else f"V_IH {lv.vih:.2f} V"
            msg = {"q": "Q wrong", "e": f"ERR_OUT at {r['eo']:.2f} V",
                   "n": f"N {r['nen']:.2f} V at re-enable ({lvl}), NB moved {r['nb_move']:.2f} V, Q correct"}
            out.append(f"{res[c].pre.cond.label} N={s.state} pol={s.pol:+d} {spec_label(s.spec)} "
                       f"(t={s.t:.3f} ns) Q={s.q_fc:g} fC: {msg[r['why']]}")
    return out


def sensitivity_problems(sens: dict) -> list[str]:
    """What makes a sensitivity table incomplete or physically inconsistent: a row
    missing; a bracket not bisected to SENS_REL or empty; an event not monotone in charge
    on the coarse grid; a strike towards N's own rail flipping N; a strike towards the other
    rail not flipping N within the charge range or, with the latch opaque (nothing restores
    N before the next rise), not flagged within it."""
    bad = []
    want = {(p, s, q) for p, _ in SENS_PHASES for s, q in CASES}
    if set(sens) != want:
        bad.append(f"rows missing: {sorted(want - set(sens))}, extra: {sorted(set(sens) - want)}")
    for (ph, st, pol), x in sens.items():
        row = f"{ph} N={st} pol={pol:+d}"
        for what in ("flip", "flag"):
            b = x[what]
            if not (b.resolved and b.monotone and (b.hi is None or b.lo < b.hi)):
                bad.append(f"{row} {what}: bracket {b.lo}-{b.hi}, grid {b.grid}")
        towards = (st == 0 and pol > 0) or (st == 1 and pol < 0)
        if not towards and x["flip"].hi is not None:
            bad.append(f"{row}: a strike towards N's own rail flipped it at {x['flip'].hi} fC")
        if towards and x["flip"].hi is None:
            bad.append(f"{row}: N never flipped up to {SENS_GRID_FC[-1]:g} fC")
        if towards and ph == "opaque" and x["flag"].hi is None:
            bad.append(f"{row}: never flagged up to {SENS_GRID_FC[-1]:g} fC")
    return bad


def sensitivity_shortfalls(res: dict) -> list[str]:
    """Where the detector needs more charge to flag than it takes to flip N (the aim: the
    smallest flagged charge no larger than the smallest flipping charge)."""
    out = []
    for c in conds(res):
        for (ph, st, pol), x in (res[c].sens or {}).items():
            fl, fg = x["flip"], x["flag"]
            if fl.hi is not None and (fg.hi is None or fg.hi > fl.hi):
                out.append(f"{res[c].pre.cond.label} {ph} N={st} pol={pol:+d}: flips N at "
                           f"{fl.text()} fC, flagged at {fg.text()} fC")
    return out


# ------------------------------------------------------------------ report

def _sym(r: dict) -> str:
    return {"detected": "D", "benign": "b", "UNDETECTED": f"**X{r['why']}**"}[r["outcome"]] + \
        ("*" if r["flipped"] else "")


def report(res: dict, cmd: str) -> str:
    nl = res["_netlists"]
    cs = conds(res)
    L = ["# Razor II soft errors at latch node N (kitedge_RZ2DFF -> ERRSYNC)", "",
         f"Command: `{cmd}`", "",
         f"Generated by `kitedge/checks/razor_seu.py` (method in its docstring). Netlists: "
         f"{nl.source}; N appended to the RZ2DFF subckt ports for the strike source. "
         f"Nominal models (no mismatch); CLK {R.PERIOD} ns period / {R.HIGH} ns high; Q and "
         f"ERR_OUT {R.LOAD_Q_FF} fF, ERR {R.LOAD_ERR_FF} fF + ERRSYNC.", "",
         f"Strike: double exponential, tau_rise {TAU_R_PS:g} ps, tau_fall {TAU_F_PS:g} ps, both "
         f"polarities (+ = into N, charging it up; - = out of N), N holding 0 and 1.", "",
         "## Conditions and what was measured before the strikes", "",
         "t_en: DC through 90 % VDD after the CLK rise (the detector re-enabled); strike times "
         "are placed from it. V_IL / V_M / V_IH: unity-gain points and switching threshold of "
         "the transfer curve of each gate reading N (DC sweep of N forced by a source, CLK "
         "low, same corner and temperature); the criterion uses the least favourable.", "",
         "| condition | DC falls (ns) | t_en (ns) | gate(s) reading N | V_IL (V) | V_M (V) | V_IH (V) |",
         "|---|---|---|---|---|---|---|"]
    for c in cs:
        p = res[c].pre
        lv = p.levels
        L.append(f"| {p.cond.label} | {p.t_dcf:.3f} | {p.t_en:.3f} | "
                 + ", ".join(f"N -> {r}" for r in lv.points) + " | "
                 + " | ".join(" / ".join(f"{lv.points[r][k]:.3f}" for r in lv.points)
                              for k in ("vil", "vm", "vih")) + " |")
    L += ["", "Outcome: **detected** = ERR_OUT 1 after ERRSYNC; **benign** = no error, N at a "
          "valid level (below V_IL for a stored 0, above V_IH for a stored 1) when DC next "
          "reaches 90 % on re-enable, and Q correct before the next rise and after the quiet "
          "cycle; **UNDETECTED** = neither (fails the criterion).", ""]
    for c in cs:
        rows = res[c].rows
        for sw in dict.fromkeys(r["strike"].sweep for r in rows):
            rr = [r for r in rows if r["strike"].sweep == sw]
            n = {o: sum(r["outcome"] == o for r in rr) for o in ("detected", "benign", "UNDETECTED")}
            L.append(f"- **{res[c].pre.cond.label}**, {sw}: {len(rr)} strikes: detected "
                     f"{n['detected']}, benign {n['benign']}, UNDETECTED {n['UNDETECTED']} "
                     f"(Q wrong {sum(r['why'] == 'q' for r in rr)}); N flipped past V_M in "
                     f"{sum(r['flipped'] for r in rr)}.")
    L.append("")
    for c in cs:
        rows = res[c].rows
        for sw in dict.fromkeys(r["strike"].sweep for r in rows):
            rr = [r for r in rows if r["strike"].sweep == sw]
            charges = sorted({r["strike"].q_fc for r in rr})
            specs = list(dict.fromkeys(r["strike"].spec for r in rr))
            L += [f"## {res[c].pre.cond.label}: {sw}, every strike", "",
                  "Cell = outcome: D detected, b benign, **Xq** UNDETECTED with Q wrong, **Xn** "
                  "UNDETECTED with Q correct but N not at a valid level at re-enable, **Xe** "
                  "ERR_OUT at neither level; `*` = N crossed V_M.", "",
                  "| N | pol | where | t (ns) | " + " | ".join(f"{q:g} fC" for q in charges) + " |",
                  "|---|---|---|---|" + "---|" * len(charges)]
            for state, pol in CASES:
                for spec in specs:
                    cell = {r["strike"].q_fc: r for r in rr if (r["strike"].state, r["strike"].pol,
                                                                r["strike"].spec) == (state, pol, spec)}
                    if not cell:
                        continue
                    t = next(iter(cell.values()))["strike"].t
                    L.append(f"| {state} | {'+' if pol > 0 else '-'} | {spec_label(spec)} | {t:.3f} | "
                             + " | ".join(_sym(cell[q]) if q in cell else "" for q in charges) + " |")
            L.append("")
    if any(res[c].sens for c in cs):
        L += ["## Sensitivity: smallest charge that flips N, and that the detector flags", "",
              f"Detector enabled; opaque = {spec_label(dict(SENS_PHASES)['opaque'])} (CLK low), "
              f"transparent = {spec_label(dict(SENS_PHASES)['transparent'])} (CLK high after "
              f"re-enable). Flip: N crosses the reading gate's V_M; flag: ERR_OUT = 1 after "
              f"ERRSYNC. Charges {', '.join(f'{q:g}' for q in SENS_GRID_FC)} fC, then bisection "
              f"to within {SENS_REL - 1:.0%}: the figure is the smallest charge seen to give "
              f"the event (bracket in brackets); '> {SENS_GRID_FC[-1]:g}' = not reached. Aim: "
              f"flag no larger than flip.", "",
              "| condition | phase | N | pol | flips N (fC) | flagged (fC) | aim met |",
              "|---|---|---|---|---|---|---|"]
        for c in cs:
            for (ph, st, pol), x in (res[c].sens or {}).items():
                fl, fg = x["flip"], x["flag"]
                met = "n/a" if fl.hi is None else "yes" if fg.hi is not None and fg.hi <= fl.hi else "**no**"
                L.append(f"| {res[c].pre.cond.label} | {ph} | {st} | {'+' if pol > 0 else '-'} | "
                         f"{fl.text()} | {fg.text()} | {met} |")
        L.append("")
    L += ["## Near the CLK rise: why Q is driven from the detector's chain", "",
          "Strikes in the last 0.3 ns before the rise flip N while the latch is opaque and "
          "the detector enabled. With Q driven from NB, Q (N -> NB -> Q) turned wrong before "
          "the rise while the flag (one stage more, then ERRSYNC's master) arrived after the "
          "master had closed, and the DC low pulse then cleared it. Q is now driven from X2 on "
          "the detector's delay chain, so Q cannot change before the detector has started "
          "flagging. `q_from_nb()` rebuilds the earlier wiring in the extracted netlist as a "
          "damaged copy, and tests/test_razor_seu.py asserts that the bench catches it; "
          "`detector_off()` (detector footer and precharge tied low) is the damaged copy for "
          "the criterion itself.", ""]
    L += _failing(res, cs)
    bad = undetected(res)
    L += ["## Verdict", "", "Every strike detected or benign." if not bad else
          f"{len(bad)} strikes fail the criterion (no ERR_OUT, and not benign):\n"
          + "\n".join(f"- {x}" for x in bad), ""]
    sf = sensitivity_shortfalls(res)
    if any(res[c].sens for c in cs):
        L += ["Sensitivity aim (flag no larger than flip): " + ("met everywhere." if not sf else
              f"not met in {len(sf)} rows:\n" + "\n".join(f"- {x}" for x in sf)), ""]
    return "\n".join(L)


def _failing(res: dict, cs: list[str]) -> list[str]:
    """Measured facts about the strikes that fail with Q correct (why = n): how far NB, the
    storage inverter's output, moved, and whether the same strike later in the CLK-high
    window (after re-enable) also flips N without a flag and is benign."""
    xn = [(c, r) for c in cs for r in res[c].rows if r["why"] == "n"]
    if not xn:
        return []
    L = ["## Strikes that fail with Q correct (Xn), measured", "",
         "NB moved: largest excursion of the storage inverter's output from its rail after the "
         "strike. Later twin: the same stored value, polarity and charge struck after "
         "re-enable while CLK is high, which also flips N with no flag and is benign because N "
         "is back before the next re-enable.", "",
         "| condition | N | pol | where | t (ns) | charge (fC) | N at re-enable (V) | level (V) | NB moved (V) | flipped | later twin |",
         "|---|---|---|---|---|---|---|---|---|---|---|"]
    for c, r in xn:
        s, lv = r["strike"], res[c].pre.levels
        twin = [x for x in res[c].rows if x["outcome"] == "benign" and x["flipped"] and r["flipped"]
                and (x["strike"].state, x["strike"].pol, x["strike"].q_fc) == (s.state, s.pol, s.q_fc)
                and r["t_en"] <= x["strike"].t < R.HIGH]
        tw = f"{min(x['strike'].t for x in twin):.3f} ns" if twin else "-"
        L.append(f"| {res[c].pre.cond.label} | {s.state} | {'+' if s.pol > 0 else '-'} | "
                 f"{spec_label(s.spec)} | {s.t:.3f} | {s.q_fc:g} | {r['nen']:.2f} | "
                 f"{lv.vil if s.state == 0 else lv.vih:.2f} | {r['nb_move']:.2f} | "
                 f"{'yes' if r['flipped'] else 'no'} | {tw} |")
    L.append("")
    return L


def main(argv=None) -> int:
    import argparse
    import sys
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--conditions", nargs="+", default=[c.name for c in CONDITIONS],
                    choices=[c.name for c in CONDITIONS])
    ap.add_argument("--report", type=Path)
    ap.add_argument("--times", nargs="+", type=float, help="strike times, ns after the CLK "
                    "rise (instead of the grid and fine sweep)")
    ap.add_argument("--en-offsets", nargs="+", type=float, help="strike times, ns after the "
                    "measured DC re-enable")
    ap.add_argument("--charges", nargs="+", type=float, help="charges (fC) for --times / --en-offsets")
    ap.add_argument("--no-sensitivity", action="store_true")
    ap.add_argument("--jobs", type=int, default=2, help="parallel ngspice sessions")
    a = ap.parse_args(argv)
    sweeps = SWEEPS
    if a.times or a.en_offsets:
        specs = tuple(("rise", t) for t in a.times or ()) + tuple(("en", t) for t in a.en_offsets or ())
        sweeps = (("sweep", specs, tuple(a.charges or CHARGES_FC)),)
    res = run(tuple(c for c in CONDITIONS if c.name in a.conditions), sweeps=sweeps,
              sens=not a.no_sensitivity, jobs=a.jobs)
    cmd = "python -m kitedge.checks.razor_seu " + " ".join(sys.argv[1:] if argv is None else argv)
    text = report(res, cmd.strip())
    print(text)
    if a.report:
        a.report.write_text(text)
    return 0 if not undetected(res) else 1


if __name__ == "__main__":
    raise SystemExit(main())
