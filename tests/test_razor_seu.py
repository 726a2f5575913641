"""Soft errors at latch node N of the Magic-extracted RZ2DFF (+ ERRSYNC), at every Monte
Carlo condition (razor_mc.CI_CONDITIONS, each at its FO4-scaled clock) with mismatch samples
(kitedge.checks.razor_seu; shortfall rows seu-criterion and seu-sensitivity). make test runs
razor_seu.CI_SAMPLES sample(s) per condition and re-runs every listed case of the report run
(tests/cases/seu/escapes.yaml: each failing strike, in its own condition and sample).

* the levels the criterion uses are the unity-gain points of the transfer curve of the gate
  reading N, measured per sample at each condition (a wrong level is rejected: damaged case);
* the re-enable instant of each sample is razor_mc's DC 90 % of the same sample; strike times
  near re-enable sit at offsets from each sample's own, and every time follows the
  condition's clock; every strike session simulates the pre-run's samples (damaged figures
  caught);
* no strike leaves Q wrong without ERR_OUT (damaged copy with Q from NB caught);
* the criterion: every strike raises ERR_OUT, or leaves N at a valid level at re-enable and
  Q correct (damaged copy with the detector's flag disabled caught); the escapes are scored,
  the report lists each one, and every listed case of the report run is re-run;
* the listed-cases file is the report command's, well formed (damaged copies refused);
* the sensitivity tables (smallest charge that flips N / that is flagged, per sample) are
  complete and consistent (damaged tables caught), the worst over the samples is the worst
  whichever sample comes first, and the aim (flag no larger than flip) is its own test.
"""
from __future__ import annotations

import copy
import dataclasses
import re

import pytest
import yaml

from kitedge.checks import razor_mc, razor_seu
from kitedge.tools import REPO, ToolError

# one xdist worker runs the module (its fixture is one expensive run, into one build folder)
pytestmark = pytest.mark.xdist_group("test_razor_seu")

CONDS = list(razor_seu.CONDITIONS)


@pytest.fixture(scope="module")
def seu():
    return razor_seu.run(samples=razor_seu.CI_SAMPLES)


def _rows(res, cond=None):
    return [r for c in razor_seu.conds(res) if cond in (None, c) for r in res[c].rows]


def test_seu_runs_at_every_monte_carlo_condition(seu):
    """razor_mc's Monte Carlo conditions, each at its own FO4-scaled clock, with the CI's
    mismatch samples (seeds 1..n) in the pre-run, the sweep and the sensitivity."""
    assert razor_seu.CONDITIONS == razor_mc.CI_CONDITIONS
    assert razor_seu.conds(seu) == CONDS
    for c in CONDS:
        cr = seu[c]
        assert cr.cond == razor_mc.condition(c) and cr.clk == razor_mc.clock_for(c)
        seeds = list(range(1, razor_seu.CI_SAMPLES + 1))
        assert sorted(cr.pre) == seeds and sorted(cr.sens) == seeds
        assert sorted({r["seed"] for r in cr.rows}) == seeds


@pytest.mark.parametrize("cond", CONDS)
def test_seu_levels_from_transfer_curve(seu, cond):
    """V_IL / V_IH are the unity-gain points of the storage inverter's measured transfer
    curve (and of any other static gate reading N) at this condition, in every sample."""
    for pre in seu[cond].pre.values():
        vdd = pre.cond.vdd
        assert razor_mc.PROBES["nb"].lower() in [r.lower() for r in pre.levels.points], pre.readers
        assert razor_seu.check_levels(pre.levels, vdd) == [], pre.seed
        assert 0.2 * vdd < pre.levels.vil < pre.levels.vm0 <= pre.levels.vm1 < pre.levels.vih < 0.8 * vdd


@pytest.mark.parametrize("cond", CONDS)
def test_seu_wrong_levels_caught(seu, cond):
    """Damaged case: levels that are not the transfer curve's unity-gain points (the rails'
    10 % / 90 %, the switching threshold, swapped, another sample's) are rejected by the
    same check."""
    pres = list(seu[cond].pre.values())
    lv, vdd = pres[0].levels, pres[0].cond.vdd
    for vil, vih in ((0.1 * vdd, 0.9 * vdd), (lv.vm0, lv.vm1), (lv.vih, lv.vil)):
        assert razor_seu.check_levels(lv, vdd, vil, vih), (vil, vih)


