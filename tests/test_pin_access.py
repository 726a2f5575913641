"""Pin access by OpenROAD's detailed router (kitedge.checks.pin_access): every signal pin of
every cell in CELLS has an access point on the platform's tracks, in every orientation and
every offset against the met1 tracks; a LEF copy with a pin buried under a met1 OBS is
reported without access. One OpenROAD run for the library (about 10 s), one for the copy.
"""
import re

import pytest

from kitedge.cells import CELLS, PREFIX
from kitedge.checks import pin_access
from kitedge.views import lef


@pytest.fixture(scope="module")
def library():
    return pin_access.run()


def test_every_cell_is_checked(library):
    bad, info = library
    with_pins = {c for c, (_, pl) in pin_access.signal_pins(lef.CELL_LEF.read_text(), CELLS).items() if pl}
    assert set(bad) == with_pins
    assert info["pins"] > 0


@pytest.mark.parametrize("cell", list(CELLS))
def test_every_signal_pin_has_access(library, cell):
    bad, info = library
    assert cell not in info["missing"], f"{cell}: no MACRO in lib/kitedge.lef (run python -m kitedge.views.lef)"
    assert not bad.get(cell), f"{cell}: no access point for pin(s) {bad[cell]}"


def bury(text: str, macro: str, pin: str, margin: float = 0.2) -> str:
    """A met1 OBS over the bounding box of `pin` of `macro` (plus `margin`)."""
    m = re.search(rf"^MACRO {macro}\n.*?^END {macro}\n", text, re.M | re.S)
    body = m.group(0)
    shapes = lef.parse_lef(body)[macro].pins[pin]["shapes"]
    xs = [x for _, pts in shapes for x, _ in pts]
    ys = [y for _, pts in shapes for _, y in pts]
    rect = (f"      LAYER met1 ;\n        RECT {min(xs) - margin:.3f} {min(ys) - margin:.3f} "
            f"{max(xs) + margin:.3f} {max(ys) + margin:.3f} ;\n")
    if "\n  OBS\n" in body:
        new = body.replace("\n  OBS\n", "\n  OBS\n" + rect, 1)
    else:
        new = body.replace(f"END {macro}\n", "  OBS\n" + rect + f"  END\nEND {macro}\n")
    return text[:m.start()] + new + text[m.end():]


def test_buried_pin_is_reported(tmp_path):
    damaged = tmp_path / "kitedge.lef"
    damaged.write_text(bury(lef.CELL_LEF.read_text(), PREFIX + "INV_X1", "A"))
    bad, info = pin_access.run(["INV_X1"], cell_lef=damaged)
    assert bad == {"INV_X1": ["A"]}
    assert any(k.endswith("/A") for k in info["no_access"])
