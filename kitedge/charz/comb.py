"""Combinational, tie and leakage benches (one ngspice session per cell and corner)."""
from __future__ import annotations

from itertools import product

from .ngspice import Session, SimError
from .spec import SLEWS, Cell

T0 = 0.2          # ns, first input edge starts here
RAMP = 1 / 0.6    # full 0-100 % ramp per 20-80 % slew


def when(assign: dict[str, int]) -> str:
    return "&".join(p if v else f"!{p}" for p, v in assign.items())


# resolution of a supply branch current in op/tran (A): below it the KCL round-off of the
# solution (~1e-17 A) decides the sign. Measured on the tie cells, whose rails see no
# off device: the VPWR/VPB branch currents are 2e-17 A of either sign (-3.7e-8 nW).
I_RES = 1e-15


def floor(i: float) -> float:
    """A supply current at the solver's resolution: values under I_RES read as 0."""
    return 0.0 if abs(i) < I_RES else i


def leakage(s: Session, cell: Cell) -> tuple[list[tuple[str, float]], float]:
    """Per input state (when, nW) and the average."""
    out = []
    for bits in product([0, 1], repeat=len(cell.inputs)):
        st = dict(zip(cell.inputs, bits))
        for p, v in st.items():
            s.const(p, v)
        out.append((when(st), floor(s.op_supply_current()) * s.vdd * 1e9))
    avg = sum(v for _, v in out) / len(out)
    return (out if cell.inputs else []), avg


def window_energy(s: Session, t0: float, t1: float) -> float:
    """Energy from VPWR+VPB over [t0, t1] ns minus the static current of the quiet tail (pJ)."""
    tq = t1 - 0.15 * (t1 - t0)
    e = 0.0
    for src in ("vxpwr", "vxpb"):
        q = s.meas(f"integ i({src}) from={t0}n to={t1}n")
        i_static = s.meas(f"avg i({src}) from={tq}n to={t1}n")
        if q is None or i_static is None:
            raise SimError(f"energy window {t0}..{t1} failed")
        e += -(q - i_static * (t1 - t0) * 1e-9) * s.vdd
    return e * 1e12


def point(s: Session, cell: Cell, pin: str, out: str, side: dict, positive: bool,
          slew: float, load: float, caps: bool = False) -> dict:
    """One (slew, load) point: input rises then falls; both output edges measured."""
    v, h = s.vdd, s.vdd / 2
    tr = slew * RAMP
    pw = cell.settle + tr
    stop = T0 + 2 * tr + 2 * pw
    for p, b in side.items():
        s.const(p, b)
    s.pulse(pin, 0, v, T0, tr, tr, pw, 10 * stop)
    s.load(out, load)
    s.tran(stop)
    in_up, in_dn = ("rise=1", "fall=1")
    o_after_up, o_after_dn = ("rise=1", "fall=1") if positive else ("fall=1", "rise=1")
    d_up = s.meas(f"trig v({pin}) val={h} {in_up} targ v({out}) val={h} {o_after_up}")
    d_dn = s.meas(f"trig v({pin}) val={h} {in_dn} targ v({out}) val={h} {o_after_dn}")
    t_r = s.meas(f"trig v({out}) val={0.2*v} rise=1 targ v({out}) val={0.8*v} rise=1")
    t_f = s.meas(f"trig v({out}) val={0.8*v} fall=1 targ v({out}) val={0.2*v} fall=1")
    if None in (d_up, d_dn, t_r, t_f):
        raise SimError(f"{cell.name} {pin}->{out} slew {slew} load {load}: a measurement failed "
                       f"({d_up}, {d_dn}, {t_r}, {t_f})")
    tmid = T0 + tr + pw
    e1, e2 = window_energy(s, 0.0, tmid), window_energy(s, tmid, stop)
    cv2 = load * 1e-12 * v * v * 1e12      # pJ charged into the load from VPWR
    res = {"d_up": d_up * 1e9, "d_dn": d_dn * 1e9}
    if positive:
        res.update(cell_rise=d_up * 1e9, cell_fall=d_dn * 1e9,
                   rise_power=e1 - cv2, fall_power=e2)
    else:
        res.update(cell_fall=d_up * 1e9, cell_rise=d_dn * 1e9,
                   fall_power=e1, rise_power=e2 - cv2)
    res.update(rise_transition=t_r * 1e9, fall_transition=t_f * 1e9)
    if caps:
        q_up = s.meas(f"integ i(VI{pin}) from=0n to={tmid}n")
        q_dn = s.meas(f"integ i(VI{pin}) from={tmid}n to={stop}n")
        res["rise_cap"] = -q_up / v * 1e12
        res["fall_cap"] = q_dn / v * 1e12
    return res


KEYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


def arc_tables(s: Session, cell: Cell, pin: str, out: str, slews=None, loads=None) -> dict:
    """NLDM + power tables of pin->out; worst over the sensitizing side-input states."""
    slews = slews or SLEWS
    loads = loads or cell.loads
    sens = cell.sensitizations(pin, out)
    signs = {pos for _, pos in sens}
    sense = ("positive_unate" if signs == {True} else
             "negative_unate" if signs == {False} else "non_unate")
    tabs = {k: [[None] * len(loads) for _ in slews] for k in KEYS}
    caps = {}
    for side, pos in sens:
        for i, sl in enumerate(slews):
            for j, ld in enumerate(loads):
                want_caps = (i == 2 % len(slews) and j == 2 % len(loads) and not caps)
                r = point(s, cell, pin, out, side, pos, sl, ld, caps=want_caps)
                if want_caps:
                    caps = {"rise_cap": r["rise_cap"], "fall_cap": r["fall_cap"]}
                for k in KEYS:
                    old = tabs[k][i][j]
                    tabs[k][i][j] = r[k] if old is None else max(old, r[k])
    return {"pin": pin, "out": out, "sense": sense, "slews": slews, "loads": loads,
            "tables": tabs, "caps": caps,
            "when": [when(sd) for sd, _ in sens]}


def characterize(s: Session, cell: Cell) -> dict:
    res = {"arcs": [], "pins": {}}
    for out in cell.outputs:
        for pin in cell.inputs:
            a = arc_tables(s, cell, pin, out)
            res["arcs"].append(a)
            res["pins"][pin] = a["caps"]
    for out in cell.outputs:
        s.load(out, 0.0)
    res["leakage"], res["leakage_avg"] = leakage(s, cell)
    return res