REENABLE_TOL_NS = 0.015


def reenable_misses(t_en: float, dc90: float) -> list[str]:
    """A sample's re-enable instant in the SEU pre-run (DC 90 %) against razor_mc's DC 90 %
    of the same sample (its own bench, the pilot's events): within REENABLE_TOL_NS, under a
    third of the window guard's 4 sigma at every condition."""
    d = t_en - dc90
    return [] if abs(d) <= REENABLE_TOL_NS else [f"re-enable {t_en:.3f} ns vs MC DC 90 % "
                                                 f"{dc90:.3f} ns ({d * 1000:+.0f} ps)"]


@pytest.mark.parametrize("cond", CONDS)
def test_seu_reenable_is_the_monte_carlos_dc90(seu, cond):
    """The instant the SEU report calls re-enable is the DC 90 % instant of razor_mc's
    bench, sample by sample (its deck with the pilot's events, the same seeds, condition
    and clock), both N directions; damaged figures just past the tolerance either side,
    doubled, and the DC 50 % instant (a swapped threshold) are refused."""
    cr, nl = seu[cond], seu["_netlists"]
    seeds = sorted(cr.pre)
    text, names = razor_mc.deck(nl.ff, nl.sync, cr.cond, len(seeds), 1, probes=nl.probes,
                                grid=razor_mc.pilot_grid(cr.clk), clk=cr.clk)
    mc, _, _ = razor_mc._session((razor_mc.BUILD / "razor_seu" / f"mc_dc90_{cond}").resolve(),
                                 text, names, len(seeds), f"DC 90 % {cond}")
    for smp in mc:
        t_en = cr.pre[smp.seed].t_en
        for d in "rf":
            dc90 = (smp.v[f"dcr90_{d}"] - smp.v[f"clk_{d}"]) * 1e9
            dcr = (smp.v[f"dcr_{d}"] - smp.v[f"clk_{d}"]) * 1e9
            assert reenable_misses(t_en, dc90) == [], (smp.seed, d)
            for bad in (dc90 + REENABLE_TOL_NS * 1.05, dc90 - REENABLE_TOL_NS * 1.05, 2 * t_en, dcr):
                assert reenable_misses(bad, dc90), (smp.seed, d, bad)


@pytest.mark.parametrize("cond", CONDS)
def test_seu_times_from_measured_reenable(seu, cond):
    """Strike times near re-enable sit at the offsets (x the clock's FO4 scale) from each
    sample's own re-enable instant, which the strike runs measure too (within a time step);
    the CLK-low and before-the-rise times follow the condition's clock."""
    cr = seu[cond]
    clk = cr.clk
    for seed, pre in cr.pre.items():
        rows = [r for r in cr.rows if r["seed"] == seed]
        assert pre.t_dcf < pre.t_en < clk.high
        fine = [r for r in rows if r["strike"].sweep == "fine"]
        assert {round(r["t"] - pre.t_en, 4) for r in fine} == \
            {round(x * clk.k, 4) for x in razor_seu.FINE_EN_OFFSETS_NS}
        before = [r for r in rows if r["t"] < pre.t_en - 0.02]
        assert before and all(abs(r["t_en"] - pre.t_en) < 0.02 for r in before), \
            sorted({round(r["t_en"], 3) for r in before})
        low = {round(r["t"], 4) for r in rows if r["strike"].spec == ("cycle", razor_seu.CLK_LOW_FRAC)}
        assert low == {round(razor_seu.CLK_LOW_FRAC * clk.period, 4)} and clk.high < min(low)
        rise = {round(r["t"], 4) for r in rows if r["strike"].spec[0] == "before"}
        assert rise == {round(clk.period - d * clk.k, 4) for d in razor_seu.BEFORE_RISE_NS}
        assert all(clk.high < t < clk.period for t in rise)


