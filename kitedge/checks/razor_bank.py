"""Razor II bank: one DC generator (DCGEN) driving kitedge_RZ2DFFS as one placed, wired and
extracted row, and the energy benches of the Razor cells.

Layout (bank_row): TAP | DCGEN | RZ2DFFS x N | TAP (kitedge.checks.rows; with_taps adds TAPs
where the template's tap spacing requires), flattened into one generated GDS. N = CI_BITS
(4, use case 2 of issue 19: the bank CI sweeps) or the generator's designed fan-out
(DCGEN_FANOUT, set by the cell's designer; the report has both). DC (the generator's output
to every RZ2DFFS DC pin) and CLK (every cell's clock pin) are WIRED in the layout on met2, a
layer the cells leave free: a via stack (mcon, met1 pad, via, met2 pad) lands on each li1
pin where the pad keeps met1.space from the cell's own met1 (access_point searches the pin
for that place), and one met2 trunk per net runs along the row, one below its pads and one
above the other's (met2 cannot cross; _route takes the first heights that keep met2.space,
also from the cells' own met2: RZ2DFFS's CLK, and its detector's FT' to FT link).
Nothing of the cells' insides is assumed: pins, metals and sizes are read from the drawn
cells and the rule table. CLK becomes the bank's one clock pin (met2), DC one plain label
(the net inside the bank, probed there); every other label is renamed per instance (D0..,
Q0.., ERR0..; internal N0, NB0, X20, ...), the rails keep their names. Extracted AS A WHOLE
(Magic, parasitic C), so the DC and CLK nets carry their routed capacitance. Checked:
one DC and one CLK net carrying every device terminal the hand schematics put on them
(connectivity; a copy with a trunk cut is caught), Magic drc(full) and the kit deck
(row_drc).

Bench: the razor_mc early/late sweep (same events, same measurements, guards from the
measured spread, late grid planned by a pilot run of this same bank per condition) on every
flop of the bank at once, each flop's ERR into its own extracted ERRSYNC, one ngspice session
per condition (razor_mc.CONDITIONS) with setseed/reset samples, each condition at its
FO4-scaled clock (razor_mc.clock_for), `jobs` conditions at a time.

Energy (ENERGY_COND: tt, no mismatch, 25 C, 1.8 V; CLK 2.5 ns; Q loaded 5 fF; 2 warm-up
cycles then the integrated cycles). An ideal source on a pin gets back what it puts in, so
every clock and data pin is driven through the kit's sky130_fd_sc_hd__inv_2 (its SPICE
netlist, simulated at run time), and an item's energy is its own supply plus its drivers'
supplies. Every item in one bench on its own supplies:
  * clock energy (D held at 0): each extracted bank (per bit = its total / N), one extracted
    RZ2DFF, our extracted DFF, sky130_fd_sc_hd__dfxtp_1 from the kit's SPICE netlist and
    Magic-extracted with parasitic C from the kit's GDS at run time (copied out of the kit
    GDS into build/, never into the repository), and CI_BITS x RZ2DFF and CI_BITS x dfxtp_1
    (extracted) each on one clock driver, as the bank's clock pin is;
  * a second bench (energy_crosscheck): the same items with ideal sources on their pins,
    plus an unloaded inv_2. The driven figure must equal the item's own supply there plus
    VDD x the charge the clock source puts into the pins on each rise plus the inv_2's own
    energy, within CROSS_TOL: leaving the driver out, or counting it twice, is caught;
  * energy per cycle at 10 % data activity (D toggles in 2 of 20 cycles, early data): the
    flops, plus RZ2DFF split PER BLOCK: a copy of the HAND SCHEMATIC (the extraction is
    flat, its internal nets mostly unnamed) in which every device's VPWR / VPB terminal goes
    to its block's own supply port (razor_mc.BLOCKS; a net of the schematic in no block is
    an error, never dropped); the unsplit hand schematic in the same bench checks the sum
    (SPLIT_TOL) and the extracted RZ2DFF shows what the layout parasitics add.

CLI: python -m kitedge.checks.razor_bank [--samples 20] [--bits 4 8] [--conditions ...]
     [--jobs 2] [--no-energy] [--report reports/razor_bank.md]
"""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import spice
from ..tools import BUILD, ToolError, pdk_file
from . import razor_mc as R

WORK = BUILD / "razor_bank"
# Designed fan-out of each DC generator cell (the cell's designer sets it here; a DCGEN*
# cell of the library missing from this table is an error, not a silent default).
DCGEN_FANOUT = {"DCGEN": 8}
KIT_SPICE = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_GDS = "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
KIT_DFF = "sky130_fd_sc_hd__dfxtp_1"
KIT_DFF_AREA = 20.02          # um^2 (kit LEF 7.36 x 2.72; TOOLCHAIN.md)
RAILS = {"VPWR", "VGND", "VPB", "VNB"}
ENERGY_COND = R.Condition("tt_025C_1v80", "tt", 25, 1.8)
BANK_CONDITIONS = R.CI_CONDITIONS
CI_BITS = 4                   # use case 2 (issue 19): the bank CI sweeps; the report adds the
                              # DC generator's designed fan-out


def dcgens() -> dict[str, int]:
    """The library's DC generator cells with their designed fan-out."""
    from ..cells import CELLS
    names = [c for c in CELLS if c.startswith("DCGEN")]
    missing = [c for c in names if c not in DCGEN_FANOUT]
    if missing:
        raise ToolError(f"razor_bank.DCGEN_FANOUT has no designed fan-out for {missing}")
    return {c: DCGEN_FANOUT[c] for c in names}


# ------------------------------------------------------------------ layout + extraction

# The pins the bank joins across its cells (the DC generator's DC output to every flop's DC
# input, one clock to every cell): wired in the layout on met2 (WIRED), one net each.
WIRED = ("CLK", "DC")


@dataclass
class Row:
    """A bank row: its GDS, top cell, cell sequence and the pins wired across the cells."""
    gds: Path
    top: str
    info: dict
    pins: dict[str, list[tuple[float, float]]] = field(default_factory=dict)   # net -> access points
    trunks: dict[str, float] = field(default_factory=dict)                      # net -> met2 trunk y


def _layers(ly):
    from ..rules import RULES
    return {k: ly.layer(*RULES.layer(k)) for k in
            ("li1", "li1_pin", "li1_label", "mcon", "met1", "via", "met2", "met2_pin",
             "met2_label", "met1_label", "met1_pin")}


def _stack_boxes(x: float, y: float) -> dict[str, "object"]:
    """mcon + met1 pad + via + met2 pad centred on (x, y) (um): each cut with the end
    enclosure of its metals in x and the side enclosure in y, the least the rules allow
    (the pads reach the metals' minimum areas: met1 0.32 x 0.26 = met1.area)."""
    import klayout.db as db
    from ..rules import RULES as RU
    c, v = RU["mcon.size"] / 2, RU["via.size"] / 2
    hx1 = max(c + RU["met1.enc_mcon_end"], v + RU["via.enc_met1_end"])
    hy1 = max(c + RU["met1.enc_mcon"], v + RU["via.enc_met1"])
    hx2, hy2 = v + RU["met2.enc_via_end"], v + RU["met2.enc_via"]
    r = lambda a: round(a, 3)
    return {"mcon": db.DBox(r(x - c), r(y - c), r(x + c), r(y + c)),
            "met1": db.DBox(r(x - hx1), r(y - hy1), r(x + hx1), r(y + hy1)),
            "via": db.DBox(r(x - v), r(y - v), r(x + v), r(y + v)),
            "met2": db.DBox(r(x - hx2), r(y - hy2), r(x + hx2), r(y + hy2))}


def access_point(top, lay: dict, x: float, y: float, avoid1) -> tuple[float, float]:
    """Where a via stack lands on the li1 pin labelled at (x, y): the nearest point (0.005 um
    grid, within 1 um) where the mcon lies inside that pin's li1 shape and the met1 pad keeps
    met1.space from every other met1 (`avoid1`: a Region). Read from the drawn cell, so any
    DCGEN / RZ2DFFS layout gets its own; none found is an error naming the pin."""
    import klayout.db as db
    from ..rules import RULES as RU
    ly = top.layout()
    dbu = ly.dbu
    li = db.Region(top.begin_shapes_rec(lay["li1"])).merged()
    here = li.interacting(db.Region(db.DBox(x - 0.001, y - 0.001, x + 0.001, y + 0.001).to_itype(dbu)))
    if here.is_empty():
        raise ToolError(f"bank: no li1 under the pin label at ({x}, {y})")
    space = RU["met1.space"]
    cands = sorted(((dx * 0.005, dy * 0.005) for dx in range(-200, 201) for dy in range(-200, 201)),
                   key=lambda d: (d[0] ** 2 + d[1] ** 2, d))
    for dx, dy in cands:
        px, py = round(x + dx, 3), round(y + dy, 3)
        b = _stack_boxes(px, py)
        if not (db.Region(b["mcon"].to_itype(dbu)) - here).is_empty():
            continue
        grown = b["met1"].enlarged(space - 0.0005, space - 0.0005)
        if not (avoid1 & db.Region(grown.to_itype(dbu))).is_empty():
            continue
        return px, py
    raise ToolError(f"bank: no via-stack landing on the li1 pin at ({x}, {y}) keeps met1.space "
                    f"from the cell's met1 within 1 um")


