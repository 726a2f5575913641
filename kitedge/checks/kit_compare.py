"""Our cells against their nearest sky130_fd_sc_hd cell -> reports/kit_compare.md.

    python -m kitedge.checks.kit_compare [-o PATH] [-j N] [--cells C ...] [--corners K ...]

Two kinds of figures, kept apart in the report:

SAME BENCH (the figures to judge by). The kit's Liberty is not a same-bench reference
(issue 12: at ss_100C_1v60 its dfxtp_1 CLK->Q is about twice what its own netlist gives
with the installed models), so both cells are simulated here, in one bench:
  netlists      ours: the Magic extraction with parasitics of the freshly built cell
                (signoff.extract, tag "compare"); kit: its cell cut at run time from the
                kit GDS ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds,
                read in place; the one-cell copy lives under build/) and extracted by the
                same kitedge.checks.magic.extract with parasitics. Each is wrapped in a
                subckt with our pin names (PAIRS gives the kit's where they differ), so
                one bench drives both.
  corners       every lib/kitedge_<corner>.lib (spec.lib_corners): the kit's model
                section, temperature and supply of that name, for ours and kit alike.
  benches       the characterization's own (kitedge.charz), one ngspice session per
                (cell, netlist, corner):
                key arc     comb: first input -> output, worst over the side-input states
                            (comb.arc_tables on a 1x1 table); latch/ff: clock -> Q
                            (seq.edge_q). Delay 50-50 %, transition 20-80 %, at
                            SLEW_NS input slew and LOAD_PF load.
                input cap   of the key arc's input pin, (rise + fall) / 2 as Liberty writes it.
                energy      comb: supply energy of one output rise and fall at that point,
                            the load's C V^2 included; latch/ff: clock energy per cycle with
                            D constant and Q loaded (seq.clock_energy), as the clock pin's
                            internal power is characterized.
                leakage     per input state: comb.leakage (DC operating point per state),
                            seq.state_leakage (stored state held 2 us, Q checked); the
                            average over the states is the cell's figure.
  flavour what-if
                our extraction again with the other pull-up flavour (every
                sky130_fd_pr__pfet_01v8 renamed sky130_fd_pr__pfet_01v8_hvt; in a cell
                already all hvt, the reverse), same geometry and parasitics: the leakage
                and key-arc delay of the cell with svt and with hvt pull-ups, and the
                toggle interval at which leakage energy equals the switching (or clock)
                energy. This is the measurement behind where the library uses hvt (README).
  aim           issue 12: key-arc delay at equal drive <= DELAY_AIM x the kit's on this
                bench, rise and fall, at tt_025C_1v80 and ss_100C_1v60 (shortfall rows
                key-arc-delay-same-bench-tt / -ss). DLYBUF is reported but not held to it:
                a delay cell's delay is its function (NOT_SPEED_CELLS).

LIBERTY AGAINST LIBERTY (kept for reference, labelled so): area, FET count, key-arc delay
and transition, input cap, leakage and clock-pin internal energy read from our
lib/kitedge_<corner>.lib and the kit's sky130_fd_sc_hd__<corner>.lib (where the kit has
that corner) by one reader and the same bilinear interpolation at SLEW_NS / LOAD_PF
(linear extrapolation past a table edge; the worst timing group when a pin has several).
Width: ours from the prBoundary of the built cell, kit from its LEF SIZE; FETs: ours in the
extraction, kit in its SPICE subckt. Area aim (stated by the project): <= AREA_AIM x kit.
"""
from __future__ import annotations

import argparse
import bisect
import math
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from .. import spice
from ..charz import comb, seq
from ..charz.ngspice import Session
from ..charz.spec import CELLS as SPEC, LIB_DIR, LibertyError, conditions, lib_corners, liberty_braces
from ..rules import RULES
from ..tools import BUILD, REPO, ToolError, cli, pdk_dir, pdk_file
from .extracted import subckt_devices, subckt_ports

KIT = "sky130_fd_sc_hd__"
KIT_LIB = "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
KIT_SPICE = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_LEF = "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
KIT_GDS = "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
OURS_LIB_DIR = LIB_DIR               # kitedge_<corner>.lib
TT, SS = "tt_025C_1v80", "ss_100C_1v60"
AIM_CORNERS = (TT, SS)              # the corners issue 12 names for the delay aim
SLEW_NS = 0.1
LOAD_PF = 0.005
OUT = REPO / "reports" / "kit_compare.md"
WORK = BUILD / "kit_compare"
ROW_H = 4.08
AREA_AIM = 1.00
DELAY_AIM = 1.00
SUPPLIES = ["VPWR", "VGND", "VPB", "VNB"]
PFET, PFET_HVT = "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"

# Our cell -> (the kit cell at equal drive, {our pin: kit pin} where the names differ).
# A new cell is compared once it has a row here.
PAIRS: dict[str, tuple[str, dict[str, str]]] = {
    "INV_X1": ("inv_1", {}),
    "INV_X2": ("inv_2", {}),
    "INV_X4": ("inv_4", {}),
    "BUF_X2": ("buf_2", {}),
    "DLYBUF": ("dlygate4sd3_1", {}),
    "TIEHI": ("conb_1", {}),
    "TIELO": ("conb_1", {}),
    "TAP": ("tapvpwrvgnd_1", {}),
    "FILL1": ("fill_1", {}),
    "FILL2": ("fill_2", {}),
    "FILL4": ("fill_4", {}),
    "NAND2": ("nand2_1", {}),
    "NOR2": ("nor2_1", {}),
    "XOR2": ("xor2_1", {"Y": "X"}),
    "OR4": ("or4_1", {}),
    "LATCHP": ("dlxtp_1", {"G": "GATE"}),
    "LATCHN": ("dlxtn_1", {"GN": "GATE_N"}),
    "DFF": ("dfxtp_1", {}),
    "ERRSYNC": ("dfxtp_1", {"ERR_IN": "D", "ERR_OUT": "Q"}),   # a DFF with the error's pin names
}
# reported on the same bench but not held to the delay aim
NOT_SPEED_CELLS = {"DLYBUF": "a delay cell: its delay is its function, shorter is not better"}
SIDES = ("ours", "kit", "flip")      # our extraction, the kit's, ours with the other pull-up flavour
TIMING_KEYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def key_arc(cell: str) -> tuple[str, str] | None:
    """(input, output) of the key arc in our pin names, as resim checks it: comb first
    input -> output, latch/ff clock -> Q; None for cells without one."""
    c = SPEC[cell]
    if c.kind == "comb":
        return c.inputs[0], next(iter(c.outputs))
    if c.kind in ("latch", "ff"):
        return c.clock, c.q
    return None


def kit_pin(cell: str, pin: str) -> str:
    return PAIRS[cell][1].get(pin, pin)


def simulated(cell: str) -> bool:
    """Cells with devices to put on the bench (not TAP/FILL)."""
    return SPEC[cell].kind in ("comb", "tie", "latch", "ff")