def test_seu_strike_sessions_simulate_the_prerun_samples(seu):
    """Every strike session re-measured each sample's cycle-1 re-enable (a run would have
    stopped otherwise); the check refuses a figure of another sample (two samples' figures
    swapped), one just past SAME_SAMPLE_NS, and a missing sample."""
    cr = seu["tt_mm_025C_1v80"]
    p1 = cr.pre[1]
    p2 = dataclasses.replace(p1, seed=2, t_en1=p1.t_en1 + 0.02)     # a second sample's figures
    pres = [p1, p2]
    t = [(razor_mc.rise_at(1, cr.clk) + p.t_en1) * 1e-9 for p in pres]
    assert razor_seu.same_sample(pres, t, cr.clk) == []
    assert razor_seu.same_sample(pres, t[::-1], cr.clk)
    late = [t[0] + razor_seu.SAME_SAMPLE_NS * 1.05e-9] + t[1:]
    assert razor_seu.same_sample(pres, late, cr.clk)
    with pytest.raises(ValueError):
        razor_seu.same_sample(pres, t[:-1], cr.clk)


def test_seu_sweep_complete_and_detects(seu):
    """Every strike simulated and classified in every sample; strikes that flip N while the
    detector is enabled and the latch opaque (CLK low, >= 20 fC pulling a stored 1 down) are
    flagged; 2 fC never flips N and is benign."""
    n = sum(len(specs) * len(q) for _, specs, q in razor_seu.SWEEPS) * len(razor_seu.CASES)
    for c in CONDS:
        for seed in seu[c].pre:
            rows = [r for r in _rows(seu, c) if r["seed"] == seed]
            assert len(rows) == n
            assert all(r["outcome"] in ("detected", "benign", "UNDETECTED") for r in rows)
            opaque = [r for r in rows if r["strike"].spec == ("cycle", razor_seu.CLK_LOW_FRAC)
                      and r["strike"].state == 1 and r["strike"].pol < 0 and r["strike"].q_fc >= 20]
            assert len(opaque) == 2
            assert all(r["flipped"] and r["outcome"] == "detected" for r in opaque), (c, seed, opaque)
            small = [r for r in rows if r["strike"].q_fc == 2.0]
            assert small and all(not r["flipped"] and r["outcome"] == "benign" for r in small), (c, seed)


def test_seu_no_corruption_delivered(seu):
    """No strike leaves Q wrong (before the next rise or after the quiet cycle) without
    ERR_OUT, the dense strike times just before the CLK rise included."""
    bad = razor_seu.undetected(seu, why="q")
    assert not bad, bad


@pytest.mark.shortfall("seu-criterion")
def test_seu_criterion(seu):
    """Every strike (grid and fine sweep around re-enable, every Monte Carlo condition,
    every sample) raises ERR_OUT, or leaves N at a valid level (V_IL / V_IH of the reading
    gate) when DC reaches 90 % on re-enable and Q correct."""
    bad = razor_seu.undetected(seu)
    assert not bad, bad


def test_seu_escapes_scored_and_listed(seu):
    """The score adds up (strikes = detected + benign + UNDETECTED; the split by why adds up
    to the escapes), and the report lists every escape once, with its sample."""
    for c in CONDS:
        sc = razor_seu.score(_rows(seu, c))
        assert sc["run"] == sc["detected"] + sc["benign"] + sc["undetected"] == len(_rows(seu, c))
        assert sc["q"] + sc["n"] + sc["e"] == sc["undetected"] >= sc["und_flipped"]
    text = razor_seu.report(seu, "test")
    listed = [ln for ln in text.splitlines() if re.match(r"\| \w+_mm_\w+ \| \d+ \| [01] \| [+-] \|", ln)]
    escapes = [r for r in _rows(seu) if r["outcome"] == "UNDETECTED"]
    assert len(listed) == len(escapes)
    assert len(razor_seu.escape_entries(seu)) == len(escapes)


def test_seu_damaged_q_from_nb_caught():
    """Damaged copy: the Q inverter wired from NB again (the design before the fix). The
    same bench must report Q wrong with no flag for strikes just before the rise."""
    specs = (("before", 0.20), ("before", 0.15))
    res = razor_seu.run(conditions=("ss_mm_100C_1v60",), samples=1, tag="seu_damaged_q",
                        damage=razor_seu.q_from_nb, sweeps=(("damaged", specs, (20.0, 50.0)),),
                        cases=((1, -1),), sens=False)
    assert len(_rows(res)) == 4
    assert razor_seu.undetected(res, why="q"), "the Q-from-NB copy passed the SEU sweep"


