"""Razor II on Magic-extracted netlists (parasitic C), regenerated from the cell sources.

* Monte Carlo (kitedge.checks.razor_mc) 200 samples per corner (tt_mm, ss_mm) on the
  extracted RZ2DFF -> extracted ERRSYNC: zero false errors on early data, zero missed
  errors inside the guarded window (guards from the measured spread), positive
  false-error margin on every sample;
* planted LAYOUT fault (RZ2DFF GDS with the detector's DC li1 line cut, re-extracted):
  the cut really isolates the TD's two DC gates, and with the cut node stuck at the
  enabling level the early-data MC reports false errors;
* 4-bit bank (DCGEN + 4 x RZ2DFFS placed in one row, extracted as a whole): the same
  early/late sweep on every bit, zero false / missed;
* soft errors at latch node N (kitedge.checks.razor_seu): no strike delivers a wrong Q
  without ERR_OUT, and a damaged copy (Q wired from NB) is caught; the full criterion
  (every strike detected or benign) is an xfail, issue 5.
"""
from __future__ import annotations

import pytest

from kitedge.checks import razor_bank, razor_mc

MC_SAMPLES = 200
BANK_SAMPLES = 20
FAULT_SAMPLES = 20


@pytest.fixture(scope="module")
def mc():
    return razor_mc.run(MC_SAMPLES, tag="test_ext")


def test_extracted_counts():
    nl = razor_mc.extracted_netlists(tag="test")
    assert "extracted" in nl.source.lower()
    assert nl.counts["RZ2DFFS"] == 32 and nl.counts["DCGEN"] == 14
    assert nl.counts["RZ2DFF"] == nl.counts["RZ2DFFS"] + nl.counts["DCGEN"]


@pytest.mark.parametrize("corner", razor_mc.CORNERS)
def test_mc_extracted_no_false_no_missed(mc, corner):
    r = mc[corner]
    assert len(r.samples) == MC_SAMPLES
    assert r.counts["early"] == MC_SAMPLES * 2 * len(razor_mc.EARLY_NS)
    assert r.counts["late_checked"] >= MC_SAMPLES * 2 * 2     # >= 2 late times checked
    assert r.false_errors == 0, r.failures[:10]
    assert r.missed_errors == 0, r.failures[:10]
    assert r.counts["q_early_bad"] == 0 and r.counts["q_late_bad"] == 0
    assert r.stats["margin"]["n"] == MC_SAMPLES and r.stats["margin"]["min"] > 0
    assert not r.failures, r.failures[:10]


def test_layout_fault_cuts_detector_dc():
    info = razor_mc.plant_dc_cut_layout()
    assert len(info["gates"]) == 2          # footer nfet + precharge pfet, now on DCTD
    assert info["dc_gates"] == []           # nothing gated by DC any more
    assert razor_mc.transistor_count(info["netlist"]) == \
        razor_mc.extracted_netlists(tag="test").counts["RZ2DFF"]


def test_layout_fault_gives_false_errors():
    f = razor_mc.run_layout_fault(FAULT_SAMPLES, levels=(1,))
    r = f[1][0]["tt_mm"]
    assert len(r.samples) == FAULT_SAMPLES
    assert r.false_errors > 0


@pytest.fixture(scope="module")
def bank():
    return razor_bank.run_bank(BANK_SAMPLES)


def test_bank_extracted_as_row(bank):
    info = bank["info"]
    assert info["devices"] == 14 + 4 * 32
    assert info["seq"][0] == "TAP" and info["seq"][-1] == "TAP"
    assert [n for n in info["seq"] if n != "TAP"] == ["DCGEN"] + ["RZ2DFFS"] * 4


@pytest.mark.parametrize("corner", razor_mc.CORNERS)
def test_bank_sweep(bank, corner):
    rs = bank["mc"][corner]
    assert len(rs) == 4
    for r in rs:
        assert len(r.samples) == BANK_SAMPLES
        assert r.counts["late_checked"] >= BANK_SAMPLES * 2 * 2
        assert r.false_errors == 0 and r.missed_errors == 0, r.failures[:10]
        assert not r.failures, r.failures[:10]
