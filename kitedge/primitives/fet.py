"""Multi-finger MOSFETs: diff, poly fingers, S/D licon columns under li1, poly gate contacts.

Origin: lower-left corner of the diffusion; diff spans (0,0)-(length, w).
Fingers run vertically; strip k (k = 0..nf) is the S/D diffusion left of finger k
(strip nf is right of the last finger). Even strips are called source, odd strips
drain (the device is symmetric; the names only fix a convention for wiring).

gate_contact:
  "top"/"bottom"  all fingers join a poly bar above/below the diff, one licon per
                  finger on it, one li1 strip over them all (one gate net).
  "alternate"     finger k is contacted on top for even k, bottom for odd k, each
                  by its own pad (fingers stay separate nets; wire them yourself).
                  Adjacent pads sit on opposite sides, so no poly.space conflict.
  "none"          bare fingers with poly.endcap; nothing contacted.
fet_info(cell) returns the FetInfo with the li1 boxes (um) to wire to.
"""
from __future__ import annotations

import json
from dataclasses import asdict, dataclass, field

import klayout.db as db

from ..rules import RULES
from .common import box, check_min, cuts_1d, fmt, new_cell, r, region, snap_down, um
from .tap import grow_to_width

DEVICES = {  # device -> (implant, in nwell, hvtp, minimum-W rule)
    "sky130_fd_pr__nfet_01v8": ("nsdm", False, False, "fet.w_min_stdcell"),
    "sky130_fd_pr__pfet_01v8": ("psdm", True, False, "fet.w_min"),
    "sky130_fd_pr__pfet_01v8_hvt": ("psdm", True, True, "fet.w_min"),
}
GATE_CONTACTS = ("top", "bottom", "alternate", "none")
PROP = "kitedge.fet"


@dataclass
class FetInfo:
    device: str
    w: float
    l: float
    nf: int
    gate_contact: str
    diff: list                       # [x0, y0, x1, y1] um
    sd: list = field(default_factory=list)      # li1 box per S/D strip, left to right
    gates: list = field(default_factory=list)   # li1 box per gate contact
    gate_of: list = field(default_factory=list)  # finger k -> index into gates (None if uncontacted)

    def dbox(self, b) -> db.DBox:
        return db.DBox(*b)


def fet_info(cell: db.Cell) -> FetInfo:
    """The wiring handles of a cell made by fet()."""
    raw = cell.property(PROP)
    if raw is None:
        raise ValueError(f"cell '{cell.name}' was not made by kitedge.primitives.fet.fet")
    return FetInfo(**json.loads(raw))


def _um(b: db.Box) -> list:
    u = RULES.dbu_um
    return [round(b.left * u, 6), round(b.bottom * u, 6), round(b.right * u, 6), round(b.top * u, 6)]


def geometry(device: str, w: float, l: float, nf: int, gate_contact: str) -> None:
    """Validate a request; raise ValueError naming the rule it breaks."""
    if device not in DEVICES:
        raise ValueError(f"unknown device '{device}' (one of {sorted(DEVICES)})")
    if gate_contact not in GATE_CONTACTS:
        raise ValueError(f"gate_contact '{gate_contact}' not one of {GATE_CONTACTS}")
    if not isinstance(nf, int) or nf < 1:
        raise ValueError(f"nf={nf!r}: at least one finger is needed")
    wrule = DEVICES[device][3]
    check_min(um(w), r(wrule), f"{device} W", wrule)
    check_min(um(l), r("poly.width"), f"{device} L", "poly.width")


