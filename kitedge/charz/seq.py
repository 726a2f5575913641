"""Latch and flip-flop benches.

Clock pulse k (k = 1, 2, 3) opens at T0 + (k-1)P (the capture edge of a DFF, the opening
edge of a latch) and closes half a period later. Pulse 1 sets the stored state.
  edge->Q tables   D changes while closed; pulse 2 captures 1 (Q rises), pulse 3 captures 0.
  D->Q (latch)     enable held open; D rises and falls (comb.point).
  setup            D changes t before the examined edge (DFF: capture, latch: closing);
                   pass = Q ends at the new value and its delay (from the clock edge for
                   a DFF, from D for a latch) is at most PUSHOUT x the relaxed-timing value.
  hold             D holds the value to capture, then changes t after the edge;
                   DFF pass = captured value kept with delay <= PUSHOUT x relaxed;
                   latch pass = Q never crosses 50 % after D's late change.
  setup/hold = smallest passing t, by bisection to CONSTRAINT_RES.
"""
from __future__ import annotations

from .comb import RAMP, T0, floor, point, window_energy
from .ngspice import Session, SimError
from .spec import (CONSTRAINT_RES, CONSTRAINT_SLEWS, DC_PULSE, DC_SLEW, PUSHOUT, RZ_HIGH,
                   SLEWS, Cell)

PW = 2.0          # ns each clock phase lasts beyond its ramp
D_SLEW = 0.05     # ns data slew used for edge->Q tables


class Timing:
    """Clock pulses; `high`: the clock's high time 50 %-50 % (default PW + ramp). A cell with
    a DC pin (RZ2DFFS) gets the DCGEN waveform on it, locked to the clock (spec.DC_PULSE)."""

    def __init__(self, s: Session, cell: Cell, slew_c: float, high: float | None = None,
                 slew_dc: float = DC_SLEW, low: float | None = None):
        """low: the clock's low time 50 %-50 % (default: equal to the high time)."""
        self.s, self.cell, self.v = s, cell, s.vdd
        self.trc = slew_c * RAMP
        self.pw = PW if high is None else high - self.trc
        if self.pw <= 0.05:
            raise SimError(f"clock high {high} ns too short for slew {slew_c}")
        self.P = 2 * (self.trc + self.pw) if low is None else self.trc + self.pw + low
        self.ck = cell.clock
        hi = cell.clock_active_high
        self.open_w, self.close_w = ("rise", "fall") if hi else ("fall", "rise")
        v1, v2 = (0, self.v) if hi else (self.v, 0)
        s.pulse(self.ck, v1, v2, T0, self.trc, self.trc, self.pw, self.P)
        if cell.dc:
            dcf, dcw = DC_PULSE[s.corner]
            tr = slew_dc * RAMP
            self.dc_fall50 = lambda k: self.open50(k) + dcf
            s.pulse(cell.dc, self.v, 0, self.open50(1) + dcf - tr / 2, tr, tr, dcw - tr, self.P)

    def open_start(self, k):
        return T0 + (k - 1) * self.P

    def open50(self, k):
        return self.open_start(k) + self.trc / 2

    def close_start(self, k):
        return self.open_start(k) + self.trc + self.pw

    def close50(self, k):
        return self.close_start(k) + self.trc / 2


def d_steps(s: Session, v0: int, t1: float, t2: float | None, trd: float, stop: float,
            pin: str = "D"):
    """D (`pin`) starts at v0, changes with 50 % at t1 and (if t2) back with 50 % at t2."""
    v = s.vdd
    a, b = (0, v) if v0 == 0 else (v, 0)
    td = t1 - trd / 2
    pw = (t2 - trd / 2) - (td + trd) if t2 is not None else 10 * stop
    if pw <= 0:
        raise SimError("D pulse too short")
    s.pulse(pin, a, b, td, trd, trd, pw, 20 * stop)