def corners(lib_dir: Path = OURS_LIB_DIR) -> list[str]:
    """Every corner with our Liberty in lib_dir, tt_025C_1v80 first."""
    ks = list(lib_corners(lib_dir))
    return sorted(ks, key=lambda k: (k != TT, k != SS, ks.index(k)))


# ------------------------------------------------------------------ Liberty reading
@dataclass
class Group:
    name: str
    args: list[str]
    attrs: dict[str, list] = field(default_factory=dict)   # simple and complex attributes
    groups: list["Group"] = field(default_factory=list)

    def attr(self, key: str, default=None):
        v = self.attrs.get(key)
        return v[0] if v else default

    def sub(self, name: str, arg: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.name == name and (arg is None or (g.args and g.args[0] == arg))]


_TOK = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\r?\n|"(?:[^"\\]|\\.)*"|[(){};:,]|[^\s(){};:,"]+', re.S)
_PUNCT = set("(){};:,")


def _tokens(text: str, src: str) -> tuple[list[str], list[bool], list[int]]:
    """(tokens, punctuation?, line of each) of Liberty text: strings lose their quotes (a
    quoted "(" is a value, not punctuation); comments and line continuations go. A
    character no token takes (an unterminated string) is a LibertyError naming its line."""
    toks: list[str] = []
    punct: list[bool] = []
    lines: list[int] = []
    pos, line = 0, 1
    for m in _TOK.finditer(text):
        if m.start() != pos:
            break
        t = m.group(0)
        if not (t[0].isspace() or t.startswith("/*") or t.startswith("//") or t[0] == "\\"):
            toks.append(t[1:-1] if t[0] == '"' else t)
            punct.append(t in _PUNCT)
            lines.append(line)
        line += t.count("\n")
        pos = m.end()
    if pos != len(text):
        raise LibertyError(f"{src}:{line}: cannot read {text[pos:pos + 40]!r} (an unterminated "
                           f"string?)")
    return toks, punct, lines


def parse(text: str, src: str = "Liberty text") -> list[Group]:
    """Parse Liberty text into its top-level groups (a small, complete-enough reader).
    Anything that is not a simple attribute `name : value`, a complex attribute
    `name (args)` or a group `name (args) { ... }` - a missing value, a stray brace, a
    group left open at the end (a cut file) - is a LibertyError naming `src` and the line."""
    toks, punct, lines = _tokens(text, src)
    pos = 0

    def at(k: int) -> str:
        return f"{src}:{lines[min(k, len(lines) - 1)]}" if lines else src

    def tok(k: int) -> str:
        if k >= len(toks):
            raise LibertyError(f"{at(k)}: the text ends inside an attribute or group (a cut "
                               f"file?)")
        return toks[k]

    def block(end: bool) -> tuple[dict, list]:
        nonlocal pos
        attrs: dict[str, list] = {}
        groups: list[Group] = []
        while pos < len(toks):
            t = toks[pos]
            if punct[pos] and t == "}":
                if not end:
                    raise LibertyError(f"{at(pos)}: '}}' closes no group (unbalanced braces)")
                pos += 1
                return attrs, groups
            if punct[pos] and t == ";":
                pos += 1
                continue
            if punct[pos]:
                raise LibertyError(f"{at(pos)}: {t!r} where an attribute or group name belongs")
            name = t
            pos += 1
            sep = tok(pos)
            if punct[pos] and sep == ":":               # simple attribute
                val = tok(pos + 1)
                if punct[pos + 1]:
                    raise LibertyError(f"{at(pos)}: attribute {name} has no value ({val!r})")
                pos += 2
                attrs.setdefault(name, []).append(val)
            elif punct[pos] and sep == "(":             # complex attribute or group
                pos += 1
                args = []
                while not (tok(pos) == ")" and punct[pos]):
                    if punct[pos] and toks[pos] != ",":
                        raise LibertyError(f"{at(pos)}: {toks[pos]!r} inside the arguments of "
                                           f"{name} (an unclosed '('?)")
                    if not punct[pos]:
                        args.append(toks[pos])
                    pos += 1
                pos += 1
                if pos < len(toks) and punct[pos] and toks[pos] == "{":
                    pos += 1
                    a, g = block(True)
                    groups.append(Group(name, args, a, g))
                else:
                    attrs.setdefault(name, []).append(args)
            else:
                raise LibertyError(f"{at(pos)}: {name} followed by {sep!r}, not ':' or '('")
        if end:
            raise LibertyError(f"{src}: the text ends inside a group (unbalanced braces or a "
                               f"cut file)")
        return attrs, groups

    return block(False)[1]


def _line(text: str, i: int) -> int:
    return text.count("\n", 0, i) + 1


def _header_and_cells(text: str, cells: list[str], src: str = "Liberty text"
                      ) -> tuple[str, dict[str, str]]:
    """Library header (up to the first cell) and the text of each requested cell.

    Cells are located by regex and cut by brace matching, so a 12 MB kit Liberty is not
    parsed as a whole. A cell asked for and absent, or defined twice, is a LibertyError."""
    first = re.search(r'^\s*cell\s*\(', text, re.M)
    head = text[:first.start()] + "}" if first else text
    found, missing = {}, []
    for c in cells:
        ms = list(re.finditer(r'^\s*cell\s*\(\s*"?' + re.escape(c) + r'"?\s*\)\s*\{', text, re.M))
        if not ms:
            missing.append(c)
            continue
        if len(ms) > 1:
            raise LibertyError(f"{src}: cell {c} defined {len(ms)} times (lines "
                               f"{', '.join(str(_line(text, m.start())) for m in ms)})")
        m = ms[0]
        depth, i = 0, m.end() - 1
        while True:
            if i >= len(text):
                raise LibertyError(f"{src}:{_line(text, m.start())}: cell {c} is never closed")
            ch = text[i]
            if ch == "{":
                depth += 1
            elif ch == "}":
                depth -= 1
                if depth == 0:
                    break
            i += 1
        found[c] = text[m.start():i + 1]
    if missing:
        raise LibertyError(f"{src}: no cell {', '.join(missing)}")
    return head, found


def _unit(value: str | None, units: dict[str, float], what: str) -> float:
    m = re.fullmatch(r"\s*([0-9.eE+-]*)\s*([a-zA-Z]+)\s*", value or "")
    if not m or m.group(2).lower() not in units:
        raise LibertyError(f"{what}: {value!r} is not a number and one of {', '.join(units)}")
    return _float(m.group(1) or "1", what)


def _float(v, what: str) -> float:
    try:
        x = float(v)
    except (TypeError, ValueError):
        raise LibertyError(f"{what}: {v!r} is not a number") from None
    if not math.isfinite(x):
        raise LibertyError(f"{what}: {v!r} is not a finite number")
    return x


@dataclass
class Lib:
    path: Path
    time_ns: float          # one library time unit in ns
    cap_pf: float           # one library cap unit in pF
    leak_nw: float          # one library leakage unit in nW
    templates: dict[str, list[str]]
    cells: dict[str, Group]

    def cell(self, name: str) -> Group:
        if name not in self.cells:
            raise LibertyError(f"{self.path}: cell {name} was not read (read_lib was not asked "
                               f"for it)")
        return self.cells[name]


