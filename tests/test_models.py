"""The model library every bench names (kitedge.spice.models / lib_line): the kit's own
`.lib <section>` with its FET model file cut to the three FETs the library uses.

* the same bench gives the same figures, to the last printed digit, against the cut
  library and against the kit's whole sky130.lib.spice: nominal sections and a mismatch
  section at a fixed seed (the draws too);
* the cut file holds exactly those FETs, each verbatim; every FET any schematic or kit
  netlist the benches read instantiates is one of them (or comes from the section's
  corners/ files, which stay whole);
* damaged: a deck that instantiates a FET the cut dropped stops with ngspice's error
  instead of giving figures; a section the kit does not have is refused naming it.
"""
from __future__ import annotations

import re

import pytest

from kitedge import spice
from kitedge.tools import REPO, pdk_file

BENCH = """* inverter chain, every kept FET
{lib}
.option scale=1.0u
.temp {temp}
Vd vdd 0 {vdd}
Vin a 0 PULSE(0 {vdd} 0.1n 0.05n 0.05n 1n 2n)
X1 y a 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X3 z y 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 z y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
{extra}
C1 z 0 5f
.control
setseed 7
reset
tran 1p 2n
meas tran d_rise trig v(a) val={half} rise=1 targ v(z) val={half} rise=1
meas tran d_fall trig v(a) val={half} fall=1 targ v(z) val={half} fall=1
meas tran q_vdd integ i(vd) from=0n to=2n
.endc
.end
"""
# (section, temperature, supply): nominal corners at their Liberty conditions and a
# mismatch section (its AGAUSS draws at seed 7)
CASES = [("tt", 25, 1.8), ("ss", 100, 1.6), ("ff_mm", -40, 1.95)]


def _figures(tmp_path, tag, lib, sec, temp, vdd, extra=""):
    wd = tmp_path / tag
    r = spice.batch(wd, "b.sp", BENCH.format(lib=lib, temp=temp, vdd=vdd, half=vdd / 2, extra=extra))
    return r, dict(re.findall(r"^(d_rise|d_fall|q_vdd)\s*=\s*(\S+)", r.stdout, re.M))


@pytest.mark.parametrize("sec, temp, vdd", CASES, ids=[c[0] for c in CASES])
def test_cut_library_gives_the_kits_figures(sec, temp, vdd, tmp_path):
    _, kit = _figures(tmp_path, "kit", f".lib {pdk_file(spice.KIT_LIB)} {sec}", sec, temp, vdd)
    _, cut = _figures(tmp_path, "cut", spice.lib_line(sec), sec, temp, vdd)
    assert len(kit) == 3 and kit == cut, (kit, cut)


def test_cut_file_holds_the_fets_verbatim():
    lib = spice.models("tt")
    text = lib.read_text()
    fet = re.search(r"^\.include (\S*models_fet\.spice)$", text, re.M).group(1)
    assert not fet.startswith(str(pdk_file(spice.KIT_LIB).parent))     # ours, not the kit's
    cut = open(fet).read()
    assert sorted(re.findall(r"^\.subckt\s+(\S+)", cut, re.M | re.I)) == sorted(spice.FETS)
    kit = (pdk_file(spice.KIT_LIB).parent / spice.KIT_FET_MODELS).read_text()
    for f in spice.FETS:
        block = re.search(rf"^\.subckt\s+{f}\s.*?^\.ends", kit, re.M | re.S | re.I).group(0)
        assert block in cut, f


def test_every_fet_the_benches_read_is_kept():
    """Our schematics, the damaged cases and the kit netlists kit_compare and razor_bank
    read: every FET subckt they name is kept, or is one the section's corners/ files give
    (the kit's special_* devices, never in the FET model file)."""
    fet_file = (pdk_file(spice.KIT_LIB).parent / spice.KIT_FET_MODELS).read_text()
    in_fet_file = set(re.findall(r"^\.subckt\s+(\S+)", fet_file, re.M | re.I))
    texts = [p.read_text() for p in (REPO / "schematics").glob("*.spice")]
    texts += [p.read_text() for p in (REPO / "tests" / "cases").rglob("*.spice")]
    texts.append(pdk_file("libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice").read_text())
    used = {n for t in texts for n in re.findall(r"\b(sky130_fd_pr__\w*fet\w*)", t)}
    assert used & set(spice.FETS) == set(spice.FETS)
    assert not (used & in_fet_file) - set(spice.FETS), sorted((used & in_fet_file) - set(spice.FETS))


def test_damaged_dropped_fet_stops_the_bench(tmp_path):
    """An lvt device (a FET the cut leaves out): the kit's whole library simulates it, the
    cut one stops with ngspice's error and gives no figure."""
    lvt = "X5 w z 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15"
    r, kit = _figures(tmp_path, "kit", f".lib {pdk_file(spice.KIT_LIB)} tt", "tt", 25, 1.8, lvt)
    assert len(kit) == 3
    r, cut = _figures(tmp_path, "cut", spice.lib_line("tt"), "tt", 25, 1.8, lvt)
    assert not cut
    assert re.search(r"nfet_01v8_lvt", r.stdout + r.stderr, re.I), (r.stdout + r.stderr)[-1500:]


def test_unknown_section_is_refused():
    with pytest.raises(spice.ModelError, match="no section 'nokit_tt'"):
        spice.models("nokit_tt")


def test_threads_never_see_a_half_written_library(tmp_path, monkeypatch):
    """Benches start ngspice from threads (razor_seu, razor_mc): the first call writes the
    files; every thread gets its name only once both files are whole on disk."""
    from concurrent.futures import ThreadPoolExecutor
    monkeypatch.setattr(spice, "BUILD", tmp_path)
    monkeypatch.setattr(spice, "_MODELS", {})
    monkeypatch.setattr(spice, "_FET_FILES", set())

    whole = spice._fet_models(pdk_file(spice.KIT_LIB).parent / spice.KIT_FET_MODELS, spice.FETS)

    def one(sec):
        lib = spice.models(sec)
        text = lib.read_text()
        fet = re.search(r"^\.include (\S*models_fet\.spice)$", text, re.M).group(1)
        return text.rstrip().endswith(f".endl {sec}") and open(fet).read().endswith(whole)
    with ThreadPoolExecutor(8) as ex:
        assert all(ex.map(one, ["tt", "ss", "ff", "tt_mm"] * 4))
