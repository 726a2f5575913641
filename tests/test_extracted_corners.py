"""Extracted netlist (Magic, with parasitics) against the Verilog model at the real
conditions of every Liberty corner in lib/ (kitedge.charz.spec.lib_corners: model
section, temperature and supply decoded from the corner's name), and the proofs that the
bench applies them: its delays are the Liberty corner's, and a bench left at 25 C / 1.8 V
misses them. DCGEN is also sampled inside its DC pulse (the pulse placed by its Liberty
arcs), and a copy with the DC NAND pull-down cut is caught.
"""
import pytest

from kitedge.cells import CELLS, PREFIX
from kitedge.charz.spec import lib_corners
from kitedge.checks import logic_equiv, resim, signoff
from kitedge.checks.extracted import drop_devices
from kitedge.checks.stimuli import PHYSICAL_ONLY, STIMULI
from kitedge.views.liberty import read_table

CORNERS = list(lib_corners())
LOGIC = [c for c in CELLS if c not in PHYSICAL_ONLY]
PULSE = [c for c in LOGIC if STIMULI[c].pulse]
# single-input cells: the bench's delay is the Liberty arc's own (no side-input state
# the Liberty would take the worst of)
ONE_INPUT = [c for c in ("INV_X1", "DLYBUF") if c in CELLS]
TOL = 0.10


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", LOGIC)
def test_extracted_sim_at_corner(cell, corner):
    """signoff.sim at a Liberty corner: extracted netlist with parasitics, the corner's
    model section, temperature and supply; every check time matches the Verilog model.
    A pulse output (DCGEN's DC) is also checked inside each pulse: one sample per rising
    clock edge at the pulse centre its Liberty arcs give, where DC must be 0."""
    model, temp, vdd = lib_corners()[corner]
    r = signoff.sim(cell, corner)
    assert r.n_checked > 0 and r.passed, r.summary()
    # logic levels judged against the corner's own supply: a '1' is above 90 % of it
    highs = [c.volts for c in r.checks if c.expected == "1"]
    assert all(v <= vdd * 1.02 for v in highs), (vdd, highs)
    st = STIMULI[cell]
    if st.pulse:
        inside, params = logic_equiv.pulse_samples(cell, st, corner, 5.0)
        k = st.inputs.index(st.pulse.clock)
        rises = sum(1 for a, b in zip(st.vectors, st.vectors[1:]) if a[k] == 0 and b[k] == 1)
        at = {round(t, 6) for t in inside}
        sampled = [c for c in r.checks if round(c.time_ns, 6) in at and c.pin == st.pulse.out]
        assert len(sampled) == rises > 0 and params[st.pulse.model_param] > 0, r.summary()
        assert all(c.checked and c.ok and c.expected == "0" for c in sampled), r.summary()


def _liberty_delays(cell, corner):
    """The Liberty arc (first input -> output) at the stimulus slew and load."""
    st = STIMULI[cell]
    text = resim.lib_text(corner)
    t = resim.tables(cell)[0]
    return {d: resim.interpolate(*read_table(text, cell, t.pin, t.related, f"cell_{d}", t.ttype),
                                 0.6 * st.slew_ns, 5e-3) for d in ("rise", "fall")}


def _bench_misses(cell, corner, **override):
    """Largest relative miss of the bench's delays against the corner's Liberty."""
    tag = "_".join(f"{k}{v:g}" for k, v in override.items()) or "corner"
    # an extraction folder of its own: the tests of this file run in parallel
    sp = signoff.extract(cell, parasitics=True, tag=f"{corner}_delays_{tag}")
    got = logic_equiv.edge_delays(cell, sp, corner, workdir=sp.parent / "bench", **override)
    lib = _liberty_delays(cell, corner)
    assert got, f"{cell}: no output edge in the bench"
    return max(abs(d - lib[direction]) / lib[direction] for _, _, direction, d in got), got, lib


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", ONE_INPUT)
def test_bench_delay_is_the_corners(cell, corner):
    """The check's bench at a corner gives the delays the corner's Liberty gives (both
    characterized on the same extraction): the bench runs at the corner's conditions."""
    miss, got, lib = _bench_misses(cell, corner)
    assert miss <= TOL, (miss, got, lib)


WRONG = {"25C": {"temp": 25.0}, "1v8": {"vdd": 1.8}, "25C_1v8": {"temp": 25.0, "vdd": 1.8}}
# every corner paired with each wrong condition that differs from its own
DAMAGED = [(k, w) for k, (_, t, v) in lib_corners().items() for w, o in WRONG.items()
           if (o.get("temp", t), o.get("vdd", v)) != (t, v) and all(
               o.get(x) is None or o[x] != own for x, own in (("temp", t), ("vdd", v)))]


@pytest.mark.parametrize("corner, wrong", DAMAGED, ids=[f"{k}-{w}" for k, w in DAMAGED])
def test_bench_at_wrong_conditions_is_caught(corner, wrong):
    """Damaged bench: the corner's model section at the wrong temperature, supply or both
    (what the "ss" run did before: ss at 25 C and 1.8 V). Its INV_X1 delays miss the
    corner's Liberty by more than 10 %, so the test above would fail for it."""
    override = WRONG[wrong]
    miss, got, lib = _bench_misses("INV_X1", corner, **override)
    assert miss > TOL, (miss, got, lib)


def _cut_pulldown(cell, corner, tmp_path):
    """The fresh extraction with every nfet whose drain or source is the pulse output
    removed (DCGEN: the DC NAND pull-down cut)."""
    out = STIMULI[cell].pulse.out
    sp = signoff.extract(cell, parasitics=True, tag=f"{corner}_cut")
    cut = tmp_path / f"{cell}_{corner}_pulldown_cut.spice"
    gone = drop_devices(sp, PREFIX + cell, lambda d: "nfet" in d.model and out in (d.nodes[0], d.nodes[2]), cut)
    assert gone, f"{cell}: no nfet on {out} in the extraction"
    return cut


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", PULSE)
def test_pulldown_cut_is_caught_by_verilog_check(cell, corner, tmp_path):
    cut = _cut_pulldown(cell, corner, tmp_path)
    r = logic_equiv.compare(cell, cut, PREFIX + cell, corner, workdir=tmp_path / "sim")
    assert not r.passed and r.mismatches, r.summary()
    assert all(m.expected == "0" for m in r.mismatches), r.summary()