def _route(top, lay: dict, pads: dict[str, list[tuple[float, float]]],
           cut: dict | None = None, fixed: dict | None = None, avoid=None) -> dict[str, float]:
    """One met2 trunk per wired net along the row and a met2 jog from every via stack to
    it. One net's trunk runs below its pads, the other's above (met2 cannot cross): the
    first order and trunk heights (0.005 um steps away from the pads, up to 1.5 um) whose
    two nets keep met2.space apart are taken; `fixed` = {net: Region}: met2 of a net already
    drawn by the cells, which the other net keeps clear of too; `avoid`: a Region of the
    cells' met2 on neither net, which both keep met2.space from. `cut`: {net: x} leaves a
    0.3 um gap in that net's trunk at x (the damaged case)."""
    import klayout.db as db
    from ..rules import RULES as RU
    dbu = top.layout().dbu
    w2, sp2 = RU["met2.width"], RU["met2.space"]
    nets = list(pads)
    if len(nets) != 2:
        raise ToolError(f"bank: expected two wired nets, got {nets}")

    def shapes(net, y_tr):
        pts = pads[net]
        xs = [p[0] for p in pts]
        out = [_stack_boxes(*p)["met2"] for p in pts]
        out.append(db.DBox(min(xs) - w2 / 2, y_tr - w2 / 2, max(xs) + w2 / 2, y_tr + w2 / 2))
        out += [db.DBox(x - w2 / 2, min(y, y_tr), x + w2 / 2, max(y, y_tr)) for x, y in pts]
        return db.Region([b.to_itype(dbu) for b in out]).merged()

    def fixed_of(net):
        return (fixed or {}).get(net, db.Region())

    avoid = avoid if avoid is not None else db.Region()

    def clear(reg):
        return reg.separation_check(avoid, int(round(sp2 / dbu))).is_empty() and (reg & avoid).is_empty()

    for low, high in (nets, nets[::-1]):
        for k in range(0, 301):
            y_lo = round(min(p[1] for p in pads[low]) - k * 0.005, 3)
            y_hi = round(max(p[1] for p in pads[high]) + k * 0.005, 3)
            a, b = shapes(low, y_lo), shapes(high, y_hi)
            fa, fb = (a + fixed_of(low)).merged(), (b + fixed_of(high)).merged()
            if fa.separation_check(fb, int(round(sp2 / dbu))).is_empty() and (fa & fb).is_empty() \
                    and clear(a) and clear(b):
                trunks = {low: y_lo, high: y_hi}
                for net, reg in ((low, a), (high, b)):
                    if cut and net in cut:
                        x = cut[net]
                        reg = reg - db.Region(db.DBox(x - 0.15, trunks[net] - 1, x + 0.15,
                                                      trunks[net] + 1).to_itype(dbu))
                    top.shapes(lay["met2"]).insert(reg)
                return trunks
    raise ToolError(f"bank: no pair of met2 trunks for {nets} keeps met2.space")


def bank_row(work: Path = WORK, dcgen: str = "DCGEN", nbits: int | None = None,
             cut: dict | None = None, tag: str = "") -> Row:
    """The bank as one row TAP | DCGEN | RZ2DFFS x nbits | TAP (TAPs where the template
    requires them), flattened into one cell, with WIRED pins joined on met2: a via stack
    (mcon, via) on every CLK and DC li1 pin, a met2 trunk per net along the row. Every other
    pin label is renamed per instance (D0.., Q0.., ERR0..; internal labels N0, NB0, X20,
    ...), the rails keep their names; CLK becomes one met2 pin on its trunk, DC one plain
    label (the net inside the bank, probed as such). `cut` = {net: x}: the damaged copy with
    that trunk cut at x."""
    import klayout.db as db
    from ..template import H, width_of
    from .rows import row, with_taps
    nbits = nbits or DCGEN_FANOUT[dcgen]
    scratch = db.Layout()
    scratch.dbu = 0.001
    top_name = f"kitedge_RZ2BANK{nbits}_{dcgen}" + (f"_{tag}" if tag else "")
    seq = with_taps([dcgen] + ["RZ2DFFS"] * nbits, scratch)
    ly, top = row(seq, top_name)
    lay = _layers(ly)
    spans, x, i = [], 0.0, 0
    for n in seq:
        w = width_of(next(c for c in ly.each_cell() if c.name.endswith("_" + n)))
        sfx = "G" if n == dcgen else (str(i) if n == "RZ2DFFS" else None)
        if n == "RZ2DFFS":
            i += 1
        spans.append((x, x + w, sfx, n))
        x += w
    top.flatten(-1, True)
    # the cells' own met2 (RZ2DFFS: CLK from its pin to its DC pull-up's gate, a met2 CLK pin)
    # is part of the CLK net: every met2 label on it must say CLK; its labels and pin shapes
    # go (the bank's CLK pin is on its trunk), the metal stays and the trunks keep clear of it.
    # Met2 touching no CLK pin shape (RZ2DFFS: its detector's FT' to FT link, unlabelled) is a
    # cell-internal net: both trunks keep met2.space from it
    own2 = db.Region(top.shapes(lay["met2"])).merged()
    for s in list(top.shapes(lay["met2_label"]).each()):
        if not s.is_text() or s.text.string != "CLK":
            raise ToolError(f"bank: a cell's met2 carries {s.text.string if s.is_text() else s}, "
                            f"not CLK: the bank wires on met2")
        top.shapes(lay["met2_label"]).erase(s)
    labelled = db.Region()
    for s in list(top.shapes(lay["met2_pin"]).each()):
        labelled.insert(s.polygon)
        top.shapes(lay["met2_pin"]).erase(s)
    clk2 = own2.interacting(labelled)
    inner2 = own2 - clk2
    pins: dict[str, list] = {n: [] for n in WIRED}
    # every cell pin label, on li1 and on met1 (a jumper covering its own li1 pin,
    # kitedge/cells/cmos.py): a wired net's pin becomes a wired point inside the bank (no pin
    # shape, no label; its li1 point is recorded for the via stack), the others keep a label
    # renamed per instance
    for lab, pin in (("li1_label", "li1_pin"), ("met1_label", "met1_pin")):
        pin_shapes = top.shapes(lay[pin])
        for s in list(top.shapes(lay[lab]).each()):
            if not s.is_text() or s.text.string in RAILS:
                continue
            tx, ty = s.dtext.x, s.dtext.y
            sp = next((sp for sp in spans if sp[0] <= tx < sp[1]), None)
            if sp is None or sp[2] is None:
                raise ToolError(f"label {s.text.string} at {tx} outside every cell")
            t = s.text
            top.shapes(lay[lab]).erase(s)
            if t.string in WIRED:
                if lab == "li1_label":
                    pins[t.string].append((tx, ty))
                for ps in list(pin_shapes.each()):
                    if ps.dbox.contains(db.DPoint(tx, ty)):
                        pin_shapes.erase(ps)
            else:
                top.shapes(lay[lab]).insert(db.Text(t.string + sp[2], t.trans))
    want = {"CLK": 1 + nbits, "DC": 1 + nbits}
    got = {n: len(p) for n, p in pins.items()}
    if got != want:
        raise ToolError(f"bank: wired pins found {got}, want {want} (DCGEN's CLK, DC and each "
                        f"RZ2DFFS's CLK, DC)")
    avoid1 = db.Region(top.shapes(lay["met1"]))
    own_via = db.Region(top.shapes(lay["via"]))
    pads = {n: [] for n in WIRED}
    for n in WIRED:
        for (px, py) in sorted(pins[n]):
            probe = db.Region(db.DBox(px - 0.001, py - 0.001, px + 0.001, py + 0.001).to_itype(ly.dbu))
            if n == "CLK" and not (own_via & probe).is_empty():
                pads[n].append((px, py))          # the cell's own via stack is on this pin
                continue
            ax, ay = access_point(top, lay, px, py, avoid1)
            pads[n].append((ax, ay))
    # the stacks (two pads of one cell close together are caught by the met1 check below)
    for n in WIRED:
        for (ax, ay) in pads[n]:
            b = _stack_boxes(ax, ay)
            for k in ("mcon", "met1", "via"):
                top.shapes(lay[k]).insert(b[k])
    trunks = _route(top, lay, pads, cut, fixed={"CLK": clk2}, avoid=inner2)
    m1 = db.Region(top.shapes(lay["met1"]))
    from ..rules import RULES as RU
    if not m1.space_check(int(round(RU["met1.space"] / ly.dbu))).is_empty():
        raise ToolError("bank: a via stack's met1 pad breaks met1.space")
    # CLK: one met2 pin on its trunk at the first clock pad (a short piece: a pin shape is
    # metal to Magic, so one along the whole trunk would join a cut trunk again)
    w2 = RU["met2.width"]
    xc, yc = min(p[0] for p in pads["CLK"]), trunks["CLK"]
    top.shapes(lay["met2_pin"]).insert(db.DBox(xc - w2 / 2, yc - w2 / 2, xc + w2 / 2, yc + w2 / 2))
    top.shapes(lay["met2_label"]).insert(db.DText("CLK", db.DTrans(db.DVector(xc, yc))))
    # DC: a plain label (no pin) on the generator's output pad: the net keeps its name
    g0, g1 = next((a, b) for a, b, _, n in spans if n == dcgen)
    gx, gy = next(p for p in pads["DC"] if g0 <= p[0] < g1)
    top.shapes(lay["met2_label"]).insert(db.DText(R.PROBES["dc"].upper(),
                                                  db.DTrans(db.DVector(gx, gy))))
    work.mkdir(parents=True, exist_ok=True)
    gds = work / f"{top_name}.gds"
    ly.write(str(gds))
    return Row(gds, top.name, {"seq": seq, "width": x, "area_row": x * H, "dcgen": dcgen,
                               "nbits": nbits, "height": H,
                               "area_cells": sum(b - a for a, b, _, n in spans if n != "TAP") * H},
               pads, trunks)