def test_seu_damaged_detector_off_caught(seu):
    """Damaged copy for the criterion: the detector's flag disabled. Strikes that flip N
    while the latch is opaque, which the real cell flags, must then fail the criterion."""
    spec, charges = ("cycle", razor_seu.CLK_LOW_FRAC), (50.0,)
    cases = ((0, 1), (1, -1))
    good = [r for r in _rows(seu, CONDS[0]) if r["seed"] == 1 and r["strike"].spec == spec and
            r["strike"].q_fc in charges and (r["strike"].state, r["strike"].pol) in cases]
    assert len(good) == 2 and all(r["outcome"] == "detected" for r in good), good
    res = razor_seu.run(conditions=CONDS[:1], samples=1, tag="seu_damaged_td",
                        damage=razor_seu.detector_off, sweeps=(("damaged", (spec,), charges),),
                        cases=cases, sens=False)
    assert len(_rows(res)) == 2
    assert len(razor_seu.undetected(res)) == 2, razor_seu.undetected(res)


# ------------------------------------------------------------------ listed cases

def test_seu_listed_cases_well_formed():
    """tests/cases/seu/escapes.yaml is the report command's: it loads (every entry complete,
    conditions razor_mc's, seeds within its samples, the digest that of its entries), and
    reports/razor_seu.md names the same file, entry count and digest, and command."""
    data = razor_seu.load_escapes()
    text = (REPO / "reports" / "razor_seu.md").read_text()
    m = re.search(r"Listed cases: `tests/cases/seu/escapes\.yaml` \((\d+) entries, digest (\w+)\)", text)
    assert m, "reports/razor_seu.md names no listed-cases file"
    assert (int(m.group(1)), m.group(2)) == (len(data["escapes"]), data["digest"])
    assert f"Command: `{data['command']}`" in text
    assert "--escapes tests/cases/seu/escapes.yaml" in data["command"]


def _entry(d):
    if not d["escapes"]:                      # a file without entries: give it one to damage
        d["escapes"] = [{"condition": CONDS[0], "seed": 1, "state": 1, "pol": -1,
                         "where": ["en", -0.05], "charge_fc": 20.0, "sweep": "fine", "t_ns": 0.5,
                         "n_at_reenable_v": 0.5, "why": "n", "flipped": True, "found": "0000000"}]
        d["digest"] = razor_seu.escapes_digest(d["escapes"])
    return d["escapes"][0]


DAMAGED_ESCAPES = {
    "garbled": "escapes: [condition: tt\n  - {{{\n",
    "not_a_mapping": "- 1\n- 2\n",
    "key_missing": lambda d: _entry(d).pop("seed"),
    "unknown_condition": lambda d: _entry(d).update(condition="tt_025C_1v80"),
    "seed_out_of_range": lambda d: _entry(d).update(seed=d["samples"] + 1),
    "bad_reference": lambda d: _entry(d).update(where=["rise_ns", 1.0]),
    "bad_type": lambda d: _entry(d).update(charge_fc="20 fC"),
    "changed_after_run": lambda d: _entry(d).update(charge_fc=_entry(d)["charge_fc"] * 2),
    "twice": lambda d: d["escapes"].append(dict(_entry(d))),
    "no_digest": lambda d: d.pop("digest"),
}


def test_seu_listed_cases_damaged_caught(tmp_path):
    """The listed-cases file removed, garbled, or with an entry incomplete, of an unknown
    condition, outside the run's samples, with an unknown strike reference, a charge that is
    not a number, changed after the command wrote it (digest), listed twice, or without its digest: each refused."""
    with pytest.raises(razor_seu.EscapesError, match="missing"):
        razor_seu.load_escapes(tmp_path / "gone.yaml")
    for name, edit in DAMAGED_ESCAPES.items():
        path = tmp_path / f"{name}.yaml"
        head = "# DELIBERATE TEST BUG: a damaged copy of tests/cases/seu/escapes.yaml.\n"
        if isinstance(edit, str):
            path.write_text(head + edit)
        else:
            data = yaml.safe_load(razor_seu.ESCAPES.read_text())
            edit(data)
            if name not in ("changed_after_run", "no_digest") and "digest" in data:
                data["digest"] = razor_seu.escapes_digest(data["escapes"])   # only the fault itself
            path.write_text(head + yaml.safe_dump(data, sort_keys=False))
        with pytest.raises(razor_seu.EscapesError):
            razor_seu.load_escapes(path)
            pytest.fail(f"damaged listed-cases file '{name}' accepted")


