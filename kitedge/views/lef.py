"""LEF abstracts generated from the cell GDS (no hand-typed geometry).

    python -m kitedge.views.lef            write lib/kitedge.lef and lib/kitedge_site.lef
    python -m kitedge.views.lef --check    regenerate in memory, compare with the committed
                                           files, run the geometric check and OpenROAD read_lef

Every cell in CELLS is generated, written to GDS and read back; the LEF is made from
the shapes of that GDS, following the kit's sky130_fd_sc_hd.lef conventions:

* MACRO <kitedge_NAME>: CLASS CORE (TAP: CORE WELLTAP, FILL*: CORE SPACER,
  TIEHI/TIELO: CORE TIEHIGH/TIELOW), FOREIGN, ORIGIN 0 0, SIZE = prBoundary,
  SYMMETRY X Y, SITE <template.yaml site_name>.
* PINs in name order (as the kit). A pin is every text on a label layer that sits on
  that layer's pin shape (x/16): a text without a pin shape only names an internal
  node (the Razor cells' N, NB, X2, X3) and is not a pin. Its geometry
  is the whole merged conductor polygon under the text (li1 67/5 -> li1 67/20,
  met1 68/5 -> met1 68/20); body pins take their pin shape (VPB: 64/16 under the
  64/5 text -> LAYER nwell; VNB: 122/16 under the 64/59 text -> LAYER pwell).
  DIRECTION from verilog/<NAME>.v; VPWR/VGND (met1 rails) are INOUT, USE POWER/GROUND,
  SHAPE ABUTMENT; VPB/VNB are INOUT bulk pins USE POWER/GROUND, as the kit writes them.
  A body pin the Verilog model does not list (the TAP model has VPWR/VGND only) is
  still written, since the layout labels it.
* OBS: every other merged li1 / met1 / met2 polygon (li1 rails included, as the kit).
* Shapes: RECT where the polygon is a box, POLYGON otherwise; all on the 0.005 um grid.

The committed lib/kitedge.lef must be regenerated whenever a cell changes or is added
(tests/test_lef.py compares it with the regenerated text).
"""
from __future__ import annotations

import argparse
import difflib
import os
import re
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import proc
from ..cells import CELLS, PREFIX, build, ports
from ..rules import RULES
from ..template import H, SITE, T
from ..tools import REPO, cli, pdk_file, tool

LIB = REPO / "lib"
CELL_LEF = LIB / "kitedge.lef"
SITE_LEF = LIB / "kitedge_site.lef"
TECH_LEF = "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
SITE_NAME = T("site_name")
GRID_DBU = 5                     # 0.005 um manufacturing grid, layout dbu 0.001
DBU = 0.001

# LEF layer -> (label layer, conductor layer whose merged polygon under the label is the
# pin, pin-shape layer). Body pins use their pin shape as the conductor.
PIN_LAYERS = {
    "li1":   ("li1_label", "li1", "li1_pin"),
    "met1":  ("met1_label", "met1", "met1_pin"),
    "met2":  ("met2_label", "met2", "met2_pin"),
    "nwell": ("nwell_label", "nwell_pin", "nwell_pin"),
    "pwell": ("pwell_label", "pwell_pin", "pwell_pin"),
}
OBS_LAYERS = ("li1", "met1", "met2")      # routing layers; what is not a pin is an obstruction
POWER = {"VPWR", "VPB"}
GROUND = {"VGND", "VNB"}
RAILS = {"VPWR", "VGND"}


class LefError(RuntimeError):
    pass


# ------------------------------------------------------------------ layout access
def cell_gds(name: str, workdir: Path) -> Path:
    """Generate cell `name`, write it to GDS in `workdir`; the LEF is read from this file."""
    ly = db.Layout()
    ly.dbu = DBU
    build(name, ly)
    p = Path(workdir) / f"{name}.gds"
    ly.write(str(p))
    return p


