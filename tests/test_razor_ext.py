"""Razor II on Magic-extracted netlists (parasitic C), regenerated from the cell sources.

* Monte Carlo (kitedge.checks.razor_mc) at each of the six sign-off conditions of issue 19
  (razor_mc.CONDITIONS: tt_mm 25 C 1.80 V, ss_mm 100 C 1.60 V, ss_mm -40 C 1.60 V, ff_mm
  -40 C 1.95 V, fs_mm -40 C 1.80 V, sf_mm 25 C 1.80 V), razor_mc.CI_SAMPLES samples (issue
  34: 200 at the first two, 50 at the other four; each condition with its bank sweep on one
  xdist worker, group razor_<condition>), each at its FO4-scaled clock (razor_mc.clock_for),
  on the extracted RZ2DFF -> extracted ERRSYNC, late grid planned per condition by a pilot
  run:
  - early data: zero false errors, Q right;
  - late data: >= 2 late times per direction inside the guarded window, zero missed, Q right;
  - the guarded window is non-empty and holds >= 3 FO4 of the condition (issue 19);
  - the false-error margin is >= 6 sigma;
* the benches' machinery without simulation: every level follows the condition's VDD, the
  late grid follows the measured window, the verdicts catch an empty window and a thin
  margin (damaged inputs);
* planted LAYOUT fault (RZ2DFF GDS with the DC met2 bridge to the detector cut, re-extracted):
  the cut really isolates the TD's two DC gates; the cut simulated as an OPEN (the cut node a
  bench node with no source, its only coupling the extracted netlist's) from each of
  razor_mc.OPEN_STARTS x VDD at tt_mm: every start applied and read (never undecided), and
  the early-data MC gives false errors from every start (shortfall row dc-cut-fails-loud);
  without simulation: each deck is an open (a source, resistor, capacitor, missing or wrong
  .ic is caught), the verdict over the starts on fabricated results (one start silent and
  the rest loud, or the reverse; a start missing, not applied or not measured is
  UNDECIDED), the reader refuses a start's missing reading, the report's table and section;
* bank (use case 2: DCGEN + 4 RZ2DFFS placed in one row, DC and CLK wired on met2,
  extracted as a whole): one DC and one CLK net in the extraction (a cut route is caught),
  the route's capacitance on them, DRC clean, and the same early/late sweep on every bit at
  every sign-off condition, each at its FO4-scaled clock;
* energy at the pins (kitedge.checks.razor_bank): every clock and data pin driven through
  the kit's inv_2, its supply counted; the figures against a second bench (ideal sources
  plus the driver's share), the per-block split against the unsplit schematic, and the
  issue-19 goals (RZ2DFF against our DFF, the bank per bit against dfxtp_1);
* voltage sweep machinery (kitedge.checks.razor_vsweep): a 2-step mini sweep at tt, and
  the planted DC-stuck netlist classified as a failure of the cell itself at its first step;
Soft errors at latch node N: tests/test_razor_seu.py.
"""
from __future__ import annotations

import functools
import re

import pytest

from kitedge import timing
from kitedge.checks import razor_bank, razor_mc, razor_vsweep
from kitedge.tools import REPO

MC_SAMPLES = razor_mc.CI_SAMPLES          # per condition: 200 at the use case's two, 50 elsewhere
BANK_SAMPLES = 20                         # per bit and condition, the bank's pilot included
# The planted layout fault's open cut: samples per start (razor_mc.OPEN_STARTS, five sessions);
# one false error from a start is enough for the verdict
OPEN_SAMPLES = 10
CONDS = razor_mc.CI_CONDITIONS


def _by_cond(conds):
    """Each condition's tests on one xdist worker (group razor_<condition>): its Monte Carlo and
    bank sessions run once there (any other worker that asks reads them: share.once)."""
    return [pytest.param(c, marks=pytest.mark.xdist_group(f"razor_{c}"), id=c) for c in conds]
# ss_mm 100 C 1.6 V (the Liberty's slow corner) still has no guarded window at the 2.5 ns /
# 50 % clock: shortfall row window-ss-guarded (shortfall.yaml)
SLOW = "ss_mm_100C_1v60"
CASES = REPO / "tests" / "cases" / "razor"


# ------------------------------------------------------------------ no simulation

def test_ci_conditions():
    """The six sign-off conditions of issue 19, in the one table, each at its FO4-scaled
    clock: the 2.5 ns reference at tt 25 C 1.8 V, the same duty, period x FO4 ratio."""
    got = {(c.section, c.temp, c.vdd) for c in (razor_mc.CONDITIONS[n] for n in CONDS)}
    assert got == {("tt_mm", 25, 1.80), ("ss_mm", 100, 1.60), ("ss_mm", -40, 1.60),
                   ("ff_mm", -40, 1.95), ("fs_mm", -40, 1.80), ("sf_mm", 25, 1.80)}
    assert razor_mc.clock_for(razor_mc.TT) == razor_mc.CLOCK
    for n in CONDS:
        clk, k = razor_mc.clock_for(n), razor_mc.fo4_of(n) / razor_mc.fo4_of(razor_mc.TT)
        assert clk.period == pytest.approx(2.5 * k) and clk.high == pytest.approx(clk.period / 2)
        assert clk.tstep_ps == pytest.approx(razor_mc.TSTEP_PS * k)


def _levels(deck: str) -> dict:
    """The voltages a deck uses: supply, CLK high, D high, and the meas thresholds."""
    lv = {"supply": float(re.search(r"^Vvpwr vpwr 0 (\S+)", deck, re.M).group(1)),
          "clk": float(re.search(r"^Vclk clk 0 PULSE\(0 (\S+) ", deck, re.M).group(1)),
          "d": max(float(v) for v in re.findall(r"n (\S+)(?=\s|\))",
                                               re.search(r"^Vd d 0 PWL\((.*)\)", deck, re.M).group(1)))}
    lv["thresholds"] = sorted({float(x) for x in re.findall(r"when v\([^)]*\)=(\S+)", deck)})
    m = re.search(r"^\.temp (\S+)", deck, re.M)
    lv["temp"] = float(m.group(1)) if m else None
    lv["section"] = re.search(r"^\.lib \S+ (\S+)", deck, re.M).group(1)
    return lv


def _levels_follow(deck: str, c) -> list[str]:
    lv, bad = _levels(deck), []
    for k in ("supply", "clk", "d"):
        if abs(lv[k] - c.vdd) > 1e-9:
            bad.append(f"{k} at {lv[k]} V, condition {c.vdd} V")
    want = sorted({round(f * c.vdd, 4) for f in (0.2, 0.5, 0.9)})
    if [round(x, 4) for x in lv["thresholds"]] != want:
        bad.append(f"thresholds {lv['thresholds']}, want {want}")
    if lv["temp"] != c.temp or lv["section"] != c.section:
        bad.append(f"temp/section {lv['temp']}/{lv['section']}")
    return bad