def _fake_run(rows):
    """A run result holding only what escape_entries reads (no simulation)."""
    from types import SimpleNamespace as NS
    out = {}
    for c, seed, state, pol, where, q in rows:
        s = razor_seu.Strike(0, state, pol, tuple(where), q, 3, "fine")
        out.setdefault(c, NS(rows=[])).rows.append(
            {"outcome": "UNDETECTED", "strike": s, "seed": seed, "t": 0.5, "nen": 0.9,
             "why": "n", "flipped": True})
    return out


def test_seu_listed_cases_never_dropped(tmp_path):
    """A report run adds its escapes to the listed cases and keeps every case listed before
    (with the commit that found it), even one it no longer finds; a file that does not load
    is refused, never overwritten."""
    path = tmp_path / "escapes.yaml"
    first = _fake_run([(CONDS[0], 1, 1, -1, ["en", -0.05], 20.0), (CONDS[0], 2, 0, 1, ["en", -0.1], 30.0)])
    razor_seu.write_escapes(first, path, "cmd one", "aaaaaaa", 2)
    second = _fake_run([(CONDS[0], 2, 0, 1, ["en", -0.1], 30.0), (CONDS[1], 7, 1, -1, ["dclow", 0.85], 10.0)])
    razor_seu.write_escapes(second, path, "cmd two", "bbbbbbb", 10)
    data = razor_seu.load_escapes(path)
    got = [(e["condition"], e["seed"], e["found"]) for e in data["escapes"]]
    assert got == [(CONDS[0], 1, "aaaaaaa"), (CONDS[0], 2, "aaaaaaa"), (CONDS[1], 7, "bbbbbbb")], got
    assert (data["samples"], data["commit"]) == (10, "bbbbbbb")
    # a file written before entries carried `found`: read with its own commit
    legacy = yaml.safe_load(path.read_text())
    for e in legacy["escapes"]:
        del e["found"]
    legacy["commit"] = "ccccccc"
    legacy["digest"] = razor_seu.escapes_digest(legacy["escapes"])
    path.write_text("# DELIBERATE TEST INPUT: a listed-cases file without found\n" + yaml.safe_dump(legacy))
    assert {e["found"] for e in razor_seu.listed_before(path)[0]} == {"ccccccc"}
    path.write_text("# DELIBERATE TEST BUG: a garbled listed-cases file\nescapes: [condition: tt\n  - {{{\n")
    with pytest.raises(Exception):
        razor_seu.write_escapes(second, path, "cmd three", "ddddddd", 10)
    assert "garbled" in path.read_text()


@pytest.mark.shortfall("seu-criterion")
def test_seu_listed_cases_rerun():
    """Every listed case (each strike that failed the criterion in the report run, in its
    own condition and sample) re-run on the current cell is detected or benign."""
    entries = razor_seu.load_escapes()["escapes"]
    got = razor_seu.rerun_listed(entries)
    assert len(got) == len(entries)
    for e, r in got:
        s = r["strike"]
        assert (r["seed"], s.state, s.pol, list(s.spec), s.q_fc) == \
            (e["seed"], e["state"], e["pol"], e["where"], e["charge_fc"])
    bad = [f"{e['condition']} seed {e['seed']} N={e['state']} pol={e['pol']:+d} "
           f"{razor_seu.spec_label(tuple(e['where']))} {e['charge_fc']:g} fC: {r['outcome']} ({r['why']})"
           for e, r in got if r["outcome"] == "UNDETECTED"]
    assert not bad, f"{len(bad)} of {len(entries)} listed cases still escape: {bad}"


# ------------------------------------------------------------------ sensitivity

