"""Extraction is repeatable: one layout gives one netlist, byte for byte.

Magic writes a cell's parasitic capacitors in an order that follows its memory layout
(measured: three extractions of LATCHP, three orders of the same lines); ngspice sums in
netlist order and its figures then moved in the 6th-7th digit, enough to flip a printed
Liberty digit. kitedge.checks.magic.extract sorts them (canonical_caps)."""
from __future__ import annotations

import random

from kitedge.checks import magic, signoff


def test_two_extractions_are_identical():
    a = signoff.extract("LATCHP", parasitics=True, tag="order_a").read_text()
    b = signoff.extract("LATCHP", parasitics=True, tag="order_b").read_text()
    assert sum(l.startswith("C") for l in a.splitlines()) > 10    # there are capacitors to order
    assert a == b


def test_shuffled_capacitors_come_back_in_one_order(tmp_path):
    """Damaged copy: the capacitor lines shuffled (as Magic may write them) and renumbered;
    canonical_caps must give back the same file. Devices and ports are not touched."""
    sp = signoff.extract("LATCHP", parasitics=True, tag="order_shuffle")   # its own folder: tests run in parallel
    lines = sp.read_text().splitlines()
    caps = [i for i, l in enumerate(lines) if l.startswith("C")]
    body = [lines[i].split(None, 1)[1] for i in caps]
    random.Random(1).shuffle(body)
    shuffled = list(lines)
    for k, (i, b) in enumerate(zip(caps, body)):
        shuffled[i] = f"C{k} {b}"
    assert shuffled != lines
    f = tmp_path / "x.spice"
    f.write_text("\n".join(shuffled) + "\n")
    magic.canonical_caps(f)
    assert f.read_text() == sp.read_text()