def bank_gds(work: Path = WORK, dcgen: str = "DCGEN", nbits: int | None = None
             ) -> tuple[Path, str, dict]:
    r = bank_row(work, dcgen, nbits)
    return r.gds, r.top, r.info


def _terminals(devs, nets) -> dict[str, dict[str, int]]:
    """{net: {'g': gate count, 'ds': drain/source count}} over `devs` (extracted.Device)."""
    out = {n: {"g": 0, "ds": 0} for n in nets}
    up = {n.upper(): n for n in nets}
    for d in devs:
        dr, g, s = (t.upper() for t in d.nodes[:3])
        if g in up:
            out[up[g]]["g"] += 1
        for t in (dr, s):
            if t in up:
                out[up[t]]["ds"] += 1
    return out


def wired_terminals(sp: Path, top: str) -> dict[str, dict[str, int]]:
    """Device terminals on each WIRED net of an extracted bank."""
    from .extracted import subckt_devices
    devs = next(v for k, v in subckt_devices(sp).items() if k.lower() == top.lower())
    return _terminals(devs, WIRED)


def expected_terminals(dcgen: str, nbits: int) -> dict[str, dict[str, int]]:
    """What one CLK net and one DC net must carry: the hand schematics' terminals on the CLK
    and DC pins of the DC generator plus nbits RZ2DFFS."""
    from .extracted import subckt_devices
    out = {n: {"g": 0, "ds": 0} for n in WIRED}
    for cell, k in ((dcgen, 1), ("RZ2DFFS", nbits)):
        devs = subckt_devices(R.SCH / f"{cell}.spice")[f"kitedge_{cell}"]
        for n, c in _terminals(devs, WIRED).items():
            out[n]["g"] += k * c["g"]
            out[n]["ds"] += k * c["ds"]
    return out


def connectivity(sp: Path, top: str, dcgen: str, nbits: int) -> list[str]:
    """What is wrong with the extracted bank's wiring ([] = one CLK net and one DC net, each
    carrying every device terminal the schematics put on it, and CLK a port, DC not)."""
    bad = []
    got, want = wired_terminals(sp, top), expected_terminals(dcgen, nbits)
    for n in WIRED:
        if got[n] != want[n]:
            bad.append(f"net {n}: {got[n]['g']} gates, {got[n]['ds']} drains/sources; the "
                       f"schematics put {want[n]['g']} and {want[n]['ds']} on it")
    ports = {p.upper() for p in R.subckt_ports(sp, top)}
    if "CLK" not in ports:
        bad.append(f"CLK is not a port ({sorted(ports)})")
    extra = sorted(p for p in ports if re.fullmatch(r"(CLK|DC)\w+", p))
    if extra:
        bad.append(f"more than one CLK/DC port: {extra}")
    return bad


def bank_netlist(work: Path = WORK, dcgen: str = "DCGEN", nbits: int | None = None
                 ) -> tuple[Path, str, dict]:
    from . import magic
    nbits = nbits or DCGEN_FANOUT[dcgen]
    wd = work / f"{dcgen}_{nbits}"
    r = bank_row(wd, dcgen, nbits)
    sp = magic.extract(r.gds, r.top, wd / "pex", parasitics=True)
    info = dict(r.info)
    info["gds"] = r.gds
    info["devices"] = R.transistor_count(sp, r.top)
    info["expected_devices"] = (R.transistor_count(R.SCH / f"{dcgen}.spice")
                                + nbits * R.transistor_count(R.SCH / "RZ2DFFS.spice"))
    info["wiring"] = connectivity(sp, r.top, dcgen, nbits)
    info["dc_cap_ff"] = net_cap_ff(sp, r.top, R.PROBES["dc"])
    info["clk_cap_ff"] = net_cap_ff(sp, r.top, "CLK")
    return sp, r.top, info


def net_cap_ff(sp: Path, top: str, net: str) -> float:
    """Sum of the extracted parasitic capacitors (fF) with one terminal on `net`: the wire
    capacitance Magic gives the net (to substrate and coupling), devices not included."""
    tot, inside = 0.0, False
    for ln in Path(sp).read_text().splitlines():
        tok = ln.split()
        if tok and tok[0].lower() == ".subckt":
            inside = len(tok) > 1 and tok[1].lower() == top.lower()
        elif tok and tok[0].lower() == ".ends":
            inside = False
        elif inside and tok and tok[0][0] in "Cc" and len(tok) >= 4 and \
                net.lower() in (tok[1].lower(), tok[2].lower()):
            v = tok[3].lower()
            m = re.fullmatch(r"([-0-9.e+]+)([a-z]*)", v)
            scale = {"f": 1.0, "ff": 1.0, "p": 1e3, "a": 1e-3, "": 1e15}.get(m.group(2), None)
            if scale is None:
                raise ToolError(f"{sp}: capacitor value {v} not understood")
            tot += float(m.group(1)) * scale
    return tot


# ------------------------------------------------------------------ MC sweep

