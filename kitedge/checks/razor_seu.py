"""Soft-error (SEU) injection at latch node N of the Magic-extracted RZ2DFF (+ ERRSYNC).

Strike model: a double-exponential current I(t) = I0 (exp(-t/TAU_F) - exp(-t/TAU_R)),
TAU_R = 5 ps, TAU_F = 50 ps (ngspice EXP source with td1 = td2), charge Q = I0 (TAU_F -
TAU_R), injected INTO N (positive polarity: charges N up) or OUT OF N (negative), for each
charge in CHARGES_FC, each stored value of N (D held at 0 or 1, so N = D), and each strike
time in STRIKE_NS (relative to the CLK rise of the strike cycle; CLK high 0 .. 1.25 ns):
DC low (detector disabled) at 0.10 / 0.35 / 0.55 ns, CLK high with DC high at 0.90 ns,
CLK low (latch opaque) at 1.60 ns and, densely, in the last 0.3 ns before the next rise
(2.20 / 2.30 / 2.35 / 2.40 / 2.45 ns), where the detector's flag races ERRSYNC's sampling.

Every strike has its own cycle A followed by a quiet cycle B (one transient per corner,
nominal tt and ss, 25 C, no mismatch). Outcome of a strike:
  * DETECTED: ERR_OUT = 1 after ERRSYNC (read at the next rise + CLK high time);
  * BENIGN: no ERR_OUT, and N is back at its value when DC re-enables the detector after
    the strike (DC through 90 % VDD) and Q is correct before the next rise (what the next
    stage samples) and at the end of cycle B;
  * UNDETECTED CORRUPTION (fails): neither.
Also reported: whether N crossed VDD/2 after the strike (the node was flipped).

CLI: python -m kitedge.checks.razor_seu [--report reports/razor_seu.md] [--times NS..] [--charges FC..]
"""
from __future__ import annotations

import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ..tools import BUILD, ToolError
from . import razor_mc as R

TAU_R_PS = 5.0
TAU_F_PS = 50.0
CHARGES_FC = (2.0, 5.0, 10.0, 20.0, 50.0)
STRIKE_NS = (0.10, 0.35, 0.55, 0.90, 1.60, 2.20, 2.30, 2.35, 2.40, 2.45)
CORNERS = ("tt", "ss")
TSTEP_PS = 10


@dataclass(frozen=True)
class Strike:
    k: int
    state: int          # stored value of N (= D)
    pol: int            # +1 charges N up, -1 pulls it down
    t: float            # ns after the CLK rise of cycle A
    q_fc: float
    cycle: int          # cycle A


def strikes(times=None, charges=None, cases=((0, 1), (0, -1), (1, 1), (1, -1))) -> list[Strike]:
    """cases: (stored N, polarity) pairs; both stored values are always loaded in turn."""
    out, cyc, k = [], 2, 0          # cycles 0, 1: settle with D = 0
    for state in (0, 1):
        if state == 1:
            cyc += 1                # one cycle to load D = 1 (D moves 1 ns before that rise)
        for pol in (1, -1):
            if (state, pol) not in cases:
                continue
            for t in times or STRIKE_NS:
                for q in charges or CHARGES_FC:
                    out.append(Strike(k, state, pol, t, q, cyc))
                    cyc += 2
                    k += 1
    return out


def _d_pwl(st: list[Strike]) -> str:
    first1 = min((s.cycle for s in st if s.state == 1), default=max(s.cycle for s in st) + 3)
    t50 = R.rise_at(first1 - 1) - 1.0
    return (f"PWL(0 0 {t50 - R.SLEW / 2:.4f}n 0 {t50 + R.SLEW / 2:.4f}n {R.VDD})")


