"""TAP: p+ substrate tap to VGND and n+ well tap to VPWR; no devices (CORE WELLTAP).

Logic cells hold no taps; TAP cells are placed every `tap_spacing` (template.yaml),
the longest gap for which Magic's latch-up rules (LU.2, LU.3) stay clean.
The implants are a logic cell's (nsdm low, psdm high) with one stripe of the other
implant along each rail around its tap: a neighbour's implant then continues
straight through, with no same-implant corners touching (implant width/space).
Taps keep half the diffusion spacing from the rails so flipped rows stay clean.
"""
import math

import klayout.db as db

from ..primitives.tap import min_tap_size, substrate_tap, well_tap
from ..rules import RULES
from ..template import H, SITE, T, box, frame


def n_sites() -> int:
    """Narrowest width that holds a one-licon tap inside its implant enclosure."""
    w, _ = min_tap_size()
    enc = max(RULES["psdm.enc_tap"], RULES["nsdm.enc_tap"])
    return math.ceil(round((w + 2 * enc) / SITE, 6))


def build(layout, name):
    n = n_sites()
    cell = frame(layout, name, n, implants=None)
    w, h = min_tap_size()
    W = n * SITE
    x0 = round((W - w) / 2 / RULES.grid) * RULES.grid        # centred, on grid
    # from each rail: the implant enclosure and half the diffusion spacing to the mirrored row's tap
    edge = RULES.snap_up(max(RULES["psdm.enc_tap"], RULES["nsdm.enc_tap"], RULES["difftap.space"] / 2))
    ylo, yhi = edge, H - edge - h
    plo = ylo + h + RULES["psdm.enc_tap"]       # top of the p+ stripe at the bottom rail
    nhi = yhi - RULES["nsdm.enc_tap"]           # bottom of the n+ stripe at the top rail
    e = T("nwell_edge")
    box(cell, "psdm", 0, 0, W, plo)
    box(cell, "nsdm", 0, plo, W, e)
    box(cell, "psdm", 0, e, W, nhi)
    box(cell, "nsdm", 0, nhi, W, H)
    ptap = substrate_tap(layout, w, h)
    ntap = well_tap(layout, w, h)
    cell.insert(db.DCellInstArray(ptap.cell_index(), db.DTrans(db.DVector(x0, ylo))))
    cell.insert(db.DCellInstArray(ntap.cell_index(), db.DTrans(db.DVector(x0, yhi))))
    # li1 straps from each tap to its rail's li1
    box(cell, "li1", x0, 0, x0 + w, ylo + h)
    box(cell, "li1", x0, yhi, x0 + w, H)
    return cell