def read_lib(path: Path, cells: list[str]) -> Lib:
    """The library header (units, table templates) and the cells `cells` of a Liberty file.
    A missing file, a text that does not parse, unbalanced braces anywhere in the file, a
    unit attribute absent or not understood, a cell absent: a LibertyError naming the file."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"Liberty file {path} missing")
    text = path.read_text()
    liberty_braces(text, str(path))
    head, found = _header_and_cells(text, cells, str(path))
    top = parse(head, str(path))
    if len(top) != 1 or top[0].name != "library":
        raise LibertyError(f"{path}: expected one library group, found "
                           f"{[g.name for g in top] or 'none'}")
    lib = top[0]
    t = _unit(lib.attr("time_unit"), {"ns": 1.0, "ps": 1e-3, "s": 1e9}, f"{path}: time_unit")
    cl = lib.attrs.get("capacitive_load_unit")
    if not cl or len(cl[0]) != 2 or cl[0][1].lower() not in ("pf", "ff"):
        raise LibertyError(f"{path}: capacitive_load_unit {cl!r} is not (number, pf|ff)")
    c = _float(cl[0][0], f"{path}: capacitive_load_unit") * {"pf": 1.0, "ff": 1e-3}[cl[0][1].lower()]
    lk = _unit(lib.attr("leakage_power_unit"), {"nw": 1.0, "pw": 1e-3, "uw": 1e3, "mw": 1e6},
               f"{path}: leakage_power_unit")
    tmpl = {}
    for g in lib.groups:
        if g.name in ("lu_table_template", "power_lut_template"):
            if not g.args:
                raise LibertyError(f"{path}: {g.name} without a name")
            tmpl[g.args[0]] = [g.attr("variable_1"), g.attr("variable_2")]
    out = {}
    for name, body in found.items():
        out[name] = parse(body, f"{path} cell {name}")[0]
    return Lib(path, t, c, lk, tmpl, out)


def _floats(s, what: str) -> list[float]:
    """The numbers of an index or values string ("0.1, 0.2, ..."); anything else in it is a
    LibertyError naming `what`."""
    if s is None:
        raise LibertyError(f"{what}: absent")
    if isinstance(s, list):
        s = ",".join(s)
    return [_float(x, what) for x in re.split(r"[,\s]+", s.strip()) if x]


def interp(i1: list[float], i2: list[float], values: list[list[float]], x1: float, x2: float) -> float:
    """Bilinear interpolation in a 2-D table values[i][j] over axes i1 (rows) x i2 (cols).

    Inside the table: the usual bilinear blend of the 4 surrounding points. Past an edge:
    linear extrapolation from the two edge points of that axis. A 1-point axis is constant.
    """
    def bracket(ax: list[float], x: float) -> tuple[int, int, float]:
        if len(ax) == 1:
            return 0, 0, 0.0
        k = bisect.bisect_right(ax, x) - 1
        k = min(max(k, 0), len(ax) - 2)
        return k, k + 1, (x - ax[k]) / (ax[k + 1] - ax[k])

    a0, a1, u = bracket(i1, x1)
    b0, b1, v = bracket(i2, x2)
    return ((1 - u) * (1 - v) * values[a0][b0] + (1 - u) * v * values[a0][b1]
            + u * (1 - v) * values[a1][b0] + u * v * values[a1][b1])


def table_at(lib: Lib, tbl: Group, slew_ns: float, load_pf: float, where: str = "") -> float:
    """Value of one NLDM table at (input slew, output load), in library time units. Its
    template must be one the library defines, and its values must fill its index axes
    (rows x columns): otherwise a LibertyError naming the table."""
    what = f"{lib.path}: {where}{tbl.name}({', '.join(tbl.args)})"
    if not tbl.args or tbl.args[0] not in lib.templates:
        raise LibertyError(f"{what}: template {tbl.args[:1] or 'none'} is not defined in the "
                           f"library")
    var = lib.templates[tbl.args[0]]
    i1 = _floats(tbl.attr("index_1"), f"{what} index_1")
    i2 = _floats(tbl.attr("index_2"), f"{what} index_2") if tbl.attr("index_2") else [0.0]
    vals = tbl.attr("values")
    if not vals or not isinstance(vals, list):
        raise LibertyError(f"{what}: no values")
    rows = [_floats(r, f"{what} values") for r in vals]
    if len(i2) == 1 and len(rows) == 1 and len(rows[0]) != 1:      # 1-D table written as one row
        rows = [[x] for x in rows[0]]
    if len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
        raise LibertyError(f"{what}: values {len(rows)} x {sorted({len(r) for r in rows})} do not "
                           f"fill index_1 ({len(i1)}) x index_2 ({len(i2)})")
    slew = slew_ns / lib.time_ns
    load = load_pf / lib.cap_pf
    if var[0] == "total_output_net_capacitance":
        return interp(i1, i2, rows, load, slew)
    return interp(i1, i2, rows, slew, load)


def _pin(lib: Lib, cell: str, pin: str) -> Group:
    p = lib.cell(cell).sub("pin", pin)
    if not p:
        raise LibertyError(f"{lib.path}: {cell} has no pin {pin}")
    return p[0]


def _attr(lib: Lib, g: Group, key: str, where: str) -> float:
    v = g.attr(key)
    if v is None:
        raise LibertyError(f"{lib.path}: {where} has no {key}")
    return _float(v, f"{lib.path}: {where} {key}")


def arc_figures(lib: Lib, cell: str, pin_in: str, pin_out: str) -> dict[str, float]:
    """Delay / transition (ps) of the arc at SLEW_NS, LOAD_PF; worst over timing groups."""
    res: dict[str, float] = {}
    for t in _pin(lib, cell, pin_out).sub("timing"):
        if t.attr("related_pin") != pin_in:
            continue
        if t.attr("timing_type", "combinational") in ("setup_rising", "setup_falling", "hold_rising",
                                                      "hold_falling", "recovery_rising", "removal_rising"):
            continue
        for k in TIMING_KEYS:
            for tbl in t.sub(k):
                v = table_at(lib, tbl, SLEW_NS, LOAD_PF, f"{cell} {pin_in}->{pin_out} ") \
                    * lib.time_ns * 1000.0
                res[k] = max(res.get(k, float("-inf")), v)
    missing = [k for k in TIMING_KEYS if k not in res]
    if missing:
        raise LibertyError(f"{lib.path}: {cell} {pin_in}->{pin_out} lacks {missing}")
    return res


def pin_cap_ff(lib: Lib, cell: str, pin: str) -> float:
    return _attr(lib, _pin(lib, cell, pin), "capacitance", f"{cell}/{pin}") * lib.cap_pf * 1000.0


def leakage_nw(lib: Lib, cell: str) -> float:
    return _attr(lib, lib.cell(cell), "cell_leakage_power", cell) * lib.leak_nw


def clock_energy_lib(lib: Lib, cell: str, pin: str) -> float:
    """Clock-pin internal energy per cycle (fJ) from Liberty: rise_power + fall_power of the
    pin's internal_power at SLEW_NS (worst group when several), energy unit = 1 V x cap unit."""
    p = _pin(lib, cell, pin)
    best = {}
    for ip in p.sub("internal_power"):
        for k in ("rise_power", "fall_power"):
            for tbl in ip.sub(k):
                best[k] = max(best.get(k, float("-inf")),
                              table_at(lib, tbl, SLEW_NS, 0.0, f"{cell}/{pin} internal_power "))
    if set(best) != {"rise_power", "fall_power"}:
        raise LibertyError(f"{lib.path}: {cell}/{pin} lacks clock internal_power tables")
    return (best["rise_power"] + best["fall_power"]) * lib.cap_pf * 1000.0


