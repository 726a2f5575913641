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

import klayout.db
import pytest

from kitedge.cells import CELLS, PREFIX
from kitedge.checks import damage as D, logic_equiv, lvs as netgen, magic, signoff
from kitedge.checks.confirm_rules import names_in
from kitedge.tools import REPO

NAMES = list(CELLS)
SWAP_CELLS = [c for c in NAMES if c not in signoff.NO_LOGIC and D.asymmetric_input_pairs(c)]


def _write(base, tmp_path):
    gds = tmp_path / f"{base.name}_damaged.gds"
    base.layout().write(str(gds))
    return gds


@pytest.fixture(scope="module")
def spacing_cuts():
    """Every cell as built and its spacing-cut copy, all in one layout, each checked on its
    own by one Magic session and one KLayout deck run (signoff.drc_many):
    {cell: (base, damage or None, {top: {"magic": .., "klayout": ..}})}."""
    ly = klayout.db.Layout()
    ly.dbu = D.RULES.dbu_um
    D._KEEP.append(ly)          # the cells below live as long as their layout
    cases, tops = {}, []
    for cell in NAMES:
        base = D.flat(cell, ly)
        dmg = D.spacing_cut(base, cell)
        cases[cell] = (base, dmg[0] if dmg else None)
        tops += [base.name] + ([dmg[0].top] if dmg else [])
    got = signoff.drc_many(ly, tops, signoff.work("_contexts", "spacing_cuts"))
    return {c: (b, d, got) for c, (b, d) in cases.items()}


@pytest.mark.xdist_group("damage_spacing_cut")
@pytest.mark.parametrize("cell", NAMES)
def test_spacing_cut_caught_by_both_decks(cell, spacing_cuts):
    base, d, got = spacing_cuts[cell]
    if d is None:
        # only a cell without devices (TAP, fillers) may lack two shapes at a minimum spacing
        assert not D.connectivity(base).gates, f"{cell}: devices but no pair of shapes at a minimum spacing"
        return
    m = {t: got[t]["magic"] for t in (base.name, d.top)}
    k_base, k_dmg = set(got[base.name]["klayout"]), set(got[d.top]["klayout"])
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