def bank_deck(sp: Path, top: str, sync: Path, corner, samples: int, nbits: int,
              grid: R.Grid, clk: R.Clock = R.CLOCK, first_seed: int = 1) -> tuple[str, list[str]]:
    """The razor_mc deck for a bank: every bit's D on one source, its ERR into its own
    ERRSYNC, the bench's CLK into the bank's one CLK pin; DC is the bank's own net (wired
    in the layout), probed inside it."""
    cond = R.condition(corner)
    ports = R.subckt_ports(sp, top)
    conn = {"VPWR": "vpwr", "VGND": "0", "VPB": "vpwr", "VNB": "0", "CLK": "clk"}
    for i in range(nbits):
        conn.update({f"D{i}": "d", f"Q{i}": f"q_{i}", f"ERR{i}": f"err_{i}"})
    missing = [p for p in ports if p.upper() not in conn]
    if missing:
        raise ToolError(f"bank extraction: unexpected ports {missing}")
    absent = [k for k in conn if k not in (p.upper() for p in ports) and k not in RAILS]
    if absent:
        raise ToolError(f"bank extraction: ports {absent} missing (have {ports})")
    sy_sub = R._subckt_name(sync, "kitedge_ERRSYNC")
    d = [*R.bench_head(f"razor_bank {top}", cond, [sp, sync], clk=clk),
         f"Vd d 0 PWL({R.d_pwl(grid, cond.vdd, clk)})",
         f"Xbank {' '.join(conn[p.upper()] for p in ports)} {top}"]
    meas, names = [], []
    for i in range(nbits):
        d.append(R._instance(f"Xsync{i}", sync, sy_sub, {"ERR_IN": f"err_{i}", "CLK": "clk",
                                                         "ERR_OUT": f"errout_{i}", **R.SUP}))
        d += [f"Cq{i} q_{i} 0 {R.LOAD_Q_FF}f", f"Cerr{i} err_{i} 0 {R.LOAD_ERR_FF}f",
              f"Ceo{i} errout_{i} 0 {R.LOAD_Q_FF}f"]
        probes = R.probes_for("xbank.", str(i))
        probes["dc"] = f"xbank.{R.PROBES['dc']}"          # one DC net for every bit
        m, n = R._meas("", probes, f"_{i}", grid, cond.vdd, clk)
        meas += m
        names += n
    tstop = R.rise_at(R.n_cycles(grid), clk)
    d += [".control", f"let run = {first_seed}", f"while run < {first_seed + samples}", "  setseed $&run", "  reset",
          f"  tran {clk.tstep_ps:.4g}p {tstop:.4f}n", *("  " + x for x in meas)]
    for j in range(0, len(names), 60):
        d.append('  echo "@R $&run ' + " ".join(f"{n}=$&{n}" for n in names[j:j + 60]) + '"')
    d += ["  destroy all", "  let run = run + 1", "end", ".endc", ".end"]
    return "\n".join(d) + "\n", names


def _bank_session(work: Path, cond: R.Condition, samples: int, sp: Path, top: str, sync: Path,
                  nbits: int, grid: R.Grid, clk: R.Clock, first_seed: int = 1
                  ) -> tuple[list[list[R.Sample]], float, float]:
    """Per bit, the samples of one bank session (seeds first_seed..), each carrying the
    session's grid; (per-bit samples, wall s, CPU s)."""
    text, names = bank_deck(sp, top, sync, cond, samples, nbits, grid, clk, first_seed)
    smp, secs, cpu = R._session(work.resolve(), text, names, samples, f"bank {cond.name}",
                                first_seed)
    base = [n[:-2] for n in names if n.endswith("_0")]
    return ([[R.Sample(s.seed, {b: s.v.get(f"{b}_{i}") for b in base}, grid) for s in smp]
             for i in range(nbits)], secs, cpu)


# The bank's pilot (issue 34): PILOT_SAMPLES mismatch samples of the short pilot grid (one
# early pair, one late pair in the middle of the CLK high time), every bit pooled to place the
# late grid (8 x 4 bits = 32 latch draws, as razor_mc's pilot has, and 8 DC draws). Its
# samples are not thrown away: every verdict reads them beside the main run's (early data,
# Q, the late pair at mid-window, the DC and latch statistics of the window), so a sweep of
# `samples` costs PILOT_SAMPLES short transients and samples - PILOT_SAMPLES full ones.
PILOT_SAMPLES = 8


def run_bank_corner(corner, samples: int, sp: Path, top: str, sync: Path,
                    nbits: int, clk: R.Clock | None = None) -> list[R.CornerResult]:
    """The pilot (seeds 1..PILOT_SAMPLES, all bits pooled: DC is shared, the latch spread
    includes every bit) places the late grid of the main sweep (the next seeds, up to
    `samples` in all), at the condition's FO4-scaled clock (razor_mc.clock_for) unless one
    is given; one CornerResult per bit holding the pilot's samples and the main run's."""
    cond = R.condition(corner)
    clk = clk or R.clock_for(cond)
    if samples <= PILOT_SAMPLES:
        raise ValueError(f"bank sweep of {samples} samples: more than the pilot's {PILOT_SAMPLES} needed")
    work = WORK / top / f"mc_{cond.name}"
    pg = R.pilot_grid(clk)
    pbits, psecs, pcpu = _bank_session(work / "pilot", cond, PILOT_SAMPLES, sp, top, sync,
                                       nbits, pg, clk)
    pooled = R.analyse(R.CornerResult(cond.name, [s for b in pbits for s in b], psecs,
                                      cond=cond, grid=pg, clk=clk))
    grid = R.plan_grid(pooled.stats, clk)
    pil = {"stats": pooled.stats, "seconds": psecs, "cpu": pcpu, "grid": grid,
           "samples": PILOT_SAMPLES, "reused": R.REUSED.get(str((work / "pilot").resolve()), False)}
    bits, secs, cpu = _bank_session(work, cond, samples - PILOT_SAMPLES, sp, top, sync, nbits,
                                    grid, clk, PILOT_SAMPLES + 1)
    reused = R.REUSED.get(str(work.resolve()), False)
    return [R.analyse(R.CornerResult(cond.name, pb + b, secs, cond=cond, grid=grid, clk=clk,
                                     pilot=pil, cpu=cpu, reused=reused)) for pb, b in zip(pbits, bits)]


def run_bank(samples: int = 20, corners=BANK_CONDITIONS, dcgen: str = "DCGEN",
             jobs: int | None = None, nbits: int = CI_BITS) -> dict:
    """The bank sweep, one session per condition, `jobs` at a time (default 2: the
    project's share of the machine), each at its FO4-scaled clock."""
    sp, top, info = bank_netlist(dcgen=dcgen, nbits=nbits)
    if info["wiring"]:
        raise ToolError(f"bank {top}: wiring wrong in the extraction: {info['wiring']}")
    sync = R._pex("ERRSYNC", "bank")
    clocks = {c: R.clock_for(c) for c in corners}        # FO4s measured once, before the pool
    with ThreadPoolExecutor(jobs or 2) as ex:
        futs = {c: ex.submit(run_bank_corner, c, samples, sp, top, sync, info["nbits"], clocks[c])
                for c in corners}
        res = {c: f.result() for c, f in futs.items()}
    return {"info": info, "netlist": sp, "top": top, "mc": res,
            "fo4": {c: R.fo4_of(c) for c in corners}}


# ------------------------------------------------------------------ energy

KIT_DRIVER = "sky130_fd_sc_hd__inv_2"     # every clock and data pin of an energy bench is
                                          # driven through one of these (its supply counted)
# The second-bench check (energy_crosscheck): the inv_2-driven total of an item against its
# ideal-source supply energy plus what the drivers take to drive its pins (VDD x the charge
# the ideal clock source puts into the pins on each rising edge, plus an unloaded inv_2's
# own energy). Missing the driver's share (what the ideal-source benches did) is 15-40 % of
# the total (measured: the driven figures agree with the prediction within 2 %): this
# tolerance catches that, and anything up to a factor of 2.
CROSS_TOL = 0.05
SPLIT_TOL = 0.01        # per-block split: the blocks' sum against the unsplit schematic


def agree(a: float, b: float, tol: float) -> bool:
    """|a - b| <= tol x |b|: the one comparison of two energy figures."""
    return abs(a - b) <= tol * abs(b)


def block_nets(netlist: Path, subckt: str, blocks: dict = R.BLOCKS,
               inputs: tuple[str, ...] | None = None) -> tuple[list[str], list[str]]:
    """(nets of `subckt` in no block, block nets not in `subckt`). Every net but the rails
    and the input pins (`inputs`, default the cell's stimulus inputs) must be in a block;
    a block net the schematic lacks drops nothing (a name left from an earlier design)."""
    from .extracted import subckt_devices
    from .stimuli import STIMULI
    if inputs is None:
        cell = subckt.removeprefix("kitedge_")
        inputs = tuple(STIMULI[cell].inputs) if cell in STIMULI else ()
    devs = next((v for k, v in subckt_devices(netlist).items() if k.lower() == subckt.lower()), None)
    if devs is None:
        raise ToolError(f"no .subckt {subckt} in {netlist}")
    nets = {t.upper() for d in devs for t in d.nodes[:4]}
    named = {n.upper() for ns in blocks.values() for n in ns}
    free = RAILS | {i.upper() for i in inputs}
    return sorted(nets - free - named), sorted(named - nets)


