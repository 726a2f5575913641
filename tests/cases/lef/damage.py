"""Damaged copies of the committed LEF text that the geometric check must catch.

Each case edits a copy of the LEF text (never the committed file) and names the
message the check must give. Used by tests/test_lef.py.
"""
import re


def _macro_span(text, macro):
    m = re.search(rf"^MACRO {macro}\n.*?^END {macro}\n", text, re.M | re.S)
    assert m, f"no MACRO {macro}"
    return m.start(), m.end()


def move_pin(text, macro, pin, dx, dy=0.0):
    """Shift the first shape (RECT or POLYGON) of PIN `pin` of `macro` by (dx, dy) um."""
    a, b = _macro_span(text, macro)
    body = text[a:b]
    p = re.search(rf"^  PIN {pin}\n.*?^  END {pin}\n", body, re.M | re.S)
    assert p, f"no PIN {pin} in {macro}"
    s = re.search(r"^\s+(RECT|POLYGON) ([^;]*);", body[p.start():p.end()], re.M)
    v = [float(x) for x in s.group(2).split()]
    v = [x + (dx if i % 2 == 0 else dy) for i, x in enumerate(v)]
    new = s.group(0).replace(s.group(2), " ".join(f"{x:.3f}" for x in v) + " ")
    i = p.start() + s.start()
    body = body[:i] + new + body[i + len(s.group(0)):]
    return text[:a] + body + text[b:]


def drop_pin(text, macro, pin):
    a, b = _macro_span(text, macro)
    body = re.sub(rf"^  PIN {pin}\n.*?^  END {pin}\n", "", text[a:b], flags=re.M | re.S)
    return text[:a] + body + text[b:]


def resize(text, macro, dw):
    a, b = _macro_span(text, macro)
    body = re.sub(r"SIZE (\S+) BY", lambda m: f"SIZE {float(m.group(1)) + dw:.3f} BY", text[a:b], count=1)
    return text[:a] + body + text[b:]


# (id, edit, message fragment the check must report)
CASES = [
    ("pin_moved_0.5um", lambda t: move_pin(t, "kitedge_INV_X1", "A", 0.5),
     "kitedge_INV_X1: PIN A li1"),
    ("rail_moved_up_0.5um", lambda t: move_pin(t, "kitedge_INV_X1", "VGND", 0.0, 0.5),
     "kitedge_INV_X1: PIN VGND met1"),
    ("pin_dropped", lambda t: drop_pin(t, "kitedge_INV_X1", "Y"),
     "kitedge_INV_X1: layout pin Y missing"),
    ("size_wrong", lambda t: resize(t, "kitedge_INV_X1", 0.46),
     "kitedge_INV_X1: SIZE"),
]
