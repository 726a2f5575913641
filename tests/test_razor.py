"""Razor II cells (RZ2DFF, RZ2DFFS, DCGEN, ERRSYNC) at schematic level.

* static checks of the hand schematics (port order, device names/sizes, counts);
* ngspice vs Icarus on each cell's Verilog model (kitedge.checks.logic_equiv, stimuli in
  kitedge.checks.stimuli: RZ2DFF early-data sequence checking Q and late-data cases
  checking ERR; RZ2DFFS with DC as a pin, borrowing and late cases);
* each DC generator driving its designed fan-out of RZ2DFFS (window measured on the bench);
* the planted netlist fault (TD's DC gates tied to the enabling level) must give false
  errors on early data (20 samples, schematic level).
The 200-sample Monte Carlo, the planted LAYOUT fault, the 4-bit bank and the soft-error
injection run on the Magic-extracted netlists: tests/test_razor_ext.py.
"""
from __future__ import annotations

import re

import pytest

from kitedge.checks import logic_equiv, razor_bank, razor_mc
from kitedge.checks.stimuli import STIMULI
from kitedge.tools import BUILD, REPO, ToolError

SCH = REPO / "schematics"
CASES = REPO / "tests" / "cases" / "razor"
CELLS = ["RZ2DFF", "RZ2DFFS", "DCGEN", "ERRSYNC"]
DEVICES = {"RZ2DFF": 61, "RZ2DFFS": 39, "DCGEN": 28, "ERRSYNC": 22}
MODELS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8",
          "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__special_nfet_01v8"}
DEV_RE = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+w=([\d.]+)\s+l=([\d.]+)\s*$",
                    re.I)


@pytest.mark.parametrize("cell", CELLS)
def test_razor_static(cell):
    path = SCH / f"{cell}.spice"
    text = path.read_text()
    assert len(re.findall(r"^\.subckt\s", text, re.M | re.I)) == 1
    st = STIMULI[cell]
    assert logic_equiv.subckt_ports(path, f"kitedge_{cell}") == \
        [*st.inputs, *st.outputs, "VPWR", "VGND", "VPB", "VNB"]
    lines = [ln for ln in text.splitlines() if ln.strip() and ln.strip()[0] not in "*.+"]
    # devices only: no wiring-load annotation (the DC generator is timed by logic, issue 19)
    assert not [ln for ln in lines if ln[0] in "Cc"]
    devs = lines
    assert len(devs) == DEVICES[cell] == razor_mc.transistor_count(path)
    for ln in devs:
        m = DEV_RE.match(ln)
        assert m, ln
        d, g, s, b, model, w, l = m.groups()
        w, l = float(w), float(l)
        assert model in MODELS and l >= 0.15, ln
        if "nfet" in model:
            assert b == "VNB" and w >= 0.36, ln
            assert (model == "sky130_fd_pr__special_nfet_01v8") == (w < 0.42), ln
        else:
            assert b == "VPB" and w >= 0.42, ln
        if model.endswith("_hvt"):
            assert re.search(r"^\*.*hvt", text, re.M | re.I)
        # no gate on a rail: nothing is starved by an always-on device (issue 19)
        assert g not in ("VPWR", "VGND"), ln


@pytest.mark.parametrize("cell", CELLS)
def test_razor_vs_verilog(cell):
    r = logic_equiv.compare(cell, SCH / f"{cell}.spice", corner="tt",
                            workdir=BUILD / "razor" / f"equiv_{cell}")
    assert r.passed, r.summary()
    if cell in ("RZ2DFF", "RZ2DFFS"):
        # the stimulus really exercises both ERR values
        errs = {c.expected for c in r.checks if c.pin == "ERR" and c.checked}
        assert errs == {"0", "1"}