_KEEP: list[db.Layout] = []     # the layouts of the cells read last (a Cell dies with its Layout)


def read_cell(gds: Path, name: str) -> db.Cell:
    ly = db.Layout()
    _KEEP[:] = [ly]
    ly.read(str(gds))
    if abs(ly.dbu - DBU) > 1e-12:
        raise LefError(f"{gds}: dbu {ly.dbu}, expected {DBU}")
    c = ly.cell(PREFIX + name)
    if c is None:
        raise LefError(f"{gds}: no cell {PREFIX + name}")
    return c


def _li(cell: db.Cell, name: str) -> int | None:
    ln, dt = RULES.layer(name)
    return cell.layout().find_layer(ln, dt)


def region(cell: db.Cell, name: str) -> db.Region:
    li = _li(cell, name)
    if li is None:
        return db.Region()
    r = db.Region(cell.begin_shapes_rec(li))
    r.flatten()
    return r.merged()


def texts(cell: db.Cell, name: str) -> list[tuple[str, db.Point]]:
    """(text, position in dbu) of every text on layer `name`, hierarchy flattened."""
    li = _li(cell, name)
    out = []
    if li is None:
        return out
    it = cell.begin_shapes_rec(li)
    while not it.at_end():
        s = it.shape()
        if s.is_text():
            t = s.text.transformed(it.trans())
            out.append((t.string, t.trans.disp.to_p()))
        it.next()
    return out


def prboundary(cell: db.Cell) -> db.Box:
    r = region(cell, "prboundary")
    if r.count() != 1 or not r[0].is_box():
        raise LefError(f"{cell.name}: the prBoundary is not one rectangle")
    return r.bbox()


def under(reg: db.Region, p: db.Point) -> list[db.Polygon]:
    return [q for q in reg.each() if q.inside(p)]


# ------------------------------------------------------------------ Verilog directions
def verilog_ports(name: str) -> dict[str, str]:
    """Port -> input/output/inout from the module header of verilog/<name>.v
    (kitedge.cells.ports, where the layout's port order comes from)."""
    try:
        return ports.verilog_ports(name)
    except ports.PortError as e:
        raise LefError(str(e)) from None


# ------------------------------------------------------------------ generation
def macro_class(name: str) -> str:
    if name.startswith("TAP"):
        return "CORE WELLTAP"
    if name.startswith("FILL"):
        return "CORE SPACER"
    if name == "TIEHI":
        return "CORE TIEHIGH"
    if name == "TIELO":
        return "CORE TIELOW"
    return "CORE"


def _um(v: int) -> str:
    if v % GRID_DBU:
        raise LefError(f"coordinate {v * DBU:.3f} um is off the 0.005 um grid")
    return f"{v * DBU:.3f}"


def _key(p: db.Polygon):
    b = p.bbox()
    return (-b.top, b.left, -b.bottom, b.right)


def shape_lines(polys, indent: str) -> list[str]:
    out = []
    for p in sorted(polys, key=_key):
        if p.is_box():
            b = p.bbox()
            out.append(f"{indent}RECT {_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)} ;")
        else:
            pts = " ".join(f"{_um(q.x)} {_um(q.y)}" for q in p.each_point_hull())
            out.append(f"{indent}POLYGON {pts} ;")
    return out


@dataclass
class Pin:
    name: str
    shapes: dict[str, list[db.Polygon]] = field(default_factory=dict)   # LEF layer -> polygons


def pin_texts(cell: db.Cell, lef_layer: str) -> list[tuple[str, db.Point]]:
    """Texts on the label layer of `lef_layer` that lie on its pin shape (x/16)."""
    lab, _, pin_layer = PIN_LAYERS[lef_layer]
    pins = region(cell, pin_layer)
    return [(n, p) for n, p in texts(cell, lab) if any(q.inside(p) for q in pins.each())]