@pytest.mark.parametrize("cond", CONDS)
def test_levels_follow_condition_vdd(cond):
    c = razor_mc.CONDITIONS[cond]
    grid = razor_mc.plan_grid({"dc90": {"n": 9, "mean": 0.6, "sigma": 0.01},
                               "dnb": {"n": 9, "mean": 0.15, "sigma": 0.01}})
    deck, _ = razor_mc.deck(razor_mc.FF_NETLIST, razor_mc.SYNC_NETLIST, c, 2, grid=grid)
    assert _levels_follow(deck, c) == []
    # damaged: the same deck with the clock left at another supply is caught
    other = 1.8 if c.vdd != 1.8 else 1.6
    bad = re.sub(r"^(Vclk clk 0 PULSE\(0 )\S+", rf"\g<1>{other}", deck, flags=re.M)
    assert _levels_follow(bad, c)


def test_late_grid_follows_measured_window():
    """The late grid is placed from measured timing: two cells with different DC and latch
    timing get different grids, each with its edges and two inner times inside its own
    guarded window; an empty window leaves nothing inside (and says so)."""
    def st(dc90, dnb, s=0.01):
        return {"dc90": {"n": 16, "mean": dc90, "sigma": s}, "dnb": {"n": 16, "mean": dnb, "sigma": s}}
    clk = razor_mc.CLOCK
    for a in (st(0.30, 0.10), st(0.66, 0.13), st(0.40, 0.20, 0.03)):
        g = razor_mc.plan_grid(a, clk)
        lo, hi = razor_mc.guarded_window(a, clk)
        assert len(g.late) == 4
        assert sum(lo - 1e-3 <= t <= hi + 1e-3 for t in g.late) == 4, (g, lo, hi)
        assert g.late[0] == pytest.approx(lo, abs=1e-3) and g.late[-1] == pytest.approx(hi, abs=1e-3)
    assert razor_mc.plan_grid(st(0.30, 0.10)).late != razor_mc.plan_grid(st(0.66, 0.13)).late
    empty = st(1.0, 0.3)
    g = razor_mc.plan_grid(empty, clk)
    lo, hi = razor_mc.guarded_window(empty, clk)
    assert lo > hi and "EMPTY" in g.note
    assert not [t for t in g.late if lo <= t <= hi]
    # a slower clock moves the grid with it
    assert razor_mc.plan_grid(st(0.66, 0.13), clk.scaled(2)).late[-1] > 2.0


def _result(lo, hi, margin=(0.2, 0.01), inside=(0.8, 0.9)):
    r = razor_mc.CornerResult("x", [], 0.0, cond=razor_mc.TT)
    r.stats = {"late_lo": lo, "late_hi": hi, "late_inside": list(inside),
               "margin": {"n": 9, "mean": margin[0], "sigma": margin[1]}}
    r.counts = {"false": 0, "missed": 0, "q_early_bad": 0, "q_late_bad": 0}
    return r


def test_verdicts_catch_empty_window_and_thin_margin():
    """Damaged results (no simulation): the window and margin checks the tests use fail
    on an empty window and on a 4-sigma margin, and pass on a good result."""
    good = _result(0.7, 1.1)
    assert razor_mc.verdict(good) == [] and not good.window_empty and good.margin_sigmas >= 6
    empty = _result(1.05, 0.99, inside=())
    assert empty.window_empty
    assert any("EMPTY" in b for b in razor_mc.verdict(empty))
    assert _result(0.7, 1.1, margin=(0.08, 0.02)).margin_sigmas < 6


def test_ci_sample_counts_as_designed():
    """Issue 34, item 3: 200 samples at the two conditions the use case names, OTHER_SAMPLES at
    the other four; the statistics the README and the report state for a count."""
    assert MC_SAMPLES == {c: (200 if c in ("tt_mm_025C_1v80", "ss_mm_100C_1v60") else razor_mc.OTHER_SAMPLES)
                          for c in CONDS}
    assert razor_mc.failure_rate_bound(200) == pytest.approx(0.01487, rel=1e-3)
    assert razor_mc.failure_rate_bound(50) == pytest.approx(3 / 50, rel=0.05)
    assert razor_mc.sigma_rel_se(50) == pytest.approx(0.101, rel=1e-2)
    # the gate is called decided only outside two standard errors of 6, on either side
    good, near, low = _result(0.7, 1.1, margin=(0.093, 0.01)), _result(0.7, 1.1, margin=(0.069, 0.01)), \
        _result(0.7, 1.1, margin=(0.045, 0.01))
    res = {"tt_mm_025C_1v80": good, "ss_mm_n40C_1v60": near, "ff_mm_n40C_1v95": low}
    rows = {ln.split(" | ")[0].lstrip("| "): ln for ln in razor_mc.ci_counts_section(res) if ln.startswith("| ")}
    assert rows["tt_mm, 25 C, 1.80 V"].endswith("| yes |")
    assert "NO: within two standard errors of 6" in rows["ss_mm, -40 C, 1.60 V"]
    assert rows["ff_mm, -40 C, 1.95 V"].endswith("| yes |")


# ------------------------------------------------------------------ Monte Carlo

def _note(name, results, what=None, booked_on=None, pilot_samples=None):
    """The CPU of each condition's sessions, for `make times` (per Monte Carlo sample); a
    session read from another caller (share.once) cost this test nothing (cpu_spent)."""
    conds = {c: {"samples": len(r.samples) - (pilot_samples or 0), "cpu": r.cpu,
                 "pilot_cpu": r.pilot.get("cpu", 0.0),
                 "cpu_spent": (0.0 if r.reused else r.cpu) + (0.0 if r.pilot.get("reused") else r.pilot.get("cpu", 0.0))}
             for c, r in results.items()}
    part = "__".join(results)
    timing.note(f"{name}__{part}", {"booked_in": "tests/test_razor_ext.py", "booked_on": booked_on,
                                    "conditions": conds,
                                    "cpu_total": sum(c["cpu_spent"] for c in conds.values()),
                                    **({"what": what} if what else {})})


class _ByCondition(dict):
    """{condition: result}, each run on first use (so a test of one condition waits for that
    condition only) and kept for the worker's other tests."""
    def __init__(self, run):
        super().__init__()
        self.run = run

    def __missing__(self, cond):
        self[cond] = self.run(cond)
        return self[cond]


def _mc_run(cond):
    nl = razor_mc.extracted_netlists()
    res = razor_mc.run(MC_SAMPLES, (cond,), nl.ff, nl.sync, tag="test_ext", probes=nl.probes)
    _note("razor_mc", res, booked_on=timing.current_test())
    return res[cond]


