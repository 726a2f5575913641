"""Hand-written schematics (schematics/*.spice) against the Verilog models (verilog/*.v).

Static checks (device names, sizes, port order) and, per logic cell, an ngspice
transient at tt over the cell's whole stimulus compared with Icarus at every check
time (kitedge.checks.logic_equiv). Damaged netlists in tests/cases/schematics/ must fail.
Each cell is its own test id, so `pytest -n N` runs the simulations in parallel.
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest

from kitedge.checks import logic_equiv
from kitedge.checks.stimuli import PHYSICAL_ONLY, STIMULI
from kitedge.tools import BUILD, REPO

SCH = REPO / "schematics"
VLOG = REPO / "verilog"
CASES = REPO / "tests" / "cases" / "schematics"
WORK = BUILD / "schematics"

CELLS = ["INV_X1", "INV_X2", "INV_X4", "BUF_X2", "DLYBUF", "TIEHI", "TIELO", "TAP",
         "FILL1", "FILL2", "FILL4", "NAND2", "NOR2", "XOR2", "OR4", "LATCHP", "LATCHN", "DFF",
         # static CMOS family (kitedge/cells/cmos.py)
         "NAND3", "NOR3", "AOI21", "OAI21", "AND2", "OR2", "AOI22", "OAI22", "NAND4", "NOR4",
         "AND3", "OR3", "AOI211", "OAI211"]
LOGIC = [c for c in CELLS if c not in PHYSICAL_ONLY]

# Expected device count per cell (a change to a schematic must update this on purpose).
DEVICES = {"INV_X1": 2, "INV_X2": 4, "INV_X4": 8, "BUF_X2": 6, "DLYBUF": 8, "TIEHI": 2,
           "TIELO": 2, "TAP": 0, "FILL1": 0, "FILL2": 0, "FILL4": 0, "NAND2": 4, "NOR2": 4,
           "XOR2": 12, "OR4": 10, "LATCHP": 14, "LATCHN": 14, "DFF": 22,
           "NAND3": 6, "NOR3": 6, "AOI21": 6, "OAI21": 6, "AND2": 6, "OR2": 6, "AOI22": 8,
           "OAI22": 8, "NAND4": 8, "NOR4": 8, "AND3": 8, "OR3": 8, "AOI211": 8, "OAI211": 8}

MODELS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8",
          "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__special_nfet_01v8"}
DEV_RE = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+w=([\d.]+)\s+l=([\d.]+)\s*$",
                    re.I)


def _devices(cell):
    body = (SCH / f"{cell}.spice").read_text().splitlines()
    return [ln for ln in body if ln.strip() and ln.strip()[0] not in "*.+"]


@pytest.mark.parametrize("cell", CELLS)
def test_schematic_static(cell):
    path = SCH / f"{cell}.spice"
    text = path.read_text()
    assert len(re.findall(r"^\.subckt\s", text, re.M | re.I)) == 1
    assert len(re.findall(r"^\.ends", text, re.M | re.I)) == 1
    ports = logic_equiv.subckt_ports(path, f"kitedge_{cell}")
    if cell == "TAP":
        assert ports == ["VPWR", "VGND"]
    elif cell in PHYSICAL_ONLY:
        assert ports == ["VPWR", "VGND", "VPB", "VNB"]
    else:
        st = STIMULI[cell]
        assert ports == [*st.inputs, *st.outputs, "VPWR", "VGND", "VPB", "VNB"]
    devs = _devices(cell)
    assert len(devs) == DEVICES[cell]
    for ln in devs:
        m = DEV_RE.match(ln)
        assert m, f"unexpected line: {ln}"
        d, g, s, b, model, w, l = m.groups()
        w, l = float(w), float(l)
        assert model in MODELS, ln
        assert l >= 0.15, ln
        if "nfet" in model:
            assert b == "VNB", ln
            assert w >= 0.36, ln
            # Magic extracts a narrower-than-0.42 nfet in areaid.standardc as special_nfet
            assert (model == "sky130_fd_pr__special_nfet_01v8") == (w < 0.42), ln
        else:
            assert b == "VPB", ln
            assert w >= 0.42, ln
        if model.endswith("_hvt"):
            assert re.search(r"^\*.*hvt", text, re.M | re.I), "hvt device needs a reason"
        assert "VPWR" not in (g,) and "VGND" not in (g,), f"gate on a rail: {ln}"


def test_verilog_compiles(tmp_path):
    for defs in ([], ["-DUSE_POWER_PINS"]):
        cp = subprocess.run(["iverilog", "-g2012", *defs, "-I", str(VLOG), "-o",
                             str(tmp_path / "k.vvp"), str(VLOG / "kitedge.v")],
                            capture_output=True, text=True)
        assert cp.returncode == 0, cp.stderr
    for c in CELLS:
        assert f'`include "{c}.v"' in (VLOG / "kitedge.v").read_text()
        assert re.search(rf"^module kitedge_{c}\b", (VLOG / f"{c}.v").read_text(), re.M)


def test_stimuli_sane():
    for cell, st in STIMULI.items():
        for v in st.vectors:
            assert len(v) == len(st.inputs)
        if st.sequential:  # clock and data never move together
            for a, b in zip(st.vectors, st.vectors[1:]):
                assert sum(x != y for x, y in zip(a, b)) == 1, (cell, a, b)
        else:  # every combination is visited
            assert len(set(st.vectors)) == 2 ** len(st.inputs), cell


@pytest.mark.parametrize("cell", LOGIC)
def test_logic_equiv_tt(cell):
    res = logic_equiv.compare(cell, SCH / f"{cell}.spice", f"kitedge_{cell}", "tt",
                              workdir=WORK / cell)
    print(res.summary())
    # sequential cells: only the steps before the first capture may be unknown
    assert res.n_checked >= len(res.checks) - 1, res.summary()
    assert res.passed, res.summary()


def test_port_order_by_name(tmp_path):
    """A netlist whose .subckt line lists ports in another order (as Magic's extraction
    may) is still driven correctly: instantiation is by port name."""
    text = (SCH / "NAND2.spice").read_text()
    text = text.replace(".subckt kitedge_NAND2 A B Y VPWR VGND VPB VNB",
                        ".subckt kitedge_NAND2 VGND Y VNB B VPWR A VPB")
    net = tmp_path / "nand2_reordered.spice"
    net.write_text(text)
    res = logic_equiv.compare("NAND2", net, "kitedge_NAND2", "tt",
                              workdir=WORK / "NAND2_reordered")
    assert res.passed, res.summary()


@pytest.mark.parametrize("case,cell", [("DFF_swapped_D_CLK", "DFF"), ("XOR2_cut_P2", "XOR2")])
def test_damaged_caught(case, cell):
    res = logic_equiv.compare(cell, CASES / f"{case}.spice", f"kitedge_{cell}", "tt",
                              workdir=WORK / case)
    print(res.summary())
    assert res.mismatches, f"damaged netlist {case} was not caught"
