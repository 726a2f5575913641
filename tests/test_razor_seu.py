"""Soft errors at latch node N of the Magic-extracted RZ2DFF (+ ERRSYNC), at both CI
conditions (kitedge.checks.razor_seu; issue 10, item 4).

* the levels the criterion uses are the unity-gain points of the transfer curve of the gate
  reading N, measured at each condition (a wrong level is rejected: damaged case);
* strike times near re-enable are placed from the re-enable instant measured at each
  condition;
* no strike leaves Q wrong without ERR_OUT (damaged copy with Q from NB caught);
* the criterion: every strike raises ERR_OUT, or leaves N at a valid level at re-enable and
  Q correct (damaged copy with the detector's flag disabled caught);
* the sensitivity table (smallest charge that flips N / that is flagged) is complete and
  consistent; the aim (flag no larger than flip) is its own test.
"""
from __future__ import annotations

import copy

import pytest

from kitedge.checks import razor_mc, razor_seu

# one xdist worker runs the module (its fixture is one expensive run, into one build folder)
pytestmark = pytest.mark.xdist_group("test_razor_seu")

CONDS = [c.name for c in razor_seu.CONDITIONS]


@pytest.fixture(scope="module")
def seu():
    return razor_seu.run()


def _rows(res, cond=None):
    return [r for c in razor_seu.conds(res) if cond in (None, c) for r in res[c].rows]


@pytest.mark.parametrize("cond", CONDS)
def test_seu_levels_from_transfer_curve(seu, cond):
    """V_IL / V_IH are the unity-gain points of the storage inverter's measured transfer
    curve (and of any other static gate reading N) at this condition."""
    pre = seu[cond].pre
    vdd = pre.cond.vdd
    assert razor_mc.PROBES["nb"].lower() in [r.lower() for r in pre.levels.points], pre.readers
    assert razor_seu.check_levels(pre.levels, vdd) == []
    assert 0.2 * vdd < pre.levels.vil < pre.levels.vm0 <= pre.levels.vm1 < pre.levels.vih < 0.8 * vdd


@pytest.mark.parametrize("cond", CONDS)
def test_seu_wrong_levels_caught(seu, cond):
    """Damaged case: levels that are not the transfer curve's unity-gain points (the rails'
    10 % / 90 %, the switching threshold, swapped) are rejected by the same check."""
    lv, vdd = seu[cond].pre.levels, seu[cond].pre.cond.vdd
    for vil, vih in ((0.1 * vdd, 0.9 * vdd), (lv.vm0, lv.vm1), (lv.vih, lv.vil)):
        assert razor_seu.check_levels(lv, vdd, vil, vih), (vil, vih)


# the Monte Carlo condition of each SEU condition (same corner, temperature, VDD; with mismatch)
MC_OF = {"tt_025C_1v80": "tt_mm_025C_1v80", "ss_100C_1v60": "ss_mm_100C_1v60"}
REENABLE_TOL_NS = 0.015


def reenable_misses(t_en: float, dc90: dict) -> list[str]:
    """The SEU bench's re-enable instant (nominal corner, DC 90 %) against the Monte Carlo's
    DC 90 % (mean over its samples, another bench): within REENABLE_TOL_NS, which is under a
    third of the window guard's 4 sigma at every CI condition (issue 19 found 30-54 ps
    between the two with the starved generator)."""
    d = t_en - dc90["mean"]
    return [] if abs(d) <= REENABLE_TOL_NS else [f"re-enable {t_en:.3f} ns vs MC DC 90 % "
                                                 f"{dc90['mean']:.3f} ns ({d * 1000:+.0f} ps)"]


@pytest.mark.parametrize("cond", CONDS)
def test_seu_reenable_is_the_monte_carlos_dc90(seu, cond):
    """Issue 19: the instant the SEU report calls re-enable is the DC 90 % instant of the
    Monte Carlo (its pilot, 16 fixed seeds, at the matching _mm condition and the same
    2.5 ns clock the SEU bench uses); damaged figures just past the tolerance either side,
    doubled, and the DC 50 % instant (a swapped threshold) are refused."""
    nl = seu["_netlists"]
    mc = _mc_pilot(MC_OF[cond], nl)
    dc90, dcr = mc["stats"]["dc90"], mc["stats"]["dcr"]
    t_en = seu[cond].pre.t_en
    assert reenable_misses(t_en, dc90) == []
    for bad in (dc90["mean"] + REENABLE_TOL_NS * 1.05, dc90["mean"] - REENABLE_TOL_NS * 1.05,
                2 * t_en, dcr["mean"]):
        assert reenable_misses(bad, dc90), bad


def _mc_pilot(cond: str, nl) -> dict:
    c = razor_mc.condition(cond)
    return razor_mc.pilot(c, nl.ff, nl.sync, razor_mc.BUILD / "razor_seu" / f"mc_pilot_{cond}",
                          probes=nl.probes, clk=razor_mc.CLOCK)


@pytest.mark.parametrize("cond", CONDS)
def test_seu_times_from_measured_reenable(seu, cond):
    """Strike times near re-enable sit at the offsets from the re-enable instant measured
    in the pre-run, which is the instant the strike runs measure too (within a time step)."""
    pre = seu[cond].pre
    assert pre.t_dcf < pre.t_en < razor_mc.HIGH
    fine = [r for r in _rows(seu, cond) if r["strike"].sweep == "fine"]
    assert {round(r["strike"].t - pre.t_en, 3) for r in fine} == \
        {round(x, 3) for x in razor_seu.FINE_EN_OFFSETS_NS}
    before = [r for r in _rows(seu, cond) if r["strike"].t < pre.t_en - 0.02]
    assert before and all(abs(r["t_en"] - pre.t_en) < 0.02 for r in before), \
        sorted({round(r["t_en"], 3) for r in before})