def layout_pins(cell: db.Cell) -> dict[str, Pin]:
    """Every labelled pin of the layout with its conductor polygons per LEF layer."""
    pins: dict[str, Pin] = {}
    owner: dict[tuple[str, int], str] = {}
    for lay, (lab, cond, _) in PIN_LAYERS.items():
        reg = region(cell, cond)
        polys = list(reg.each())
        for net, p in pin_texts(cell, lay):
            hit = [i for i, q in enumerate(polys) if q.inside(p)]
            if not hit:
                raise LefError(f"{cell.name}: label {net} on {lab} at "
                               f"({p.x * DBU:.3f}, {p.y * DBU:.3f}) lies on no {cond} shape")
            pin = pins.setdefault(net, Pin(net))
            for i in hit:
                other = owner.setdefault((lay, i), net)
                if other != net:
                    raise LefError(f"{cell.name}: one {cond} shape carries labels {other} and {net}")
                lst = pin.shapes.setdefault(lay, [])
                if polys[i] not in lst:
                    lst.append(polys[i])
    return pins


def macro(cell: db.Cell, name: str) -> str:
    bb = prboundary(cell)
    if bb.left != 0 or bb.bottom != 0:
        raise LefError(f"{cell.name}: prBoundary does not start at the origin")
    ports = verilog_ports(name)
    pins = layout_pins(cell)
    missing = [p for p in ports if p not in pins]
    if missing:
        raise LefError(f"{cell.name}: Verilog ports {missing} have no label in the layout")
    out = [f"MACRO {cell.name}",
           f"  CLASS {macro_class(name)} ;",
           f"  FOREIGN {cell.name} ;",
           "  ORIGIN 0.000 0.000 ;",
           f"  SIZE {_um(bb.width())} BY {_um(bb.height())} ;",
           "  SYMMETRY X Y ;",
           f"  SITE {SITE_NAME} ;"]
    used: dict[str, list[db.Polygon]] = {}
    for net in sorted(pins):
        pin = pins[net]
        power = net in POWER | GROUND
        if net in ports:
            d = ports[net].upper()
        elif power:
            d = "INOUT"
        else:
            raise LefError(f"{cell.name}: labelled pin {net} is not a port of verilog/{name}.v")
        if power and d != "INOUT":
            raise LefError(f"{cell.name}: power pin {net} is {d} in the Verilog model")
        use = "POWER" if net in POWER else "GROUND" if net in GROUND else "SIGNAL"
        out += [f"  PIN {net}", f"    DIRECTION {d} ;", f"    USE {use} ;"]
        if net in RAILS:
            out.append("    SHAPE ABUTMENT ;")
        out.append("    PORT")
        for lay in PIN_LAYERS:
            if lay in pin.shapes:
                out.append(f"      LAYER {lay} ;")
                out += shape_lines(pin.shapes[lay], "        ")
                used.setdefault(lay, []).extend(pin.shapes[lay])
        out += ["    END", f"  END {net}"]
    obs = []
    for lay in OBS_LAYERS:
        rest = [p for p in region(cell, PIN_LAYERS[lay][1]).each() if p not in used.get(lay, [])]
        if rest:
            obs.append(f"      LAYER {lay} ;")
            obs += shape_lines(rest, "        ")
    if obs:
        out += ["  OBS"] + obs + ["  END"]
    out.append(f"END {cell.name}")
    return "\n".join(out) + "\n"


HEADER = """\
# Kitedge standard cells: LEF abstracts generated from the cell GDS by
# `python -m kitedge.views.lef`. Do not edit: regenerate.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
"""


def site_lef() -> str:
    return (f"# Kitedge row site ({T('tracks')} tracks), from kitedge/template/template.yaml.\n"
            f"VERSION 5.7 ;\n"
            f"SITE {SITE_NAME}\n"
            f"  SYMMETRY Y ;\n"
            f"  CLASS CORE ;\n"
            f"  SIZE {SITE:.2f} BY {H:.2f} ;\n"
            f"END {SITE_NAME}\n"
            f"END LIBRARY\n")