def split_supplies(netlist: Path, subckt: str, out: Path, blocks: dict = R.BLOCKS,
                   inputs: tuple[str, ...] | None = None) -> tuple[Path, dict[str, str]]:
    """Copy of `subckt` in which each device's VPWR / VPB terminals go to its block's own
    supply port (block = that of the first drain/source net named in `blocks`). Returns the
    copy and {block: port}. A net of the subckt in no block (block_nets), or a device
    drawing from the supply whose drain/source nets are in no block, is an error naming
    them (a redesign adds its nets to razor_mc.BLOCKS; left out, their energy would be
    dropped silently)."""
    net_block = {n.upper(): b for b, nets in blocks.items() for n in nets}
    port = {b: "VPWR_" + re.sub(r"\W+", "_", b).upper() for b in blocks}
    lost, _ = block_nets(netlist, subckt, blocks, inputs)
    lines, inside, used, unassigned = [], False, set(), []
    for ln in Path(netlist).read_text().splitlines():
        tok = ln.split()
        if tok and tok[0].lower() == ".subckt" and len(tok) > 1:
            inside = tok[1].lower() == subckt.lower()
            if inside:
                ln = ln + " " + " ".join(port.values())
        elif tok and tok[0].lower() == ".ends":
            inside = False
        elif inside and tok and tok[0][0].upper() in "XM" and len(tok) > 5:
            d, _g, s, b = (t.upper() for t in tok[1:5])
            if {d, s, b} & {"VPWR", "VPB"}:
                blk = next((net_block[n] for n in (d, s) if n in net_block), None)
                if blk is None:
                    unassigned.append(tok[0])
                else:
                    used.add(blk)
                    tok = [tok[0], *(port[blk] if t.upper() in ("VPWR", "VPB") else t
                                     for t in tok[1:5]), *tok[5:]]
                    ln = " ".join(tok)
        lines.append(ln)
    if lost or unassigned:
        raise ToolError(f"{subckt} ({Path(netlist).name}) against razor_mc.BLOCKS: nets in no "
                        f"block {lost}; devices drawing from the supply with no block "
                        f"{unassigned}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* {subckt} with one supply port per block (razor_bank.split_supplies)\n"
                   + "\n".join(lines) + "\n")
    return out, port


@dataclass
class Item:
    """One entry of an energy bench: `count` instances of `subckt` (from `netlist`) on one
    supply, their clock pins on one node. `split`: {block: supply port} of a split copy."""
    name: str
    subckt: str
    netlist: Path
    count: int = 1
    split: dict | None = None

    @property
    def ports(self) -> list[str]:
        return R.subckt_ports(self.netlist, self.subckt)


def _pin_kind(p: str) -> str:
    u = p.upper()
    if u in ("VPWR", "VPB"):
        return "vdd"
    if u in ("VGND", "VNB"):
        return "gnd"
    if u.startswith("CLK"):
        return "clk"
    if u == "D" or re.fullmatch(r"D\d+", u):
        return "d"
    if u.startswith("VPWR_"):
        return "block"
    if u.startswith("Q"):
        return "q"
    if u.startswith("ERR"):
        return "out"
    raise ToolError(f"energy bench: pin {p} of no known kind (clock, data, output, supply)")


def _energy_deck(items: list[Item], include: list[Path], cycles: int, warm: int,
                 d_toggle: tuple[int, ...] = (), cond: R.Condition = ENERGY_COND,
                 clk: R.Clock = R.CLOCK, drive: str = "pins", driver: Path | None = None
                 ) -> str:
    """One bench. Per item: its cells on supply V<name> (a split item: one source per block
    port, the rest on V<name>_rest), their clock pins on node ck_<name>, every data pin on
    its own node, every Q loaded LOAD_Q_FF.
    drive = "pins": the clock node driven by one kit inv_2 (supply Vk<name>), every data pin
      by its own inv_2 (supplies Vdd<name>), the inverters' inputs from ideal sources Vc<name>
      / Vd<name> (inverted waveforms): what a cell costs as it sits behind its driver;
    drive = "ideal": ideal sources straight on the pins (the second bench of
      energy_crosscheck), with the charge the clock source puts in on each rising edge;
      an item with no instances (count 0) is then an unloaded inv_2 on its own supply.
    Measures charges (integ of source currents) and the ideal sources' energy (integ v*i)."""
    vdd = cond.vdd
    inv = drive == "pins"

    def ck_wave(inverted):
        lo, hi = (vdd, 0) if inverted else (0, vdd)
        return (f"PULSE({lo} {hi} {clk.t0 - clk.slew / 2:.4f}n {clk.slew}n {clk.slew}n "
                f"{clk.high - clk.slew:.4f}n {clk.period}n)")

    def d_wave(inverted):
        pts, v = [(0.0, 0)], 0
        for c in d_toggle:
            t50 = R.rise_at(c, clk) - 0.2 * clk.period
            pts += [(t50 - clk.slew / 2, v), (t50 + clk.slew / 2, 1 - v)]
            v = 1 - v
        return "PWL(" + " ".join(f"{t:.4f}n {(1 - x if inverted else x) * vdd:g}"
                                 for t, x in pts) + ")"
    t0 = R.rise_at(warm, clk) - 0.2 * clk.period
    t1 = R.rise_at(warm + cycles, clk) - 0.2 * clk.period
    drv_sub = KIT_DRIVER + "__drv"
    drv_ports = R.subckt_ports(driver, drv_sub) if driver else []

    def drv(name, a, y, sup):
        m = {"A": a, "Y": y, "VPWR": sup, "VPB": sup, "VGND": "0", "VNB": "0"}
        return f"X{name} " + " ".join(m[p.upper()] for p in drv_ports) + f" {drv_sub}"
    L = [f"* razor_bank energy @ {cond.label}, pins driven: {drive}", spice.lib_line(cond.section),
         ".option scale=1.0u", f".temp {cond.temp:g}",
         *(f".include {Path(x).resolve()}" for x in dict.fromkeys([*include, *([driver] if driver else [])]))]
    meas = []

    def integ(name, expr):
        meas.append(f"meas tran {name} integ {expr} from={t0:.4f}n to={t1:.4f}n")
    for it in items:
        n = it.name
        sups = {"": f"vdd_{n}"}
        if it.split:
            sups = {"_rest": f"vdd_{n}"} | {f"_{p.lower()}": f"vdd_{n}_{p.lower()}"
                                            for p in it.split.values()}
        for tag, node in sups.items():
            L.append(f"V{n}{tag} {node} 0 {vdd}")
            integ(f"qs_{n}{tag}", f"i(V{n}{tag})")
        ck = f"ck_{n}"
        if inv:
            L += [f"Vk{n} vk_{n} 0 {vdd}", f"Vdd{n} vdn_{n} 0 {vdd}",
                  f"Vc{n} cki_{n} 0 {ck_wave(True)}", f"Vd{n} dni_{n} 0 {d_wave(True)}",
                  drv(f"k{n}", f"cki_{n}", ck, f"vk_{n}")]
            integ(f"qk_{n}", f"i(Vk{n})")
            integ(f"qd_{n}", f"i(Vdd{n})")
            src_ck = f"cki_{n}"
        else:
            L += [f"Vc{n} {ck} 0 {ck_wave(False)}", f"Vd{n} d_{n} 0 {d_wave(False)}"]
            src_ck = ck
            # charge the ideal clock source puts in on each rising edge (to the fall)
            for c in range(warm, warm + cycles):
                a = R.rise_at(c, clk) - clk.slew
                meas.append(f"meas tran qr_{n}_{c} integ i(Vc{n}) from={a:.4f}n "
                            f"to={a + clk.high:.4f}n")
            if it.count == 0:               # an unloaded inv_2 on its own supply
                L.append(drv(f"u{n}", ck, f"y_{n}", f"vdd_{n}"))
        # ideal sources' energy (into the pins, or into the drivers' inputs): B sources
        L += [f"Bpc{n} pc_{n} 0 V=v({src_ck})*i(Vc{n})",
              f"Bpd{n} pd_{n} 0 V=v({'dni_' + n if inv else 'd_' + n})*i(Vd{n})"]
        integ(f"ec_{n}", f"v(pc_{n})")
        integ(f"ed_{n}", f"v(pd_{n})")
        ports = it.ports if it.count else []
        for j in range(it.count):
            nodes = []
            for p in ports:
                k = _pin_kind(p)
                if k == "vdd":
                    nodes.append(sups.get("_rest", sups.get("")))
                elif k == "gnd":
                    nodes.append("0")
                elif k == "clk":
                    nodes.append(ck)
                elif k == "block":
                    nodes.append(f"vdd_{n}_{p.lower()}")
                elif k == "d":
                    pin = f"d_{n}_{j}_{p.lower()}"
                    if inv:
                        L.append(drv(f"d{n}_{j}_{p.lower()}", f"dni_{n}", pin, f"vdn_{n}"))
                        nodes.append(pin)
                    else:
                        nodes.append(f"d_{n}")
                else:
                    node = f"{p.lower()}_{n}_{j}"
                    nodes.append(node)
                    if k == "q":
                        L.append(f"Cl{n}_{j}_{p.lower()} {node} 0 {R.LOAD_Q_FF}f")
            L.append(f"X{n}_{j} " + " ".join(nodes) + f" {it.subckt}")
    L += [".control", f"tran {clk.tstep_ps / 2:.4g}p {t1 + 0.1:.4f}n", *meas, ".endc", ".end"]
    return "\n".join(L) + "\n"