@pytest.mark.parametrize("cond", CONDS)
def test_seu_sensitivity_table_complete(seu, cond):
    """Every row (phase x stored value x polarity) has both figures in every sample,
    bisected to the stated resolution, and is physically consistent
    (razor_seu.sensitivity_problems)."""
    for seed, table in seu[cond].sens.items():
        assert razor_seu.sensitivity_problems(table) == [], seed


def test_seu_sensitivity_damaged_tables_caught(seu):
    """Damaged tables (the measured one with a row dropped, an opaque-phase flag never
    reached, a bracket left wide, a non-monotone grid) are each reported."""
    sens = seu[CONDS[0]].sens[1]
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


def _table(flip_hi, flag_hi):
    B = razor_seu.Bracket
    row = {"flip": B(0.9 * flip_hi, flip_hi) if flip_hi else B(razor_seu.SENS_GRID_FC[-1], None),
           "flag": B(0.9 * flag_hi, flag_hi) if flag_hi else B(razor_seu.SENS_GRID_FC[-1], None)}
    return {("opaque", 1, -1): row}


def test_seu_sensitivity_worst_over_samples():
    """Over unequal samples, in both orders: the smallest flipping charge, the largest
    flagged charge (never flagged the largest) and the largest flag / flip ratio are taken,
    each with its own sample, and the aim is met only where every sample meets it (a
    swapped min / max, or a figure from the wrong sample, is caught)."""
    a, b = _table(10.0, 12.0), _table(8.0, 8.5)      # flips earlier in b, flags later in a
    for order in ((1, a, 2, b), (1, b, 2, a)):
        s1, t1, s2, t2 = order
        x = razor_seu.sens_summary({s1: t1, s2: t2})[("opaque", 1, -1)]
        sa, sb = (s1, s2) if t1 is a else (s2, s1)
        assert (x["flip"][0].hi, x["flip"][1]) == (8.0, sb)
        assert (x["flag"][0].hi, x["flag"][1]) == (12.0, sa)
        assert x["ratio"] == (pytest.approx(1.2), sa)
        assert (x["met"], x["judged"]) == (0, 2)
    c, d = _table(10.0, 9.0), _table(8.0, None)      # d never flagged: the worst
    for t1, t2 in ((c, d), (d, c)):
        x = razor_seu.sens_summary({1: t1, 2: t2})[("opaque", 1, -1)]
        sd = 2 if t2 is d else 1
        assert x["flag"][0].hi is None and x["flag"][1] == sd
        assert x["ratio"][1] == sd and x["ratio"][0] == float("inf")
        assert (x["met"], x["judged"]) == (1, 2)
    x = razor_seu.sens_summary({1: _table(10.0, 9.0), 2: _table(8.0, 7.5)})[("opaque", 1, -1)]
    assert (x["met"], x["judged"]) == (2, 2) and x["ratio"][1] == 2
    for t1, t2 in ((_table(10.0, 9.0), _table(None, None)), (_table(None, None), _table(10.0, 9.0))):
        x = razor_seu.sens_summary({1: t1, 2: t2})[("opaque", 1, -1)]   # N never flips in one
        assert (x["met"], x["judged"]) == (1, 1) and x["flip"][0].hi == 10.0


@pytest.mark.shortfall("seu-sensitivity")
def test_seu_detector_as_sensitive_as_latch(seu):
    """Aim: the smallest charge the detector flags is no larger than the smallest charge
    that flips N, in both phases, both stored values and polarities, at every Monte Carlo
    condition, in every sample."""
    bad = razor_seu.sensitivity_shortfalls(seu)
    assert not bad, bad


def test_seu_transfer_curve_reader_refuses_removed_and_garbled(tmp_path):
    """The pre-run's transfer-curve reader (razor_seu._vtc): a segment file removed, with a
    line that is not numbers, cut short (ends before the segment's stop), or with a column
    missing is an error naming the file, never a curve."""
    lo, hi, n = 0.0, 0.45, 1
    good = "".join(f" {lo + i * 0.01:.6e}  {1.8:.6e}\n" for i in range(46))
    (tmp_path / "good.txt").write_text(good)
    assert len(razor_seu._vtc(tmp_path / "good.txt", lo, hi, n, "w")) == 46
    damaged = {"garbled": good.replace(" 1.800000e+00", " 1.8O0000e+00", 3),
               "cut_short": "".join(good.splitlines(keepends=True)[:30]),
               "column_missing": "".join(ln.split()[0] + "\n" for ln in good.splitlines())}
    with pytest.raises(ToolError, match="gone.txt missing"):
        razor_seu._vtc(tmp_path / "gone.txt", lo, hi, n, "w")
    for name, text in damaged.items():
        (tmp_path / f"{name}.txt").write_text(text)
        with pytest.raises(ToolError, match=f"{name}.txt"):
            razor_seu._vtc(tmp_path / f"{name}.txt", lo, hi, n, "w")