def cell_lef(names=None, workdir: Path | None = None) -> str:
    names = sorted(CELLS) if names is None else list(names)
    with tempfile.TemporaryDirectory(prefix="kitedge_lef_") as td:
        wd = Path(workdir or td)
        parts = [HEADER]
        for n in names:
            parts.append("\n" + macro(read_cell(cell_gds(n, wd), n), n))
    return "".join(parts) + "\nEND LIBRARY\n"


def write(names=None) -> list[Path]:
    LIB.mkdir(exist_ok=True)
    out = []
    for p, text in ((SITE_LEF, site_lef()), (CELL_LEF, cell_lef(names))):
        tmp = p.with_name(f".{p.name}.tmp")
        tmp.write_text(text)
        os.replace(tmp, p)
        out.append(p)
    return out


# ------------------------------------------------------------------ LEF reading (for the checks)
@dataclass
class LefMacro:
    name: str
    cls: str = ""
    site: str = ""
    origin: tuple = ()
    size: tuple = ()
    pins: dict = field(default_factory=dict)   # pin -> {"direction", "use", "shapes": [(layer, [(x,y) um])]}
    obs: list = field(default_factory=list)    # [(layer, [(x, y)])]


def parse_lef(text: str) -> dict[str, LefMacro]:
    """The MACRO part of a LEF (enough of it for the checks below)."""
    toks = re.sub(r"#[^\n]*", "", text).replace(";", " ; ").split()
    i, macros = 0, {}

    def stmt():
        nonlocal i
        j = toks.index(";", i)
        s = toks[i:j]
        i = j + 1
        return s

    def shapes(dst):
        nonlocal i
        layer = None
        while toks[i] != "END":
            s = stmt()
            if s[0] == "LAYER":
                layer = s[1]
            elif s[0] == "RECT":
                x0, y0, x1, y1 = map(float, s[1:5])
                dst.append((layer, [(x0, y0), (x1, y0), (x1, y1), (x0, y1)]))
            elif s[0] == "POLYGON":
                v = list(map(float, s[1:]))
                dst.append((layer, list(zip(v[0::2], v[1::2]))))
            else:
                raise LefError(f"LEF: unexpected '{' '.join(s)}' in a shape list")
        i += 1    # END

    while i < len(toks):
        if toks[i] != "MACRO":
            i += 1
            continue
        m = LefMacro(toks[i + 1])
        i += 2
        while not (toks[i] == "END" and toks[i + 1] == m.name):
            t = toks[i]
            if t == "PIN":
                pn = toks[i + 1]
                i += 2
                pin = {"direction": None, "use": None, "shapes": []}
                while not (toks[i] == "END" and toks[i + 1] == pn):
                    if toks[i] == "PORT":
                        i += 1
                        shapes(pin["shapes"])
                    else:
                        s = stmt()
                        if s[0] in ("DIRECTION", "USE"):
                            pin[s[0].lower()] = s[1]
                i += 2
                m.pins[pn] = pin
            elif t == "OBS":
                i += 1
                shapes(m.obs)
            else:
                s = stmt()
                if s[0] == "CLASS":
                    m.cls = " ".join(s[1:])
                elif s[0] == "SITE":
                    m.site = s[1]
                elif s[0] == "ORIGIN":
                    m.origin = tuple(map(float, s[1:3]))
                elif s[0] == "SIZE":
                    m.size = (float(s[1]), float(s[3]))
        i += 2
        macros[m.name] = m
    return macros


def _reg(shapes, layer) -> db.Region:
    r = db.Region()
    for lay, pts in shapes:
        if lay == layer:
            r.insert(db.Polygon([db.Point(round(x / DBU), round(y / DBU)) for x, y in pts]))
    return r.merged()


def _where(r: db.Region) -> str:
    b = r.bbox()
    return f"{r.area() * DBU * DBU:.4f} um2 within ({b.left * DBU:.3f} {b.bottom * DBU:.3f} {b.right * DBU:.3f} {b.top * DBU:.3f})"