def area_um2(lib: Lib, cell: str) -> float:
    return _attr(lib, lib.cell(cell), "area", cell)


# ------------------------------------------------------------------ geometry / netlists
@lru_cache(None)
def kit_lef_sizes() -> dict[str, tuple[float, float]]:
    """{kit macro: (width, height)} from the kit LEF SIZE lines."""
    text = pdk_file(KIT_LEF).read_text()
    return {m.group(1): (float(m.group(2)), float(m.group(3))) for m in
            re.finditer(r"^MACRO\s+(\S+)(?:(?!^END).)*?^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", text, re.M | re.S)}


def our_width(cell: str) -> float:
    import klayout.db as db
    from ..cells import build
    ly = db.Layout()
    ly.dbu = 0.001
    c = build(cell, ly)
    return c.bbox_per_layer(ly.find_layer(235, 4)).width() * ly.dbu


def fet_count(spice_text: str, subckt: str) -> int:
    devs = subckt_devices(spice_text).get(subckt)
    if devs is None:
        raise KeyError(f"no subckt {subckt}")
    return int(round(sum(d.m for d in devs if "fet" in d.model)))


def kit_subckt(name: str) -> tuple[str, list[str]]:
    text = pdk_file(KIT_SPICE).read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise KeyError(f"kit SPICE has no subckt {name}")
    return m.group(0), m.group(1).split()


# ------------------------------------------------------------------ same-bench netlists
def our_extraction(cell: str) -> Path:
    """Our freshly built cell, Magic-extracted with parasitics."""
    from . import signoff
    return signoff.extract(cell, parasitics=True, tag="compare")


def kit_extraction(kit: str) -> Path:
    """The kit cell cut from the kit GDS (read in place) into build/, Magic-extracted with
    parasitics as ours is."""
    import klayout.db as db
    from . import magic
    wd = WORK / "kit" / kit
    wd.mkdir(parents=True, exist_ok=True)
    src = db.Layout()
    src.read(str(pdk_file(KIT_GDS)))
    top = src.cell(KIT + kit)
    if top is None:
        raise ToolError(f"the kit GDS has no cell {KIT + kit}")
    one = db.Layout()
    one.dbu = src.dbu
    one.create_cell(KIT + kit).copy_tree(top)
    gds = wd / f"{kit}.gds"
    one.write(str(gds))
    return magic.extract(gds, KIT + kit, wd, parasitics=True)


def flavour_variant(sp: Path, out: Path) -> Path:
    """`sp` with the other pull-up flavour (same W/L and parasitics): every pfet_01v8
    renamed pfet_01v8_hvt, or, when it holds no pfet_01v8, every pfet_01v8_hvt pfet_01v8."""
    text = Path(sp).read_text()
    svt = re.compile(rf"\b{PFET}\b(?!_)")
    out.write_text(svt.sub(PFET_HVT, text) if svt.search(text) else text.replace(PFET_HVT, PFET))
    return out


def wrap(cell: str, sp: Path, subckt: str, pins: dict[str, str], out: Path) -> Path:
    """A subckt cmp_<cell> with our pin names around `subckt` of `sp` (pins: our -> its
    name where they differ). Its ports no cell pin maps to are left unconnected."""
    c = SPEC[cell]
    want = list(c.inputs) + list(c.outputs) + SUPPLIES
    theirs = subckt_ports(sp, subckt)
    ours_of = {pins.get(p, p): p for p in want}
    missing = [p for p in want if pins.get(p, p) not in theirs]
    if missing:
        raise ValueError(f"{subckt} in {sp.name} has no pin for {cell}'s {missing} (PAIRS)")
    nodes = [ours_of.get(t, f"nc_{t}") for t in theirs]
    out.write_text(f"* {cell} on the comparison bench: {subckt}\n.include {Path(sp).resolve()}\n"
                   f".subckt cmp_{cell} {' '.join(want)}\nX0 {' '.join(nodes)} {subckt}\n.ends\n")
    return out


def netlists(cell: str, ours: Path, kit: Path) -> dict[str, Path]:
    """The wrapped netlists of every side of `cell`: {side: netlist}."""
    from ..cells import PREFIX
    wd = WORK / "bench" / cell
    wd.mkdir(parents=True, exist_ok=True)
    flip = flavour_variant(ours, wd / f"{cell}.flip.spice")
    return {"ours": wrap(cell, ours, PREFIX + cell, {}, wd / "ours.spice"),
            "kit": wrap(cell, kit, KIT + PAIRS[cell][0], PAIRS[cell][1], wd / "kit.spice"),
            "flip": wrap(cell, flip, PREFIX + cell, {}, wd / "flip.spice")}


def pfets(sp: Path, subckt: str) -> tuple[int, int]:
    """(hvt pfets, all pfets) of a subckt, by multiplicity."""
    devs = subckt_devices(Path(sp)).get(subckt, [])
    p = [d for d in devs if d.model in (PFET, PFET_HVT)]
    return int(sum(d.m for d in p if d.model == PFET_HVT)), int(sum(d.m for d in p))


# ------------------------------------------------------------------ the bench
def bench(cell: str, netlist: Path, corner: str, wd: Path) -> dict:
    """One ngspice session on a wrapped netlist (subckt cmp_<cell>) at `corner`:
    {"arc": {key: ps}, "cap": fF, "energy": fJ, "leak": [(state, nW)], "leak_avg": nW}
    ("arc", "cap", "energy" only for cells with a key arc)."""
    c = SPEC[cell]
    model, temp, vdd = conditions(corner)
    ports = subckt_ports(netlist, f"cmp_{cell}")
    r: dict = {}
    with Session(wd, netlist, f"cmp_{cell}", ports, c.inputs, list(c.outputs), model, temp, vdd) as s:
        s.corner = corner
        if c.kind == "comb":
            pin, out = key_arc(cell)
            a = comb.arc_tables(s, c, pin, out, slews=[SLEW_NS], loads=[LOAD_PF])
            t = {k: v[0][0] for k, v in a["tables"].items()}
            r["arc"] = {k: t[k] * 1e3 for k in TIMING_KEYS}
            r["cap"] = (a["caps"]["rise_cap"] + a["caps"]["fall_cap"]) / 2 * 1e3
            r["energy"] = (t["rise_power"] + t["fall_power"] + LOAD_PF * vdd * vdd) * 1e3
        elif c.kind in ("latch", "ff"):
            e = seq.edge_q(s, c, SLEW_NS, LOAD_PF, power=True)
            r["arc"] = {k: e[k] * 1e3 for k in TIMING_KEYS}
            r["cap"] = sum(e["caps"][c.clock]) / 2 * 1e3
            r["energy"] = sum(seq.clock_energy(s, c, SLEW_NS)) * 1e3
        for o in c.outputs:
            s.load(o, 0.0)
        if c.kind in ("latch", "ff"):
            r["leak"], r["leak_avg"] = seq.state_leakage(s, c)
        else:
            r["leak"], r["leak_avg"] = comb.leakage(s, c)
    return r