def edge_q(s: Session, cell: Cell, slew_c: float, load: float, power: bool = False) -> dict:
    """Edge->Q delay/transition (and energies) at one clock slew and load."""
    D, Q = cell.data, cell.q
    tm = Timing(s, cell, slew_c)
    v, h = s.vdd, s.vdd / 2
    trd = D_SLEW * RAMP
    gap = tm.P - (tm.close_start(1) + tm.trc - tm.open_start(1))      # closed phase
    tr1 = tm.close_start(1) + tm.trc + 0.7 * gap
    tr2 = tm.close_start(2) + tm.trc + 0.7 * gap
    stop = tm.close_start(3) + tm.trc + 0.5
    d_steps(s, 0, tr1, tr2, trd, stop, D)
    s.load(Q, load)
    s.tran(stop)
    r = s.meas(f"trig v({tm.ck}) val={h} {tm.open_w}=2 targ v({Q}) val={h} rise=1 td={tm.open_start(2)}n")
    f = s.meas(f"trig v({tm.ck}) val={h} {tm.open_w}=3 targ v({Q}) val={h} fall=1 td={tm.open_start(3)}n")
    tr = s.meas(f"trig v({Q}) val={0.2*v} rise=1 td={tm.open_start(2)}n targ v({Q}) val={0.8*v} rise=1 td={tm.open_start(2)}n")
    tf = s.meas(f"trig v({Q}) val={0.8*v} fall=1 td={tm.open_start(3)}n targ v({Q}) val={0.2*v} fall=1 td={tm.open_start(3)}n")
    if None in (r, f, tr, tf):
        raise SimError(f"{cell.name} edge->Q slew {slew_c} load {load}: {r} {f} {tr} {tf}")
    res = {"cell_rise": r * 1e9, "cell_fall": f * 1e9,
           "rise_transition": tr * 1e9, "fall_transition": tf * 1e9}
    if power:
        cv2 = load * v * v
        res["rise_power"] = window_energy(s, tm.open_start(2), tm.close_start(2)) - cv2
        res["fall_power"] = window_energy(s, tm.open_start(3), tm.close_start(3))
        leak = []
        for a, b in ((tm.close_start(1) - 0.5, tm.close_start(1)),
                     (tr2 - trd - 0.3, tr2 - trd),
                     (tm.close_start(2) - 0.5, tm.close_start(2)),
                     (tr1 - trd - 0.3, tr1 - trd)):
            i = sum(s.meas(f"avg i({x}) from={a}n to={b}n") for x in ("vxpwr", "vxpb"))
            leak.append(-i * v * 1e9)
        res["leakage"] = leak
        # pin charge: D rise (clock closed) and the first opening clock edge
        qd = s.meas(f"integ i(VI{D}) from={tr1 - trd}n to={tr1 + trd + 0.3}n")
        qdf = s.meas(f"integ i(VI{D}) from={tr2 - trd}n to={tr2 + trd + 0.3}n")
        qc = s.meas(f"integ i(VI{tm.ck}) from={tm.open_start(1)}n to={tm.open_start(1) + tm.trc + 0.3}n")
        qcf = s.meas(f"integ i(VI{tm.ck}) from={tm.close_start(1)}n to={tm.close_start(1) + tm.trc + 0.3}n")
        res["caps"] = {D: (-qd / v * 1e12, qdf / v * 1e12)}
        sgn = 1 if cell.clock_active_high else -1
        res["caps"][tm.ck] = (-sgn * qc / v * 1e12, sgn * qcf / v * 1e12)
        if cell.dc:
            # DC's first low pulse: falls, then rises dcw later (spec.DC_PULSE)
            tf0 = tm.dc_fall50(1)
            qf = s.meas(f"integ i(VI{cell.dc}) from={tf0 - 0.1}n to={tf0 + 0.15}n")
            tw = tf0 + DC_PULSE[s.corner][1]
            qr = s.meas(f"integ i(VI{cell.dc}) from={tw - 0.1}n to={tw + 0.25}n")
            res["caps"][cell.dc] = (-qr / v * 1e12, qf / v * 1e12)
    return res


def clock_energy(s: Session, cell: Cell, slew_c: float) -> tuple[float, float]:
    """Clock-pin energy with D constant = state (Q does not change): (rise, fall) pJ."""
    D, Q = cell.data, cell.q
    tm = Timing(s, cell, slew_c)
    stop = tm.open_start(3)
    s.const(D, 0)
    s.load(Q, cell.loads[2])
    s.tran(stop)
    eo = window_energy(s, tm.open_start(2), tm.close_start(2))
    ec = window_energy(s, tm.close_start(2), tm.open_start(3))
    return (eo, ec) if cell.clock_active_high else (ec, eo)