def run_energy(name: str, items: list[Item], include, cycles=8, warm=2, d_toggle=(),
               cond: R.Condition = ENERGY_COND, drive: str = "pins",
               driver: Path | None = None) -> dict[str, dict]:
    """{item: {...}} in fJ per cycle: 'cell' (its own supply), 'blocks' {tag: fJ} (a split
    item), 'clk_drv' / 'd_drv' (the inv_2 drivers' supplies), 'total' = cell + drivers,
    'clk_src' / 'd_src' (what the ideal sources put in: into the drivers' inputs, or into
    the pins), and with ideal drive 'q_rise_fc' (fC into the clock pins per rising edge)."""
    work = (WORK / f"energy_{name}").resolve()
    rc, out, _ = R.run_ngspice(work, "bench.sp", _energy_deck(items, include, cycles, warm,
                                                               d_toggle, cond, drive=drive,
                                                               driver=driver))

    def val(k):
        m = re.search(rf"^{re.escape(k)}\s*=\s*([-0-9.eE+]+)", out, re.M | re.I)
        if not m:
            raise ToolError(f"energy {name}: no {k} ({spice.exit_text(rc)}), see {work / 'ngspice.log'}")
        return float(m.group(1))
    e = lambda q: -cond.vdd * q / cycles * 1e15          # delivered charge -> fJ per cycle
    res = {}
    for it in items:
        n = it.name
        tags = ["_rest", *(f"_{p.lower()}" for p in it.split.values())] if it.split else [""]
        blocks = {t: e(val(f"qs_{n}{t}")) for t in tags}
        r = {"cell": sum(blocks.values()), "blocks": blocks,
             "clk_src": -val(f"ec_{n}") / cycles * 1e15, "d_src": -val(f"ed_{n}") / cycles * 1e15,
             "clk_drv": 0.0, "d_drv": 0.0}
        if drive == "pins":
            r["clk_drv"], r["d_drv"] = e(val(f"qk_{n}")), e(val(f"qd_{n}"))
        else:
            r["q_rise_fc"] = -sum(val(f"qr_{n}_{c}") for c in range(warm, warm + cycles)) \
                / cycles * 1e15
        r["total"] = r["cell"] + r["clk_drv"] + r["d_drv"]
        res[n] = r
    return res


def renamed(netlist: Path, subckt: str, new: str, out: Path) -> Path:
    """One subckt of `netlist` alone in a file under a new name, so that netlists defining
    the same cell (kit SPICE and kit extraction, schematic and extraction) share a bench
    (ngspice keeps the first of two same-named subckts and ignores the other)."""
    lines, inside = [], False
    for ln in Path(netlist).read_text().splitlines():
        tok = ln.split()
        if tok and tok[0].lower() == ".subckt" and len(tok) > 1:
            inside = tok[1].lower() == subckt.lower()
            if inside:
                ln = " ".join([tok[0], new, *tok[2:]])
        if inside:
            lines.append(ln)
            if tok and tok[0].lower() == ".ends":
                inside = False
    if not lines:
        raise ToolError(f"no .subckt {subckt} in {netlist}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* {subckt} of {Path(netlist).name} renamed {new}\n" + "\n".join(lines) + "\n")
    return out


def kit_dff_extracted(work: Path = WORK / "kit_dfxtp_1") -> Path:
    """sky130_fd_sc_hd__dfxtp_1 copied out of the kit's GDS into build/ and Magic-extracted
    with parasitic C (nothing of the kit goes into the repository)."""
    import klayout.db as db
    from . import magic
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    ly = db.Layout()
    ly.read(str(pdk_file(KIT_GDS)))
    cell = ly.cell(KIT_DFF)
    if cell is None:
        raise ToolError(f"{KIT_DFF} not in the kit GDS")
    opt = db.SaveLayoutOptions()
    opt.select_cell(cell.cell_index())
    gds = work / f"{KIT_DFF}.gds"
    ly.write(str(gds), opt)
    sp = magic.extract(gds, KIT_DFF, work / "pex", parasitics=True)
    ports = {p.upper() for p in R.subckt_ports(sp, KIT_DFF)}
    if not {"D", "CLK", "Q", "VPWR", "VGND"} <= ports:
        raise ToolError(f"extracted {KIT_DFF}: ports {sorted(ports)} lack D/CLK/Q/VPWR/VGND")
    return sp


def kit_driver() -> Path:
    """The kit's inv_2 from its SPICE netlist, alone under the name <inv_2>__drv (simulated
    at run time from the kit; nothing of it goes into the repository)."""
    return renamed(pdk_file(KIT_SPICE), KIT_DRIVER, KIT_DRIVER + "__drv",
                   WORK / "netlists" / "driver.spice")


def energies(banks: dict[int, tuple[Path, str, dict]], group: int = CI_BITS,
             crosscheck: bool = True) -> dict:
    """Every energy figure of the report, each bench once (two benches at a time):
      clock   (D = 0), pins driven through inv_2: each bank (per bit = its total / nbits),
              RZ2DFF, our DFF, dfxtp_1 (kit SPICE, and extracted from the kit GDS), and
              `group` x RZ2DFF and `group` x dfxtp_1 (extracted) each on one clock driver;
      ideal   the same items of the clock bench with ideal sources on the pins plus an
              unloaded inv_2: the second bench of energy_crosscheck;
      act10   10 % data activity (D toggles in 2 of 20 cycles), pins driven through inv_2:
              the flops, the hand schematic of RZ2DFF and its per-block split copy."""
    from .signoff import extract
    rz = R._pex("RZ2DFF", "bank")
    dff = extract("DFF", parasitics=True, tag="bank")
    kit = pdk_file(KIT_SPICE)
    kitx = kit_dff_extracted()
    nd = WORK / "netlists"
    split, ports = split_supplies(R.FF_NETLIST, "kitedge_RZ2DFF", nd / "RZ2DFF_split.spice")
    # every flop under its own subckt name (one bench holds them all)
    net = {"rz": (rz, "kitedge_RZ2DFF"), "dff": (dff, "kitedge_DFF"), "kit": (kit, KIT_DFF),
           "kitx": (kitx, KIT_DFF), "rzsch": (R.FF_NETLIST, "kitedge_RZ2DFF"),
           "rzsplit": (split, "kitedge_RZ2DFF")}
    net = {k: (renamed(f, sub, f"{sub}__{k}", nd / f"{k}.spice"), f"{sub}__{k}")
           for k, (f, sub) in net.items()}
    it = {k: Item(k, net[k][1], net[k][0]) for k in net}
    it["rzsplit"].split = ports
    flops = [it[k] for k in ("rz", "dff", "kit", "kitx")]
    groups = [Item(f"rz_x{group}", net["rz"][1], net["rz"][0], group),
              Item(f"kitx_x{group}", net["kitx"][1], net["kitx"][0], group)]
    bank_items = [Item(f"bank{nb}", top, sp) for nb, (sp, top, _) in sorted(banks.items())]
    inc = [f for f, _ in net.values()] + [sp for sp, _, _ in banks.values()]
    drv = kit_driver()
    clock = [*bank_items, *flops, *groups]
    jobs = {"clock": (clock, {}),
            "act10": ([*flops, it["rzsch"], it["rzsplit"]], dict(cycles=20, warm=2, d_toggle=(5, 15)))}
    if crosscheck:
        jobs["ideal"] = ([*clock, Item("inv2", "", drv, 0)], dict(drive="ideal"))
    with ThreadPoolExecutor(2) as ex:
        futs = {k: ex.submit(run_energy, k, items, inc, driver=drv, **kw)
                for k, (items, kw) in jobs.items()}
        out = {k: f.result() for k, f in futs.items()}
    out["ports"] = ports
    out["banks"] = {nb: info for nb, (_, _, info) in banks.items()}
    out["group"] = group
    if crosscheck:
        out["cross"] = energy_crosscheck(out["clock"], out["ideal"])
    return out


