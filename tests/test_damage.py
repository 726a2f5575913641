"""Damaged copies of every cell, made at run time from the freshly built cell
(kitedge.checks.damage), each caught by the check that exists for it:

  spacing cut           Magic drc(full) and the kit KLayout deck name the rule
  contact removed       netgen LVS (TAP: its extraction no longer straps the wells)
  inner node cut        netgen LVS
  inputs swapped        netgen LVS (every asymmetric pair), and the extracted netlist
                        simulated against the Verilog (the first pair)

Each test also runs the cell as built through the same session (the control) and asserts
it passes, so a finding is the damage's and not the set-up's. One Magic session per cell
extracts every variant; netgen takes well under a second per variant.
"""
from __future__ import annotations

import pytest

from kitedge.cells import CELLS, PREFIX
from kitedge.checks import damage as D, klayout_deck, logic_equiv, lvs as netgen, magic, signoff
from kitedge.checks.confirm_rules import magic_cells, names_in
from kitedge.tools import REPO

NAMES = list(CELLS)
SWAP_CELLS = [c for c in NAMES if c not in signoff.NO_LOGIC and D.asymmetric_input_pairs(c)]


def _write(base, tmp_path):
    gds = tmp_path / f"{base.name}_damaged.gds"
    base.layout().write(str(gds))
    return gds


@pytest.mark.parametrize("cell", NAMES)
def test_spacing_cut_caught_by_both_decks(cell, tmp_path):
    base = D.flat(cell)
    dmg = D.spacing_cut(base, cell)
    if not dmg:
        # only a cell without devices (TAP, fillers) may lack two shapes at a minimum spacing
        assert not D.connectivity(base).gates, f"{cell}: devices but no pair of shapes at a minimum spacing"
        return
    (d,) = dmg
    pair = D.side_by_side(base, d.top)
    gds = _write(base, tmp_path)
    m = magic_cells(gds, [base.name, d.top], tmp_path / "magic")
    k = klayout_deck.drc_items(gds, pair.name, tmp_path / "k.lyrdb")
    k_base = {c for c, cellname, (x, _) in k if cellname == base.name or
              (cellname != d.top and x < D.SIDE_BY_SIDE_UM / 2)}
    k_dmg = {c for c, cellname, (x, _) in k if cellname == d.top or
             (cellname != base.name and x >= D.SIDE_BY_SIDE_UM / 2)}
    missed = []
    for entry in d.expect:
        r = D.RULES.rules[entry]
        mn, kn = D.magic_name(r), D.klayout_name(r.rule)
        in_m = lambda errs: any(mn in names_in(w) for w in errs)
        if in_m(m[base.name]) or not in_m(m[d.top]):
            missed.append(f"Magic {mn}: as built {sorted(m[base.name])}, damaged {sorted(m[d.top])}")
        if kn in k_base or kn not in k_dmg:
            missed.append(f"KLayout {kn}: as built {sorted(k_base)}, damaged {sorted(k_dmg)}")
    assert not missed, f"{cell}: {d.what}\n" + "\n".join(missed)


def _extract(cell, tmp_path, kinds):
    ly, dmg = D.lvs_variants(cell)
    dmg = [d for d in dmg if d.kind in kinds]
    gds = tmp_path / f"{cell}_variants.gds"
    ly.write(str(gds))
    return dmg, magic.extract_many(gds, [PREFIX + cell] + [d.top for d in dmg], tmp_path / "ext")


def _lvs(cell, sp, top, wd):
    return netgen.lvs(sp, top, REPO / "schematics" / f"{cell}.spice", PREFIX + cell, wd)


@pytest.mark.parametrize("cell", NAMES)
def test_connectivity_damage_caught(cell, tmp_path):
    """Contact removed, inner node cut, inputs swapped: LVS fails on every variant (TAP:
    the extraction no longer has VPWR~VPB and VGND~VNB)."""
    dmg, sp = _extract(cell, tmp_path, ("contact_removed", "inner_node_cut", "inputs_swapped"))
    conn = D.connectivity(D.flat(cell))
    if conn.gates or conn.joins and any(conn.nodes[a][0] == "tap" for a, _ in conn.joins):
        assert any(d.kind == "contact_removed" for d in dmg), f"{cell}: no contact whose removal splits a node"
    else:   # fillers: no device, no tap: nothing a contact could disconnect (their check: no device)
        assert not dmg and signoff.devices(cell) == 0
        return
    if cell == "TAP":
        assert signoff.tap_straps(signoff.ports(sp[PREFIX + cell], PREFIX + cell))
        uncaught = [d.what for d in dmg if signoff.tap_straps(signoff.ports(sp[d.top], d.top))]
    else:
        ctl = _lvs(cell, sp[PREFIX + cell], PREFIX + cell, tmp_path / "lvs_control")
        assert ctl.ok, f"{cell} as built fails LVS in this set-up: {ctl}"
        uncaught = [d.what for d in dmg if _lvs(cell, sp[d.top], d.top, tmp_path / d.tag).ok]
    assert not uncaught, f"{cell}: LVS passed damaged copies: {uncaught}"


@pytest.mark.parametrize("cell", SWAP_CELLS)
def test_inputs_swapped_caught_by_extracted_sim(cell, tmp_path):
    """The first asymmetric pair swapped (every pair is LVS's above): the extracted netlist
    simulated against the Verilog model disagrees. One pair, because a Razor cell's
    stimulus takes tens of seconds on a loaded machine."""
    dmg, sp = _extract(cell, tmp_path, ("inputs_swapped",))
    assert dmg
    uncaught = []
    for d in dmg[:1]:
        r = logic_equiv.compare(cell, sp[d.top], d.top, "tt", workdir=tmp_path / f"sim_{d.tag}")
        if not r.mismatches:
            uncaught.append(f"{d.what}: {r.summary()}")
    assert not uncaught, f"{cell}: the extracted simulation agreed with the Verilog: {uncaught}"


def test_swap_pairs_follow_the_function():
    """Symmetric inputs are not swapped (NAND2's A/B), asymmetric ones are."""
    assert D.asymmetric_input_pairs("NAND2") == [] and D.asymmetric_input_pairs("INV_X1") == []
    assert ("D", "CLK") in D.asymmetric_input_pairs("DFF")