# ------------------------------------------------------------------ model bins
FETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__special_nfet_01v8", PFET, PFET_HVT)
ARTEFACT = 100.0     # off current over this many times the same device's at L = poly.width


def off_currents(devs: set[tuple[str, float, float]], corner: str, wd: Path) -> dict:
    """Off current (A) of each (model, w, l) at `corner`: gate, source and body at the
    off rail, drain at the other, one ngspice operating point for all of them."""
    model, temp, vdd = conditions(corner)
    keys = sorted(devs)
    L = [f"* off currents, {corner}", spice.lib_line(model),
         ".option scale=1.0u", f".temp {temp:g}", f"Vdd vdd 0 {vdd:g}"]
    for i, (m, w, l) in enumerate(keys):
        off, on = ("0", "vdd") if "nfet" in m else ("vdd", "0")
        L += [f"X{i} d{i} {off} {off} {off} {m} w={w:g} l={l:g}", f"Vd{i} d{i} 0 {on if on == '0' else vdd}"]
    L += [".control", "op"] + [f"print i(vd{i})" for i in range(len(keys))] + [".endc", ".end"]
    # one thread (kitedge.spice); a killed run raises
    r = spice.batch(wd, "off.sp", "\n".join(L) + "\n")
    got = {int(i): abs(float(v)) for i, v in re.findall(r"^i\(vd(\d+)\)\s*=\s*(\S+)", r.stdout, re.M)}
    if len(got) != len(keys):
        raise RuntimeError(f"off-current probe at {corner}: {len(got)} of {len(keys)} currents; {r.describe()}")
    return {k: got[i] for i, k in enumerate(keys)}


def _fets(sp: Path) -> set[tuple[str, float, float]]:
    return {(d.model, round(d.w, 3), round(d.l, 3)) for ds in subckt_devices(Path(sp)).values()
            for d in ds if d.model in FETS}


def model_artefacts(nets: dict[str, Path], corner_list: list[str], ex) -> list[tuple[str, tuple, float, float, list]]:
    """Devices of the simulated netlists whose off current at a corner exceeds ARTEFACT x
    that of the same model and W at the minimum L (a longer channel leaks less, so such a
    figure is a model-bin artefact, not a property of the cell): [(corner, (model, w, l),
    off current, reference current, [netlists holding it])]."""
    lmin = RULES["poly.width"]
    where: dict[tuple, list[str]] = {}
    for name, sp in nets.items():
        for k in _fets(sp):
            where.setdefault(k, []).append(name)
    devs = set(where) | {(m, w, lmin) for m, w, _ in where}
    probes = ex.map(off_currents, [devs] * len(corner_list), corner_list,
                    [WORK / "off" / k for k in corner_list])
    out = []
    for k, cur in zip(corner_list, probes):
        for d in sorted(where):
            ref = cur[(d[0], d[1], lmin)]
            if d[2] > lmin and cur[d] > ARTEFACT * ref:
                out.append((k, d, cur[d], ref, sorted(where[d])))
    return out


def _bench_job(args: tuple[str, str, str, str]) -> tuple[tuple[str, str, str], dict]:
    cell, side, corner, netlist = args
    return (cell, side, corner), bench(cell, Path(netlist), corner, WORK / "bench" / cell / f"{side}_{corner}")


def _extract_job(args: tuple[str, str]) -> tuple[tuple[str, str], Path]:
    kind, name = args
    return (kind, name), (our_extraction(name) if kind == "ours" else kit_extraction(name))


def same_bench(cells: list[str], corner_list: list[str], jobs: int = 2) -> dict:
    """{(cell, side, corner): bench result} and {cell: netlist facts}, every side of every
    simulated cell at every corner, one ngspice session each, `jobs` in parallel."""
    from ..cells import PREFIX
    sim = [c for c in cells if simulated(c)]
    todo = [("ours", c) for c in sim] + [("kit", k) for k in sorted({PAIRS[c][0] for c in sim})]
    with ProcessPoolExecutor(max(1, jobs)) as ex:
        ext = dict(ex.map(_extract_job, todo))
        nets = {c: netlists(c, ext[("ours", c)], ext[("kit", PAIRS[c][0])]) for c in sim}
        runs = [(c, side, k, str(nets[c][side])) for k in corner_list for c in sim for side in SIDES]
        res = dict(ex.map(_bench_job, runs))
        named = {**{c: ext[("ours", c)] for c in sim},
                 **{f"kit {k}": p for (kind, k), p in ext.items() if kind == "kit"}}
        artefacts = model_artefacts(named, corner_list, ex)
    facts = {c: {"pfets": pfets(ext[("ours", c)], PREFIX + c),
                 "kit_pfets": pfets(ext[("kit", PAIRS[c][0])], KIT + PAIRS[c][0])} for c in sim}
    return res, facts, artefacts


# ------------------------------------------------------------------ collecting
def _static(cell: str) -> dict:
    from ..cells import PREFIX
    kit = PAIRS[cell][0]
    sp = our_extraction(cell)
    return {"w": our_width(cell), "n": fet_count(sp.read_text(), PREFIX + cell),
            "kit_w": kit_lef_sizes()[KIT + kit][0], "kit_n": fet_count(kit_subckt(KIT + kit)[0], KIT + kit)}