def deck(corner: str, ff: Path, sync: Path, st: list[Strike]) -> tuple[str, list[str]]:
    ff_sub = R._subckt_name(ff, "kitedge_RZ2DFF")
    sy_sub = R._subckt_name(sync, "kitedge_ERRSYNC")
    sup = R.SUP
    last = max(s.cycle for s in st) + 2
    d = [*R.bench_head(f"razor_seu {ff_sub}", corner, [ff, sync]),
         f"Vd d 0 {_d_pwl(st)}",
         R._instance("Xff", ff, ff_sub, {"D": "d", "CLK": "clk", "Q": "q", "ERR": "err",
                                         "N": "n", **sup}),
         R._instance("Xsync", sync, sy_sub, {"ERR_IN": "err", "CLK": "clk", "ERR_OUT": "errout",
                                             **sup}),
         f"Cq q 0 {R.LOAD_Q_FF}f", f"Cerr err 0 {R.LOAD_ERR_FF}f", f"Ceo errout 0 {R.LOAD_Q_FF}f"]
    tr, tf = TAU_R_PS * 1e-12, TAU_F_PS * 1e-12
    for s in st:
        i0 = s.q_fc * 1e-15 / (tf - tr)
        td = R.rise_at(s.cycle) + s.t
        a, b = ("0", "n") if s.pol > 0 else ("n", "0")
        d.append(f"Iseu{s.k} {a} {b} EXP(0 {i0:.6e} {td:.4f}n {tr:.3e} {td:.4f}n {tf:.3e})")
    d += [".control", f"tran {TSTEP_PS}p {R.rise_at(last):.4f}n"]
    names = []
    for s in st:
        t0 = R.rise_at(s.cycle) + s.t
        nxt, nxt2 = R.rise_at(s.cycle + 1), R.rise_at(s.cycle + 2)
        k = s.k
        d += [f"meas tran eo{k} find v(errout) at={nxt + R.HIGH:.4f}n",
              f"meas tran qa{k} find v(q) at={nxt - 0.02:.4f}n",
              f"meas tran qb{k} find v(q) at={nxt2 - 0.02:.4f}n",
              f"meas tran nmax{k} max v(n) from={t0:.4f}n to={t0 + 0.4:.4f}n",
              f"meas tran nmin{k} min v(n) from={t0:.4f}n to={t0 + 0.4:.4f}n",
              f"meas tran bmax{k} max v(xff.nb) from={t0:.4f}n to={t0 + 0.4:.4f}n",
              f"meas tran bmin{k} min v(xff.nb) from={t0:.4f}n to={t0 + 0.4:.4f}n",
              f"meas tran ten{k} when v(xff.dc)={0.9 * R.VDD} rise=1 td={t0:.4f}n",
              f"meas tran nen{k} find v(n) at=$&ten{k}"]
        names += [f"{x}{k}" for x in ("eo", "qa", "qb", "nmax", "nmin", "bmax", "bmin", "ten", "nen")]
    # echo in chunks (long lines)
    for i in range(0, len(names), 40):
        chunk = names[i:i + 40]
        d.append('echo "@R 0 ' + " ".join(f"{n}=$&{n}" for n in chunk) + '"')
    d += [".endc", ".end"]
    return "\n".join(d) + "\n", names


def run_corner(corner: str, ff: Path, sync: Path, work: Path, st: list[Strike] | None = None) -> dict:
    st = st or strikes()
    text, names = deck(corner, ff, sync, st)
    t0 = time.time()
    rc, out, _ = R.run_ngspice(work, "seu.sp", text, 3600)
    v: dict = {}
    for smp in R._parse(out, names):
        v.update({k: x for k, x in smp.v.items() if x is not None})
    missing = [n for n in names if n not in v]
    if rc or missing:
        raise ToolError(f"ngspice SEU {corner}: {len(missing)} measurements missing "
                        f"(e.g. {missing[:5]}), see {work / 'ngspice.log'}")
    rows = []
    for s in st:
        k = s.k
        eo, qa, qb, nen = (R._lvl(v[f"{x}{k}"]) for x in ("eo", "qa", "qb", "nen"))
        flipped = (v[f"nmax{k}"] > R.VDD / 2) if s.state == 0 else (v[f"nmin{k}"] < R.VDD / 2)
        # largest move (V) of NB, the output of the first gate reading N, away from its rail:
        # while it stays small no logic node downstream of N has seen the strike
        nb_move = (R.VDD - v[f"bmin{k}"]) if s.state == 0 else v[f"bmax{k}"]
        if eo == 1:
            out = "detected"
        elif eo == 0 and qa == s.state and qb == s.state and nen == s.state:
            out = "benign"
        else:
            out = "UNDETECTED"
        why = ""
        if out == "UNDETECTED":
            why = "q" if (qa != s.state or qb != s.state) else "n"
        rows.append({"strike": s, "outcome": out, "why": why, "flipped": flipped,
                     "nb_move": nb_move,
                     "t_en": (v[f"ten{k}"] * 1e9 - R.rise_at(s.cycle)),
                     **{x: v[f"{x}{k}"] for x in ("eo", "qa", "qb", "nen", "nmax", "nmin")}})
    return {"corner": corner, "rows": rows, "seconds": time.time() - t0}


