"""kit_compare: the Liberty reader (NLDM interpolation against known table points, a
damaged table), and the same-bench machinery on a small case (INV_X2 against the kit's
inv_2, TIELO against conb_1, at tt): every report row carries numbers, our cell against
itself gives ratio 1.0, a kit cell with a pull-up removed changes the figure, a pin the
kit cell lacks is refused, and the model-bin probe flags a device that leaks with its
gate off. One xdist group: the tests share one comparison run."""
from __future__ import annotations

import re

import pytest

from kitedge.checks import kit_compare as kc
from kitedge.checks.extracted import drop_devices, subckt_devices

pytestmark = pytest.mark.xdist_group("test_kit_compare")
TT = "tt_025C_1v80"

I1 = [0.01, 0.05, 0.15, 0.5]           # slew, ns
I2 = [0.0005, 0.002, 0.005, 0.015]     # load, pF
V = [[10.0, 12.0, 15.0, 25.0],
     [14.0, 16.0, 19.0, 29.0],
     [22.0, 25.0, 30.0, 41.0],
     [50.0, 54.0, 60.0, 75.0]]

LIB = """library ("t") {
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");
    leakage_power_unit : "1nW";
    lu_table_template ("del") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4");
        index_2("1, 2, 3, 4");
    }
    cell ("c") {
        area : 3.5;
        cell_leakage_power : 0.25;
        pin ("A") { capacitance : 0.0021; direction : "input"; }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del") { index_1("%(i1)s"); index_2("%(i2)s"); values(%(v)s); }
                cell_fall ("del") { index_1("%(i1)s"); index_2("%(i2)s"); values(%(v)s); }
                rise_transition ("del") { index_1("%(i1)s"); index_2("%(i2)s"); values(%(v)s); }
                fall_transition ("del") { index_1("%(i1)s"); index_2("%(i2)s"); values(%(v)s); }
            }
        }
    }
}
"""


def lib_text(values) -> str:
    rows = ", \\\n".join('"' + ", ".join(str(x) for x in r) + '"' for r in values)
    return LIB % {"i1": ", ".join(map(str, I1)), "i2": ", ".join(map(str, I2)), "v": rows}


def test_interp_hits_table_points():
    for i, s in enumerate(I1):
        for j, c in enumerate(I2):
            assert kc.interp(I1, I2, V, s, c) == pytest.approx(V[i][j])


def test_interp_bilinear_between_points():
    # (0.1 ns, 5 fF): halfway between slews 0.05 and 0.15, on the 5 fF column
    assert kc.interp(I1, I2, V, 0.1, 0.005) == pytest.approx((19.0 + 30.0) / 2)
    # centre of a cell = mean of its 4 corners
    assert kc.interp(I1, I2, V, 0.1, 0.0035) == pytest.approx((16 + 19 + 25 + 30) / 4)


def test_interp_damaged_table_changes_result():
    good = kc.interp(I1, I2, V, 0.1, 0.005)
    bad = [r[:] for r in V]
    bad[2][2] += 10.0                   # the (0.15 ns, 5 fF) point
    assert kc.interp(I1, I2, bad, 0.15, 0.005) == pytest.approx(40.0)
    assert kc.interp(I1, I2, bad, 0.1, 0.005) == pytest.approx(good + 5.0)


def test_liberty_path_reads_units_and_tables(tmp_path):
    p = tmp_path / "good.lib"
    p.write_text(lib_text(V))
    lib = kc.read_lib(p, ["c"])
    fig = kc.arc_figures(lib, "c", "A", "Y")           # ps
    assert fig["cell_rise"] == pytest.approx(24.5 * 1000)
    assert kc.pin_cap_ff(lib, "c", "A") == pytest.approx(2.1)
    assert kc.leakage_nw(lib, "c") == pytest.approx(0.25)
    assert kc.area_um2(lib, "c") == pytest.approx(3.5)
    bad = [r[:] for r in V]
    bad[1][2] = 99.0                                   # damaged (0.05 ns, 5 fF) point
    q = tmp_path / "bad.lib"
    q.write_text(lib_text(bad))
    assert kc.arc_figures(kc.read_lib(q, ["c"]), "c", "A", "Y")["cell_rise"] != pytest.approx(fig["cell_rise"])


def test_kit_inv_1_matches_known_baseline():
    """The kit's own inv_1 at tt, 0.1 ns / 5 fF: 84/59 ps (TOOLCHAIN baseline)."""
    from kitedge.tools import pdk_file
    lib = kc.read_lib(pdk_file(kc.KIT_LIB.format(corner="tt_025C_1v80")), [kc.KIT + "inv_1"])
    f = kc.arc_figures(lib, kc.KIT + "inv_1", "A", "Y")
    assert f["cell_rise"] == pytest.approx(84, abs=1)
    assert f["cell_fall"] == pytest.approx(59, abs=1)


NUM = re.compile(r"^-?\d+(\.\d+)?(e[+-]?\d+)?$")
CELLS = ["INV_X2", "TIELO"]


@pytest.fixture(scope="module")
def small(tmp_path_factory):
    """The comparison of CELLS at tt, collected and rendered once."""
    data = kc.collect(jobs=2, cells=CELLS, corner_list=[TT])
    return data, kc.render(data)


def rows(text: str, heading: str) -> dict[str, list[list[str]]]:
    body = text.split(heading, 1)[1].split("\n## ", 1)[0].split("\n### ", 1)[0]
    res = {}
    for ln in body.splitlines():
        if ln.startswith("| ") and not ln.startswith("| cell") and not ln.startswith("|---"):
            f = [x.strip() for x in ln.strip("|").split("|")]
            res.setdefault(f[0], []).append(f)
    return res