_MC = _ByCondition(_mc_run)


@pytest.fixture
def mc():
    return _MC


def test_extracted_counts():
    nl = razor_mc.extracted_netlists(tag="test")
    assert "extracted" in nl.source.lower()
    # RZ2DFF = RZ2DFFS + its one-flop generator block (schematics/DCGEN_X1.spice)
    assert nl.counts["RZ2DFF"] == nl.counts["RZ2DFFS"] + razor_mc.transistor_count(
        razor_mc.SCH / "DCGEN_X1.spice")
    for c in ("RZ2DFF", "RZ2DFFS", "DCGEN", "ERRSYNC"):
        assert nl.counts[c] == razor_mc.schematic_netlists().counts[c], c


@pytest.mark.parametrize("cond", _by_cond(CONDS))
def test_mc_early_data(mc, cond):
    """Data settled before the CLK rise (0.4 x period and the setup time): no false
    error, Q right, on every sample; the DC and detector timing measured on every one."""
    r = mc[cond]
    n = MC_SAMPLES[cond]
    assert len(r.samples) == n
    assert r.counts["early"] == n * 2 * len(r.grid.early)
    assert r.false_errors == 0, r.failures[:10]
    assert r.counts["q_early_bad"] == 0, r.failures[:10]
    assert r.stats["margin"]["n"] == n and r.stats["margin"]["min"] > 0
    assert not [f for f in r.failures if "missing" in f], r.failures[:10]


@pytest.mark.parametrize("cond", _by_cond(CONDS))
def test_mc_late_data(mc, cond):
    """Late data inside the guarded window: at least 2 late times per direction checked
    on every sample, every one flagged and captured."""
    r = mc[cond]
    inside = r.stats["late_inside"]
    assert len(inside) >= 2, (f"{r.cond.label}: late times inside the guarded window "
                              f"{inside} (grid {r.grid.late}, window {r.stats['late_lo']:.3f} "
                              f".. {r.stats['late_hi']:.3f} ns)")
    assert r.counts["late_checked_rise"] == r.counts["late_checked_fall"] == MC_SAMPLES[cond] * len(inside)
    assert r.missed_errors == 0, r.failures[:10]
    assert r.counts["q_late_bad"] == 0, r.failures[:10]
    assert not r.failures, r.failures[:10]


@pytest.mark.parametrize("cond", _by_cond(CONDS))
def test_mc_guarded_window_nonempty(mc, cond):
    """The guarded window [DC 90 % + 4 sigma, CLK fall - latch setup] is not empty (issue
    10: today's cell has none at ss_mm 100 C 1.6 V)."""
    r = mc[cond]
    assert not r.window_empty, (f"guarded window EMPTY at {r.cond.label}: opens "
                                f"{r.stats['late_lo']:.3f} ns, closes {r.stats['late_hi']:.3f} ns "
                                f"after the CLK rise (CLK high {r.clk.high} ns)")


@pytest.mark.shortfall("razor-margin-6-sigma-six-conditions")
@pytest.mark.parametrize("cond", _by_cond(CONDS))
def test_mc_false_error_margin_6_sigma(mc, cond):
    """Issue 10's figure: false-error margin (DC 20 % rise - end of the TD response, worse
    direction per sample) mean >= 6 sigma."""
    r = mc[cond]
    m = r.stats["margin"]
    assert r.margin_sigmas >= 6, (f"{r.cond.label}: margin {m['mean']:.3f} / sigma "
                                  f"{m['sigma']:.3f} ns = {r.margin_sigmas:.1f} sigma (min "
                                  f"{m['min']:.3f} ns)")


@pytest.mark.shortfall("razor-guarded-window-3-fo4")
@pytest.mark.parametrize("cond", _by_cond(CONDS))
def test_mc_guarded_window_3_fo4(mc, cond):
    """Issue 19: at every sign-off condition, at its FO4-scaled clock (50 % duty), the
    guarded window [DC 90 % + 4 sigma, CLK fall - latch setup] holds >= 3 FO4 of the
    condition (razor_mc.fo4_of: the one FO4 of every bench)."""
    r = mc[cond]
    assert r.clk == razor_mc.clock_for(cond)
    win = r.window_fo4
    assert win >= 3, (f"{r.cond.label}: guarded window {r.stats['late_lo']:.3f} .. "
                      f"{r.stats['late_hi']:.3f} ns = {win:.2f} FO4 (FO4 "
                      f"{razor_mc.fo4_of(cond) * 1000:.1f} ps)")


def test_window_fo4_catches_a_thin_window():
    """Damaged results (no simulation): a guarded window of 3.01 FO4 passes the 3 FO4
    figure, 2.99 FO4 fails it, an empty one is -inf."""
    f = razor_mc.fo4_of(razor_mc.TT)
    assert _result(0.7, 0.7 + 3.01 * f).window_fo4 >= 3
    assert _result(0.7, 0.7 + 2.99 * f).window_fo4 < 3
    assert _result(1.05, 0.99, inside=()).window_fo4 == -float("inf")


def test_vsweep_figures_down_to_stops_at_the_first_miss():
    """The voltage sweep's 'figures down to' (razor_vsweep.figures_down_to): the lowest VDD
    of the unbroken run of CORRECT steps with >= 3 FO4 and >= 6 sigma; a step just under
    either figure, or not CORRECT, ends the run (damaged steps, no simulation)."""
    f = razor_mc.fo4_of(razor_mc.TT)

    def step(vdd, win, sig, status="CORRECT"):
        return {"vdd": vdd, "fo4": f, "status": status,
                "result": _result(0.7, 0.7 + win * f, margin=(0.2, 0.2 / sig))}
    good = [step(1.8, 3.2, 7), step(1.7, 3.01, 6.01)]
    assert razor_vsweep.figures_down_to(good) == 1.7
    for bad in (step(1.6, 2.99, 7), step(1.6, 3.2, 5.99), step(1.6, 3.2, 7, "NO WINDOW")):
        assert razor_vsweep.figures_down_to(good + [bad, step(1.5, 4, 9)]) == 1.7
    assert razor_vsweep.figures_down_to([step(1.8, 2.99, 7)]) is None


# ------------------------------------------------------------------ planted layout fault

def test_layout_fault_cuts_detector_dc():
    """The cut isolates the detector's two DC GATES (footer nfet, precharge pfet) on DCTD;
    a device that only drives DCTD (by drain or source) is not one of them."""
    info = razor_mc.plant_dc_cut_layout()
    assert len(info["gates"]) == 2          # footer nfet + precharge pfet, now on DCTD
    assert info["dc_gates"] == []           # nothing gated by DC any more
    assert razor_mc.transistor_count(info["netlist"]) == \
        razor_mc.extracted_netlists(tag="test").counts["RZ2DFF"]