def test_seu_sweep_complete_and_detects(seu):
    """Every strike simulated and classified; strikes that flip N while the detector is
    enabled and the latch opaque (CLK low, >= 20 fC pulling a stored 1 down) are flagged;
    2 fC never flips N and is benign."""
    n = sum(len(specs) * len(q) for _, specs, q in razor_seu.SWEEPS) * len(razor_seu.CASES)
    for c in CONDS:
        rows = _rows(seu, c)
        assert len(rows) == n
        assert all(r["outcome"] in ("detected", "benign", "UNDETECTED") for r in rows)
        opaque = [r for r in rows if r["strike"].spec == ("rise", razor_seu.CLK_LOW_NS)
                  and r["strike"].state == 1 and r["strike"].pol < 0 and r["strike"].q_fc >= 20]
        assert len(opaque) == 2
        assert all(r["flipped"] and r["outcome"] == "detected" for r in opaque), opaque
        small = [r for r in rows if r["strike"].q_fc == 2.0]
        assert small and all(not r["flipped"] and r["outcome"] == "benign" for r in small)


def test_seu_no_corruption_delivered(seu):
    """No strike leaves Q wrong (before the next rise or after the quiet cycle) without
    ERR_OUT, the dense strike times just before the CLK rise included."""
    bad = razor_seu.undetected(seu, why="q")
    assert not bad, bad


@pytest.mark.shortfall("seu-criterion")
def test_seu_criterion(seu):
    """Issue 10, item 4: every strike (grid and fine sweep around re-enable, both
    conditions) raises ERR_OUT, or leaves N at a valid level (V_IL / V_IH of the reading
    gate) when DC reaches 90 % on re-enable and Q correct."""
    bad = razor_seu.undetected(seu)
    assert not bad, bad


def test_seu_damaged_q_from_nb_caught():
    """Damaged copy: the Q inverter wired from NB again (the design before the fix). The
    same bench must report Q wrong with no flag for strikes just before the rise."""
    specs = (("rise", 2.30), ("rise", 2.35))
    res = razor_seu.run(conditions=razor_seu.CONDITIONS[1:], tag="seu_damaged_q",
                        damage=razor_seu.q_from_nb, sweeps=(("damaged", specs, (20.0, 50.0)),),
                        cases=((1, -1),), sens=False, jobs=2)
    assert len(_rows(res)) == 4
    assert razor_seu.undetected(res, why="q"), "the Q-from-NB copy passed the SEU sweep"


def test_seu_damaged_detector_off_caught(seu):
    """Damaged copy for the criterion: the detector's flag disabled. Strikes that flip N
    while the latch is opaque, which the real cell flags, must then fail the criterion."""
    spec, charges = ("rise", razor_seu.CLK_LOW_NS), (50.0,)
    cases = ((0, 1), (1, -1))
    good = [r for r in _rows(seu, CONDS[0]) if r["strike"].spec == spec and
            r["strike"].q_fc in charges and (r["strike"].state, r["strike"].pol) in cases]
    assert len(good) == 2 and all(r["outcome"] == "detected" for r in good), good
    res = razor_seu.run(conditions=razor_seu.CONDITIONS[:1], tag="seu_damaged_td",
                        damage=razor_seu.detector_off, sweeps=(("damaged", (spec,), charges),),
                        cases=cases, sens=False, jobs=2)
    assert len(_rows(res)) == 2
    assert len(razor_seu.undetected(res)) == 2, razor_seu.undetected(res)


@pytest.mark.parametrize("cond", CONDS)
def test_seu_sensitivity_table_complete(seu, cond):
    """Every row (phase x stored value x polarity) has both figures, bisected to the stated
    resolution, and is physically consistent (razor_seu.sensitivity_problems)."""
    assert razor_seu.sensitivity_problems(seu[cond].sens) == []


def test_seu_sensitivity_damaged_tables_caught(seu):
    """Damaged tables (the measured one with a row dropped, an opaque-phase flag never
    reached, a bracket left wide, a non-monotone grid) are each reported."""
    sens = seu[CONDS[0]].sens
    row = ("opaque", 1, -1)
    damaged = []
    d = copy.deepcopy(sens)
    del d[("transparent", 0, 1)]
    damaged.append(d)
    d = copy.deepcopy(sens)
    d[row]["flag"].lo, d[row]["flag"].hi = razor_seu.SENS_GRID_FC[-1], None
    damaged.append(d)
    d = copy.deepcopy(sens)
    d[row]["flip"].lo = d[row]["flip"].hi / 2
    damaged.append(d)
    d = copy.deepcopy(sens)
    d[row]["flip"].grid = [(q, not e) if q == razor_seu.SENS_GRID_FC[-1] else (q, e)
                           for q, e in d[row]["flip"].grid]
    damaged.append(d)
    for d in damaged:
        assert razor_seu.sensitivity_problems(d), d


@pytest.mark.shortfall("seu-sensitivity")
def test_seu_detector_as_sensitive_as_latch(seu):
    """Aim (issue 10, item 4): the smallest charge the detector flags is no larger than the
    smallest charge that flips N, in both phases, both stored values and polarities."""
    bad = razor_seu.sensitivity_shortfalls(seu)
    assert not bad, bad
