"""Cell generators. Each module has build(layout) -> db.Cell; CELLS maps name -> module.

`python -m kitedge.build [CELL ...]` writes build/gds/<CELL>.gds.
"""
from __future__ import annotations

import importlib

import klayout.db as db

PREFIX = "kitedge_"
# cell name -> (module, keyword arguments of its build())
CELLS: dict[str, tuple[str, dict]] = {
    "TAP":   ("tap", {}),
    "FILL1": ("fill", {"n_sites": 1}),
    "FILL2": ("fill", {"n_sites": 2}),
    "FILL4": ("fill", {"n_sites": 4}),
    "INV_X1": ("inv", {"nf": 1}),
    "INV_X2": ("inv", {"nf": 2}),
    "INV_X4": ("inv", {"nf": 4}),
    "NAND2": ("gate2", {"kind": "nand"}),
    "NOR2": ("gate2", {"kind": "nor"}),
    "TIEHI": ("tie", {"kind": "hi"}),
    "TIELO": ("tie", {"kind": "lo"}),
    "BUF_X2": ("buf", {}),
    "DLYBUF": ("dlybuf", {}),
    "LATCHP": ("latch", {"polarity": "P"}),
    "LATCHN": ("latch", {"polarity": "N"}),
    "DFF": ("dff", {}),
    "XOR2": ("xor2", {}),
    "OR4": ("or4", {}),
    # static CMOS family (kitedge/cells/cmos.py): the poly columns' gate nets, left to right
    "NAND3": ("cmos", {"order": "C B A"}),
    "NOR3": ("cmos", {"order": "C B A"}),
    "AOI21": ("cmos", {"order": "B1 A1 A2"}),
    "OAI21": ("cmos", {"order": "B1 A1 A2"}),
    "AND2": ("cmos", {"order": "XN B A"}),
    "OR2": ("cmos", {"order": "XN B A"}),
    "AOI22": ("cmos", {"order": "A2 A1 B1 B2"}),
    "OAI22": ("cmos", {"order": "A2 A1 B1 B2"}),
    "NAND4": ("cmos", {"order": "D C B A"}),
    "NOR4": ("cmos", {"order": "D C B A"}),
    "AND3": ("cmos", {"order": "XN C B A"}),
    "OR3": ("cmos", {"order": "XN C B A"}),
    "AOI211": ("cmos", {"order": "C1 B1 A1 A2"}),
    "OAI211": ("cmos", {"order": "C1 B1 A1 A2"}),
    "ERRSYNC": ("dff", {"sch": "ERRSYNC", "d": "ERR_IN", "q": "ERR_OUT"}),  # a DFF with other pin names
    "DCGEN": ("cmos", {"order": "D4 D3 D2 D2 D1 D1 CLK CLK S CLK CLK S S CLK"}),
    "RZ2DFFS": ("rz2dffs", {}),
    "RZ2DFF": ("rz2dff", {}),
}


class UnknownCell(KeyError):
    pass


def build(name: str, layout: db.Layout | None = None) -> db.Cell:
    """Generate one cell (named kitedge_<name>) into `layout` (a new one if None)."""
    if name not in CELLS:
        raise UnknownCell(f"unknown cell '{name}'; the library has: {', '.join(CELLS)}")
    if layout is None:
        layout = db.Layout()
        layout.dbu = 0.001
    mod, kw = CELLS[name]
    gen = importlib.import_module(f"{__name__}.{mod}")
    top = gen.build(layout, PREFIX + name, **kw)
    from .ports import carry     # here, not at import: it reads the rule table, whose errors
    carry(top, name)             # the command line reports; the pin texts carry the port order
    return top