@functools.cache
def _open_fault():
    """The cut as an open from every start at tt_mm (once per worker)."""
    return razor_mc.run_layout_fault(OPEN_SAMPLES, razor_mc.TT)


def test_layout_fault_open_read_from_every_start():
    """The open cut, simulated from each of the five starts, is decided: every start ran its
    samples, ngspice started the node at its .ic value in every sample (v(DCTD) at t = 0),
    every reading is there."""
    f = _open_fault()
    vdd = f["cond"].vdd
    assert [s.frac for s in f["starts"]] == list(razor_mc.OPEN_STARTS)
    for s in f["starts"]:
        assert s.volts == pytest.approx(s.frac * vdd)
        assert len(s.result.samples) == OPEN_SAMPLES
        assert razor_mc.open_start_problems(s, vdd) == []
    v, why = razor_mc.open_cut_verdict(f["starts"], vdd)
    assert v in ("fails loud", "SILENT"), why


@pytest.mark.shortfall("dc-cut-fails-loud")
def test_layout_fault_gives_false_errors():
    """Whatever the open node's starting voltage, the cut between the DC source and the
    detector turns the early-data Monte Carlo into false errors."""
    f = _open_fault()
    v, why = razor_mc.open_cut_verdict(f["starts"], f["cond"].vdd)
    assert v == "fails loud", why


def _fab_grid():
    return razor_mc.plan_grid({"dc90": {"n": 9, "mean": 0.6, "sigma": 0.01},
                               "dnb": {"n": 9, "mean": 0.15, "sigma": 0.01}})


def _fab_start(frac, loud, n=2, vdd=razor_mc.TT.vdd, **readings):
    """A fabricated start (no simulation): n samples, v(DCTD) started at its .ic value, every
    early event a false error (loud) or none."""
    v = round(frac * vdd, 6)
    smp = [razor_mc.Sample(k, {"dctd_t0": 0.0, "dctd0": v, "dctdmin": v - 0.1, "dctdmax": v + 0.05,
                               "dctdend": v + 0.02, **readings}) for k in range(1, n + 1)]
    g = _fab_grid()
    r = razor_mc.CornerResult(razor_mc.TT.name, smp, 0.0, cond=razor_mc.TT, grid=g)
    early = n * 2 * len(g.early)
    r.counts = {"early": early, "false": early if loud else 0, "late_checked": 8 * n,
                "missed": 0 if loud else 8 * n}
    return razor_mc.OpenStart(frac, v, r)


def _fab(loud=(True,) * len(razor_mc.OPEN_STARTS)):
    return [_fab_start(f, x) for f, x in zip(razor_mc.OPEN_STARTS, loud)]


def _open_verdict(starts):
    return razor_mc.open_cut_verdict(starts, razor_mc.TT.vdd)


def test_open_cut_verdict_needs_every_start():
    """Fabricated results (no simulation): loud from every start fails loud; one start
    silent and the rest loud, or one start loud and the rest silent, is SILENT naming the
    silent starts, whichever start it is; one false error from a start is enough."""
    assert _open_verdict(_fab()) == ("fails loud", [])
    fr = razor_mc.OPEN_STARTS
    for i, f in enumerate(fr):
        v, why = _open_verdict(_fab([j != i for j in range(len(fr))]))
        assert v == "SILENT" and len(why) == 1 and why[0].startswith(f"start {f:g} x VDD "), why
        v, why = _open_verdict(_fab([j == i for j in range(len(fr))]))
        assert v == "SILENT" and len(why) == len(fr) - 1, why
        assert not any(w.startswith(f"start {f:g} x VDD ") for w in why), why
    one = _fab()
    one[2].result.counts["false"] = 1
    assert _open_verdict(one)[0] == "fails loud"
    # main() fails on anything but a loud cut
    fault = {"cond": razor_mc.TT, "starts": _fab()}
    assert razor_mc.fault_failures(fault) == []
    assert razor_mc.fault_failures({**fault, "starts": _fab([True, True, False, True, True])})
    assert razor_mc.fault_failures({**fault, "starts": _fab()[1:]})


def _garbled():
    """{what: starts}: results the verdict cannot read, each otherwise loud from every start."""
    tol = razor_mc.OPEN_IC_TOL_V
    out = {}
    for i, f in enumerate(razor_mc.OPEN_STARTS):
        out[f"start {f:g} missing"] = [s for j, s in enumerate(_fab()) if j != i]
    out["a start given twice"] = _fab() + [_fab_start(0.5, True)]
    out["a start outside the rails"] = _fab() + [_fab_start(1.1, True)]

    def with_sample(i, **v):
        st = _fab()
        st[i] = _fab_start(razor_mc.OPEN_STARTS[i], True)
        st[i].result.samples[1].v.update(v)
        return st
    out["start reading missing (None)"] = with_sample(2, dctd0=None)
    out["start reading not a number"] = with_sample(0, dctd0=float("nan"))
    st = _fab()
    del st[4].result.samples[0].v["dctd0"]
    out["start reading removed"] = st
    out["end reading missing"] = with_sample(3, dctdend=None)
    out["lowest reading missing"] = with_sample(1, dctdmin=None)
    out["first point not at t = 0"] = with_sample(2, dctd_t0=1e-12)
    v2 = round(0.5 * razor_mc.TT.vdd, 6)
    out["start not applied (just past the tolerance)"] = with_sample(2, dctd0=v2 + tol * 1.5,
                                                                     dctdmax=v2 + 0.05)
    out["start not applied (where ngspice leaves an open node)"] = with_sample(
        0, dctd0=0.72, dctdmax=0.8)
    out["readings contradict (end above the highest)"] = with_sample(1, dctdend=1.7)
    st = _fab()
    st[3].volts = 0.0
    out[".ic value not the start's fraction of VDD"] = st
    st = _fab()
    st[1].result.counts["early"] = 0
    out["no early events"] = st
    st = _fab()
    del st[1].result.counts["false"]
    out["false errors not counted"] = st
    st = _fab()
    st[2].result = None
    out["no result"] = st
    st = _fab()
    st[2].result.samples = []
    out["no samples"] = st
    return out


@pytest.mark.parametrize("what", list(_garbled()),
                         ids=[re.sub(r"\W+", "_", w).strip("_") for w in _garbled()])
def test_open_cut_verdict_undecided_on_garbled_input(what):
    """Removed or garbled results of one start (no simulation): the verdict is UNDECIDED,
    never a pass, although every start gives false errors."""
    v, why = _open_verdict(_garbled()[what])
    assert v == "UNDECIDED" and why, (what, v)
    assert razor_mc.fault_failures({"cond": razor_mc.TT, "starts": _garbled()[what]})