def _check(s: Session, cell: Cell, kind: str, rising: bool, slew_c: float, slew_d: float,
           t: float, ref: float | None = None) -> tuple[bool, float | None]:
    """One constraint trial; returns (pass, measured delay)."""
    D, Q = cell.data, cell.q
    razor = cell.kind == "razor"
    # razor: the characterization clock (its high time bounds the window)
    tm = Timing(s, cell, slew_c, high=RZ_HIGH if razor else None)
    v, h = s.vdd, s.vdd / 2
    trd = slew_d * RAMP
    ff = cell.kind in ("ff", "razor")
    tc = tm.open50(2) if ff else tm.close50(2)
    new = 1 if rising else 0
    # end before the next clock pulse opens (it would store D again)
    stop = min(tc + max(t, 0) + trd + 2.0, tm.open_start(3))
    qdir = "rise" if rising else "fall"
    if kind == "setup":
        # state before: the old value, stored by pulse 1; D changes t before the edge
        d_steps(s, 1 - new, tc - t, None, trd, stop, D)
        s.tran(stop)
        if ff:
            d = s.meas(f"trig v({tm.ck}) val={h} {tm.open_w}=2 targ v({Q}) val={h} {qdir}=1 td={tm.open_start(2)}n")
        else:
            d = s.meas(f"trig v({D}) val={h} {qdir}=1 targ v({Q}) val={h} {qdir}=1 td={tm.open_start(2)}n")
        qend = s.meas(f"find v({Q}) at={stop - 0.01}n")
        ok_end = qend is not None and ((qend > 0.8 * v) if new else (qend < 0.2 * v))
    else:
        # hold: D = value to capture well before the edge, changes back t after it
        if ff:
            t_set = tm.close_start(1) + tm.trc + 0.3
        else:
            t_set = tm.open_start(2) + tm.trc + 0.1
        d_steps(s, 1 - new, t_set, tc + t, trd, stop, D)
        s.tran(stop)
        if ff:
            d = s.meas(f"trig v({tm.ck}) val={h} {tm.open_w}=2 targ v({Q}) val={h} {qdir}=1 td={tm.open_start(2)}n")
        else:
            back = "fall" if rising else "rise"
            glitch = s.meas(f"when v({Q})={h} {back}=1 td={tc + t - 0.5 * trd - 0.05}n")
            d = 0.0 if glitch is None else None
        qend = s.meas(f"find v({Q}) at={stop - 0.01}n")
        ok_end = qend is not None and ((qend > 0.8 * v) if new else (qend < 0.2 * v))
    if razor and ok_end:
        # flip-flop behaviour: no error flagged either
        e = s.meas(f"max v({cell.err}) from={tc}n to={stop - 0.01}n")
        ok_end = e is not None and e < h
    if d is None or not ok_end:
        return False, d
    if ref is not None and d > PUSHOUT * ref:
        return False, d
    return True, d


# The setup/hold bisection's bracket (ns): it halves [-0.6, 0.8] until the interval is at
# most CONSTRAINT_RES, so its answer is a point of a fixed grid.
SEQ_GRID = (-0.6, 0.8)


def grid_step(lo: float, hi: float) -> float:
    w = hi - lo
    while w > CONSTRAINT_RES:
        w /= 2
    return w


def bisect(trial, a: float, b: float) -> tuple[float, float]:
    """Halve [a, b] (b passes, a fails) until it is at most CONSTRAINT_RES wide: the last
    (failing, passing) pair, in the floats every search here computes."""
    while b - a > CONSTRAINT_RES:
        mid = (b + a) / 2
        if trial(mid):
            b = mid
        else:
            a = mid
    return a, b


def bisect_again(trial, lo: float, hi: float, near: float, full, lo_may_pass: bool) -> float:
    """What a bisection of `trial` over [lo, hi] returns, found from its two decisive
    trials: the grid point g nearest `near` passes and g - step fails (a bisection with
    monotone trials ends on exactly that g). Otherwise (the figure moved, or the grid
    did) the full bisection `full()` runs: the answer is the bisection's either way, in 2
    transients instead of 11 when `near` is right. `near` only says where to look first
    (the committed Liberty's figure: views.liberty); the simulation decides."""
    q = grid_step(lo, hi)
    k = round((near - lo) / q)
    if k == 0:
        if lo_may_pass and trial(lo):
            return lo
    elif 0 < k <= round((hi - lo) / q):
        # the grid point nearest `near` and the one below it, as the bisection's own
        # arithmetic reaches them (the same floats: the same decks, the same figure)
        a, b = bisect(lambda t: t >= near - q / 2, lo, hi)
        if trial(b) and not trial(a):
            return b
    return full()


