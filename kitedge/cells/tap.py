"""TAP: p+ substrate tap to VGND and n+ well tap to VPWR; no devices (CORE WELLTAP).

Logic cells hold no taps; TAP cells are placed every `tap_spacing` (template.yaml),
the longest gap for which Magic's latch-up rules (LU.2, LU.3) stay clean.
The cell's implants are the reverse of a logic cell's (psdm low, nsdm high) and stop
at the cell edges, so TAP abuts any logic cell and any row orientation.
"""
import math

import klayout.db as db

from ..primitives.tap import min_tap_size, substrate_tap, well_tap
from ..rules import RULES
from ..template import H, SITE, box, frame


def n_sites() -> int:
    """Narrowest width that holds a one-licon tap inside its implant enclosure."""
    w, _ = min_tap_size()
    enc = max(RULES["psdm.enc_tap"], RULES["nsdm.enc_tap"])
    return math.ceil(round((w + 2 * enc) / SITE, 6))


def build(layout, name):
    n = n_sites()
    cell = frame(layout, name, n, implants="tap")
    w, h = min_tap_size()
    x0 = round((n * SITE - w) / 2 / RULES.grid) * RULES.grid        # centred, on grid
    ylo = RULES["psdm.enc_tap"]                 # implant stays inside the cell at the bottom edge
    yhi = H - RULES["nsdm.enc_tap"] - h         # ... and at the top edge
    ptap = substrate_tap(layout, w, h)
    ntap = well_tap(layout, w, h)
    cell.insert(db.DCellInstArray(ptap.cell_index(), db.DTrans(db.DVector(x0, ylo))))
    cell.insert(db.DCellInstArray(ntap.cell_index(), db.DTrans(db.DVector(x0, yhi))))
    # li1 straps from each tap to its rail's li1
    box(cell, "li1", x0, 0, x0 + w, ylo + h)
    box(cell, "li1", x0, yhi, x0 + w, H)
    return cell
