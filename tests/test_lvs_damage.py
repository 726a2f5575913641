"""LVS alone catches two damages of a cell's hand schematic, on every cell with devices.

Each damage is a copy of schematics/<CELL>.spice made after the layout is generated (the
layout, freshly generated, is extracted once per cell and worker), checked by the
project's LVS (kitedge.checks.lvs against the Magic extraction, as sign-off runs it):

(a) one device's W, and separately its L, raised just past the tolerance the kit's netgen
    setup gives (kitedge.checks.lvs_tolerance.tolerances: the smallest whole grid step
    beyond it, measured on what netgen compares, i.e. for W the device's parallel group
    when its devices are of equal W, lvs_tolerance.compared_w)
    must fail; a control raised just inside it (0.9 x the tolerance, off the grid) must
    pass, so the failing copies fail for their one change and nothing else;
(b) two ports swapped on the .subckt line (the first two) must fail, and it is the
    port-order compare that fails it: netgen matches top-level pins by name and passes
    the copy (asserted), while the layout carries its port order (kitedge.cells.ports)
    and LVS compares it with the schematic's.

The device changed is the first of the schematic that no other device is added to in
parallel, or the first device where every one has parallel partners (INV_X2, INV_X4).
The report of what the tolerance lets through (reports/lvs_tolerance.md) is regenerated
here and must equal the committed one.
"""
from __future__ import annotations

import pytest

from kitedge.checks import lvs_tolerance as T
from kitedge.checks.lvs_tolerance import PREFIX
from kitedge.tools import REPO

CELLS = T.cells_with_devices()
GROUP = pytest.mark.xdist_group("lvs_damage")      # one worker: one extraction per cell


def target(cell: str):
    devs = T.devices(cell)
    return next((d for d in devs if len(T.parallel_group(d, devs)) == 1), devs[0])


def damaged(cell: str, key: str, raise_nm: float, why: str) -> str:
    """The hand schematic with the target device's `key` raised by raise_nm, headed by the
    line that says it is a deliberate test bug."""
    d = target(cell)
    v = (T.nm(d.params[key]) + raise_nm) / 1000
    text = (REPO / "schematics" / f"{cell}.spice").read_text()
    return (f"* DELIBERATE TEST BUG (tests/test_lvs_damage.py): {d.inst} {key} {d.params[key]:g} -> "
            f"{v:.6g} um, {why}\n" + T.with_value(text, PREFIX + cell, d.inst, key, v))


def compared_nm(cell: str, key: str) -> int:
    """What netgen compares for the target's `key`: W as lvs_tolerance.compared_w (an
    equal-W parallel group added up); L as is."""
    d = target(cell)
    if key == "w":
        return T.nm(T.compared_w(d, T.devices(cell)))
    return T.nm(d.l)


def test_every_cell_with_devices_is_here():
    from kitedge.cells import CELLS as ALL
    assert set(CELLS) == {c for c in ALL if c not in ("TAP", "FILL1", "FILL2", "FILL4")}, CELLS


@GROUP
@pytest.mark.parametrize("key", ["w", "l"])
@pytest.mark.parametrize("cell", CELLS)
def test_size_past_tolerance_fails(cell, key, tmp_path):
    tol = T.tolerances()[key]
    r = T.lvs_of_copy(cell, damaged(cell, key, T.past(compared_nm(cell, key), tol),
                                    "just past the netgen setup's tolerance"), tmp_path)
    assert not r.ok and r.property_errors, r


@GROUP
@pytest.mark.parametrize("key", ["w", "l"])
@pytest.mark.parametrize("cell", CELLS)
def test_size_inside_tolerance_passes(cell, key, tmp_path):
    """The control: the same device, raised just inside the tolerance, passes."""
    tol = T.tolerances()[key]
    text = damaged(cell, key, T.inside(compared_nm(cell, key), tol), "inside the netgen setup's tolerance")
    text = text.replace("DELIBERATE TEST BUG", "control of a deliberate test bug", 1)
    r = T.lvs_of_copy(cell, text, tmp_path)
    assert r.ok, r


def swapped(cell: str) -> tuple[str, list[str]]:
    text = (REPO / "schematics" / f"{cell}.spice").read_text()
    lines = text.splitlines()
    i = next(k for k, l in enumerate(lines) if l.lower().startswith(f".subckt {PREFIX}{cell}".lower() + " "))
    tok = lines[i].split()
    tok[2], tok[3] = tok[3], tok[2]
    lines[i] = " ".join(tok)
    head = f"* DELIBERATE TEST BUG (tests/test_lvs_damage.py): ports {tok[3]} and {tok[2]} swapped on the .subckt line"
    return head + "\n" + "\n".join(lines) + "\n", tok[2:4]


@GROUP
@pytest.mark.parametrize("cell", CELLS)
def test_swapped_ports_fail_by_port_order(cell, tmp_path):
    text, pair = swapped(cell)
    r = T.lvs_of_copy(cell, text, tmp_path)
    assert r.match and not (r.property_errors or r.bad_nets or r.bad_devices or r.pin_errors), \
        f"netgen itself should pass a name-matched copy: {r}"
    assert not r.port_order_ok and not r.ok, r
    lay, sch = r.port_orders
    assert [lay.index(p) for p in pair] == [sch.index(p) for p in reversed(pair)], r.port_orders


@GROUP
def test_tolerance_report_is_current():
    """reports/lvs_tolerance.md is what netgen measures now, and every device's result is
    what the setup's rule predicts (|a - b| <= tol x min(a, b) passes)."""
    tol = T.tolerances()
    rows = T.measure()
    off = [r for r in rows if T.expected(r, tol) != (r.w_step_passes, r.l_step_passes)]
    assert not off, off
    assert T.report(rows, tol) == (REPO / "reports" / "lvs_tolerance.md").read_text()


def test_tolerance_reader_needs_one_setting_for_our_fets(tmp_path):
    """The kit setup read for the tolerance: our FETs' block removed, or given a second,
    different setting, is an error (never a default)."""
    from kitedge.tools import ToolError, pdk_file
    setup = pdk_file("libs.tech/netgen/{pdk}_setup.tcl").read_text()
    assert T.tolerances() == {"w": T.Fraction(1, 100), "l": T.Fraction(1, 100)}
    gone = tmp_path / "no_fets.tcl"
    gone.write_text("# DELIBERATE TEST INPUT: the kit setup without its MOSFET devices\n"
                    + setup.replace("lappend devices sky130_fd_pr__nfet_01v8\n", ""))
    with pytest.raises(ToolError, match="sky130_fd_pr__nfet_01v8"):
        T.tolerances(gone)
    two = tmp_path / "two.tcl"
    two.write_text("# DELIBERATE TEST INPUT: a second tolerance for our FETs\n" + setup
                   + "\nset devices {}\nlappend devices sky130_fd_pr__pfet_01v8\n"
                     "property \"-circuit1 $dev\" tolerance {w 0.05} {l 0.05}\n")
    with pytest.raises(ToolError, match="expected one"):
        T.tolerances(two)