def test_open_cut_start_tolerance_edges():
    """A start read just inside OPEN_IC_TOL_V of its .ic value is applied; just past it (either
    side) is not."""
    tol = razor_mc.OPEN_IC_TOL_V
    for k, ok in ((0.98, True), (-0.98, True), (1.02, False), (-1.02, False)):
        st = _fab()
        v = st[2].volts
        st[2].result.samples[0].v.update(dctd0=v + k * tol)
        assert (_open_verdict(st)[0] == "fails loud") is ok, k


def test_open_cut_reader_refuses_a_missing_reading():
    """ngspice's output for a start whose v(DCTD) reading echoed empty (or not at all): the
    reader stops (MeasureError), no sample is read with it missing."""
    names = list(razor_mc.OPEN_LETS)
    vals = {"dctd_t0": "0", "dctd0": "0.45", "dctdmin": "0.426", "dctdmax": "0.591", "dctdend": "0.574"}

    def line(seed, **over):
        d = {**vals, **over}
        return f"@R {seed} " + " ".join(f"{k}={d[k]}" for k in names if d.get(k) is not False) + "\n"
    assert len(razor_mc._parse(line(1) + line(2), names, range(1, 3))) == 2
    for bad in (line(1) + line(2, dctd0=""), line(1) + line(2, dctdend=False), line(1)):
        with pytest.raises(razor_mc.MeasureError):
            razor_mc._parse(bad, names, range(1, 3))


def test_open_deck_is_an_open():
    """Each start's deck (no simulation): the flop's DCTD port on a bench node that nothing
    else touches, one .ic at the start, the readings echoed; damaged decks (the rail tie of
    the earlier model, a 1 TOhm resistor or a capacitor to ground, the .ic removed, at
    another value or given twice, a .nodeset, the node left off the flop) are caught."""
    info = razor_mc.plant_dc_cut_layout()
    g, vdd = _fab_grid(), razor_mc.TT.vdd
    for f in razor_mc.OPEN_STARTS:
        v = round(f * vdd, 6)
        text, names = razor_mc.open_deck(info["netlist"], razor_mc.SYNC_NETLIST, razor_mc.TT, 2, v,
                                         g, razor_mc.CLOCK)
        assert razor_mc.open_deck_problems(text, v) == [], f
        assert set(razor_mc.OPEN_LETS) <= set(names)
        assert sum(ln.lower().startswith(".ic") for ln in text.splitlines()) == 1
    ic = f".ic v(dctd)={v:g}"
    assert ic in text
    damaged = {
        "tied to VDD": text.replace(ic, f"Vdctd dctd 0 {vdd}\n{ic}"),
        "1 TOhm to ground": text.replace(ic, f"Rleak dctd 0 1e12\n{ic}"),
        "bench capacitor": text.replace(ic, f"Cx 0 DCTD 1f\n{ic}"),
        ".ic removed": text.replace(ic + "\n", ""),
        ".ic at another value": text.replace(ic, ".ic v(dctd)=0.9"),
        "two .ic": text.replace(ic, f"{ic}\n.ic v(dctd)=0"),
        ".nodeset": text.replace(ic, f"{ic}\n.nodeset v(dctd)={v:g}"),
        "node off the flop": re.sub(r"^(Xff .*) dctd ", r"\1 dctdx ", text, flags=re.M),
    }
    for what, d in damaged.items():
        assert d != text, what
        assert razor_mc.open_deck_problems(d, v), what


def test_fault_section_tables_every_start():
    """The report's planted-fault section (fabricated results): one row per start with its
    counts and v(DCTD) readings, the verdict naming the silent start; a missing reading shows
    as such and makes the verdict UNDECIDED; the section replaces exactly its own part of the
    committed report, and a report without one (or with two) is refused."""
    from kitedge.tools import ToolError
    fault = {"layout": {"cut": "(12.05,1.61;12.33,1.91)", "gates": ["X22", "X31"]},
             "cond": razor_mc.TT, "grid": _fab_grid(), "samples": 2, "cap_ff": 0.69,
             "starts": _fab([True, True, False, True, True])}
    sec = razor_mc.fault_section(fault, "python -m kitedge.checks.razor_mc --fault-only", "abc1234")
    text = "\n".join(sec)
    rows = [ln for ln in sec if re.match(r"\| [0-9.]+ \|", ln)]
    assert [ln.split(" | ")[0].lstrip("| ") for ln in rows] == [f"{f:g}" for f in razor_mc.OPEN_STARTS]
    assert "| 0.5 | 0.9 | 2 | 0/8 | 16/16 | 0.900 | 0.800 | 0.950 | 0.920 |" in rows
    assert "**SILENT**" in text and "- start 0.5 x VDD (0.9 V): 0 false errors" in text
    assert "Command: `python -m kitedge.checks.razor_mc --fault-only` at commit `abc1234`" in text
    garbled = {**fault, "starts": _garbled()["start reading missing (None)"]}
    gtext = "\n".join(razor_mc.fault_section(garbled))
    assert "NOT MEASURED" in gtext and "**UNDECIDED**" in gtext
    rep = (REPO / "reports" / "razor_mc.md").read_text()
    out = razor_mc.splice_fault_section(rep, sec)
    head = razor_mc.FAULT_HEADING
    assert out.split(head)[0] == rep.split(head)[0]
    tail = lambda t: t.split(head, 1)[1].split("\n## ", 1)[1]
    assert tail(out) == tail(rep)
    assert text in out
    with pytest.raises(ToolError):
        razor_mc.splice_fault_section(rep.replace(head, "## Another: "), sec)
    with pytest.raises(ToolError):
        razor_mc.splice_fault_section(out + "\n" + text, sec)


# ------------------------------------------------------------------ bank

@functools.cache
def _bank_nl():
    """The CI bank (razor_bank.CI_BITS), extracted once per worker (the row run_bank sweeps)."""
    return razor_bank.bank_netlist(nbits=razor_bank.CI_BITS)


def _bank_run(cond):
    """razor_bank.run_bank at one condition: the bank's pilot pooled with its main run."""
    sp, top, info = _bank_nl()
    assert not info["wiring"], info["wiring"]
    rs = razor_bank.run_bank_corner(cond, BANK_SAMPLES, sp, top, razor_mc._pex("ERRSYNC", "bank"),
                                    info["nbits"], razor_mc.clock_for(cond))
    _note("razor_bank", {cond: rs[0]}, f"bank, {info['dcgen']} + {info['nbits']} RZ2DFFS",    # one session
          booked_on=timing.current_test(), pilot_samples=razor_bank.PILOT_SAMPLES)
    return rs


_BANK = _ByCondition(_bank_run)


@pytest.fixture
def bank():
    return {"info": _bank_nl()[2], "mc": _BANK}