def energy_crosscheck(pins: dict, ideal: dict, cond: R.Condition = ENERGY_COND) -> dict:
    """For each item of the inv_2-driven clock bench, the same figure from the second bench:
    the item's own supply with ideal sources on its pins, plus the clock driver's share:
    VDD x the charge the ideal clock source put into the pins on each rising edge (the
    charge a driver's pull-up takes from its supply to raise them) and the unloaded inv_2's
    own energy per cycle (D = 0: the data drivers sit still). {item: {'pins', 'predicted',
    'ratio', 'ok'}}, ok = agree within CROSS_TOL."""
    own = ideal["inv2"]["cell"]
    out = {}
    for n, r in pins.items():
        q = ideal[n]
        pred = q["cell"] + cond.vdd * q["q_rise_fc"] + own
        out[n] = {"pins": r["total"], "predicted": pred, "ideal_cell": q["cell"],
                  "drv_share": cond.vdd * q["q_rise_fc"] + own, "pin_fc": q["q_rise_fc"],
                  "ratio": r["total"] / pred, "ok": agree(r["total"], pred, CROSS_TOL)}
    return out


# ------------------------------------------------------------------ report

def row_drc(gds: Path, top: str, work: Path) -> dict[str, dict[str, int]]:
    """Magic drc(full) and the kit KLayout deck on a bank row (the sign-off helpers)."""
    import klayout.db as db
    from .signoff import drc_many
    ly = db.Layout()
    ly.read(str(gds))
    return drc_many(ly, [top], work)[top]


def _row_lines(info: dict, drc: dict | None) -> list[str]:
    n = info["nbits"]
    L = [f"- Row: {' | '.join(info['seq'])}, width {info['width']:.2f} um, height "
         f"{info['height']:.2f} um (cells without TAPs {info['area_cells']:.1f} um^2, row "
         f"{info['area_row']:.1f} um^2); extracted as a whole (Magic, parasitic C): "
         f"{info['devices']} devices ({info['dcgen']} + {n} x RZ2DFFS = "
         f"{info['expected_devices']} in the hand schematics).",
         f"- Wiring: DCGEN's DC pin to every RZ2DFFS DC pin and one CLK to every cell, on met2 "
         f"(a via stack on each li1 pin, one trunk per net along the row). Extraction: "
         + ("one CLK net and one DC net, each carrying every device terminal the hand "
            "schematics put on it." if not info["wiring"] else
            "WRONG: " + "; ".join(info["wiring"])),
         f"- Routed parasitic capacitance Magic extracts on the nets (wires only, devices "
         f"not included): DC {info['dc_cap_ff']:.2f} fF, CLK {info['clk_cap_ff']:.2f} fF."]
    if drc is not None:
        def cnt(d):
            return "clean" if not d else ", ".join(f"{k}: {v}" for k, v in sorted(d.items()))
        L.append(f"- DRC of the row: Magic drc(full) {cnt(drc['magic'])}; kit KLayout deck "
                 f"(sky130A_mr.drc, FEOL/BEOL/off-grid on) {cnt(drc['klayout'])}.")
    return L