def liberty_rows(cells: list[str], corner_list: list[str], lib_dir: Path, jobs: int) -> dict:
    """The Liberty-against-Liberty figures of every cell (kit figures None where the kit
    has no Liberty of that corner)."""
    libs = {}
    # the kit's tap and fill cells have no Liberty entry (their area comes from the LEF)
    kit_cells = sorted({KIT + PAIRS[c][0] for c in cells if SPEC[c].kind != "phys"})
    for corner in corner_list:
        p = Path(lib_dir) / f"kitedge_{corner}.lib"
        if not p.exists():
            raise LibertyError(f"our Liberty {p} is missing (make views)")
        libs[("ours", corner)] = read_lib(p, ["kitedge_" + c for c in cells])
        kit_lib = pdk_dir() / KIT_LIB.format(corner=corner)
        # the kit has no Liberty at every corner; one it has must read
        libs[("kit", corner)] = read_lib(kit_lib, kit_cells) if kit_lib.exists() else None
    with ProcessPoolExecutor(max(1, jobs)) as ex:
        static = dict(zip(cells, ex.map(_static, cells)))
    rows = {}
    tt = corner_list[0]
    for c in cells:
        kit = PAIRS[c][0]
        kc, oc = KIT + kit, "kitedge_" + c
        arc = key_arc(c)
        r = {"kit": kit, **static[c]}
        r["area"] = area_um2(libs[("ours", tt)], oc)
        lk_tt = libs[("kit", TT)] if ("kit", TT) in libs else None
        phys = SPEC[c].kind == "phys"   # tap and fill: no Liberty entry in the kit, no leakage
        if lk_tt is not None and not phys:
            r["kit_area"], r["kit_area_src"] = area_um2(lk_tt, kc), "Liberty"
        else:
            w, h = kit_lef_sizes()[kc]
            r["kit_area"], r["kit_area_src"] = round(w * h, 4), "LEF SIZE"
        for corner in corner_list:
            lo, lk = libs[("ours", corner)], libs[("kit", corner)]
            r[("leak", corner)] = None if phys else leakage_nw(lo, oc)
            r[("kit_leak", corner)] = leakage_nw(lk, kc) if lk and not phys else None
            if arc:
                ka = (kit_pin(c, arc[0]), kit_pin(c, arc[1]))
                r[("arc", corner)] = arc_figures(lo, oc, *arc)
                r[("cap", corner)] = pin_cap_ff(lo, oc, arc[0])
                r[("kit_arc", corner)] = arc_figures(lk, kc, *ka) if lk else None
                r[("kit_cap", corner)] = pin_cap_ff(lk, kc, ka[0]) if lk else None
                if SPEC[c].kind in ("latch", "ff"):
                    r[("e_lib", corner)] = clock_energy_lib(lo, oc, arc[0])
                    r[("kit_e_lib", corner)] = clock_energy_lib(lk, kc, ka[0]) if lk else None
        rows[c] = r
    return rows


def collect(jobs: int = 2, lib_dir: Path = OURS_LIB_DIR, cells: list[str] | None = None,
            corner_list: list[str] | None = None) -> dict:
    from ..cells import CELLS
    cells = [c for c in PAIRS if c in CELLS and (cells is None or c in cells)]
    corner_list = corner_list or corners(lib_dir)
    bench_res, facts, artefacts = same_bench(cells, corner_list, jobs)
    return {"cells": cells, "corners": corner_list, "lib": liberty_rows(cells, corner_list, lib_dir, jobs),
            "bench": bench_res, "facts": facts, "artefacts": artefacts}


# ------------------------------------------------------------------ report
def _rel(p: Path) -> str:
    p = Path(p).resolve()
    return str(p.relative_to(REPO)) if p.is_relative_to(REPO) else p.name


def _f(x, nd=2) -> str:
    return "n/a" if x is None else f"{x:.{nd}f}"


def _g(x) -> str:
    """Leakage and other figures spanning decades: 3 significant digits."""
    return "n/a" if x is None else f"{x:.3g}"


def _ratio_g(a, b) -> str:
    """A ratio spanning decades (leakage): 3 significant digits."""
    if a is None or b is None or b == 0:
        return _ratio(a, b)
    return _g(a / b)


def _ratio(a, b) -> str:
    if a is None or b is None:
        return "n/a"
    if b == 0:
        return "inf" if a else "1.00 (both 0)"
    return f"{a / b:.2f}"


def delay_ratios(data: dict, cell: str, corner: str) -> dict[str, float] | None:
    """Same-bench key-arc delay ours/kit, {cell_rise, cell_fall}; None without an arc."""
    o, k = data["bench"].get((cell, "ours", corner)), data["bench"].get((cell, "kit", corner))
    if not o or "arc" not in o:
        return None
    return {e: o["arc"][e] / k["arc"][e] for e in ("cell_rise", "cell_fall")}


def worst_delay(data: dict, corner: str) -> tuple[float, str] | None:
    """The largest same-bench key-arc delay ratio ours/kit at `corner` over the cells held
    to the aim: (ratio, 'CELL edge')."""
    best = None
    for c in data["cells"]:
        if c in NOT_SPEED_CELLS:
            continue
        r = delay_ratios(data, c, corner)
        for e, x in (r or {}).items():
            if best is None or x > best[0]:
                best = (x, f"{c} {e.split('_')[1]}")
    return best


def _leak_outliers(rows: dict, corner_list: list[str]) -> list[str]:
    """Cells whose Liberty leakage ratio ours/kit at a corner exceeds 10x that corner's median."""
    out = []
    for corner in corner_list:
        rat = {c: r[("leak", corner)] / r[("kit_leak", corner)] for c, r in rows.items()
               if r.get(("leak", corner)) and r.get(("kit_leak", corner))}
        if not rat:
            continue
        med = sorted(rat.values())[len(rat) // 2]
        for c, x in rat.items():
            if med > 0 and x > 10 * med:
                out.append(f"- LEAKAGE OUTLIER (Liberty) at {corner}: {c} ours/kit {x:.1f}, over 10x the "
                           f"median ratio {med:.2f} of that corner: check our Liberty value "
                           f"({rows[c][('leak', corner)]:.4g} nW).")
    return out


def _table(head: list[str]) -> list[str]:
    return ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]