@pytest.fixture
def bank_nl():
    return _bank_nl()


@pytest.mark.xdist_group("razor_energy")
def test_bank_extracted_as_row(bank_nl):
    sp, top, info = bank_nl
    assert info["devices"] == info["expected_devices"]
    assert info["nbits"] == razor_bank.CI_BITS == 4
    assert info["seq"][0] == "TAP" and info["seq"][-1] == "TAP"
    assert [n for n in info["seq"] if n != "TAP"] == [info["dcgen"]] + ["RZ2DFFS"] * info["nbits"]


@pytest.mark.xdist_group("razor_energy")
def test_bank_one_dc_and_one_clk_net(bank_nl):
    """DC (the generator's output to every RZ2DFFS) and CLK are wired in the layout: the
    extraction has one net of each, carrying every device terminal the hand schematics put
    on it, and CLK is the bank's one clock port."""
    sp, top, info = bank_nl
    assert info["wiring"] == []
    got = razor_bank.wired_terminals(sp, top)
    assert got == razor_bank.expected_terminals(info["dcgen"], info["nbits"])
    assert got["DC"]["g"] > 0 and got["DC"]["ds"] > 0 and got["CLK"]["g"] > 0
    assert [p for p in razor_mc.subckt_ports(sp, top) if p.upper().startswith(("CLK", "DC"))] == ["CLK"]


@pytest.mark.xdist_group("razor_energy")
def test_bank_dc_net_carries_route_capacitance(bank_nl):
    """The extracted DC and CLK nets carry their routes: more wire capacitance than the cells'
    own nets extracted alone (a DC joined only in the bench would carry just those)."""
    sp, top, info = bank_nl
    own = {n: sum(k * razor_bank.net_cap_ff(razor_mc._pex(c, "bank"), f"kitedge_{c}", n)
                  for c, k in ((info["dcgen"], 1), ("RZ2DFFS", info["nbits"])))
           for n in ("DC", "CLK")}
    assert info["dc_cap_ff"] > own["DC"] + 1.0, (info["dc_cap_ff"], own)
    assert info["clk_cap_ff"] > own["CLK"] + 1.0, (info["clk_cap_ff"], own)


@pytest.mark.xdist_group("razor_energy")
def test_bank_row_drc_clean(bank_nl):
    """The wired row is clean in Magic drc(full) and the kit KLayout deck."""
    sp, top, info = bank_nl
    d = razor_bank.row_drc(info["gds"], top, razor_bank.WORK / "test_drc")
    assert d == {"magic": {}, "klayout": {}}, d


def _trunk_only_x(row, net, x0, x1):
    """The x between two pins of `net` nearest their middle where no met2 but the trunk
    passes over a cut of the trunk (the 0.3 um gap of bank_row's `cut`), over the whole
    height of the row: there the trunk alone carries the net (an RZ2DFFS's own CLK met2,
    from its pin to its DC pull-up's gate, joins the CLK trunk twice inside the cell)."""
    import klayout.db as db
    from kitedge.rules import RULES
    ly = db.Layout()
    ly.read(str(row.gds))
    top = ly.cell(row.top)
    m2 = db.Region(top.begin_shapes_rec(ly.find_layer(*RULES.layer("met2")))).merged()
    y = row.trunks[net]
    w, sp = RULES["met2.width"] / 2, RULES["met2.space"]
    trunk = db.Region([db.DBox(x0, yt - w, x1, yt + w).to_itype(ly.dbu) for yt in row.trunks.values()])
    mid = (x0 + x1) / 2
    n = int((x1 - x0) / 2 / 0.005) + 1
    for k in sorted(range(-n, n + 1), key=abs):
        x = round(mid + k * 0.005, 3)
        if not x0 + 0.5 < x < x1 - 0.5:
            continue
        # the whole height of the row at x: no other met2 passes over the cut
        box = db.Region(db.DBox(x - 0.15 - sp, y - 5, x + 0.15 + sp, y + 5).to_itype(ly.dbu))
        if ((m2 & box) - trunk).is_empty():
            return x
    raise AssertionError(f"no x between {x0} and {x1} where the {net} trunk alone carries the net")


@pytest.mark.xdist_group("razor_energy")
@pytest.mark.parametrize("net", razor_bank.WIRED)
def test_bank_route_cut_is_caught(bank_nl, net):
    """Damaged: the row with one wired net's met2 trunk cut between bits 1 and 2: the
    extraction splits that net and the wiring check names it."""
    from kitedge.checks import magic
    sp, top, info = bank_nl
    ok = razor_bank.bank_row(razor_bank.WORK / "cut", nbits=info["nbits"], tag="intact")
    xs = sorted(x for x, _ in ok.pins[net])
    x = _trunk_only_x(ok, net, xs[2], xs[3])    # between the second and third flop's pins
    r = razor_bank.bank_row(razor_bank.WORK / "cut", nbits=info["nbits"], cut={net: x},
                            tag=f"cut_{net}")
    cut_sp = magic.extract(r.gds, r.top, razor_bank.WORK / "cut" / f"pex_{net}", parasitics=True)
    bad = razor_bank.connectivity(cut_sp, r.top, info["dcgen"], info["nbits"])
    assert bad and all(b.startswith(f"net {net}:") for b in bad), bad


@pytest.mark.shortfall("bank-4bit")
@pytest.mark.parametrize("cond", _by_cond(razor_bank.BANK_CONDITIONS))
def test_bank_sweep(bank, cond):
    """The 4-bit bank at every sign-off condition, at the condition's FO4-scaled clock:
    every bit flags late data inside its guarded window and never flags early data."""
    rs = bank["mc"][cond]
    assert len(rs) == bank["info"]["nbits"] == razor_bank.CI_BITS
    for r in rs:
        assert r.clk == razor_mc.clock_for(cond)
        assert len(r.samples) == BANK_SAMPLES
        assert r.false_errors == 0 and r.counts["q_early_bad"] == 0, r.failures[:10]
        assert len(r.stats["late_inside"]) >= 2, (r.cond.label, r.stats["late_lo"], r.stats["late_hi"])
        # the main run (seeds after the pilot's) checks at least two late times inside the
        # window; the pilot's samples check their late pair (placed at the middle of the CLK
        # high time, before any window is known) where it falls inside: every late event
        # inside the window is checked, once
        pilot = razor_bank.PILOT_SAMPLES
        assert sum(s.grid == r.grid for s in r.samples) == BANK_SAMPLES - pilot
        inside = lambda g: [t for t in g.late if r.stats["late_lo"] <= t <= r.stats["late_hi"]]
        pilot_grids = {s.grid for s in r.samples if s.grid != r.grid}
        assert len(pilot_grids) == 1, pilot_grids
        main_in, pilot_in = inside(r.grid), inside(next(iter(pilot_grids)))
        assert len(main_in) >= 2, (r.cond.label, r.grid.late, r.stats["late_lo"], r.stats["late_hi"])
        assert r.counts["late_checked_rise"] == r.counts["late_checked_fall"] == \
            pilot * len(pilot_in) + (BANK_SAMPLES - pilot) * len(main_in)
        assert r.missed_errors == 0 and r.counts["q_late_bad"] == 0, r.failures[:10]
        assert not r.failures, r.failures[:10]