def constraint(s: Session, cell: Cell, kind: str, rising: bool, slew_c: float, slew_d: float,
               near: float | None = None) -> float:
    """Smallest t that passes (ns). Constrained-pin direction: rising = D's examined change
    (setup: the new value rises; hold: the late change of D is a rise). `near`: where the
    bisection's answer is expected (bisect_again: the same answer, found in 2 trials when
    it is right)."""
    # in hold, a late *rising* D means the captured value was 0: the trial's `new` is 0
    r = rising if kind == "setup" else not rising
    lo, hi = SEQ_GRID
    ok, ref = _check(s, cell, kind, r, slew_c, slew_d, hi)
    if not ok:
        raise SimError(f"{cell.name} {kind} {'rise' if rising else 'fall'}: relaxed trial fails")
    if ref is not None and ref <= 0:
        ref = None

    def trial(t):
        return _check(s, cell, kind, r, slew_c, slew_d, t, ref)[0]

    def full():
        return lo if trial(lo) else bisect(trial, lo, hi)[1]
    return full() if near is None else bisect_again(trial, lo, hi, near, full, True)


def characterize(s: Session, cell: Cell, near: dict | None = None) -> dict:
    """`near`: {(kind, rising): 2x2 rows} where each setup/hold figure is expected (the
    committed Liberty's; views.liberty.constraint_hints): a warm start, never the answer."""
    D, Q = cell.data, cell.q
    loads = cell.loads
    keys = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
    ck = cell.clock
    tabs = {k: [[0.0] * len(loads) for _ in SLEWS] for k in keys}
    clk_e = [clock_energy(s, cell, sl) for sl in SLEWS]
    res = {"caps": {}, "leakage": []}
    for i, sl in enumerate(SLEWS):
        for j, ld in enumerate(loads):
            mid = (i == 2 and j == 2)
            r = edge_q(s, cell, sl, ld, power=True)
            # the clock pin's own energy is booked on the clock pin: keep only the extra
            r["rise_power"] -= clk_e[i][0 if cell.clock_active_high else 1]
            r["fall_power"] -= clk_e[i][0 if cell.clock_active_high else 1]
            for k in keys:
                tabs[k][i][j] = r[k]
            if mid:
                res["caps"] = r["caps"]
                res["leakage"] = r["leakage"]
    res["edge_arc"] = {"pin": ck, "slews": SLEWS, "loads": loads, "tables": tabs}
    res["clock_power"] = {"slews": SLEWS, "rise": [e[0] for e in clk_e], "fall": [e[1] for e in clk_e]}
    if cell.kind == "latch":
        dt = {k: [[0.0] * len(loads) for _ in SLEWS] for k in keys}
        side = {ck: 1 if cell.clock_active_high else 0}
        for i, sl in enumerate(SLEWS):
            for j, ld in enumerate(loads):
                r = point(s, cell, D, Q, side, True, sl, ld)
                for k in keys:
                    dt[k][i][j] = r[k]
        res["d_arc"] = {"pin": D, "slews": SLEWS, "loads": loads, "tables": dt}
    s.load(Q, loads[2])
    cons = {}
    for kind in ("setup", "hold"):
        for rising in (True, False):
            hint = (near or {}).get((kind, rising))
            at = (lambda i, j: hint[i][j]) if hint else (lambda i, j: None)
            if cell.kind == "razor" and kind == "hold":
                from .razor import window_hold
                cons[(kind, rising)] = [[window_hold(s, cell, rising, sc, sd, at(i, j))
                                         for j, sd in enumerate(CONSTRAINT_SLEWS)]
                                        for i, sc in enumerate(CONSTRAINT_SLEWS)]
                continue
            cons[(kind, rising)] = [[constraint(s, cell, kind, rising, sc, sd, at(i, j))
                                     for j, sd in enumerate(CONSTRAINT_SLEWS)]
                                    for i, sc in enumerate(CONSTRAINT_SLEWS)]
    res["constraints"] = cons
    s.load(Q, 0.0)
    res["leakage"], res["leakage_avg"] = state_leakage(s, cell)
    return res