@pytest.mark.parametrize("dcgen", sorted(razor_bank.dcgens()))
def test_dcgen_drives_its_fanout(dcgen):
    """A DC generator with its designed fan-out of RZ2DFFS (razor_bank.DCGEN_FANOUT): DC
    pulses low after the rise and is back (90 %) before CLK falls, early flops never flag,
    late flops (middle of the measured window) always do."""
    r = razor_mc.dcgen_fanout("tt", razor_bank.dcgens()[dcgen], dcgen_netlist=SCH / f"{dcgen}.spice",
                              dcgen_subckt=f"kitedge_{dcgen}")
    assert not r["bad"], r["bad"]
    assert 0 < r["width_ns"] and r["t90_ns"] < r["late_ns"] < r["high_ns"], r


def test_planted_fault_case_is_current():
    """The committed planted-fault netlist is what plant_dc_stuck makes of RZ2DFF."""
    out = razor_mc.plant_dc_stuck(SCH / "RZ2DFF.spice", BUILD / "razor" / "stuck1.spice", 1)
    assert out.read_text() == (CASES / "RZ2DFF_dc_stuck1.spice").read_text()
    def vpwr_gated(text):
        return {ln.split()[0] for ln in text.splitlines() if ln.startswith("X") and ln.split()[2] == "VPWR"}
    # the cut devices: gated by VPWR in the copy, not in the schematic
    cut = vpwr_gated(out.read_text()) - vpwr_gated((SCH / "RZ2DFF.spice").read_text())
    assert len(cut) == 2, cut  # precharge pfet and footer nfet of the TD


def test_planted_fault_gives_false_errors():
    res = razor_mc.run(20, (razor_mc.TT,), CASES / "RZ2DFF_dc_stuck1.spice",
                       razor_mc.SYNC_NETLIST, tag="test_fault1")
    r = res[razor_mc.TT.name]
    assert r.false_errors > 0


def test_energy_split_assigns_every_supply_device():
    """The per-block energy split (razor_bank.split_supplies) moves every VPWR/VPB terminal
    of the RZ2DFF hand schematic to a block port (none left on VPWR/VPB), and a block table
    that misses a driven net is refused naming the devices."""
    out, ports = razor_bank.split_supplies(SCH / "RZ2DFF.spice", "kitedge_RZ2DFF",
                                           BUILD / "razor" / "RZ2DFF_split.spice")
    body = [ln.split() for ln in out.read_text().splitlines() if ln.startswith("X")]
    # drain, source and body terminals (a gate on VPWR, the DC generator's starving nfet,
    # draws no supply current and stays)
    assert body and not [t[0] for t in body if {"VPWR", "VPB"} & {t[1], t[3], t[4]}]
    used = {t for ln in body for t in ln[1:5] if t.startswith("VPWR_")}
    assert used == set(ports.values())
    damaged = {k: tuple(n for n in v if n != "ERR") for k, v in razor_mc.BLOCKS.items()}
    with pytest.raises(ToolError, match="XMP17"):
        razor_bank.split_supplies(SCH / "RZ2DFF.spice", "kitedge_RZ2DFF",
                                  BUILD / "razor" / "RZ2DFF_split_bad.spice", damaged)


def test_energy_split_refuses_a_net_in_no_block():
    """Every net of the RZ2DFF hand schematic is in a block of razor_mc.BLOCKS (none but the
    rails and the inputs D, CLK left out), and each one dropped from the table in turn is
    refused by name, whether or not a device draws supply current onto it (its energy would
    otherwise vanish from the split)."""
    lost, _stale = razor_bank.block_nets(SCH / "RZ2DFF.spice", "kitedge_RZ2DFF")
    assert lost == []
    nets = sorted({n.upper() for v in razor_mc.BLOCKS.values() for n in v}
                  - set(razor_bank.block_nets(SCH / "RZ2DFF.spice", "kitedge_RZ2DFF")[1]))
    assert len(nets) > 10
    for net in nets:
        damaged = {k: tuple(n for n in v if n.upper() != net) for k, v in razor_mc.BLOCKS.items()}
        with pytest.raises(ToolError, match=rf"nets in no block \['{net}'\]"):
            razor_bank.split_supplies(SCH / "RZ2DFF.spice", "kitedge_RZ2DFF",
                                      BUILD / "razor" / "RZ2DFF_split_bad.spice", damaged)