def _sweep_table(b: dict) -> list[str]:
    L = ["| condition | CLK period (FO4-scaled), ns | bit | samples | DC width mean/sigma (ns) | "
         "DC 50 % rise mean (ns) | margin mean / sigma / min (ns) | margin / sigma | guarded "
         "window (ns) | guarded window, FO4 | late times inside | early | FALSE | late checked "
         "| MISSED | Q wrong |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for c, rs in b["mc"].items():
        f4 = b["fo4"][c]
        for i, r in enumerate(rs):
            st = r.stats
            if r.window_empty:
                win, wf = f"EMPTY ({R._t(st['late_lo'])} .. {R._t(st['late_hi'])})", "EMPTY"
            else:
                win = f"{st['late_lo']:.3f} .. {st['late_hi']:.3f}"
                wf = f"{(st['late_hi'] - st['late_lo']) / f4:.1f}"
            L.append(f"| {r.cond.label} | {r.clk.period:.3f} | {i} | {len(r.samples)} | "
                     f"{st['width']['mean']:.3f} / {st['width']['sigma']:.3f} | "
                     f"{st['dcr']['mean']:.3f} | {st['margin']['mean']:.3f} / "
                     f"{st['margin']['sigma']:.3f} / {st['margin']['min']:.3f} | "
                     f"{r.margin_sigmas:.1f} | {win} | {wf} | "
                     f"{', '.join(f'{t:g}' for t in st['late_inside']) or 'none'} | "
                     f"{r.counts['early']} | {r.false_errors} | {r.counts['late_checked']} | "
                     f"{r.missed_errors} | {r.counts['q_early_bad'] + r.counts['q_late_bad']} |")
    return L


def report(sweeps: dict[int, dict], en: dict | None, cmd: str, drcs: dict | None = None) -> str:
    from .kit_compare import our_width
    from ..template import H
    first = sweeps[min(sweeps)]["info"]
    L = [f"# Razor II bank: {first['dcgen']} + "
         + " / ".join(f"{nb}" for nb in sorted(sweeps)) + " x RZ2DFFS, each one extracted row", "",
         f"Command: `{cmd}`", "",
         "Generated by `kitedge/checks/razor_bank.py` (method in its docstring).", ""]
    for nb in sorted(sweeps):
        b = sweeps[nb]
        info = b["info"]
        tag = ("use case 2, the bank CI sweeps" if nb == CI_BITS else
               f"the designed fan-out of {info['dcgen']} (razor_bank.DCGEN_FANOUT)"
               if nb == DCGEN_FANOUT.get(info["dcgen"]) else "")
        L += [f"## {nb}-bit bank{': ' + tag if tag else ''}", "",
              *_row_lines(info, (drcs or {}).get(nb)), "",
              f"### Early/late sweep on every bit (razor_mc's events and guards; each condition "
              f"at its FO4-scaled clock, razor_mc.clock_for)", "", *_sweep_table(b), ""]
    if en:
        L += _energy_lines(en, our_width, H)
    return "\n".join(L) + "\n"


def _f(x: float) -> str:
    """fJ to one decimal, a rounded-away -0.0 shown as 0.0."""
    t = f"{x:.1f}"
    return "0.0" if t == "-0.0" else t


def _energy_lines(en: dict, our_width, H: float) -> list[str]:
    c, a = en["clock"], en["act10"]
    lab = ENERGY_COND.label
    kx = c["kitx"]["total"]
    g = en["group"]
    banks = " and ".join(f"{nb}-bit {c[f'bank{nb}']['total'] / nb / kx:.2f}x"
                         for nb in sorted(en["banks"]))
    L = ["## Energy at a glance (the goals of issue 19; shortfall.yaml)", "",
         f"- RZ2DFF at 10 % data activity against our DFF, pins driven through inv_2: "
         f"{a['rz']['total'] / a['dff']['total']:.2f}x (goal <= 1.3x).",
         f"- Bank clock energy per bit against {KIT_DFF} (Magic-extracted from the kit GDS), "
         f"pins driven through inv_2, routed DC and CLK nets: {banks} (goal <= 1x for "
         f"DCGEN with its designed fan-out of {DCGEN_FANOUT['DCGEN']}).", ""]
    L += [f"## Clock energy, pins driven through the kit's inv_2 ({lab}, no mismatch; D = 0, "
         f"CLK {R.PERIOD} ns, Q {R.LOAD_Q_FF} fF)", "",
         f"One bench. Every clock pin of an item is driven by one `{KIT_DRIVER}` (from the kit's "
         "SPICE netlist, simulated at run time), every data pin by its own; the drivers' inputs "
         "come from ideal sources. An item's energy = its own supply + its drivers' supplies "
         "(an ideal source on a pin gets back what it puts in, so it hides the driver's share). "
         "Banks: the extracted row with its routed CLK and DC nets, per bit = total / bits.", "",
         "| item | area per bit (um^2) | cell supply | CLK driver | D drivers | total fJ/cycle | "
         "per bit | per bit vs dfxtp_1 (extracted) |", "|---|---|---|---|---|---|---|---|"]

    def crow(label, area, e, k):
        L.append(f"| {label} | {area:.1f} | {_f(e['cell'])} | {_f(e['clk_drv'])} | "
                 f"{_f(e['d_drv'])} | {_f(e['total'])} | {_f(e['total'] / k)} | "
                 f"{e['total'] / k / kx:.2f}x |")
    rzw, dfw = our_width("RZ2DFF") * H, our_width("DFF") * H
    for nb, info in sorted(en["banks"].items()):
        crow(f"bank {info['dcgen']} + {nb} x RZ2DFFS (extracted row)", info["area_cells"] / nb,
             c[f"bank{nb}"], nb)
    crow(f"{g} x RZ2DFF (extracted), one clock driver", rzw, c[f"rz_x{g}"], g)
    crow(f"{g} x {KIT_DFF} (extracted from the kit GDS), one clock driver", KIT_DFF_AREA,
         c[f"kitx_x{g}"], g)
    crow("RZ2DFF (extracted)", rzw, c["rz"], 1)
    crow("kitedge DFF (extracted)", dfw, c["dff"], 1)
    crow(f"{KIT_DFF} (kit SPICE netlist, no parasitics)", KIT_DFF_AREA, c["kit"], 1)
    crow(f"{KIT_DFF} (Magic-extracted from the kit GDS, parasitic C)", KIT_DFF_AREA, c["kitx"], 1)
    if g in en["banks"]:
        bi = en["banks"][g]
        L += ["", f"### The {g}-bit bank against {g} x RZ2DFF and {g} x {KIT_DFF} (same bench)", "",
              "| | area, cells (um^2) | clock energy fJ/cycle | per bit | vs bank |",
              "|---|---|---|---|---|"]
        eb = c[f"bank{g}"]["total"]
        for label, area, e in ((f"bank {bi['dcgen']} + {g} x RZ2DFFS (row with its {bi['seq'].count('TAP')} "
                                f"TAPs: {bi['area_row']:.1f} um^2)", bi["area_cells"], eb),
                               (f"{g} x RZ2DFF", g * rzw, c[f"rz_x{g}"]["total"]),
                               (f"{g} x {KIT_DFF} (extracted)", g * KIT_DFF_AREA,
                                c[f"kitx_x{g}"]["total"])):
            L.append(f"| {label} | {area:.1f} | {e:.1f} | {e / g:.1f} | {e / eb:.2f}x |")
    if "cross" in en:
        L += ["", "### Second bench: the same figures from ideal sources plus the driver's share", "",
              "The same items with ideal sources straight on their pins (the bench used before "
              "issue 19), plus an unloaded inv_2 on its own supply. Predicted = the item's own "
              f"supply there + VDD x the charge the clock source puts into the clock pins on each "
              f"rising edge (what a driver's pull-up draws from its supply to raise them) + the "
              f"unloaded inv_2's own energy ({en['ideal']['inv2']['cell']:.2f} fJ/cycle). Agreement "
              f"asked: within {CROSS_TOL * 100:g} % (`energy_crosscheck`; leaving the driver out, as "
              f"the ideal-source bench did, misses by 15-40 %).", "",
              "| item | pins driven (fJ) | ideal sources: cell (fJ) | clock pin charge per rise (fC) | "
              "driver share (fJ) | predicted (fJ) | driven / predicted |",
              "|---|---|---|---|---|---|---|"]
        for n, x in en["cross"].items():
            L.append(f"| {n} | {x['pins']:.1f} | {x['ideal_cell']:.1f} | {x['pin_fc']:.2f} | "
                     f"{x['drv_share']:.1f} | {x['predicted']:.1f} | {x['ratio']:.3f}"
                     f"{'' if x['ok'] else ' OUTSIDE'} |")
    L += ["", f"## Energy per cycle at 10 % data activity ({lab}, no mismatch, pins driven through "
          f"inv_2)", "",
          f"D toggles in 2 of 20 cycles (early data, {0.2 * R.PERIOD:g} ns before the rise); "
          "CLK as above; one bench.", "",
          "| flop | cell supply | CLK driver | D driver | total fJ/cycle | RZ2DFF (extracted) / this |",
          "|---|---|---|---|---|---|"]
    for nm, lb in (("rz", "RZ2DFF (extracted)"), ("dff", "kitedge DFF (extracted)"),
                   ("kit", f"{KIT_DFF} (kit SPICE)"),
                   ("kitx", f"{KIT_DFF} (extracted from the kit GDS)"),
                   ("rzsch", "RZ2DFF (hand schematic, no parasitics)")):
        e = a[nm]
        L.append(f"| {lb} | {_f(e['cell'])} | {_f(e['clk_drv'])} | {_f(e['d_drv'])} | "
                 f"{_f(e['total'])} | {a['rz']['total'] / e['total']:.2f}x |")
    sp = a["rzsplit"]
    tot = sp["total"]
    L += ["", f"### RZ2DFF per block, 10 % activity ({lab}; HAND SCHEMATIC with one supply per "
          "block)", "",
          "The extraction is flat with most internal nets unnamed, so the split is made on a "
          "copy of the hand schematic (`split_supplies`, blocks from razor_mc.BLOCKS: each "
          "device's VPWR/VPB goes to the block of the net it drives; a net of the schematic in "
          "no block is an error). The energy charging a net counts in the block that drives "
          "it; the pins' drivers are rows of their own. The unsplit schematic in the same bench "
          f"checks the sum (within {SPLIT_TOL * 100:g} %); the extracted RZ2DFF's excess over "
          "the schematic is what the layout parasitics add (not split).", "",
          "| block | fJ/cycle | share |", "|---|---|---|"]
    inv = {f"_{p.lower()}": blk for blk, p in en["ports"].items()}
    inv["_rest"] = "left on VPWR/VPB (no block; expected 0)"
    for tag, e in sp["blocks"].items():
        L.append(f"| {inv[tag]} | {_f(e)} | {abs(e) / tot * 100:.0f} % |")
    L.append(f"| CLK driver (inv_2) | {sp['clk_drv']:.1f} | {sp['clk_drv'] / tot * 100:.0f} % |")
    L.append(f"| D driver (inv_2) | {sp['d_drv']:.1f} | {sp['d_drv'] / tot * 100:.0f} % |")
    L.append(f"| **sum** | {tot:.1f} | |")
    L.append(f"| unsplit hand schematic, same bench | {a['rzsch']['total']:.1f} | |")
    L.append(f"| extracted RZ2DFF, same bench (parasitics added) | {a['rz']['total']:.1f} | "
             f"+{a['rz']['total'] - a['rzsch']['total']:.1f} fJ over the schematic |")
    L += ["", "Paper: 28.5 % power overhead of a Razor II FF over a conventional FF at 10 % "
          "activity (0.13 um; its DC generator is shared, ours here is RZ2DFF with its own)."]
    return L


def main(argv=None) -> int:
    import argparse
    import sys
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--samples", type=int, default=20)
    ap.add_argument("--dcgen", default="DCGEN", help=f"one of {', '.join(DCGEN_FANOUT)}")
    ap.add_argument("--bits", type=int, nargs="+",
                    help=f"bank sizes (default {CI_BITS} and the DC generator's designed fan-out)")
    ap.add_argument("--conditions", nargs="+", default=list(BANK_CONDITIONS))
    ap.add_argument("--jobs", type=int, default=2, help="conditions simulated at a time")
    ap.add_argument("--no-energy", action="store_true")
    ap.add_argument("--report", type=Path)
    a = ap.parse_args(argv)
    bits = a.bits or sorted({CI_BITS, DCGEN_FANOUT[a.dcgen]})
    sweeps = {nb: run_bank(a.samples, tuple(a.conditions), a.dcgen, a.jobs, nb) for nb in bits}
    drcs = {nb: row_drc(b["info"]["gds"], b["top"], WORK / f"drc_{nb}") for nb, b in sweeps.items()}
    en = None
    if not a.no_energy:
        en = energies({nb: (b["netlist"], b["top"], b["info"]) for nb, b in sweeps.items()},
                      CI_BITS if CI_BITS in sweeps else min(sweeps))
    cmd = "python -m kitedge.checks.razor_bank " + " ".join(sys.argv[1:] if argv is None else argv)
    text = report(sweeps, en, cmd, drcs)
    print(text)
    if a.report:
        a.report.write_text(text)
    bad = [x for b in sweeps.values() for rs in b["mc"].values() for r in rs for x in R.verdict(r)]
    bad += [f"{nb}-bit bank wiring: {w}" for nb, b in sweeps.items() for w in b["info"]["wiring"]]
    bad += [f"{nb}-bit bank DRC: {d}" for nb, d in drcs.items() if d["magic"] or d["klayout"]]
    if en and "cross" in en:
        bad += [f"energy second bench: {n} {x['pins']:.1f} against {x['predicted']:.1f} fJ"
                for n, x in en["cross"].items() if not x["ok"]]
    for x in bad:
        print("FAIL:", x, file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    raise SystemExit(main())