LEAK_HOLD = 2000.0  # ns the state is held before the supply current is read: internal
                    # nodes between off devices settle slowly (LATCHN ss, Q held at 1 with
                    # GN = 1, D = 0: 4.47 nW after 200 ns, 4.29 after 1 us; op: 4.27)


def leak_states(cell: Cell) -> list[tuple[int, int, int]]:
    """(clock level, D, Q) states as in the kit's dlxtp/dlxtn/dfxtp leakage groups: a latch
    open (Q = D) and closed (D, Q free); a flip-flop at either clock level, D and Q free."""
    if cell.kind == "latch":
        op = 1 if cell.clock_active_high else 0
        return ([(op, d, d) for d in (0, 1)] +
                [(1 - op, d, q) for d in (0, 1) for q in (0, 1)])
    if cell.kind == "razor":
        # transparent while CLK = 1: Q = D there
        return [(1, d, d) for d in (0, 1)] + [(0, d, q) for d in (0, 1) for q in (0, 1)]
    return [(c, d, q) for c in (0, 1) for d in (0, 1) for q in (0, 1)]


def state_leakage(s: Session, cell: Cell) -> tuple[list[tuple[str, float]], float]:
    """Leakage per (clock, D, Q) state (when, nW) and the average.

    A DC operating point cannot be used: with the storage loop closed the circuit is
    bistable and `op` may land on the metastable point (LATCHN at ss, D=1 GN=1: Q = 1.08 V,
    13 uA crowbar, 21 uW). Instead a transient stores Q (latch: open with D = Q, then
    close; flip-flop: D = Q at the rising edge, then the clock goes to its level), D is
    then set, and the VPWR+VPB current is read after LEAK_HOLD ns of quiet, with Q
    checked at its rail. Gear integration for these runs: with trapezoidal integration the
    source currents ring at large time steps (D=1 GN=1 Q=0: -20 nW after 200 ns, -423 nW
    after 1 us), with Gear they settle onto the DC value."""
    ck, v = cell.clock, s.vdd
    s.cmd("option method=gear")
    try:
        return _state_leakage(s, cell)
    finally:
        s.cmd("option method=trap")


def _state_leakage(s: Session, cell: Cell) -> tuple[list[tuple[str, float]], float]:
    D, Q = cell.data, cell.q
    ck, v = cell.clock, s.vdd
    long = 100 * LEAK_HOLD
    out = []
    for c, d, q in leak_states(cell):
        if cell.kind == "latch":
            op = 1 if cell.clock_active_high else 0
            # open at t=0, close at 1 ns unless the state is the open one
            if c == op:
                s.const(ck, c)
            else:
                s.pulse(ck, op * v, c * v, 1.0, 0.05, 0.05, long, 2 * long)
            t_d = 2.0
        else:
            # rising capture edge at 1 ns; for CLK = 0 it falls again at 2 ns
            if c == 1:
                s.pulse(ck, 0, v, 1.0, 0.05, 0.05, long, 2 * long)
            else:
                s.pulse(ck, 0, v, 1.0, 0.05, 0.05, 0.95, 2 * long)
            t_d = 1.5 if c == 1 else 3.0
            if cell.dc:
                # the DCGEN low pulse after the capture edge (clears ERR), then DC = 1
                s.pulse(cell.dc, v, 0, 1.05, 0.05, 0.05, 0.3, 2 * long)
        if d == q:
            s.const(D, d)
        else:
            s.pulse(D, q * v, d * v, t_d, 0.05, 0.05, long, 2 * long)
        stop = t_d + LEAK_HOLD
        s.tran(stop)
        qv = s.meas(f"find v({Q}) at={stop}n")
        if qv is None or abs(qv - q * v) > 0.05 * v:
            raise SimError(f"{cell.name} leakage state {ck}={c} D={d} Q={q}: Q = {qv} V")
        i = sum(s.meas(f"find i({x}) at={stop}n") for x in ("vxpwr", "vxpb"))
        names = {ck: c, D: d}
        if cell.dc:
            names[cell.dc] = 1
        w = "&".join(p if names[p] else f"!{p}" for p in cell.inputs) + (f"&{Q}" if q else f"&!{Q}")
        out.append((w, floor(-i) * v * 1e9))
    return out, sum(x for _, x in out) / len(out)
