"""Razor II benches: RZ2DFF / RZ2DFFS error arcs and window hold, DCGEN pulse arc.

Timing contract (reports/razor_mc.md): the latch is transparent while CLK = 1; DC (the
detection clock: internal in RZ2DFF, the DC pin of RZ2DFFS, driven here with the DCGEN
waveform of spec.DC_PULSE) is low for ~0.4 ns after each CLK rise; a transition of the
latch node while DC = 1 and CLK = 1 (the error window) sets ERR, the next DC low pulse
clears it.

  window hold   D holds the captured value, then changes t after the CLK rise, clock at the
                characterization high time spec.RZ_HIGH; pass = Q keeps the captured value
                up to the next rise AND ERR stays low. Small t: Q follows (borrowing region,
                no error); t in the window: Q follows and ERR rises; pass once t is past the
                window close (CLK fall) + the latch's own hold. Smallest passing t by
                bisection -> Liberty hold_rising (a same-edge hold, as OpenSTA checks it).
  D -> ERR      ERR rise for a D transition in the middle of the window (both D directions,
                the worse one): the data-triggered arc.
  CLK -> ERR    (RZ2DFF) ERR set in cycle 1, cleared by the internal DC pulse of the next CLK
                rise: the fall (clear) arc.
  DC -> ERR     (RZ2DFFS) the same clear, from the DC pin's fall (CLK held high).
  DCGEN         CLK rise -> DC fall (pulse start) and CLK rise -> DC rise (pulse end), both
                from the rising clock edge (a rising_edge arc, non_unate).
"""
from __future__ import annotations

from .comb import RAMP, T0, window_energy
from .ngspice import Session, SimError
from .seq import Timing, bisect, bisect_again, d_steps
from .spec import RZ_HIGH, SLEWS, Cell

D_MID = 1.5       # ns after CLK rise (50 %): D change inside the window (PW clock, high 2.08+)
D_OPEN = 1.15     # ns after CLK rise (50 %): a D ramp starting here is inside the window
                  # (extracted DC rises 0.62-0.65 ns after CLK at tt, 0.91-0.95 at ss, <= 10 fF)


def _hold_trial(s: Session, cell: Cell, rising: bool, slew_c: float, slew_d: float, t: float):
    """(pass, ERR rise time after the CLK rise or None)."""
    D, Q, E = cell.data, cell.q, cell.err
    # a low phase long enough that D may move after CLK is fully down and the latch shut
    # (its TG nfet takes CLK itself) before the next rise: the high time sets the window
    trd = slew_d * RAMP
    tm = Timing(s, cell, slew_c, high=RZ_HIGH, low=RZ_HIGH + slew_c * RAMP / 2 + trd + 1.0)
    v, h = s.vdd, s.vdd / 2
    tc = tm.open50(2)
    new = 0 if rising else 1            # a late rising D: the captured value was 0
    stop = tm.open_start(3) - 0.01
    # the value to capture goes in while CLK is low after pulse 1 (latch shut: no flag, and
    # none left for the examined rise's DC pulse to clear, which a slow clock edge delays);
    # then it changes t after the rise
    t_in = tm.close50(1) + (tm.trc + trd) / 2 + 0.1
    d_steps(s, 1 - new, t_in, tc + t, trd, stop, D)
    s.tran(stop)
    qend = s.meas(f"find v({Q}) at={stop - 0.01}n")
    ok = qend is not None and ((qend > 0.8 * v) if new else (qend < 0.2 * v))
    emax = s.meas(f"max v({E}) from={tc + 0.3}n to={stop - 0.01}n")
    flagged = emax is None or emax >= h
    te = None
    if flagged:
        te = s.meas(f"when v({E})={h} rise=1 td={tc + 0.3}n")
        te = None if te is None else te * 1e9 - tc
    return ok and not flagged, te


def hold_grid(slew_c: float, slew_d: float) -> tuple[float, float]:
    """The window-hold bisection's bracket: from the CLK rise to D's whole ramp 0.6 ns
    after CLK has finished falling (the latch's TG nfet takes CLK itself, so a slow clock
    edge keeps it open until CLK is near its threshold)."""
    return 0.0, RZ_HIGH + (slew_c + slew_d) * RAMP / 2 + 0.6