# ------------------------------------------------------------------ energy at the pins

DESIGNED = razor_bank.DCGEN_FANOUT["DCGEN"]      # DCGEN with its designed fan-out: the goal's bank


@pytest.fixture
def energy():
    return _energies()


@functools.cache
def _energies():
    """The energy benches with the CI bank and the bank of DCGEN's designed fan-out (once per
    worker)."""
    sp, top, info = _bank_nl()
    return razor_bank.energies({info["nbits"]: (sp, top, info),
                                DESIGNED: razor_bank.bank_netlist(nbits=DESIGNED)})


@pytest.mark.xdist_group("razor_energy")
def test_energy_pins_are_driven(energy):
    """Every clock item of the energy bench draws its clock driver's supply (inv_2), and the
    ideal sources at the drivers' inputs put in next to nothing over a cycle."""
    for n, e in energy["clock"].items():
        assert e["clk_drv"] > 1.0, (n, e)
        assert e["total"] == pytest.approx(e["cell"] + e["clk_drv"] + e["d_drv"])
    act = energy["act10"]
    assert all(act[n]["d_drv"] > 0.1 for n in ("rz", "dff", "kit", "kitx")), act


@pytest.mark.xdist_group("razor_energy")
def test_energy_second_bench_agrees(energy):
    """Every inv_2-driven clock figure against the second bench (ideal sources on the pins +
    VDD x the charge into the clock pins per rise + the unloaded inv_2's own energy), within
    razor_bank.CROSS_TOL."""
    cross = energy["cross"]
    assert set(cross) == set(energy["clock"])
    bad = {n: (round(x["pins"], 2), round(x["predicted"], 2)) for n, x in cross.items() if not x["ok"]}
    assert not bad, bad


@pytest.mark.xdist_group("razor_energy")
def test_energy_second_bench_catches_damage(energy):
    """Damaged figures: the driven total without its drivers' supplies (the ideal-source
    bench's omission), with the clock driver counted twice, and a figure just past the
    tolerance on either side, each disagree with the second bench; one just inside agrees."""
    tol = razor_bank.CROSS_TOL
    for n, x in energy["cross"].items():
        e = energy["clock"][n]
        pred = x["predicted"]
        assert not razor_bank.agree(e["cell"], pred, tol), n
        assert not razor_bank.agree(e["total"] + e["clk_drv"], pred, tol), n
        assert not razor_bank.agree(2 * x["pins"], pred, tol) and not razor_bank.agree(x["pins"] / 2, pred, tol)
        assert not razor_bank.agree(pred * (1 + tol * 1.02), pred, tol), n


@pytest.mark.parametrize("tol", [razor_bank.CROSS_TOL, razor_bank.SPLIT_TOL])
def test_energy_tolerances_have_edges(tol):
    """Each energy tolerance: a figure just past it on either side disagrees, one just inside
    agrees (no simulation)."""
    for ref in (1.0, 64.7, 259.5):
        assert not razor_bank.agree(ref * (1 + tol * 1.02), ref, tol)
        assert not razor_bank.agree(ref * (1 - tol * 1.02), ref, tol)
        assert razor_bank.agree(ref * (1 + tol * 0.98), ref, tol)
        assert razor_bank.agree(ref * (1 - tol * 0.98), ref, tol)


@pytest.mark.xdist_group("razor_energy")
def test_energy_split_sums_to_schematic(energy):
    """The per-block split of RZ2DFF's hand schematic: nothing left on VPWR/VPB, the blocks
    and the drivers sum to the unsplit schematic in the same bench within SPLIT_TOL (a block
    dropped is caught: damaged below)."""
    a = energy["act10"]
    sp, whole = a["rzsplit"], a["rzsch"]
    assert abs(sp["blocks"]["_rest"]) < 0.01 * whole["total"]
    assert razor_bank.agree(sp["total"], whole["total"], razor_bank.SPLIT_TOL)
    blk = {k: v for k, v in sp["blocks"].items() if k != "_rest"}
    biggest = max(blk, key=lambda k: abs(blk[k]))
    assert not razor_bank.agree(sp["total"] - blk[biggest], whole["total"], razor_bank.SPLIT_TOL)
    smallest = min((k for k in blk if abs(blk[k]) > 0.02 * whole["total"]), key=lambda k: abs(blk[k]))
    assert not razor_bank.agree(sp["total"] - blk[smallest], whole["total"], razor_bank.SPLIT_TOL)
    assert not razor_bank.agree(whole["total"] * (1 + razor_bank.SPLIT_TOL * 1.02), whole["total"],
                                razor_bank.SPLIT_TOL)


@pytest.mark.xdist_group("razor_energy")
@pytest.mark.shortfall("rz2dff-energy-pins")
def test_rz2dff_energy_pins(energy):
    """Issue 19: RZ2DFF energy per cycle at 10 % data activity <= 1.3x our DFF's, both
    extracted, pins driven through inv_2 (their supplies counted)."""
    a = energy["act10"]
    ratio = a["rz"]["total"] / a["dff"]["total"]
    assert ratio <= 1.3, f"RZ2DFF {a['rz']['total']:.1f} fJ against DFF {a['dff']['total']:.1f} fJ: {ratio:.2f}x"


@pytest.mark.xdist_group("razor_energy")
@pytest.mark.shortfall("bank-energy-per-bit-pins")
def test_bank_energy_per_bit_pins(energy):
    """Issue 19: the bank's clock energy per bit (DCGEN + its designed fan-out of RZ2DFFS,
    the routed DC and CLK nets, the clock driver) <= dfxtp_1's, both extracted, pins driven
    through inv_2. (The 4-bit bank's figure is tabled in the report.)"""
    c = energy["clock"]
    nb = DESIGNED
    per_bit = c[f"bank{nb}"]["total"] / nb
    assert per_bit <= c["kitx"]["total"], (f"{per_bit:.1f} fJ per bit against "
                                           f"{c['kitx']['total']:.1f} fJ for dfxtp_1")


# ------------------------------------------------------------------ voltage sweep