def test_report_every_row_has_numbers(small):
    data, text = small
    arc = rows(text, f"## Same bench at {TT}")
    assert list(arc) == ["INV_X2"]
    f = arc["INV_X2"][0]
    assert f[1] == "inv_2" and f[2] == "A->Y"
    assert all(NUM.match(x) and float(x) > 0 for x in f[3:]), f
    leak = rows(text, "## Same bench: leakage, average")
    assert sorted(leak) == sorted(CELLS)
    assert all(NUM.match(x) for x in leak["INV_X2"][0][2:]), leak
    states = rows(text, "## Same bench: leakage per input state")
    assert [r[1] for r in states["INV_X2"]] == ["!A", "A"]
    flav = rows(text, "## Leakage where it matters")
    for c in CELLS:
        assert all(NUM.match(x) for x in flav[c][0][4:6]), flav[c]
    lib = rows(text, "### Area, width, transistors")
    assert sorted(lib) == sorted(CELLS)
    verdict = rows(text, "## Aim per cell")
    assert verdict["INV_X2"][0][5] in ("met", "NOT met") and verdict["TIELO"][0][5] == "—"
    worst = kc.worst_delay(data, TT)
    assert f"Worst same-bench key-arc delay ours/kit at {TT}: **{worst[0]:.2f}** (INV_X2" in text


def test_same_bench_against_itself_is_one(small):
    """Our INV_X2 on the bench again, standing in for the kit: every ratio is 1.0."""
    data, _ = small
    ours = kc.WORK / "bench" / "INV_X2" / "ours.spice"
    again = kc.bench("INV_X2", ours, TT, kc.WORK / "test" / "self")
    d = {"cells": ["INV_X2"], "bench": {("INV_X2", "ours", TT): data["bench"][("INV_X2", "ours", TT)],
                                       ("INV_X2", "kit", TT): again}}
    assert kc.delay_ratios(d, "INV_X2", TT) == {"cell_rise": 1.0, "cell_fall": 1.0}
    first = data["bench"][("INV_X2", "ours", TT)]
    assert again["cap"] / first["cap"] == 1.0 and again["energy"] / first["energy"] == 1.0
    assert again["leak"] == first["leak"]


def test_kit_cell_with_a_pullup_removed_changes_the_figure(small, tmp_path):
    """inv_2 with one of its two pull-up fingers dropped: the kit's rise delay grows, so
    our rise ratio falls; the fall figures stay put."""
    data, _ = small
    kit = kc.WORK / "kit" / "inv_2" / f"{kc.KIT}inv_2.pex.spice"
    pullups = [d for d in subckt_devices(kit)[kc.KIT + "inv_2"] if d.model == kc.PFET_HVT]
    assert len(pullups) == 2
    gone = drop_devices(kit, kc.KIT + "inv_2", lambda d: d.inst == pullups[0].inst, tmp_path / "cut.spice")
    assert len(gone) == 1
    w = kc.wrap("INV_X2", tmp_path / "cut.spice", kc.KIT + "inv_2", {}, tmp_path / "wrapped.spice")
    cut = kc.bench("INV_X2", w, TT, kc.WORK / "test" / "cut")
    intact = data["bench"][("INV_X2", "kit", TT)]
    assert cut["arc"]["cell_rise"] > 1.3 * intact["arc"]["cell_rise"]
    assert cut["arc"]["cell_fall"] == pytest.approx(intact["arc"]["cell_fall"], rel=0.1)
    d = {"cells": ["INV_X2"], "bench": {("INV_X2", "ours", TT): data["bench"][("INV_X2", "ours", TT)],
                                       ("INV_X2", "kit", TT): cut}}
    assert kc.delay_ratios(d, "INV_X2", TT)["cell_rise"] < 0.8 * kc.delay_ratios(data, "INV_X2", TT)["cell_rise"]


def test_wrap_maps_pins_and_refuses_a_missing_one(small, tmp_path):
    kit = kc.WORK / "kit" / "inv_2" / f"{kc.KIT}inv_2.pex.spice"
    with pytest.raises(ValueError, match=r"no pin for INV_X2's \['Y'\]"):
        kc.wrap("INV_X2", kit, kc.KIT + "inv_2", {"Y": "Z"}, tmp_path / "bad.spice")
    ok = kc.wrap("INV_X2", kit, kc.KIT + "inv_2", {}, tmp_path / "ok.spice").read_text()
    assert ".subckt cmp_INV_X2 A Y VPWR VGND VPB VNB" in ok


def test_model_artefact_probe_flags_a_leaking_bin(tmp_path):
    """The kit's dlygate4sd3_1 holds pfet_01v8_hvt w=0.42 l=0.5, whose ss model bin conducts
    with its gate off; the same W at l=0.55 (DLYBUF's long stages) does not."""
    sp = tmp_path / "probe.spice"
    sp.write_text(".subckt probe a b VPB\n"
                  f"X0 a b VPB VPB {kc.PFET_HVT} w=0.42 l=0.5\n"
                  f"X1 a b VPB VPB {kc.PFET_HVT} w=0.42 l=0.55\n.ends\n")
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(1) as ex:
        found = kc.model_artefacts({"probe": sp}, ["ss_100C_1v60"], ex)
    assert [(k, d) for k, d, *_ in found] == [("ss_100C_1v60", (kc.PFET_HVT, 0.42, 0.5))]