# ------------------------------------------------------------------ checks
def check_geometry(lef_text: str, names=None, workdir: Path | None = None) -> list[str]:
    """Problems of `lef_text` against the cell layouts (empty list = pass):
    every PIN shape lies on the layout shapes carrying that pin's label; each labelled
    pin shape (x/16) is covered by its LEF pin; every labelled layout pin is a LEF PIN and
    vice versa; directions match the Verilog model; SIZE equals the prBoundary; every
    li1/met1 shape of the layout is in the LEF (pin or OBS); coordinates on the grid."""
    macros = parse_lef(lef_text)
    names = sorted(CELLS) if names is None else list(names)
    bad = []
    for m in macros:
        if m.removeprefix(PREFIX) not in CELLS or not m.startswith(PREFIX):
            bad.append(f"{m}: MACRO of no library cell")
    with tempfile.TemporaryDirectory(prefix="kitedge_lefck_") as td:
        for n in names:
            cname = PREFIX + n
            m = macros.get(cname)
            if m is None:
                bad.append(f"{cname}: no MACRO in the LEF")
                continue
            cell = read_cell(cell_gds(n, Path(workdir or td)), n)
            bb = prboundary(cell)
            size = (round(bb.width() * DBU, 3), round(bb.height() * DBU, 3))
            if m.size != size or m.origin != (0.0, 0.0) or (bb.left, bb.bottom) != (0, 0):
                bad.append(f"{cname}: SIZE {m.size} ORIGIN {m.origin}, prBoundary {bb}")
            if m.site != SITE_NAME:
                bad.append(f"{cname}: SITE {m.site}, expected {SITE_NAME}")
            if m.cls != macro_class(n):
                bad.append(f"{cname}: CLASS {m.cls}, expected {macro_class(n)}")
            allshapes = [s for p in m.pins.values() for s in p["shapes"]] + m.obs
            for lay, pts in allshapes:
                for x, y in pts:
                    if round(x / DBU) % GRID_DBU or round(y / DBU) % GRID_DBU:
                        bad.append(f"{cname}: {lay} point ({x}, {y}) off the 0.005 um grid")
            # labels of the layout, per LEF layer
            labelled: dict[str, dict[str, list[db.Point]]] = {}
            for lay in PIN_LAYERS:
                for net, p in pin_texts(cell, lay):
                    labelled.setdefault(net, {}).setdefault(lay, []).append(p)
            for net in labelled:
                if net not in m.pins:
                    bad.append(f"{cname}: layout pin {net} missing from the LEF")
            for net in m.pins:
                if net not in labelled:
                    bad.append(f"{cname}: LEF PIN {net} has no label in the layout")
            ports = verilog_ports(n)
            for net, pin in m.pins.items():
                want = ports.get(net, "inout" if net in POWER | GROUND else None)
                if want is None or (pin["direction"] or "").lower() != want:
                    bad.append(f"{cname}: PIN {net} DIRECTION {pin['direction']}, Verilog: {want}")
                if net in POWER | GROUND and pin["use"] != ("POWER" if net in POWER else "GROUND"):
                    bad.append(f"{cname}: PIN {net} USE {pin['use']}")
                layers = {lay for lay, _ in pin["shapes"]}
                if not layers:
                    bad.append(f"{cname}: PIN {net} has no shapes")
                for lay in layers:
                    if lay not in PIN_LAYERS:
                        bad.append(f"{cname}: PIN {net} on layer {lay}, no pin layer of the kit")
                        continue
                    lab, cond, pinl = PIN_LAYERS[lay]
                    pts = labelled.get(net, {}).get(lay, [])
                    mine = db.Region()
                    for q in region(cell, cond).each():
                        if any(q.inside(p) for p in pts):
                            mine.insert(q)
                    lefr = _reg(pin["shapes"], lay)
                    off = lefr - mine
                    if not off.is_empty():
                        bad.append(f"{cname}: PIN {net} {lay}: {_where(off)} not on the "
                                   f"layout {cond} shape labelled {net}")
                    pr = db.Region([q for q in region(cell, pinl).each() if any(q.inside(p) for p in pts)])
                    miss = pr - lefr
                    if not miss.is_empty():
                        bad.append(f"{cname}: PIN {net} {lay}: labelled pin shape {_where(miss)} "
                                   f"not covered by the LEF pin")
            for lay in OBS_LAYERS:
                lefall = _reg(allshapes, lay)
                miss = region(cell, PIN_LAYERS[lay][1]) - lefall
                if not miss.is_empty():
                    bad.append(f"{cname}: layout {lay} {_where(miss)} is in neither PIN nor OBS")
    return bad