# ------------------------------------------------------------------ the data path (spec: seu.validity)

def _data_path_netlists():
    nl = razor_mc.extracted_netlists(tag="seu")
    return [(REPO / "schematics" / "RZ2DFF.spice", "kitedge_RZ2DFF"),
            (REPO / "schematics" / "RZ2DFFS.spice", "kitedge_RZ2DFFS"), (nl.ff, nl.ff_subckt)]


def test_seu_data_path_readers_are_the_specs():
    """The criterion's levels come from the readers of N whose output reaches Q or the
    latch loop; in the hand schematics and the extracted RZ2DFF those are exactly the
    spec's data_path_readers (seu.validity), and every other reader of N (a sensing stage of
    the detector) reaches neither Q nor N."""
    from kitedge.spec import SPEC
    want = [x.lower() for x in SPEC["seu"]["validity"]["data_path_readers"]]
    for path, sub in _data_path_netlists():
        assert razor_seu.data_path_problems(path, sub) == [], path
        assert [r.lower() for r in razor_seu.data_path_readers(path, sub, "N")] == want, path


def _add_sensing_stage(src, out, drive):
    """DELIBERATE TEST BUG maker: a copy of `src` with one more reader of N (an inverter
    N -> SNSX) whose output drives `drive`: 'none' (a dummy nfet gate to VGND only), 'q'
    (the gates of the Q inverter, in place of their own input) or 'loop' (the gate of the
    latch's feedback pfet, in place of NB)."""
    lines = src.read_text().replace("\n+", " ").splitlines()
    q_in = loop = 0
    for i, ln in enumerate(lines):
        f = ln.split()
        if drive == "q" and len(f) > 4 and f[0][0] in "Xx" and "q" in (f[1].lower(), f[3].lower()):
            f[2] = "SNSX"
            q_in += 1
        if drive == "loop" and len(f) > 4 and f[0][0] in "Xx" and "pfet" in ln and f[2].lower() == "nb" \
                and "vpwr" in (f[1].lower(), f[3].lower()) and "f1" in (f[1].lower(), f[3].lower()):
            f[2] = "SNSX"
            loop += 1
        lines[i] = " ".join(f)
    assert (drive != "q" or q_in == 2) and (drive != "loop" or loop == 1), (drive, q_in, loop)
    end = max(i for i, ln in enumerate(lines) if ln.lower().startswith(".ends"))
    sens = ["XSNSN SNSX N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
            "XSNSP SNSX N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15",
            "XSNSD VGND SNSX VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"]
    lines[end:end] = sens
    out.write_text(f"* DELIBERATE TEST BUG: a damaged copy of {src.name}: a reader of N added whose "
                   f"output drives {drive}.\n" + "\n".join(lines) + "\n")
    return out


@pytest.mark.parametrize("drive", ["q", "loop"])
def test_seu_sensing_stage_on_the_data_path_caught(tmp_path, drive):
    """Damaged copies of the hand schematic: a sensing stage of N whose output drives only
    a dummy gate stays outside the data path (passes), and the same stage wired into Q or
    into the latch loop fails the structural check (it would then carry data, and its levels
    would belong in the criterion)."""
    for path, sub in _data_path_netlists()[:2]:
        ok = _add_sensing_stage(path, tmp_path / f"{sub}_none.spice", "none")
        assert "SNSX" in razor_seu.readers(ok, sub, "N") and razor_seu.data_path_problems(ok, sub) == []
        bad = _add_sensing_stage(path, tmp_path / f"{sub}_{drive}.spice", drive)
        probs = razor_seu.data_path_problems(bad, sub)
        assert any("snsx" in p.lower() for p in probs), (path, probs)