def window_hold(s: Session, cell: Cell, rising: bool, slew_c: float, slew_d: float,
                near: float | None = None) -> float:
    """Smallest t (ns after the CLK rise) at which D may change: window close + latch hold.
    `near`: where it is expected (seq.bisect_again: the same answer from the two decisive
    trials when it is right). Every failing trial that raised ERR is recorded (s.rz_err:
    the latest one is the window edge the Liberty comments on): the bisection's last
    failing trial is g - step, so a warm start that does not see ERR rise there runs the
    full bisection, which records what it always did."""
    lo, hi = hold_grid(slew_c, slew_d)
    if not _hold_trial(s, cell, rising, slew_c, slew_d, hi)[0]:
        raise SimError(f"{cell.name} window hold: relaxed trial t={hi} fails")
    rec = s.__dict__.setdefault("rz_err", [])

    def trial(t):
        ok, te = _hold_trial(s, cell, rising, slew_c, slew_d, t)
        if not ok and te is not None:
            rec.append({"slew_c": slew_c, "slew_d": slew_d, "rising": rising, "t_d": t, "t_err": te})
        return ok

    def full():
        if _hold_trial(s, cell, rising, slew_c, slew_d, lo)[0]:
            raise SimError(f"{cell.name} window hold: D changing at the CLK rise passes")
        return bisect(trial, lo, hi)[1]
    if near is None:
        return full()
    n = len(rec)

    def decisive(t):
        m = len(rec)
        ok = trial(t)
        if not ok and len(rec) == m:        # failed without ERR: let the full bisection run
            raise _Cold
        return ok

    def cold():                             # the full bisection, with only its own records
        del rec[n:]
        return full()
    try:
        return bisect_again(decisive, lo, hi, near, cold, False)
    except _Cold:
        return cold()


class _Cold(Exception):
    """A warm-started window hold whose decisive failing trial raised no ERR."""


def d_err_point(s: Session, cell: Cell, slew_d: float, load: float) -> dict:
    """D -> ERR rise (50 %-50 %) and ERR rise transition, worse of D rising / falling."""
    D, E = cell.data, cell.err
    trd = slew_d * RAMP
    # the whole D ramp inside the window: from D_OPEN after the CLK rise (past the window
    # opening) to 1 ns before CLK falls
    tm = Timing(s, cell, 0.05, high=D_OPEN + trd + 1.0)
    v, h = s.vdd, s.vdd / 2
    t1, t2 = tm.open50(1) + D_OPEN + trd / 2, tm.open50(2) + D_OPEN + trd / 2
    stop = t2 + trd / 2 + 1.5
    d_steps(s, 0, t1, t2, trd, stop, D)
    s.load(E, load)
    s.tran(stop)
    dl, tr = [], []
    for k, (t, dd) in enumerate(((t1, "rise"), (t2, "fall"))):
        a = t - trd / 2 - 0.01
        dl.append(s.meas(f"trig v({D}) val={h} {dd}=1 td={a}n targ v({E}) val={h} rise=1 td={a}n"))
        tr.append(s.meas(f"trig v({E}) val={0.2*v} rise=1 td={a}n targ v({E}) val={0.8*v} rise=1 td={a}n"))
    if None in dl + tr:
        raise SimError(f"{cell.name} D->ERR slew {slew_d} load {load}: {dl} {tr}")
    return {"cell_rise": max(dl) * 1e9, "rise_transition": max(tr) * 1e9}


# simulated time after the clearing edge: the ERR fall at the largest load must end inside
# it (0.9 ns to 50 % at ss 100 C, 50 fF, once the metastability detector's drain joined DYN:
# 1.0 ns cut the fall's 20 % point off)
CLEAR_WINDOW_NS = 2.0


def clear_point(s: Session, cell: Cell, slew: float, load: float) -> dict:
    """ERR clear: RZ2DFF from the next CLK rise, RZ2DFFS from the DC pin's fall."""
    D, E, ck = cell.data, cell.err, cell.clock
    v, h = s.vdd, s.vdd / 2
    tr = slew * RAMP
    s.load(E, load)
    if cell.dc:
        s.const(ck, 1)
        tset = 1.0
        d_steps(s, 0, tset, None, 0.05 * RAMP, 10.0, D)
        tdc = 2.5
        stop = tdc + tr + CLEAR_WINDOW_NS
        s.pulse(cell.dc, v, 0, tdc, tr, tr, 1.0, 4 * stop)
        trig, a = f"v({cell.dc}) val={h} fall=1", tdc
    else:
        tm = Timing(s, cell, slew)
        tset = tm.open50(1) + D_MID
        stop = tm.open_start(2) + tm.trc + CLEAR_WINDOW_NS
        d_steps(s, 0, tset, None, 0.05 * RAMP, stop, D)
        trig, a = f"v({ck}) val={h} rise=2", tm.open_start(2)
    s.tran(stop)
    eset = s.meas(f"find v({E}) at={a}n")
    if eset is None or eset < 0.8 * v:
        raise SimError(f"{cell.name} clear bench: ERR not set before the clear ({eset} V)")
    d = s.meas(f"trig {trig} targ v({E}) val={h} fall=1 td={a}n")
    t = s.meas(f"trig v({E}) val={0.8*v} fall=1 td={a}n targ v({E}) val={0.2*v} fall=1 td={a}n")
    if None in (d, t):
        raise SimError(f"{cell.name} clear slew {slew} load {load}: {d} {t}")
    return {"cell_fall": d * 1e9, "fall_transition": t * 1e9}