def fet(layout: db.Layout, device: str, w: float, l: float, nf: int = 1,
        gate_contact: str = "top", name: str | None = None) -> db.Cell:
    geometry(device, w, l, nf, gate_contact)
    name = name or f"kx_{device.split('__')[1]}_w{fmt(w)}_l{fmt(l)}_nf{nf}_{gate_contact}"
    if layout.has_cell(name) and name.startswith("kx_") and layout.cell(name).property(PROP):
        return layout.cell(name)
    cell = new_cell(layout, name)
    implant, nwell, hvtp, _ = DEVICES[device]
    W, L = um(w), um(l)
    cs, csp, gsp = r("licon.size"), r("licon.space"), r("licon.space_gate")
    # S/D strip widths: contact plus licon.11 to the gate on each side; the outer ends
    # also need licon.5a diff enclosure and poly.7 diff extension beyond the gate.
    mid = 2 * gsp + cs
    end = max(r("poly.diff_ext"), gsp + cs + r("licon.enc_diff"))
    gx = [end + k * (L + mid) for k in range(nf)]
    length = 2 * end + nf * L + (nf - 1) * mid
    diff = db.Box(0, 0, length, W)
    box(cell, "diff", diff)

    # S/D contacts: licon.5c end enclosure along the finger direction.
    ys = cuts_1d(0, W, cs, csp, r("licon.enc_diff_end"))
    if not ys:
        raise ValueError(f"W={w} holds no S/D licon (licon.enc_diff_end)")
    info = FetInfo(device, w, l, nf, gate_contact, _um(diff))
    lx = [end - gsp - cs] + [g + L + gsp for g in gx]
    ext = r("li.enc_licon_end")
    for x in lx:
        for y in ys:
            box(cell, "licon1", db.Box(x, y, x + cs, y + cs))
        s = db.Box(x, ys[0] - ext, x + cs, ys[-1] + cs + ext)
        box(cell, "li1", s)
        info.sd.append(_um(s))
    sd_lo, sd_hi = ys[0] - ext, ys[-1] + cs + ext

    # Gate contacts: licon.14 (licon.9 + psd.5a for p) from the diff, li.3 from the S/D li1.
    pspace = r("licon.poly_space_pdiff") if implant == "psdm" else r("licon.poly_space_diff")
    top_y = max(W + pspace, sd_hi + r("li.space"))
    bot_y = min(-pspace, sd_lo - r("li.space")) - cs
    if gate_contact == "top":
        groups = [("top", list(range(nf)))]
    elif gate_contact == "bottom":
        groups = [("bottom", list(range(nf)))]
    elif gate_contact == "alternate":
        groups = [("top" if k % 2 == 0 else "bottom", [k]) for k in range(nf)]
    else:
        groups = []
    ep, epe = r("licon.enc_poly"), r("licon.enc_poly_end")
    finger_lo = {k: -r("poly.endcap") for k in range(nf)}
    finger_hi = {k: W + r("poly.endcap") for k in range(nf)}
    npc = db.Region()
    info.gate_of = [None] * nf
    for side, ks in groups:
        y = top_y if side == "top" else bot_y
        lics = [db.Box(gx[k] + snap_down((L - cs) // 2), y, gx[k] + snap_down((L - cs) // 2) + cs, y + cs) for k in ks]
        for c in lics:
            box(cell, "licon1", c)
        # one npc rectangle per bar: separate per-licon squares would leave npc.2 gaps
        e = r("npc.enc_polycont")
        npc.insert(db.Box(lics[0].left - e, y - e, lics[-1].right + e, y + cs + e))
        bar = db.Box(min(gx[ks[0]], lics[0].left - ep), y - epe, max(gx[ks[-1]] + L, lics[-1].right + ep), y + cs + epe)
        box(cell, "poly", bar)
        g = db.Box(lics[0].left - ext, y, lics[-1].right + ext, y + cs)
        box(cell, "li1", g)
        for k in ks:
            info.gate_of[k] = len(info.gates)
            if side == "top":
                finger_hi[k] = bar.bottom
            else:
                finger_lo[k] = bar.top
        info.gates.append(_um(g))
    for k in range(nf):
        box(cell, "poly", db.Box(gx[k], finger_lo[k], gx[k] + L, finger_hi[k]))
    if not npc.is_empty():
        region(cell, "npc", npc)

    enc = r(f"{implant}.enc_diff")
    box(cell, implant, diff.enlarged(enc, enc))
    if nwell:
        box(cell, "nwell", grow_to_width(diff.enlarged(r("nwell.enc_pdiff"), r("nwell.enc_pdiff")), r("nwell.width")))
    if hvtp:
        box(cell, "hvtp", diff.enlarged(r("hvtp.enc_gate"), r("hvtp.enc_gate")))
    box(cell, "stdcell", cell.bbox())
    cell.set_property(PROP, json.dumps(asdict(info)))
    return cell