def test_vsweep_mini():
    """Two steps at tt (1.95, 1.90 V), few samples: FO4 measured per step, the clock scaled
    with it, every level at the step's VDD, each step classified, a report without machine
    paths."""
    res = razor_vsweep.run(("tt_mm_025C_1v80",), samples=2, max_steps=2, pilot_samples=4,
                           tag="test_")
    steps = res["sweeps"]["tt_mm_025C_1v80"]
    assert [s["vdd"] for s in steps] == [1.95, 1.90]
    assert steps[0]["fo4"] < steps[1]["fo4"] and 0.05 < res["fo4_ref"] < 0.2
    for s in steps:
        r = s["result"]
        assert r.cond.vdd == s["vdd"] and r.cond.temp == 25
        assert r.clk.period == pytest.approx(2.5 * s["fo4"] / res["fo4_ref"])
        assert s["status"] == "CORRECT", (s["vdd"], razor_mc.verdict(r))
    text = razor_vsweep.report(res, "python -m kitedge.checks.razor_vsweep")
    assert "Command: `python -m kitedge.checks.razor_vsweep`" in text
    assert not re.search(r"/work/|/tmp/|/home/", text)
    assert razor_vsweep.correct_down_to(steps) == 1.90


def test_vsweep_damaged_cell_fails_first_step():
    """The planted DC-stuck-at-1 flop (detector always enabled) is a failure of the cell
    itself at the first step (false errors on early data), and the sweep stops there."""
    nl = razor_mc.Netlists(CASES / "RZ2DFF_dc_stuck1.spice", razor_mc.SYNC_NETLIST,
                           "kitedge_RZ2DFF", dict(razor_mc.PROBES), "planted fault", {})
    res = razor_vsweep.run(("tt_mm_025C_1v80",), samples=2, max_steps=2, pilot_samples=4,
                           nl=nl, tag="test_damaged_")
    steps = res["sweeps"]["tt_mm_025C_1v80"]
    assert len(steps) == 1 and steps[0]["status"] == "CELL FAILS"
    assert razor_vsweep.first_cell_failure(steps) == 1.95


# ------------------------------------------------------------------ the window as a constraint
# The Liberty's min_pulse_width_high on CLK of RZ2DFF / RZ2DFFS (kitedge.charz.window: DC
# 90 % + K sigma + 3 FO4 + latch setup, from its own 32-sample mismatch run on a composite
# for RZ2DFFS) against independent benches at the corner's matching condition: RZ2DFF
# against the CI Monte Carlo above (200 samples, its own transient with every event), RZ2DFFS
# against the bank (DCGEN and its fan-out of RZ2DFFS placed and extracted as ONE row, every
# bit's latch pooled). MPW_TOL: the two benches' statistics (a sigma from 20-32 samples is
# known to about 15 % of itself, on a 4-sigma guard) and the bank row's own parasitics;
# the damaged figures below are each well outside it.
MPW_TOL = 0.05


def _lib_corners():
    from kitedge.charz.spec import lib_corners
    return list(lib_corners())


def _mpw_lib(corner: str, cell: str, text: str | None = None, sense: str = "high"):
    from kitedge.views import liberty as L
    return L.read_min_pulse(text if text is not None else L.lib_path(corner).read_text(),
                            cell, "CLK", sense)


def _mpw_agrees(lib, ref) -> bool:
    return lib is not None and abs(lib - ref) <= MPW_TOL * ref


def _mpw_damaged(stats: dict, fo4: float, high: float) -> dict:
    """The figures a wrong generator would write, from the same measured stats."""
    from kitedge.charz import window

    def neg(st):      # mean - K sigma where mean + K sigma belongs (min for max)
        return {k: ({**v, "sigma": -v["sigma"]} if k in ("dc90", "dnb") else v) for k, v in st.items()}

    def nos(st):      # no mismatch guard at all
        return {k: ({**v, "sigma": 0.0} if k in ("dc90", "dnb") else v) for k, v in st.items()}
    ref = window.from_stats(stats, fo4, high)
    return {"factor 2": 2 * ref, "factor 1/2": ref / 2,
            "min for max": window.from_stats(neg(stats), fo4, high),
            "no sigma guard": window.from_stats(nos(stats), fo4, high),
            "no 3 FO4": ref - window.WINDOW_FO4 * fo4,
            "just over the tolerance": ref * (1 + MPW_TOL + 0.002),
            "just under the tolerance": ref * (1 - MPW_TOL - 0.002)}


def _mpw_check(corner: str, cell: str, stats: dict, fo4: float, high: float):
    from kitedge.charz import window
    ref = window.from_stats(stats, fo4, high)
    lib = _mpw_lib(corner, cell)
    assert _mpw_agrees(lib, ref), (f"{cell} {corner}: Liberty min_pulse_width_high {lib} ns, "
                                   f"independent bench {ref:.4f} ns (tolerance {MPW_TOL:.0%})")
    # damaged figures are refused, each kind and each side of the tolerance
    for what, bad in _mpw_damaged(stats, fo4, high).items():
        assert not _mpw_agrees(bad, ref), (what, bad, ref)
    assert _mpw_agrees(ref * (1 + MPW_TOL - 0.002), ref) and _mpw_agrees(ref * (1 - MPW_TOL + 0.002), ref)
    # swapped sense: the figure written as a LOW pulse width leaves CLK's high time unchecked
    from kitedge.views import liberty as L
    text = L.lib_path(corner).read_text()
    assert _mpw_lib(corner, cell, text, "low") is None
    swapped = text.replace("min_pulse_width_high", "min_pulse_width_low")
    assert not _mpw_agrees(_mpw_lib(corner, cell, swapped), ref)


def _by_corner_cond(corners):
    """A Liberty corner's comparison on the worker of its Monte Carlo condition."""
    from kitedge.charz import window
    return [pytest.param(k, marks=pytest.mark.xdist_group(f"razor_{window.condition(k).name}"), id=k)
            for k in corners]


@pytest.mark.parametrize("corner", _by_corner_cond(_lib_corners()))
def test_lib_min_pulse_rz2dff_against_mc(mc, corner):
    from kitedge.charz import window
    cond = window.condition(corner)
    r = mc[cond.name]
    _mpw_check(corner, "RZ2DFF", r.stats, razor_mc.fo4_of(cond), r.clk.high)


@pytest.mark.parametrize("corner", _by_corner_cond(_lib_corners()))
def test_lib_min_pulse_rz2dffs_against_bank(bank, corner):
    from kitedge.charz import window
    cond = window.condition(corner)
    rs = bank["mc"][cond.name]
    pooled = razor_mc.analyse(razor_mc.CornerResult(cond.name, [s for r in rs for s in r.samples],
                                                    0.0, cond=cond, grid=rs[0].grid, clk=rs[0].clk))
    _mpw_check(corner, "RZ2DFFS", pooled.stats, razor_mc.fo4_of(cond), rs[0].clk.high)