def characterize(s: Session, cell: Cell, near: dict | None = None) -> dict:
    from . import seq
    s.load(cell.err, 0.002)
    res = seq.characterize(s, cell, near)
    loads = cell.loads
    de = {k: [[0.0] * len(loads) for _ in SLEWS] for k in ("cell_rise", "rise_transition")}
    cl = {k: [[0.0] * len(loads) for _ in SLEWS] for k in ("cell_fall", "fall_transition")}
    s.load(cell.q, loads[2])
    for i, sl in enumerate(SLEWS):
        for j, ld in enumerate(loads):
            for k, x in d_err_point(s, cell, sl, ld).items():
                de[k][i][j] = x
            for k, x in clear_point(s, cell, sl, ld).items():
                cl[k][i][j] = x
    res["err_arc"] = {"pin": cell.data, "slews": SLEWS, "loads": loads, "tables": de}
    res["clear_arc"] = {"pin": cell.dc or cell.clock, "slews": SLEWS, "loads": loads, "tables": cl}
    rec = s.__dict__.get("rz_err", [])
    if rec:
        late = max(rec, key=lambda r: r["t_d"])
        res["err_latest"] = late
    res["rz_high"] = RZ_HIGH
    return res


# ----------------------------------------------------------------------------- DCGEN
def dcgen_point(s: Session, cell: Cell, slew: float, load: float, power: bool = False) -> dict:
    """CLK rises (held high long enough for the whole pulse), then falls."""
    ck, o = cell.clock, next(iter(cell.outputs))
    v, h = s.vdd, s.vdd / 2
    tr = slew * RAMP
    pw = 2.0
    tfall = T0 + tr + pw
    stop = tfall + tr + 2.0
    s.pulse(ck, 0, v, T0, tr, tr, pw, 10 * stop)
    s.load(o, load)
    s.tran(stop)
    a = T0
    df = s.meas(f"trig v({ck}) val={h} rise=1 targ v({o}) val={h} fall=1 td={a}n")
    dr = s.meas(f"trig v({ck}) val={h} rise=1 targ v({o}) val={h} rise=1 td={a}n")
    tf = s.meas(f"trig v({o}) val={0.8*v} fall=1 td={a}n targ v({o}) val={0.2*v} fall=1 td={a}n")
    trr = s.meas(f"trig v({o}) val={0.2*v} rise=1 td={a}n targ v({o}) val={0.8*v} rise=1 td={a}n")
    if None in (df, dr, tf, trr) or dr <= df:
        raise SimError(f"DCGEN slew {slew} load {load}: {df} {dr} {tf} {trr}")
    res = {"cell_fall": df * 1e9, "cell_rise": dr * 1e9,
           "fall_transition": tf * 1e9, "rise_transition": trr * 1e9}
    if power:
        # the whole CLK-rise event (DC pulse down and up) on the DC fall; DC's rise only
        # recharges the load (C V^2, not internal); the CLK-fall event on the CLK pin
        e1 = window_energy(s, 0.0, tfall)
        res["fall_power"] = e1 - load * v * v
        res["rise_power"] = 0.0
        res["clk_fall_energy"] = window_energy(s, tfall, stop)
        q1 = s.meas(f"integ i(VI{ck}) from=0n to={tfall}n")
        q2 = s.meas(f"integ i(VI{ck}) from={tfall}n to={stop}n")
        res["caps"] = (-q1 / v * 1e12, q2 / v * 1e12)
    return res


def dcgen_characterize(s: Session, cell: Cell) -> dict:
    from .comb import leakage
    loads = cell.loads
    keys = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
    tabs = {k: [[0.0] * len(loads) for _ in SLEWS] for k in keys}
    clk_fall = [0.0] * len(SLEWS)
    caps = None
    for i, sl in enumerate(SLEWS):
        for j, ld in enumerate(loads):
            r = dcgen_point(s, cell, sl, ld, power=True)
            for k in keys:
                tabs[k][i][j] = r[k]
            if j == 0:
                clk_fall[i] = r["clk_fall_energy"]
            if i == 2 and j == 2:
                caps = r["caps"]
    o = next(iter(cell.outputs))
    s.load(o, 0.0)
    lk, avg = leakage(s, cell)
    return {"edge_arc": {"pin": cell.clock, "slews": SLEWS, "loads": loads, "tables": tabs},
            "clock_power": {"slews": SLEWS, "rise": [0.0] * len(SLEWS), "fall": clk_fall},
            "caps": {cell.clock: caps}, "leakage": lk, "leakage_avg": avg}