def q_from_nb(netlist: Path, out: Path) -> Path:
    """Damaged copy: the Q inverter's gates moved from X2 back to NB (the design before
    the SEU fix). The sweep must then report Q wrong with no flag before the CLK rise."""
    lines = Path(netlist).read_text().replace("\n+", " ").splitlines()
    n = 0
    for i, ln in enumerate(lines):
        f = ln.split()
        if len(f) > 4 and f[0][0] in "Xx" and "Q" in (f[1], f[3]) and f[2] == "X2":
            f[2] = "NB"
            lines[i] = " ".join(f)
            n += 1
    if n != 2:
        raise ValueError(f"{netlist}: expected 2 Q-inverter devices gated by X2, found {n}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


def run(corners=CORNERS, tag: str = "seu", damage=None, st: list[Strike] | None = None) -> dict:
    """damage: None, or a function (netlist, out) -> damaged netlist (e.g. q_from_nb)."""
    nl = R.extracted_netlists(tag="seu")
    ff = R.expose_nodes(nl.ff, nl.ff_subckt, ["N"], BUILD / "razor_seu" / f"{tag}_RZ2DFF_N.pex.spice")
    if damage:
        ff = damage(ff, BUILD / "razor_seu" / f"{tag}_RZ2DFF_N_damaged.pex.spice")
    with ThreadPoolExecutor(len(corners)) as ex:
        futs = {c: ex.submit(run_corner, c, ff, nl.sync, (BUILD / "razor_seu" / f"{tag}_{c}").resolve(), st)
                for c in corners}
        res = {c: f.result() for c, f in futs.items()}
    res["_netlists"] = nl
    return res


def undetected(res: dict, why: str | None = None) -> list[str]:
    """Strikes that fail the criterion; why="q" keeps only those that left Q wrong (a
    corruption delivered), why="n" those with Q correct but N not back at re-enable."""
    return [f"{c} N={r['strike'].state} pol={r['strike'].pol:+d} t={r['strike'].t} ns "
            f"Q={r['strike'].q_fc:g} fC: " + ("Q wrong" if r["why"] == "q" else
                                               f"N {r['nen']:.2f} V when DC re-enables, NB moved "
                                               f"{r['nb_move']:.2f} V at most, Q correct")
            for c, x in res.items() if not c.startswith("_")
            for r in x["rows"] if r["outcome"] == "UNDETECTED" and why in (None, r["why"])]


def report(res: dict, cmd: str, wall: float) -> str:
    nl = res["_netlists"]
    corners = [c for c in res if not c.startswith("_")]
    charges = sorted({r["strike"].q_fc for c in corners for r in res[c]["rows"]})
    times = sorted({r["strike"].t for c in corners for r in res[c]["rows"]})
    # DC through 90 % VDD in the strike cycle: the earliest re-enable any strike measured
    t_en = {c: min(r["t_en"] for r in res[c]["rows"]) for c in corners}
    en = " / ".join(f"{t_en[c]:.2f} ns ({c})" for c in corners)
    L = ["# Razor II soft-error injection at latch node N (kitedge_RZ2DFF -> ERRSYNC)", "",
         f"Wall time {wall:.0f} s. Command: `{cmd}`", "",
         f"Generated by `kitedge/checks/razor_seu.py` (method in its docstring). Netlists: "
         f"{nl.source}; N appended to the RZ2DFF subckt ports for the current source. "
         f"Corners {', '.join(corners)} (nominal, no mismatch), 25 C, VDD {R.VDD} V, CLK "
         f"{R.PERIOD} ns period / {R.HIGH} ns high.", "",
         f"Strike: double exponential, tau_rise {TAU_R_PS:g} ps, tau_fall {TAU_F_PS:g} ps, "
         f"charge {', '.join(f'{q:g}' for q in charges)} fC, both polarities (+ = into N, "
         f"charging it up; - = out of N), N holding 0 and 1. Times after the CLK rise: "
         f"{', '.join(f'{t:g}' for t in times)} ns. DC falls just after the rise and "
         f"re-enables the detector (90 % VDD) at {en}, measured; strikes before that hit "
         f"the detector-disabled phase with the latch transparent, strikes after {R.HIGH:g} "
         f"ns the opaque (CLK low) phase.", "",
         "Outcome: **detected** = ERR_OUT 1 after ERRSYNC; **benign** = no error, N back at "
         "its value when DC re-enables the detector and Q correct before the next rise and "
         "after cycle B; **UNDETECTED** = a corruption that got through (fails).", ""]
    for c in corners:
        rows = res[c]["rows"]
        n = {o: sum(r["outcome"] == o for r in rows) for o in ("detected", "benign", "UNDETECTED")}
        fl = sum(r["flipped"] for r in rows)
        L.append(f"- **{c}**: {len(rows)} strikes: detected {n['detected']}, benign "
                 f"{n['benign']}, UNDETECTED {n['UNDETECTED']}; N flipped past VDD/2 in {fl} "
                 f"({res[c]['seconds']:.0f} s).")
    L.append("")
    for c in corners:
        L += [f"## {c}: every strike", "",
              "Cell = outcome: D detected, b benign, **Xq** UNDETECTED with Q wrong before the "
              "next rise or after cycle B (a corruption delivered), **Xn** UNDETECTED with Q "
              "correct but N not back within 10 % of its rail when DC re-enables the detector "
              "(the stated criterion not met); `*` = N crossed VDD/2.", "",
              "| N | pol | t (ns) | " + " | ".join(f"{q:g} fC" for q in charges) + " |",
              "|---|---|---|" + "---|" * len(charges)]
        rows = res[c]["rows"]
        for state in (0, 1):
            for pol in (1, -1):
                for t in times:
                    cells = []
                    for q in charges:
                        r = next(r for r in rows if r["strike"].state == state and
                                 r["strike"].pol == pol and r["strike"].t == t and
                                 r["strike"].q_fc == q)
                        sym = {"detected": "D", "benign": "b",
                               "UNDETECTED": f"**X{r['why']}**"}[r["outcome"]]
                        cells.append(sym + ("*" if r["flipped"] else ""))
                    L.append(f"| {state} | {'+' if pol > 0 else '-'} | {t:g} | " + " | ".join(cells) + " |")
        L.append("")
    L += ["## Near the CLK rise: why Q is driven from the detector's chain", "",
          "The strikes at 2.20-2.45 ns flip N while the latch is opaque and the detector "
          "enabled, just before the next rise. In the earlier design Q was driven from NB: "
          "Q (N -> NB -> Q) turned wrong before the rise while the flag (N -> NB -> DYN -> "
          "ERR, one stage more, then ERRSYNC's master) arrived after the master had closed, "
          "and the DC low pulse then cleared it: Q wrong across the edge with no error "
          "(ss, N=1, -50 fC at 2.30 ns: N fell at 2.32 ns, Q crossed VDD/2 at ~2.42 ns, ERR "
          "only at ~2.54 ns). Q is now driven from X2, two inverters after NB on the "
          "detector's delay chain, so Q cannot change before the detector has started "
          "flagging. `q_from_nb()` rebuilds that earlier wiring in the extracted netlist as a "
          "damaged copy, and tests/test_razor_ext.py asserts that the sweep catches it.", "",
          "## Near DC re-enable (Xn)", "",
          f"Strikes while DC is low (before {en}) hit with the latch transparent. The "
          "charge is still flowing when DC rises (tau_fall 50 ps), so N is part-way back "
          "when the detector re-enables. The detector does not flag the rest of the "
          "recovery: its delay chain had not followed the excursion far enough. The latch is "
          "transparent until CLK falls and D drives N back; whether Q stayed correct is in "
          "the table above (Xn = yes). The stated criterion (recovered by re-enable, or "
          "flagged) is not met by these. The band is mapped by a fine sweep: `python -m "
          "kitedge.checks.razor_seu --times 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 "
          "--charges 5 10 20 30 50 --report reports/razor_seu_reenable.md`.", ""]
    L += _why_no_detector(res, corners)
    bad = undetected(res)
    L += ["## Verdict", "", "No undetected corruption." if not bad else
          "Strikes that fail the criterion (no ERR_OUT, and not benign):\n" + "\n".join(f"- {b}" for b in bad), ""]
    return "\n".join(L)


def _why_no_detector(res: dict, corners: list[str]) -> list[str]:
    """Measured evidence that the Xn cases are a property of the criterion's boundary at
    the DC 90 % instant rather than of this detector (see the README, issue 5)."""
    xn = [(c, r) for c in corners for r in res[c]["rows"] if r["why"] == "n"]
    if not xn:
        return []
    quiet = [(c, r) for c, r in xn if r["nb_move"] < 0.1 * R.VDD]
    twins = []
    for c, r in xn:
        if not r["flipped"]:
            continue
        s = r["strike"]
        later = [x for x in res[c]["rows"] if x["outcome"] == "benign" and x["flipped"]
                 and (x["strike"].state, x["strike"].pol, x["strike"].q_fc) ==
                 (s.state, s.pol, s.q_fc) and r["t_en"] <= x["strike"].t < R.HIGH]
        if later:
            twins.append((c, r, min(later, key=lambda x: x["strike"].t)))
    L = ["## Why no transition detector closes the Xn band", "",
         f"{len(xn)} strikes are Xn. Two measured facts about them:", "",
         f"- **{len(quiet)}** of them never moved NB, the output of the first static gate "
         f"that reads N, by more than 10 % of VDD: N is more than 10 % off its rail at the "
         f"DC 90 % instant, but no logic node has changed state. To flag these a detector "
         f"would have to switch on an excursion that does not switch an inverter, and the "
         f"latch cannot pull N back within 10 % while the strike current still flows (ad-hoc "
         f"schematic runs, not in the repository: a stronger transmission gate only moves "
         f"where in time such strikes fall).",
         f"- **{len(twins)}** of them flipped N past VDD/2 and have a twin (same stored value, "
         f"polarity and charge, struck after DC has re-enabled and while CLK is still high, "
         f"i.e. wholly inside the error window) that also flips N past VDD/2 without a flag "
         f"and is classed benign, because N is back before the *next* re-enable. The same excursion passes or fails depending only on whether the "
         f"DC 90 % instant falls inside it.", ""]
    if quiet:
        L += ["| corner | N | pol | t (ns) | charge (fC) | N at re-enable (V) | NB moved (V) |",
              "|---|---|---|---|---|---|---|"]
        L += [f"| {c} | {r['strike'].state} | {'+' if r['strike'].pol > 0 else '-'} | "
              f"{r['strike'].t:g} | {r['strike'].q_fc:g} | {r['nen']:.2f} | {r['nb_move']:.2f} |"
              for c, r in quiet]
        L.append("")
    if twins:
        L += ["| corner | N | pol | charge (fC) | Xn at t (ns) | benign twin at t (ns) |",
              "|---|---|---|---|---|---|"]
        L += [f"| {c} | {r['strike'].state} | {'+' if r['strike'].pol > 0 else '-'} | "
              f"{r['strike'].q_fc:g} | {r['strike'].t:g} | {b['strike'].t:g} |" for c, r, b in twins]
        L.append("")
    return L


def main(argv=None) -> int:
    import argparse
    import sys
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", nargs="+", default=list(CORNERS))
    ap.add_argument("--report", type=Path)
    ap.add_argument("--times", nargs="+", type=float, help="strike times (ns after the rise) "
                    "instead of STRIKE_NS, e.g. a fine sweep around DC re-enable")
    ap.add_argument("--charges", nargs="+", type=float, help="charges (fC) instead of CHARGES_FC")
    a = ap.parse_args(argv)
    t0 = time.time()
    res = run(tuple(a.corners), st=strikes(a.times, a.charges))
    cmd = "python -m kitedge.checks.razor_seu " + " ".join(sys.argv[1:] if argv is None else argv)
    text = report(res, cmd, time.time() - t0)
    print(text)
    if a.report:
        a.report.write_text(text)
    return 0 if not undetected(res) else 1


if __name__ == "__main__":
    raise SystemExit(main())
