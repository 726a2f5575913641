"""A cell's port order, carried by its layout.

The order of a cell's ports is the order of its Verilog model's module header
(verilog/<CELL>.v, with the power pins of its `USE_POWER_PINS` branch: the signals, then
VPWR VGND VPB VNB), which the hand schematic's `.subckt` line repeats. netgen matches a
cell's top-level pins by name, so a schematic whose `.subckt` line has two ports swapped
passes a name-matched LVS, yet every positional instance of it (a SPICE bench, the
routed block's netlist) connects them the wrong way round. So the layout carries the
order: every pin text of the top cell gets the GDS property PORT_PROPERTY = its 0-based
index; the LVS extraction makes those Magic's port indices (kitedge.checks.magic), the
extracted `.subckt` line lists the ports in that order, and LVS compares it with the
schematic's (kitedge.checks.lvs).
"""
from __future__ import annotations

import re

import klayout.db as db

from ..rules import RULES
from ..template import T
from ..tools import REPO

PREFIX = "kitedge_"
# GDS PROPATTR number of the port index on a pin text (template.yaml)
PORT_PROPERTY = T("port_order_gds_property")
LABEL_LAYERS = ("li1_label", "met1_label", "met2_label", "nwell_label", "pwell_label")


class PortError(ValueError):
    """A Verilog header or a layout's carried port order that cannot be read."""


def verilog_ports(name: str) -> dict[str, str]:
    """Port -> input/output/inout, in the order of the module header of verilog/<name>.v
    (its `USE_POWER_PINS` ports included, where they stand)."""
    path = REPO / "verilog" / f"{name}.v"
    if not path.is_file():
        raise PortError(f"verilog/{name}.v: no such file")
    src = path.read_text()
    m = re.search(r"\bmodule\s+" + re.escape(PREFIX + name) + r"\s*(?:#\s*\([^;]*?\)\s*)?\((.*?)\)\s*;", src, re.S)
    if not m:
        raise PortError(f"verilog/{name}.v: no module {PREFIX + name}")
    body = "\n".join(l for l in m.group(1).splitlines() if not l.strip().startswith("`"))
    body = re.sub(r"//[^\n]*", "", body)
    ports, d = {}, None
    for item in body.split(","):
        toks = re.sub(r"\[[^\]]*\]", " ", item).split()
        if not toks:
            continue
        if toks[0] in ("input", "output", "inout"):
            d = toks[0]
        if d is None:
            raise PortError(f"verilog/{name}.v: port '{item.strip()}' without direction")
        ports[toks[-1]] = d
    return ports


def port_order(name: str) -> list[str]:
    return list(verilog_ports(name))


def carry(top: db.Cell, name: str) -> int:
    """Give every pin text of `top` (a text on a label layer whose string is a port of the
    Verilog model) the property PORT_PROPERTY = that port's index. Returns the number of
    texts marked. A port with no text is left to the LEF and LVS checks, which name it."""
    order = {p: i for i, p in enumerate(port_order(name))}
    ly = top.layout()
    n = 0
    for lay in LABEL_LAYERS:
        shapes = top.shapes(ly.layer(*RULES.layer(lay)))
        if not any(s.text_string in order for s in shapes.each(db.Shapes.STexts)):
            continue
        # the layer's shapes rebuilt (cleared, then every one inserted again, the pin texts
        # with the property) rather than the property set in place: KLayout moves a shape
        # that gains a property to another container, leaving a hole in the first, and a
        # later copy_shapes of that layer (a damaged copy) wrote a broken layout (internal
        # error in tlReuseVector)
        items = []
        for s in shapes.each():
            if s.is_text() and s.text_string in order:
                items.append((s.text, ly.properties_id({PORT_PROPERTY: order[s.text_string]})))
                n += 1
            else:
                items.append((_obj(s), s.prop_id))
        shapes.clear()
        for obj, pid in items:
            shapes.insert(obj, pid) if pid else shapes.insert(obj)
    return n


def _obj(s: db.Shape):
    """The geometric object of a shape (a label layer holds texts, and may hold boxes)."""
    for kind in ("text", "box", "polygon", "path", "edge", "point"):
        if getattr(s, f"is_{kind}")():
            return getattr(s, kind)
    raise PortError(f"a shape of unknown kind on a label layer: {s}")


def carried(ly: db.Layout, top: str) -> list[str]:
    """The port order a layout's top cell carries: its texts with PORT_PROPERTY, by index.
    Empty when it carries none (a layout not made by the generators, e.g. a routed block).
    Two indices for one name, or one index for two names, is an error."""
    cell = ly.cell(top)
    if cell is None:
        raise PortError(f"no cell {top} in the layout")
    by_name: dict[str, int] = {}
    for li in ly.layer_indexes():
        for s in cell.shapes(li).each(db.Shapes.STexts):
            v = s.property(PORT_PROPERTY)
            if v is None:
                continue
            try:
                i = int(v)
            except (TypeError, ValueError):
                raise PortError(f"{top}: pin text {s.text_string} carries port index {v!r}") from None
            if by_name.setdefault(s.text_string, i) != i:
                raise PortError(f"{top}: pin {s.text_string} carries indices {by_name[s.text_string]} and {i}")
    names = sorted(by_name, key=by_name.get)
    idx = [by_name[n] for n in names]
    if idx != list(range(len(idx))):
        raise PortError(f"{top}: carried port indices {dict(zip(names, idx))} are not 0..{len(idx) - 1}, each once")
    return names


def carried_in(gds, top: str) -> list[str]:
    """carried() of a GDS file."""
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:             # KLayout's reader: a file that is not a layout
        raise PortError(f"{gds} does not read as a layout: {e}") from None
    return carried(ly, top)