def render(data: dict, lib_dir: Path = OURS_LIB_DIR) -> str:
    cells, cs, rows, B = data["cells"], data["corners"], data["lib"], data["bench"]
    sim = [c for c in cells if simulated(c)]
    arcs = [c for c in sim if key_arc(c)]
    aim_cs = [k for k in AIM_CORNERS if k in cs]
    L = ["# Kitedge against sky130_fd_sc_hd", "",
         "Generated by `python -m kitedge.checks.kit_compare` (`make kitcompare`); do not edit. "
         "Method in full: the docstring of kitedge/checks/kit_compare.py. In short:", "",
         "- **Same bench** (the figures to judge by): our cell and the kit's, both cut from GDS "
         "(the kit's from `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds`, read in "
         "place) and Magic-extracted with parasitics by the same command, wrapped to the same pin "
         "names and simulated by the characterization's own benches (kitedge.charz) in one ngspice "
         f"bench per cell, netlist and corner, at every corner of {_rel(lib_dir)}/ ({', '.join(cs)}): "
         f"model section, temperature and supply as the corner names them. Key arc at {SLEW_NS} ns "
         f"input slew (20-80 %) and {LOAD_PF * 1000:g} fF, delays 50-50 %; combinational arcs worst "
         "over the side-input states. Leakage per input state (stored states for latches and "
         "flip-flops), averaged over the states.",
         "- **Liberty against the kit's Liberty** (kept for reference, not the same bench): our "
         f"{_rel(lib_dir)}/kitedge_<corner>.lib and the kit's sky130_fd_sc_hd__<corner>.lib, read by one "
         f"reader and interpolated at the same {SLEW_NS} ns / {LOAD_PF * 1000:g} fF.",
         f"- Aims: key-arc delay (rise and fall) <= {DELAY_AIM:.2f} x the kit cell's at equal drive on the "
         f"same bench at {' and '.join(AIM_CORNERS)} (issue 12; "
         + "; ".join(f"{c} not held to it: {why}" for c, why in NOT_SPEED_CELLS.items())
         + f"); area <= {AREA_AIM:.2f} x kit (our rows are 4.08 um high, the kit's 2.72 um).", ""]

    # ---- verdict
    L += ["## Aim per cell", ""]
    L += _table(["cell", "kit cell", "area ours/kit (Liberty)", "area aim"]
                + [f"same-bench delay rise / fall ours/kit {k}" for k in aim_cs] + ["delay aim"])
    n_area = n_delay = n_delay_tot = 0
    for c in cells:
        r = rows[c]
        a_ok = r["area"] <= AREA_AIM * r["kit_area"] + 1e-9
        n_area += a_ok
        cols = []
        ok = None
        for k in aim_cs:
            d = delay_ratios(data, c, k)
            cols.append("—" if d is None else f"{d['cell_rise']:.2f} / {d['cell_fall']:.2f}")
            if d is not None and c not in NOT_SPEED_CELLS:
                ok = (ok is not False) and all(x <= DELAY_AIM for x in d.values())
        if ok is not None:
            n_delay_tot += 1
            n_delay += ok
        verdict = "—" if ok is None else ("met" if ok else "NOT met")
        if c in NOT_SPEED_CELLS and key_arc(c):
            verdict = "— (delay cell)"
        L.append(f"| {c} | {r['kit']} | {_ratio(r['area'], r['kit_area'])} | {'met' if a_ok else 'NOT met'} | "
                 + " | ".join(cols) + f" | {verdict} |")
    L += ["", f"Area aim met by {n_area} of {len(cells)} cells; same-bench delay aim met by {n_delay} of "
          f"{n_delay_tot} cells held to it."]
    for k in aim_cs:
        w = worst_delay(data, k)
        if w:
            L.append(f"- Worst same-bench key-arc delay ours/kit at {k}: **{w[0]:.2f}** ({w[1]}).")
    L.append("")

    # ---- same bench per corner
    for k in cs:
        L += [f"## Same bench at {k}: key arc, input cap, energy", "",
              "Delay and transition in ps, input cap (key-arc input pin) in fF, energy in fJ: for a "
              "combinational cell the supply energy of one output rise and fall at the key-arc point "
              "(load charge included), for a latch or flip-flop the clock energy per cycle with D "
              "constant.", ""]
        head = ["cell", "kit cell", "arc"]
        for what in ("delay rise", "delay fall", "tr rise", "tr fall", "input cap", "energy"):
            head += [f"{what} ours", "kit", "ratio"]
        L += _table(head)
        for c in arcs:
            o, kt = B[(c, "ours", k)], B[(c, "kit", k)]
            pin, out = key_arc(c)
            arc = f"{pin}->{out}" + ("" if (kit_pin(c, pin), kit_pin(c, out)) == (pin, out)
                                     else f" ({kit_pin(c, pin)}->{kit_pin(c, out)})")
            cols = []
            for key in TIMING_KEYS:
                cols += [_f(o["arc"][key], 1), _f(kt["arc"][key], 1), _ratio(o["arc"][key], kt["arc"][key])]
            cols += [_f(o["cap"], 3), _f(kt["cap"], 3), _ratio(o["cap"], kt["cap"])]
            cols += [_f(o["energy"], 1), _f(kt["energy"], 1), _ratio(o["energy"], kt["energy"])]
            L.append(f"| {c} | {rows[c]['kit']} | {arc} | " + " | ".join(cols) + " |")
        L.append("")

    # ---- leakage, same bench
    L += ["## Same bench: leakage, average over input states (nW)", ""]
    head = ["cell", "kit cell"]
    for k in cs:
        head += [f"ours {k}", "kit", "ratio"]
    L += _table(head)
    for c in sim:
        cols = []
        for k in cs:
            o, kt = B[(c, "ours", k)]["leak_avg"], B[(c, "kit", k)]["leak_avg"]
            cols += [_g(o), _g(kt), _ratio_g(o, kt)]
        L.append(f"| {c} | {rows[c]['kit']} | " + " | ".join(cols) + " |")
    L += ["", "## Same bench: leakage per input state (nW)", "",
          "States in our pin names (the kit cell's pins wired to them); for latches and flip-flops "
          "the stored Q is part of the state.", ""]
    head = ["cell", "state"]
    for k in cs:
        head += [f"ours {k}", "kit"]
    L += _table(head)
    for c in sim:
        states = [w for w, _ in B[(c, "ours", cs[0])]["leak"]] or ["(no input)"]
        for i, w in enumerate(states):
            cols = []
            for k in cs:
                for side in ("ours", "kit"):
                    lk = B[(c, side, k)]["leak"]
                    cols.append(_g(lk[i][1] if lk else B[(c, side, k)]["leak_avg"]))
            L.append(f"| {c} | {w} | " + " | ".join(cols) + " |")

    # ---- leakage where it matters
    L += ["", "## Leakage where it matters: svt against hvt pull-ups, measured", "",
          "Our cell as built, and the same extraction with the other pull-up flavour (every "
          f"{PFET} renamed {PFET_HVT}, or back in a cell already hvt): same geometry and "
          "parasitics. Break-even interval = the energy of one use / leakage power: for a "
          "combinational cell one output rise and fall at the key-arc point, for a latch or "
          "flip-flop one clock cycle. Leakage takes over only in a cell that switches (or is "
          "clocked) less often than once per break-even interval; a tie cell never switches, so "
          "its leakage is all it spends.", ""]
    L += _table(["cell", "hvt pull-ups ours", "kit", "corner", "leak svt nW", "leak hvt nW", "hvt / svt",
                 "leak kit nW", "key-arc delay hvt / svt (worse edge)", "energy of one use fJ",
                 "break-even svt µs", "break-even hvt µs"])
    for c in sim:
        f = data["facts"][c]
        is_hvt = f["pfets"][0] == f["pfets"][1] > 0
        for k in cs:
            o, fl, kt = B[(c, "ours", k)], B[(c, "flip", k)], B[(c, "kit", k)]
            sv, hv = (fl, o) if is_hvt else (o, fl)
            if "arc" in o:
                dr = max(hv["arc"][e] / sv["arc"][e] for e in ("cell_rise", "cell_fall"))
                e_use = o["energy"]
                be = [_g(e_use / x["leak_avg"]) if x["leak_avg"] > 0 else "inf" for x in (sv, hv)]
                cols = [_f(dr), _f(e_use, 1)] + be
            else:
                cols = ["—", "0 (never switches)", "0", "0"]
            L.append(f"| {c} | {f['pfets'][0]} of {f['pfets'][1]} | {f['kit_pfets'][0]} of {f['kit_pfets'][1]} | {k} | "
                     f"{_g(sv['leak_avg'])} | {_g(hv['leak_avg'])} | {_ratio_g(hv['leak_avg'], sv['leak_avg'])} | "
                     f"{_g(kt['leak_avg'])} | " + " | ".join(cols) + " |")
    L.append("")

    # ---- Liberty against Liberty
    L += ["## Liberty against the kit's Liberty (not the same bench)", "",
          "Read from the two libraries' tables, kept for reference: the kit's Liberty is not what "
          "its own netlist gives on the bench above (issue 12). Corners where the kit ships no "
          "Liberty show n/a for the kit.", ""]
    L += ["### Area, width, transistors", ""]
    L += _table(["cell", "kit cell", "area ours um²", "area kit um²", "ratio", "width ours um", "width kit um",
                 "ratio", "FETs ours", "FETs kit", "ratio"])
    for c in cells:
        r = rows[c]
        L.append(f"| {c} | {r['kit']} | {_f(r['area'], 3)} | {_f(r['kit_area'], 3)}{'' if r['kit_area_src'] == 'Liberty' else ' (LEF)'} | "
                 f"{_ratio(r['area'], r['kit_area'])} | {_f(r['w'])} | {_f(r['kit_w'])} | "
                 f"{_ratio(r['w'], r['kit_w'])} | {r['n']} | {r['kit_n']} | {_ratio(r['n'], r['kit_n'])} |")
    for k in cs:
        L += ["", f"### Key arc at {k} ({SLEW_NS} ns, {LOAD_PF * 1000:g} fF), ps", ""]
        L += _table(["cell", "arc ours / kit", "rise ours", "rise kit", "ratio", "fall ours", "fall kit", "ratio",
                     "tr rise ours", "tr rise kit", "ratio", "tr fall ours", "tr fall kit", "ratio"])
        for c in cells:
            if ("arc", k) not in rows[c]:
                continue
            o, kt = rows[c][("arc", k)], rows[c][("kit_arc", k)] or {}
            pin, out = key_arc(c)
            cols = []
            for key in TIMING_KEYS:
                cols += [_f(o[key], 1), _f(kt.get(key), 1), _ratio(o[key], kt.get(key))]
            L.append(f"| {c} | {pin}->{out} / {kit_pin(c, pin)}->{kit_pin(c, out)} | " + " | ".join(cols) + " |")
    L += ["", "### Input capacitance (key-arc input pin, fF) and leakage (nW)", ""]
    head = ["cell", f"cap ours {cs[0]}", "cap kit", "ratio"]
    for k in cs:
        head += [f"leak ours {k}", "leak kit", "ratio"]
    L += _table(head)
    for c in cells:
        r = rows[c]
        co, ck = r.get(("cap", cs[0])), r.get(("kit_cap", cs[0]))
        cols = ([_f(co, 3), _f(ck, 3), _ratio(co, ck)] if ("cap", cs[0]) in r else ["—", "—", "—"])
        for k in cs:
            cols += [_f(r[("leak", k)], 4), _f(r[("kit_leak", k)], 4), _ratio(r[("leak", k)], r[("kit_leak", k)])]
        L.append(f"| {c} | " + " | ".join(cols) + " |")
    L += ["", "### Clock energy per cycle (fJ)", "",
          f"Clock-pin internal rise + fall energy at {SLEW_NS} ns from each library.", ""]
    L += _table(["cell", "kit cell", "corner", "Liberty ours", "Liberty kit", "ratio"])
    for c in cells:
        for k in cs:
            if ("e_lib", k) in rows[c]:
                e, ek = rows[c][("e_lib", k)], rows[c][("kit_e_lib", k)]
                L.append(f"| {c} | {rows[c]['kit']} | {k} | {_f(e, 1)} | {_f(ek, 1)} | {_ratio(e, ek)} |")
    odd = [c for c, r in rows.items() if abs(r["area"] - r["w"] * ROW_H) > 0.005 * r["w"] * ROW_H]
    L += ["", "## Notes", "",
          ("- Our Liberty area agrees with prBoundary width x 4.08 um for every cell (within 0.5 %)."
           if not odd else "- Our Liberty area DIFFERS from prBoundary width x 4.08 um (> 0.5 %) for: "
           + ", ".join(f"{c} ({rows[c]['area']:.3f} vs {rows[c]['w'] * ROW_H:.3f})" for c in odd)
           + "; the tables use the Liberty area."),
          "- TIEHI and TIELO are each compared with conb_1, the kit's only tie cell, which gives HI "
          "and LO together through two poly resistors (sky130_fd_pr__res_generic_po, extracted as "
          "such): it has no transistor, so the FET ratio is 'inf'; on the bench the other output is "
          "left open.",
          "- The kit has no Liberty entry for tapvpwrvgnd_1 and fill_*: their area is LEF SIZE "
          "width x height (marked LEF); they and our TAP/FILL cells hold no devices and are not "
          "simulated.",
          "- Input cap, energy and leakage ratios are figures, not aims.",
          ] + _leak_outliers(rows, cs) + [
          f"- MODEL ARTEFACT at {k}: {m} w={w:g} l={l:g} conducts {i * 1e9:.3g} nA with its gate off, "
          f"{i / ref:.0f}x the same device at l={RULES['poly.width']:g} ({ref * 1e12:.3g} pA): a longer channel "
          f"leaks less, so this is the model bin, not the cell. Held by: {', '.join(who)}; their "
          f"same-bench figures at {k} carry it." for k, (m, w, l), i, ref, who in data["artefacts"]]
    L.append("")
    return "\n".join(L)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("-o", "--out", type=Path, default=OUT)
    ap.add_argument("-j", "--jobs", type=int, default=2)
    ap.add_argument("--lib-dir", type=Path, default=OURS_LIB_DIR,
                    help="folder holding our kitedge_<corner>.lib (default lib/)")
    ap.add_argument("--cells", nargs="+", help="only these cells (default: every cell in PAIRS)")
    ap.add_argument("--corners", nargs="+", help="only these corners (default: every corner in lib/)")
    a = ap.parse_args(argv)
    if a.cells:
        from ..tools import check_cells
        check_cells(a.cells)
        unpaired = [c for c in a.cells if c not in PAIRS]
        if unpaired:
            raise ToolError(f"no kit cell paired with {', '.join(unpaired)} (kit_compare.PAIRS)")
    known = corners(a.lib_dir)
    for k in a.corners or []:
        try:
            conditions(k)
        except ValueError as e:                 # spec.CornerError: one line, not a traceback
            raise ToolError(str(e)) from None
        if k not in known:
            raise ToolError(f"no Liberty for corner {k} in {a.lib_dir} (it has {', '.join(known)})")
    t = time.time()
    data = collect(a.jobs, a.lib_dir, a.cells, a.corners)
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(render(data, a.lib_dir))
    print(f"wrote {a.out} in {time.time() - t:.0f} s")
    return 0


if __name__ == "__main__":
    cli(main)
