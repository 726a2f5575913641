"""Soft errors at latch node N of the Magic-extracted RZ2DFF (+ ERRSYNC), and at NB and the
detector's nodes, at every Monte Carlo condition (razor_mc.CI_CONDITIONS, each at its
FO4-scaled clock) with mismatch samples (kitedge.checks.razor_seu; shortfall rows
seu-criterion, seu-silent-corruption and seu-sensitivity), every run at razor_seu.TSTEP_PS.
make test runs razor_seu.CI_SWEEPS at razor_seu.CI_SAMPLES sample(s) per condition and
re-runs every listed case: the report run's (tests/cases/seu/escapes.yaml: each failing
strike, in its own condition and sample) and issue 52's (tests/fixtures/seu/issue52_silent.yaml).

* silent corruption (Q wrong at a read CLK rise, ERR_OUT low) is counted apart from the
  escapes, on the grid and on the listed cases; its classification has a case just past
  each threshold; the issue 52 cases keep their outcome at half the step, and the step is
  no coarser than the strike's rise;
* the report grid: strike times dense (5 ps) around the CLK rise, re-enable and CLK fall,
  charges filled to 1 fC where the outcome changes and extended to twice the flipping
  charge (damaged sets caught), and a small grid run adaptively; every struck node exposed
  (an unknown node refused);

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
    return razor_seu.run(samples=razor_seu.CI_SAMPLES, sweeps=razor_seu.CI_SWEEPS)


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


def test_seu_sweep_complete(seu):
    """Every strike simulated and classified in every sample; 2 fC never flips N and is
    benign."""
    for c in CONDS:
        n = sum(len(sw.items(c, st, razor_seu.CASES)) for sw in razor_seu.CI_SWEEPS for st in (0, 1))
        for seed in seu[c].pre:
            rows = [r for r in _rows(seu, c) if r["seed"] == seed]
            assert len(rows) == n
            assert all(r["outcome"] in ("detected", "benign", "UNDETECTED") for r in rows)
            small = [r for r in rows if r["strike"].q_fc == 2.0]
            assert small and all(not r["flipped"] and r["outcome"] == "benign" for r in small), (c, seed)


@pytest.mark.shortfall("seu-sensitivity")
def test_seu_opaque_flips_detected(seu):
    """Strikes that pull a stored 1 down while the detector is enabled and the latch opaque
    (CLK low, >= 20 fC) flip N and are flagged, in every sample at every condition. With the
    metastability detector's readers on N, the 20 fC strike at tt_mm 25 C (sample 1) flips N,
    which recovers unflagged (benign): a flip the detector does not flag, row seu-sensitivity."""
    for c in CONDS:
        for seed in seu[c].pre:
            rows = [r for r in _rows(seu, c) if r["seed"] == seed]
            opaque = [r for r in rows if r["strike"].spec == ("cycle", razor_seu.CLK_LOW_FRAC)
                      and r["strike"].state == 1 and r["strike"].pol < 0 and r["strike"].q_fc >= 20
                      and r["strike"].node == "n"]
            assert len(opaque) == 2
            assert all(r["flipped"] and r["outcome"] == "detected" for r in opaque), (c, seed, opaque)


def test_seu_no_corruption_delivered(seu):
    """No strike leaves Q wrong (before the next rise or after the quiet cycle) without
    ERR_OUT at its read, the dense strike times just before the CLK rise included: here
    those whose ERR_OUT rose late or stayed undecided; those whose ERR_OUT stayed low
    are the silent corruptions, counted apart (test_seu_no_silent_corruption)."""
    bad = razor_seu.undetected(seu, why="q", silent=False)
    assert not bad, bad


@pytest.mark.shortfall("seu-silent-corruption")
def test_seu_no_silent_corruption(seu):
    """Issue 52: no strike of make test's grid (every Monte Carlo condition, with its
    sample(s); at N, and at tt_mm 25 C at the other struck nodes and in the region of the
    issue's silent corruptions, 1.05-1.20 ns after the rise, 18-30 fC) leaves Q wrong at a
    CLK rise while ERR_OUT stays low."""
    assert {r["strike"].sweep for r in _rows(seu, CONDS[0])} >= {"grid", "fine", "issue52", "nodes"}
    bad = razor_seu.silent(seu)
    assert not bad, bad


@pytest.mark.shortfall("seu-criterion")
def test_seu_criterion(seu):
    """Every strike (grid and fine sweep around re-enable, every Monte Carlo condition,
    every sample) raises ERR_OUT, or leaves N at a valid level (V_IL / V_IH of the reading
    gate) when DC reaches 90 % on re-enable and Q correct; the silent corruptions are
    counted apart (test_seu_no_silent_corruption)."""
    bad = razor_seu.undetected(seu, silent=False)
    assert not bad, bad


SILENT_CASES = {
    # (stored value, Q before the next rise, Q after the quiet cycle, ERR_OUT max as a
    # fraction of VDD) -> silent
    "q_wrong_next_rise_no_flag": ((1, 0.0, 1.0, 0.0), True),
    "q_wrong_after_quiet_no_flag": ((0, 0.0, 1.0, 0.0), True),
    "q_undecided_no_flag": ((1, 0.5, 1.0, 0.0), True),
    "q_wrong_flag_just_below_half": ((1, 0.0, 1.0, 0.499), True),
    "q_wrong_flag_just_past_half": ((1, 0.0, 1.0, 0.501), False),
    "q_wrong_flagged": ((0, 1.0, 0.0, 1.0), False),
    "q_right_no_flag": ((1, 1.0, 1.0, 0.0), False),
    "q_right_just_inside_level": ((1, 0.901, 0.901, 0.0), False),
    "q_just_outside_level": ((1, 0.899, 1.0, 0.0), True),
}


@pytest.mark.parametrize("case", SILENT_CASES)
def test_seu_silent_classification(case):
    """silent_of: Q not at the stored value's level (10 % / 90 % VDD) before a read rise and
    ERR_OUT below VDD / 2 throughout; each threshold with a case just past it."""
    (state, qa, qb, eo), want = SILENT_CASES[case]
    vdd = 1.8
    assert razor_seu.silent_of(state, qa * vdd, qb * vdd, eo * vdd, vdd) is want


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


@pytest.mark.shortfall("seu-damage-q-from-nb")
def test_seu_damaged_q_from_nb_caught():
    """Damaged copy: the Q inverter wired from NB again (the design before the fix). The
    same bench must report Q wrong with no flag for strikes just before the rise. On the cell
    with the metastability detector the copy gives no such strike at these times and charges
    (row seu-damage-q-from-nb)."""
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
            r["strike"].q_fc in charges and (r["strike"].state, r["strike"].pol) in cases
            and r["strike"].node == "n"]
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


@pytest.fixture(scope="module")
def listed():
    """Every listed case re-run once on the current cell at razor_seu.TSTEP_PS: the report
    run's (tests/cases/seu/escapes.yaml) and the issue 52 cases (ISSUE52); (escapes,
    issue52) as [(entry, row)]."""
    esc = razor_seu.load_escapes()["escapes"]
    i52 = razor_seu.load_cases(razor_seu.ISSUE52)
    got = razor_seu.rerun_listed(esc + i52)
    assert len(got) == len(esc) + len(i52)
    for e, r in got:
        s = r["strike"]
        assert (r["seed"], s.state, s.pol, list(s.spec), s.q_fc, s.node) == \
            (e["seed"], e["state"], e["pol"], e["where"], e["charge_fc"], e.get("node", "n"))
    return got[:len(esc)], got[len(esc):]


def _listed_text(e, r):
    return (f"{e['condition']} seed {e['seed']} {e.get('node', 'n').upper()} N={e['state']} "
            f"pol={e['pol']:+d} {razor_seu.spec_label(tuple(e['where']))} {e['charge_fc']:g} fC: "
            f"{razor_seu.outcome_class(r)} ({r['why']})")


@pytest.mark.shortfall("seu-criterion")
def test_seu_listed_cases_rerun(listed):
    """Every listed case of the report run (each strike that failed the criterion, in its
    own condition and sample) re-run on the current cell is detected or benign, or silent
    (counted apart: test_seu_listed_silent_rerun)."""
    esc, _ = listed
    bad = [_listed_text(e, r) for e, r in esc if razor_seu.outcome_class(r) == "escape"]
    assert not bad, f"{len(bad)} of {len(esc)} listed cases still escape: {bad}"


def test_seu_listed_silent_rerun(listed):
    """Issue 52: no listed case - the report run's and the four strikes of the issue
    (tests/fixtures/seu/issue52_silent.yaml) - re-run on the current cell leaves Q wrong at
    a CLK rise while ERR_OUT stays low."""
    esc, i52 = listed
    assert len(i52) == 4
    bad = [_listed_text(e, r) for e, r in esc + i52 if r["silent"]]
    assert not bad, f"{len(bad)} of {len(esc) + len(i52)} listed cases are silent corruptions: {bad}"


def test_seu_outcome_unchanged_at_half_step(listed):
    """The issue 52 cases re-run at half the transient step (the bench's step argument)
    give the outcome they give at razor_seu.TSTEP_PS: class (detected / benign / silent /
    escape) and why. step_changes() itself reports a damaged copy of the results with one
    outcome changed."""
    _, i52 = listed
    entries = [e for e, _ in i52]
    half = razor_seu.rerun_listed(entries, tag="seu_half_step", tstep_ps=razor_seu.TSTEP_PS / 2)
    assert razor_seu.step_changes(i52, half) == []
    damaged = copy.deepcopy(half)
    damaged[0][1]["silent"] = not damaged[0][1]["silent"]
    damaged[0][1]["outcome"] = "benign" if damaged[0][1]["outcome"] != "benign" else "detected"
    assert razor_seu.step_changes(i52, damaged)


def test_seu_step_no_coarser_than_the_strike_rise():
    """The transient step is no coarser than the strike's rise (issue 52: 10 ps missed
    silent corruptions that 5 ps and 1 ps agree on); a step just past the rise is refused."""
    assert razor_seu.step_problems(razor_seu.TSTEP_PS) == []
    assert razor_seu.step_problems(razor_seu.TAU_R_PS) == []
    assert razor_seu.step_problems(razor_seu.TAU_R_PS * 1.05)
    assert razor_seu.step_problems(10.0)


DAMAGED_CASES = {
    "no_comment": lambda t: t.split("\n", 1)[1],
    "garbled": lambda t: t + "  - {{{\n",
    "key_missing": lambda t: t.replace(", node: n,", ",", 1),
    "unknown_node": lambda t: t.replace("node: n,", "node: nosuchnode,", 1),
    "unknown_condition": lambda t: t.replace("tt_mm_025C_1v80", "tt_025C_1v80", 1),
    "bad_reference": lambda t: t.replace("[rise, 1.15]", "[rise_ns, 1.15]", 1),
    "bad_state": lambda t: t.replace("state: 0", "state: 2", 1),
    "charge_not_positive": lambda t: t.replace("charge_fc: 25.0", "charge_fc: 0.0", 1),
    "twice": lambda t: t + t.splitlines()[2] + "\n",
    "empty": lambda t: t.split("\n", 1)[0] + "\ncases: []\n",
}


def test_seu_issue52_cases_well_formed(tmp_path):
    """tests/fixtures/seu/issue52_silent.yaml holds the issue's four strikes (sample,
    stored value, polarity, time after the rise, charge at tt_mm 25 C); damaged copies
    (first-line comment missing, garbled, a key missing, an unknown node or condition or
    strike reference, a stored value 2, a zero charge, a case twice, no case) are refused."""
    got = {(e["seed"], e["state"], e["pol"], e["where"][1], e["charge_fc"])
           for e in razor_seu.load_cases(razor_seu.ISSUE52)}
    assert got == {(604, 0, 1, 1.15, 25.0), (601, 1, -1, 1.10, 24.0), (606, 1, -1, 1.10, 24.0),
                   (608, 1, -1, 1.10, 28.0)}
    text = razor_seu.ISSUE52.read_text()
    for name, edit in DAMAGED_CASES.items():
        path = tmp_path / f"{name}.yaml"
        bad = edit(text)
        assert bad != text, name
        head = "DELIBERATE TEST BUG: a damaged copy of tests/fixtures/seu/issue52_silent.yaml.\n"
        path.write_text(head + bad if name == "no_comment" else "# " + head + bad)
        with pytest.raises(razor_seu.EscapesError):
            razor_seu.load_cases(path)
            pytest.fail(f"damaged case file '{name}' accepted")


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


# ------------------------------------------------------------------ the report grid (issue 52)

def _grow(q, cls, flipped=False, seed=1, spec=("fall", -0.1)):
    s = razor_seu.Strike(0, 1, -1, spec, q, 3, "ladder")
    out = {"benign": "benign", "detected": "detected", "silent": "UNDETECTED", "escape": "UNDETECTED"}[cls]
    return {"strike": s, "seed": seed, "outcome": out, "why": "q" if cls in ("silent", "escape") else "",
            "silent": cls == "silent", "flipped": flipped}


def test_seu_grid_times_dense_around_the_events():
    """At every condition's clock the grid's strike times cover both phases (cycle
    fractions on either side of the CLK fall) and, in each dense window (before and after
    the CLK rise, around re-enable, around the CLK fall), lie DENSE_PS apart, no coarser
    than 5 ps, from one end of the window (x k) to the other."""
    assert razor_seu.DENSE_PS <= 5.0
    for c in CONDS:
        clk = razor_mc.clock_for(c)
        specs = razor_seu.grid_specs(clk)
        fr = [x for ref, x in specs if ref == "cycle"]
        assert min(fr) * clk.period < clk.high < max(fr) * clk.period
        for ref, a, b in razor_seu.DENSE_WINDOWS:
            xs = sorted(x for r, x in specs if r == ref)
            gaps = {round(v - u, 6) for u, v in zip(xs, xs[1:])}
            assert gaps == {razor_seu.DENSE_PS / 1000}, (c, ref, gaps)
            assert xs[0] - a * clk.k < razor_seu.DENSE_PS / 1000 and b * clk.k - xs[-1] < razor_seu.DENSE_PS / 1000
    # the issue's silent strikes (1.10-1.15 ns after the rise at tt) lie on the grid
    tt = razor_seu.grid_specs(razor_mc.clock_for(CONDS[0]))
    assert {round(razor_mc.clock_for(CONDS[0]).high + x, 4) for r, x in tt if r == "fall"} >= {1.10, 1.15}


def test_seu_grid_fill_and_extension():
    """fill_charges adds every FILL_FC strictly between neighbouring charges whose class
    differs (none between equal classes), ladder_extension climbs until twice the smallest
    flipping charge (at most EXTEND_RUNGS), and grid_coverage reports a gap just past
    FILL_FC, a largest charge just under twice the flipping one, and a flip at the
    smallest charge; a complete set passes."""
    rows = [_grow(10, "benign"), _grow(15, "benign", True), _grow(18, "silent", True), _grow(22, "detected", True)]
    assert razor_seu.fill_charges(rows) == [16.0, 17.0, 19.0, 20.0, 21.0]
    assert razor_seu.ladder_extension(rows) == [27.5, 34.4]            # 2 x 15 = 30 fC reached
    assert razor_seu.ladder_extension([_grow(10, "benign"), _grow(60, "benign")]) == []
    full = rows + [_grow(q, "silent" if q < 19 else "detected", True) for q in (16, 17, 19, 20, 21)] \
        + [_grow(q, "detected", True) for q in (23, 24, 25, 26, 27, 27.5, 30.0)]
    assert razor_seu.grid_coverage(full) == []
    edge = [_grow(10, "benign"), _grow(11, "silent", True), _grow(22, "silent", True)]
    assert razor_seu.grid_coverage(edge) == []                        # 22 = 2 x 11 exactly
    assert razor_seu.grid_coverage([_grow(10, "benign"), _grow(11, "silent", True), _grow(21.9, "silent", True)])
    gap = [_grow(10, "benign"), _grow(10 + razor_seu.FILL_FC * 1.05, "detected"), _grow(40, "detected")]
    assert razor_seu.grid_coverage(gap)
    assert razor_seu.grid_coverage([_grow(1, "benign", True), _grow(40, "benign", True)])


def test_seu_grid_runs_adaptively():
    """run_grid on a few strikes at tt_mm 25 C, sample 1: the ladder at each time, then
    every FILL_FC between neighbouring charges whose class differs (at least one such
    boundary: a flagged strike above an unflagged one), and grid_coverage is then empty."""
    bs, _ = razor_seu.benches(CONDS[:1], "seu_grid_small", nodes=("n",))
    b = bs[CONDS[0]]
    work = (razor_mc.BUILD / "razor_seu" / "seu_grid_small").resolve()
    pres = list(razor_seu.prerun(b, [1], work / "pre").values())
    specs = (("cycle", razor_seu.CLK_LOW_FRAC),)
    rows = razor_seu.run_grid(b, pres, work / "grid", nodes=("n",), cases=((1, -1),), specs=specs,
                              ladder=(5.0, 10.0, 20.0, 40.0))
    assert sorted(r["strike"].q_fc for r in rows if r["strike"].sweep == "ladder") == [5.0, 10.0, 20.0, 40.0]
    assert any(r["strike"].sweep == "fill" for r in rows)
    assert {razor_seu.outcome_class(r) for r in rows} >= {"benign", "detected"}
    assert razor_seu.grid_coverage(rows) == []


def test_seu_struck_nodes_exposed(seu):
    """Every node of STRIKE_NODES is a port of the bench's flop copy (the strike sources
    drive it) and was struck at tt_mm 25 C in every case; a node the extracted netlist does
    not hold is an error naming it."""
    nl = seu["_netlists"]
    ff, n, ports = razor_seu.expose_n(nl, "seu_nodes_check")
    assert n.lower() == razor_mc.PROBES["n"] and list(ports)[0] == "n"
    assert set(ports) == set(razor_seu.STRIKE_NODES)
    got = {(r["strike"].node, r["strike"].state, r["strike"].pol) for r in _rows(seu, CONDS[0])}
    assert {(x, s, p) for x in razor_seu.STRIKE_NODES for s, p in razor_seu.CASES} <= got
    with pytest.raises(ToolError, match="NOSUCHNODE"):
        razor_seu.expose_n(nl, "seu_nodes_bad", ("n", "nosuchnode"))