def check_openroad(cell_lef_path: Path = CELL_LEF, site_lef_path: Path = SITE_LEF,
                   workdir: Path | None = None) -> tuple[list[str], dict[str, tuple[int, int]]]:
    """OpenROAD read_lef of the kit tech LEF, our site LEF and cell LEF.
    Returns (error/warning lines, master -> (width, height) in DB units as OpenROAD read them)."""
    tech = pdk_file(TECH_LEF)
    with tempfile.TemporaryDirectory(prefix="kitedge_or_") as td:
        tcl = Path(workdir or td) / "read_lef.tcl"
        tcl.write_text(
            f"read_lef {tech}\nread_lef {Path(site_lef_path).resolve()}\n"
            f"read_lef {Path(cell_lef_path).resolve()}\n"
            "foreach lib [[ord::get_db] getLibs] {\n"
            "  foreach m [$lib getMasters] {\n"
            "    puts \"MASTER [$m getName] [$m getWidth] [$m getHeight] [[$m getSite] getName] [llength [$m getMTerms]]\"\n"
            "  }\n}\n")
        cp = proc.run([tool("openroad"), "-no_init", "-no_splash", "-exit", str(tcl)], where=tcl.parent)
    out = cp.stdout + cp.stderr
    errs = [l for l in out.splitlines() if re.search(r"\[(ERROR|WARNING)|\berror\b", l, re.I)]
    if cp.returncode:
        errs.append(f"openroad exit code {cp.returncode}")
    masters = {}
    for l in out.splitlines():
        if l.startswith("MASTER "):
            _, n, w, h, *_ = l.split()
            masters[n] = (int(w), int(h))
    return errs, masters


def check(names=None) -> list[str]:
    """All checks of the committed files; empty list = pass."""
    bad = []
    for p, want in ((SITE_LEF, site_lef()), (CELL_LEF, cell_lef(names))):
        have = p.read_text() if p.exists() else ""
        if have != want:
            diff = list(difflib.unified_diff(have.splitlines(), want.splitlines(),
                                             f"committed {p.name}", "regenerated", lineterm="", n=1))
            bad.append(f"{p.relative_to(REPO)} differs from the regenerated LEF "
                       f"(run python -m kitedge.views.lef):\n" + "\n".join(diff[:40]))
    if CELL_LEF.exists():
        bad += check_geometry(CELL_LEF.read_text(), names)
        errs, masters = check_openroad()
        bad += [f"openroad: {e}" for e in errs]
        for n in (sorted(CELLS) if names is None else names):
            if PREFIX + n not in masters:
                bad.append(f"openroad: no master {PREFIX + n} after read_lef")
    return bad


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--check", action="store_true", help="verify the committed files instead of writing")
    a = ap.parse_args(argv)
    if a.check:
        bad = check()
        for b in bad:
            print(b, file=sys.stderr)
        print(f"LEF check: {'FAIL' if bad else 'pass'} ({len(CELLS)} cells)")
        return 1 if bad else 0
    for p in write():
        print(f"wrote {p.relative_to(REPO)}")
    return 0


if __name__ == "__main__":
    cli(main)
