"""kit_compare: the NLDM interpolation against known table points (and a damaged table),
and the report generator end to end on lib/ (every row carries numbers)."""
from __future__ import annotations

import re

import pytest

from kitedge.checks import kit_compare as kc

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


NUM = re.compile(r"^-?\d+(\.\d+)?$")


def test_report_generator_every_row_has_numbers(tmp_path):
    from kitedge.cells import CELLS
    out = tmp_path / "kit_compare.md"
    assert kc.main(["-o", str(out)]) == 0
    text = out.read_text()
    cells = [c for c in kc.PAIRS if c in CELLS]

    def rows(section: str) -> dict[str, list[str]]:
        body = text.split(section, 1)[1].split("\n## ", 1)[0]
        res = {}
        for ln in body.splitlines():
            if ln.startswith("| ") and not ln.startswith("| cell") and not ln.startswith("|---"):
                f = [x.strip() for x in ln.strip("|").split("|")]
                res.setdefault(f[0], []).append(f)
        return res

    area = rows("## Area, width, transistors")
    assert sorted(area) == sorted(cells)
    for c, (f,) in area.items():
        for x in (f[2], f[4], f[5], f[6], f[7], f[8]):
            assert NUM.match(x), (c, f)
        assert NUM.match(f[3].replace(" (LEF)", "")), (c, f)
        assert float(f[2]) > 0 and float(f[5]) > 0
    arc_cells = [c for c in cells if kc.PAIRS[c][1]]
    for corner in kc.CORNERS:
        arcs = rows(f"## Key arc at {corner}")
        assert sorted(arcs) == sorted(arc_cells)
        for c, (f,) in arcs.items():
            assert all(NUM.match(x) and float(x) > 0 for x in f[2:]), (c, f)
    caps = rows("## Input capacitance")
    for c in arc_cells:
        f = caps[c][0]
        assert all(NUM.match(x) for x in f[1:4]), (c, f)
    energy = rows("## Clock energy")
    for c in kc.SEQ:
        if c in CELLS:
            assert len(energy[c]) == 2 * len(kc.CORNERS)
            for f in energy[c]:
                assert all(NUM.match(x) and float(x) > 0 for x in f[4:9]), (c, f)
    summary = rows("## Aim per cell")
    assert sorted(summary) == sorted(cells)
    for c, (f,) in summary.items():
        assert NUM.match(f[2]) and f[5] in ("met", "NOT met")
        if kc.PAIRS[c][1]:
            assert NUM.match(f[3]) and NUM.match(f[4]) and f[6] in ("met", "NOT met")
