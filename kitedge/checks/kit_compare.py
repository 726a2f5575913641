"""Our cells against their nearest sky130_fd_sc_hd cell -> reports/kit_compare.md.

    python -m kitedge.checks.kit_compare [-o PATH] [-j N]

Figures, each for ours and the kit cell and as the ratio ours/kit:

  area, width   ours: Liberty `area` of lib/kitedge_tt_025C_1v80.lib and the prBoundary
                width of the freshly built cell; kit: Liberty `area` and the LEF SIZE
                width (sky130_fd_sc_hd.lef), both read in place from $PDK_ROOT.
  transistors   ours: FETs (sum of m) in the Magic extraction with parasitics
                (signoff.extract(cell, parasitics=True, tag="compare")); kit: FETs in its
                subckt of the kit SPICE netlist sky130_fd_sc_hd.spice.
  delay, transition
                of one key arc per cell (table KEY_ARCS), cell_rise/cell_fall and
                rise_transition/fall_transition at input slew 0.1 ns and load 5 fF, from the
                NLDM tables of each Liberty (ours and kit, tt_025C_1v80 and ss_100C_1v60)
                by the SAME bilinear interpolation (`interp`, linear extrapolation past a
                table edge). Both libraries measure delay 50 %-50 % and slew 20 %-80 %,
                so the 0.1 ns axis value means the same ramp in both. When a pin has more
                than one timing group for the arc (e.g. per-`when` groups), the worst
                (largest) value is taken, for ours and kit alike.
  input cap     Liberty `capacitance` of the key arc's input pin (fF).
  leakage       Liberty `cell_leakage_power` (nW), tt and ss.
  clock energy  (LATCHP, LATCHN, DFF) simulated, not read: ngspice, ours = the same
                extracted netlist with parasitics, kit = its SPICE subckt (no parasitics:
                the kit ships none). One bench style for both: the cell on its own supply
                source (VPWR and VPB), VGND/VNB at 0, the clock/enable an ideal PWL
                source at 100 MHz (50 % duty, 0.1 ns 20-80 % edges), D held constant at
                0 and (separately) at 1, Q loaded with 5 fF. After 2 warm-up cycles the
                supply charge over 5 cycles is integrated; E/cycle = VDD x Q / 5.
                Nothing is subtracted (leakage over the 50 ns is included; it is far
                below 1 fJ). Energy drawn by the ideal clock source itself (charging the
                clock pin) is not in the supply current and is therefore NOT counted,
                for ours and kit alike. Ours and kit run in separate ngspice sessions.
                Because the kit netlist has no parasitics, our extraction WITHOUT
                parasitics is simulated too (the like-for-like ratio), and each
                library's clock-pin internal energy (rise+fall at 0.1 ns) is read as a
                third figure. Max time step 10 ps (2 ps moves results < 2 %, measured).
                Note: the kit's W/L carry a 'u' suffix (w=650000u) and our extraction
                plain um (w=0.65); the combined model library sets `.option scale=1.0u`
                itself, so both mean 0.65 um (checked: a hand inverter with w=0.65 and
                the kit inv_1 give identical waveforms, with or without our own
                `.option scale=1.0u`). Our decks keep `.option scale=1.0u` as everywhere
                in the project.

Aim (stated by the project): area no larger than the kit's (ratio <= 1.00), and key-arc
delay within 10 % of the kit's at equal drive, read as ours <= 1.10 x kit for both
rise and fall at tt (faster than the kit meets it). ss is reported, the verdict is on tt.
"""
from __future__ import annotations

import argparse
import bisect
import re
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from ..tools import BUILD, REPO, cli, pdk_file, tool

KIT = "sky130_fd_sc_hd__"
KIT_LIB = "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
KIT_SPICE = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_LEF = "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
OURS_LIB_DIR = REPO / "lib"          # kitedge_<corner>.lib
CORNERS = {"tt_025C_1v80": ("tt", 25.0, 1.80), "ss_100C_1v60": ("ss", 100.0, 1.60)}
SLEW_NS = 0.1
LOAD_PF = 0.005
OUT = REPO / "reports" / "kit_compare.md"
WORK = BUILD / "kit_compare"
ROW_H = 4.08
AREA_AIM = 1.00
DELAY_AIM = 1.10

# our cell -> (kit cell, (our input, our output), (kit input, kit output)); None = no arc
PAIRS: dict[str, tuple[str, tuple | None, tuple | None]] = {
    "INV_X1": ("inv_1", ("A", "Y"), ("A", "Y")),
    "INV_X2": ("inv_2", ("A", "Y"), ("A", "Y")),
    "INV_X4": ("inv_4", ("A", "Y"), ("A", "Y")),
    "BUF_X2": ("buf_2", ("A", "X"), ("A", "X")),
    "DLYBUF": ("dlygate4sd3_1", ("A", "X"), ("A", "X")),
    "TIEHI": ("conb_1", None, None),
    "TIELO": ("conb_1", None, None),
    "TAP": ("tapvpwrvgnd_1", None, None),
    "FILL1": ("fill_1", None, None),
    "FILL2": ("fill_2", None, None),
    "FILL4": ("fill_4", None, None),
    "NAND2": ("nand2_1", ("A", "Y"), ("A", "Y")),
    "NOR2": ("nor2_1", ("A", "Y"), ("A", "Y")),
    "XOR2": ("xor2_1", ("A", "Y"), ("A", "X")),
    "OR4": ("or4_1", ("A", "X"), ("A", "X")),
    "LATCHP": ("dlxtp_1", ("G", "Q"), ("GATE", "Q")),
    "LATCHN": ("dlxtn_1", ("GN", "Q"), ("GATE_N", "Q")),
    "DFF": ("dfxtp_1", ("CLK", "Q"), ("CLK", "Q")),
}
SEQ = ("LATCHP", "LATCHN", "DFF")
SIDES = ("ours", "ours_nopex", "kit")       # energy benches: our pex, our extraction without parasitics, kit
TIMING_KEYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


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


_TOK = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[(){};:,]|[^\s(){};:,"]+', re.S)


def _tokens(text: str) -> list[str]:
    out = []
    for m in _TOK.finditer(text):
        t = m.group(0)
        if t[0].isspace() or t.startswith("/*") or t.startswith("//") or t == "\\\n":
            continue
        out.append(t[1:-1] if t[0] == '"' else t)
    return out


def parse(text: str) -> list[Group]:
    """Parse Liberty text into its top-level groups (a small, complete-enough reader)."""
    toks = _tokens(text)
    pos = 0

    def block(end: bool) -> tuple[dict, list]:
        nonlocal pos
        attrs: dict[str, list] = {}
        groups: list[Group] = []
        while pos < len(toks):
            t = toks[pos]
            if t == "}":
                pos += 1
                return attrs, groups
            if t == ";":
                pos += 1
                continue
            name = t
            pos += 1
            if toks[pos] == ":":                        # simple attribute
                val = toks[pos + 1]
                pos += 2
                attrs.setdefault(name, []).append(val)
            elif toks[pos] == "(":                      # complex attribute or group
                pos += 1
                args = []
                while toks[pos] != ")":
                    if toks[pos] != ",":
                        args.append(toks[pos])
                    pos += 1
                pos += 1
                if pos < len(toks) and toks[pos] == "{":
                    pos += 1
                    a, g = block(True)
                    groups.append(Group(name, args, a, g))
                else:
                    attrs.setdefault(name, []).append(args)
            else:
                raise ValueError(f"Liberty parse error near token {pos}: {toks[pos - 3:pos + 3]}")
        if end:
            raise ValueError("Liberty parse error: unbalanced braces")
        return attrs, groups

    return block(False)[1]


def _header_and_cells(text: str, cells: list[str]) -> tuple[str, dict[str, str]]:
    """Library header (up to the first cell) and the text of each requested cell.

    Cells are located by regex and cut by brace matching, so a 12 MB kit Liberty is not
    parsed as a whole."""
    first = re.search(r'^\s*cell\s*\(', text, re.M)
    head = text[:first.start()] + "}" if first else text
    found = {}
    for c in cells:
        m = re.search(r'^\s*cell\s*\(\s*"?' + re.escape(c) + r'"?\s*\)\s*\{', text, re.M)
        if not m:
            continue
        depth, i = 0, m.end() - 1
        while True:
            ch = text[i]
            if ch == "{":
                depth += 1
            elif ch == "}":
                depth -= 1
                if depth == 0:
                    break
            i += 1
        found[c] = text[m.start():i + 1]
    return head, found


def _unit(value: str, units: dict[str, float]) -> float:
    m = re.fullmatch(r"\s*([0-9.eE+-]*)\s*([a-zA-Z]+)\s*", value)
    return float(m.group(1) or 1) * units[m.group(2).lower()]


@dataclass
class Lib:
    path: Path
    time_ns: float          # one library time unit in ns
    cap_pf: float           # one library cap unit in pF
    leak_nw: float          # one library leakage unit in nW
    templates: dict[str, list[str]]
    cells: dict[str, Group]


def read_lib(path: Path, cells: list[str]) -> Lib:
    text = Path(path).read_text()
    head, found = _header_and_cells(text, cells)
    lib = parse(head)[0]
    t = _unit(lib.attr("time_unit", "1ns"), {"ns": 1.0, "ps": 1e-3, "s": 1e9})
    cl = lib.attrs.get("capacitive_load_unit", [["1", "pf"]])[0]
    c = float(cl[0]) * {"pf": 1.0, "ff": 1e-3}[cl[1].lower()]
    lk = _unit(lib.attr("leakage_power_unit", "1nW"), {"nw": 1.0, "pw": 1e-3, "uw": 1e3, "mw": 1e6})
    tmpl = {}
    for g in lib.groups:
        if g.name in ("lu_table_template", "power_lut_template"):
            tmpl[g.args[0]] = [g.attr("variable_1"), g.attr("variable_2")]
    out = {}
    for name, body in found.items():
        out[name] = parse(body)[0]
    return Lib(Path(path), t, c, lk, tmpl, out)


def _floats(s) -> list[float]:
    if isinstance(s, list):
        s = ",".join(s)
    return [float(x) for x in re.split(r"[,\s]+", s.strip()) if x]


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


def table_at(lib: Lib, tbl: Group, slew_ns: float, load_pf: float) -> float:
    """Value of one NLDM table at (input slew, output load), in library time units."""
    var = lib.templates.get(tbl.args[0] if tbl.args else "", [None, None])
    i1 = _floats(tbl.attr("index_1"))
    i2 = _floats(tbl.attr("index_2")) if tbl.attr("index_2") else [0.0]
    rows = [_floats(r) for r in tbl.attr("values")]
    if len(i2) == 1 and len(rows) == 1 and len(rows[0]) != 1:      # 1-D table written as one row
        rows = [[x] for x in rows[0]]
    slew = slew_ns / lib.time_ns
    load = load_pf / lib.cap_pf
    if var[0] == "total_output_net_capacitance":
        return interp(i1, i2, rows, load, slew)
    return interp(i1, i2, rows, slew, load)


def arc_figures(lib: Lib, cell: str, pin_in: str, pin_out: str) -> dict[str, float]:
    """Delay / transition (ps) of the arc at SLEW_NS, LOAD_PF; worst over timing groups."""
    c = lib.cells[cell]
    pins = c.sub("pin", pin_out)
    if not pins:
        raise KeyError(f"{lib.path.name}: {cell} has no pin {pin_out}")
    res: dict[str, float] = {}
    for t in pins[0].sub("timing"):
        if t.attr("related_pin") != pin_in:
            continue
        if t.attr("timing_type", "combinational") in ("setup_rising", "setup_falling", "hold_rising",
                                                      "hold_falling", "recovery_rising", "removal_rising"):
            continue
        for k in TIMING_KEYS:
            for tbl in t.sub(k):
                v = table_at(lib, tbl, SLEW_NS, LOAD_PF) * lib.time_ns * 1000.0
                res[k] = max(res.get(k, float("-inf")), v)
    missing = [k for k in TIMING_KEYS if k not in res]
    if missing:
        raise KeyError(f"{lib.path.name}: {cell} {pin_in}->{pin_out} lacks {missing}")
    return res


def pin_cap_ff(lib: Lib, cell: str, pin: str) -> float:
    p = lib.cells[cell].sub("pin", pin)
    if not p:
        raise KeyError(f"{lib.path.name}: {cell} has no pin {pin}")
    return float(p[0].attr("capacitance")) * lib.cap_pf * 1000.0


def leakage_nw(lib: Lib, cell: str) -> float | None:
    if cell not in lib.cells:
        return None
    v = lib.cells[cell].attr("cell_leakage_power")
    return None if v is None else float(v) * lib.leak_nw


def clock_energy_lib(lib: Lib, cell: str, pin: str) -> float:
    """Clock-pin internal energy per cycle (fJ) from Liberty: rise_power + fall_power of the
    pin's internal_power at SLEW_NS (worst group when several), energy unit = 1 V x cap unit."""
    p = lib.cells[cell].sub("pin", pin)[0]
    best = {}
    for ip in p.sub("internal_power"):
        for k in ("rise_power", "fall_power"):
            for tbl in ip.sub(k):
                best[k] = max(best.get(k, float("-inf")), table_at(lib, tbl, SLEW_NS, 0.0))
    if set(best) != {"rise_power", "fall_power"}:
        raise KeyError(f"{lib.path.name}: {cell}/{pin} lacks clock internal_power tables")
    return (best["rise_power"] + best["fall_power"]) * lib.cap_pf * 1000.0


def area_um2(lib: Lib, cell: str) -> float:
    return float(lib.cells[cell].attr("area"))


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
    from .extracted import subckt_devices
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


def our_netlist(cell: str, parasitics: bool = True) -> tuple[str, list[str], Path]:
    """Our Magic extraction, with parasitics unless told: (text, ports, path)."""
    from ..cells import PREFIX
    from . import signoff
    sp = signoff.extract(cell, parasitics=parasitics, tag="compare")
    return sp.read_text(), signoff.ports(sp, PREFIX + cell), sp


# ------------------------------------------------------------------ clock energy bench
PERIOD_NS = 10.0
WARM = 2
CYCLES = 5
EDGE_NS = SLEW_NS / 0.6          # 0-100 % ramp of a 0.1 ns 20-80 % edge
TSTEP_PS = 10                    # max step; 2 ps moves the results by < 2 % (measured), 4x slower


def energy_deck(corner: str, include: str, items: list[tuple[str, list[str], str, str]]) -> str:
    """items: (subckt, ports, clock pin, data pin); each instance at D=0 and D=1."""
    model, temp, vdd = CORNERS[corner]
    p, e = PERIOD_NS, EDGE_NS
    t0, t1 = WARM * p, (WARM + CYCLES) * p
    L = [f"* clock energy bench, {corner}", f".lib {pdk_file('libs.tech/combined/sky130.lib.spice')} {model}",
         ".option scale=1.0u", f".temp {temp:g}", f".include {include}",
         f"Vck ck 0 pulse(0 {vdd} {p / 2}n {e}n {e}n {p / 2 - e}n {p}n)"]
    meas = []
    for k, (sub, ports, ck, d) in enumerate(items):
        for dv in (0, 1):
            tag = f"{k}_{dv}"
            nodes = {"VPWR": f"vdd{tag}", "VPB": f"vdd{tag}", "VGND": "0", "VNB": "0",
                     ck: "ck", d: (f"vdd{tag}" if dv else "0"), "Q": f"q{tag}"}
            L.append(f"V{tag} vdd{tag} 0 {vdd}")
            L.append(f"X{tag} {' '.join(nodes[x] for x in ports)} {sub}")
            L.append(f"C{tag} q{tag} 0 5f")
            meas.append(f"meas tran q{tag} integ i(V{tag}) from={t0}n to={t1}n")
    L += [".control", f"tran {TSTEP_PS}p {t1}n"] + meas + [".endc", ".end"]
    return "\n".join(L) + "\n"


def run_energy(args: tuple[str, str, dict]) -> dict[tuple[str, int], float]:
    """One ngspice session: (side 'ours'|'kit', corner, {cell: (netlist text, ports)} of our
    extractions, made beforehand) -> {(our cell, D): fJ per cycle}."""
    side, corner, ours = args
    vdd = CORNERS[corner][2]
    wd = WORK / f"energy_{side}_{corner}"
    wd.mkdir(parents=True, exist_ok=True)
    (wd / ".spiceinit").write_text(pdk_file("libs.tech/combined/spinit").read_text())
    items = []
    if side in ("ours", "ours_nopex"):
        from ..cells import PREFIX
        inc = wd / "ours.spice"
        parts = []
        for c in SEQ:
            text, ports = ours[(side, c)]
            parts.append(text)
            items.append((PREFIX + c, ports, PAIRS[c][1][0], "D"))
        inc.write_text("\n".join(parts))
    else:
        inc = pdk_file(KIT_SPICE)                 # the kit netlist, read in place
        for c in SEQ:
            items.append((KIT + PAIRS[c][0], kit_subckt(KIT + PAIRS[c][0])[1], PAIRS[c][2][0], "D"))
    (wd / "bench.sp").write_text(energy_deck(corner, str(inc), items))
    cp = subprocess.run([tool("ngspice"), "-b", "bench.sp"], cwd=wd, capture_output=True, text=True, timeout=600)
    (wd / "bench.log").write_text(cp.stdout + cp.stderr)
    out = {}
    for k, c in enumerate(SEQ):
        for dv in (0, 1):
            m = re.search(rf"^q{k}_{dv}\s*=\s*([-0-9.eE+]+)", cp.stdout, re.M)
            if not m:
                raise RuntimeError(f"energy bench {side} {corner}: no q{k}_{dv}; see {wd / 'bench.log'}")
            # source current is negative when delivering: E = -V * Q
            out[(c, dv)] = -vdd * float(m.group(1)) / CYCLES * 1e15
    return out


# ------------------------------------------------------------------ report
def _static(cell: str) -> dict:
    kit = PAIRS[cell][0]
    text, ports, _ = our_netlist(cell)
    from ..cells import PREFIX
    nopex = our_netlist(cell, parasitics=False)[:2] if cell in SEQ else None
    return {"text": text, "ports": ports, "nopex": nopex, "w": our_width(cell), "n": fet_count(text, PREFIX + cell),
            "kit_w": kit_lef_sizes()[KIT + kit][0], "kit_n": fet_count(kit_subckt(KIT + kit)[0], KIT + kit)}


def collect(jobs: int = 2, lib_dir: Path = OURS_LIB_DIR) -> dict:
    from ..cells import CELLS
    cells = [c for c in PAIRS if c in CELLS]
    libs = {}
    for corner in CORNERS:
        p = Path(lib_dir) / f"kitedge_{corner}.lib"
        if not p.exists():
            raise FileNotFoundError(f"our Liberty {p} is missing (make views)")
        libs[("ours", corner)] = read_lib(p, ["kitedge_" + c for c in cells])
        libs[("kit", corner)] = read_lib(pdk_file(KIT_LIB.format(corner=corner)),
                                         sorted({KIT + PAIRS[c][0] for c in cells}))
    with ProcessPoolExecutor(max(1, jobs)) as ex:
        # extraction first (one folder per cell), then the energy sessions that read it
        static = dict(zip(cells, ex.map(_static, cells)))
        ours = {}
        for c in SEQ:
            if c in static:
                ours[("ours", c)] = (static[c]["text"], static[c]["ports"])
                ours[("ours_nopex", c)] = static[c]["nopex"]
        sessions = [(s, k) for k in CORNERS for s in SIDES]
        energy = dict(zip(sessions, ex.map(run_energy, [(s, k, ours) for s, k in sessions])))
    rows = {}
    for c in cells:
        kit, a_ours, a_kit = PAIRS[c]
        kc, oc = KIT + kit, "kitedge_" + c
        r = {"kit": kit, **{k: v for k, v in static[c].items() if k not in ("text", "ports", "nopex")}}
        tt = ("tt_025C_1v80")
        r["area"] = area_um2(libs[("ours", tt)], oc)
        if kc in libs[("kit", tt)].cells:
            r["kit_area"], r["kit_area_src"] = area_um2(libs[("kit", tt)], kc), "Liberty"
        else:                       # tap and fill cells have no Liberty entry in the kit
            w, h = kit_lef_sizes()[kc]
            r["kit_area"], r["kit_area_src"] = round(w * h, 4), "LEF SIZE"
        for corner in CORNERS:
            lo, lk = libs[("ours", corner)], libs[("kit", corner)]
            r[("leak", corner)] = leakage_nw(lo, oc)
            r[("kit_leak", corner)] = leakage_nw(lk, kc)
            if a_ours:
                r[("arc", corner)] = arc_figures(lo, oc, *a_ours)
                r[("kit_arc", corner)] = arc_figures(lk, kc, *a_kit)
                r[("cap", corner)] = pin_cap_ff(lo, oc, a_ours[0])
                r[("kit_cap", corner)] = pin_cap_ff(lk, kc, a_kit[0])
            if c in SEQ:
                for dv in (0, 1):
                    r[("e", corner, dv)] = energy[("ours", corner)][(c, dv)]
                    r[("e_nopex", corner, dv)] = energy[("ours_nopex", corner)][(c, dv)]
                    r[("kit_e", corner, dv)] = energy[("kit", corner)][(c, dv)]
                r[("e_lib", corner)] = clock_energy_lib(lo, oc, a_ours[0])
                r[("kit_e_lib", corner)] = clock_energy_lib(lk, kc, a_kit[0])
        rows[c] = r
    return rows


def _rel(p: Path) -> str:
    p = Path(p).resolve()
    return str(p.relative_to(REPO)) if p.is_relative_to(REPO) else str(p)


def _f(x, nd=2) -> str:
    return "n/a" if x is None else f"{x:.{nd}f}"


def _ratio(a, b) -> str:
    if a is None or b is None:
        return "n/a"
    if b == 0:
        return "inf" if a else "1.00 (both 0)"
    return f"{a / b:.2f}"


def _leak_outliers(rows: dict) -> list[str]:
    """Cells whose leakage ratio ours/kit at a corner exceeds 10x that corner's median ratio."""
    out = []
    for corner in CORNERS:
        rat = {c: r[("leak", corner)] / r[("kit_leak", corner)] for c, r in rows.items()
               if r.get(("leak", corner)) and r.get(("kit_leak", corner))}
        if not rat:
            continue
        med = sorted(rat.values())[len(rat) // 2]
        for c, x in rat.items():
            if med > 0 and x > 10 * med:
                out.append(f"- LEAKAGE OUTLIER at {corner}: {c} ours/kit {x:.1f}, over 10x the median ratio "
                           f"{med:.2f} of that corner: check our Liberty value ({rows[c][('leak', corner)]:.4g} nW).")
    return out


def verdicts(r: dict, cell: str) -> tuple[bool, bool | None]:
    area_ok = r["area"] <= AREA_AIM * r["kit_area"] + 1e-9
    if ("arc", "tt_025C_1v80") not in r:
        return area_ok, None
    o, k = r[("arc", "tt_025C_1v80")], r[("kit_arc", "tt_025C_1v80")]
    return area_ok, all(o[x] <= DELAY_AIM * k[x] for x in ("cell_rise", "cell_fall"))


def render(rows: dict, seconds: float, lib_dir: Path = OURS_LIB_DIR) -> str:
    L = ["# Kitedge against sky130_fd_sc_hd", "",
         "Generated by `python -m kitedge.checks.kit_compare` (`make kitcompare`); do not edit.",
         "Method (run time: `make times`, reports/times.md): see the docstring of kitedge/checks/kit_compare.py; "
         "in short:", "",
         "- Liberty figures (area, delay, transition, input cap, leakage) are read from "
         f"{_rel(lib_dir)}/kitedge_{{tt_025C_1v80,ss_100C_1v60}}.lib and the kit's "
         "sky130_fd_sc_hd__{tt_025C_1v80,ss_100C_1v60}.lib by one reader; delay/transition are "
         f"bilinear interpolations in the NLDM tables at {SLEW_NS} ns input slew (20-80 %) and "
         f"{LOAD_PF * 1000:g} fF load; the worst timing group of the arc is taken. Delays 50-50 %.",
         "- Width: ours from the prBoundary of the built cell (rows 4.08 um), kit from the kit LEF "
         "SIZE (rows 2.72 um). Transistors: FETs (sum of m) in our Magic extraction with "
         "parasitics, and in the kit's SPICE subckt.",
         "- Clock energy: ngspice, our extracted netlist (with parasitics) and the kit subckt "
         "(the kit ships no parasitics) in separate sessions with the same bench: clock 100 MHz, "
         "0.1 ns edges, D held at 0 or at 1, Q into 5 fF; the VPWR+VPB supply charge over "
         f"{CYCLES} cycles after {WARM} warm-up cycles x VDD / {CYCLES}; max time step {TSTEP_PS} ps. Nothing subtracted (leakage included); the "
         "ideal clock source's own charge (clock-pin input energy) is not counted, for both.",
         f"- Aim: area <= {AREA_AIM:.2f} x kit; key-arc delay (rise and fall) <= {DELAY_AIM:.2f} x "
         "kit at tt (faster counts as met). Our heights differ (4.08 vs 2.72 um), so equal area "
         "needs a narrower cell.", ""]
    # summary
    L += ["## Aim per cell (tt)", "",
          "| cell | kit cell | area ours/kit | delay rise ours/kit | delay fall ours/kit | area aim | delay aim |",
          "|---|---|---|---|---|---|---|"]
    n_area = n_delay = n_delay_tot = 0
    for c, r in rows.items():
        a_ok, d_ok = verdicts(r, c)
        n_area += a_ok
        arc = r.get(("arc", "tt_025C_1v80"))
        karc = r.get(("kit_arc", "tt_025C_1v80"))
        dr = _ratio(arc["cell_rise"], karc["cell_rise"]) if arc else "—"
        df = _ratio(arc["cell_fall"], karc["cell_fall"]) if arc else "—"
        if d_ok is not None:
            n_delay_tot += 1
            n_delay += d_ok
        L.append(f"| {c} | {r['kit']} | {_ratio(r['area'], r['kit_area'])} | {dr} | {df} | "
                 f"{'met' if a_ok else 'NOT met'} | "
                 f"{'—' if d_ok is None else ('met' if d_ok else 'NOT met')} |")
    L += ["", f"Area aim met by {n_area} of {len(rows)} cells; delay aim met by {n_delay} of "
          f"{n_delay_tot} cells with a timing arc.", ""]
    L += ["## Area, width, transistors", "",
          "| cell | kit cell | area ours um² | area kit um² | ratio | width ours um | width kit um | ratio | FETs ours | FETs kit | ratio |",
          "|---|---|---|---|---|---|---|---|---|---|---|"]
    for c, r in rows.items():
        L.append(f"| {c} | {r['kit']} | {_f(r['area'], 3)} | {_f(r['kit_area'], 3)}{'' if r['kit_area_src'] == 'Liberty' else ' (LEF)'} | "
                 f"{_ratio(r['area'], r['kit_area'])} | {_f(r['w'])} | {_f(r['kit_w'])} | "
                 f"{_ratio(r['w'], r['kit_w'])} | {r['n']} | {r['kit_n']} | {_ratio(r['n'], r['kit_n'])} |")
    for corner in CORNERS:
        L += ["", f"## Key arc at {corner} ({SLEW_NS} ns, {LOAD_PF * 1000:g} fF), ps", "",
              "| cell | arc ours / kit | rise ours | rise kit | ratio | fall ours | fall kit | ratio | "
              "tr rise ours | tr rise kit | ratio | tr fall ours | tr fall kit | ratio |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for c, r in rows.items():
            if ("arc", corner) not in r:
                continue
            o, k = r[("arc", corner)], r[("kit_arc", corner)]
            _, ao, ak = PAIRS[c]
            cols = []
            for key in TIMING_KEYS:
                cols += [_f(o[key], 1), _f(k[key], 1), _ratio(o[key], k[key])]
            L.append(f"| {c} | {ao[0]}->{ao[1]} / {ak[0]}->{ak[1]} | " + " | ".join(cols) + " |")
    L += ["", "## Input capacitance (key-arc input pin, fF) and leakage (nW)", "",
          "| cell | cap ours tt | cap kit tt | ratio | leak ours tt | leak kit tt | ratio | leak ours ss | leak kit ss | ratio |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    for c, r in rows.items():
        tt, ss = "tt_025C_1v80", "ss_100C_1v60"
        co, ck = r.get(("cap", tt)), r.get(("kit_cap", tt))
        L.append(f"| {c} | {_f(co, 3) if co is not None else '—'} | {_f(ck, 3) if ck is not None else '—'} | "
                 f"{_ratio(co, ck) if co is not None else '—'} | "
                 f"{_f(r[('leak', tt)], 4)} | {_f(r[('kit_leak', tt)], 4)} | {_ratio(r[('leak', tt)], r[('kit_leak', tt)])} | "
                 f"{_f(r[('leak', ss)], 4)} | {_f(r[('kit_leak', ss)], 4)} | {_ratio(r[('leak', ss)], r[('kit_leak', ss)])} |")
    L += ["", "## Clock energy per cycle (fJ)", "",
          "Simulated (bench above): ours with parasitics is the figure the brief asks for; the kit "
          "SPICE netlist carries no parasitics, so ours extracted WITHOUT parasitics is the "
          "like-for-like ratio. Liberty: clock-pin internal rise+fall energy at 0.1 ns from each "
          "library (both characterized on netlists with parasitics).", "",
          "| cell | kit cell | corner | D | sim ours pex | sim ours no-pex | sim kit | ratio pex/kit | ratio no-pex/kit | Liberty ours | Liberty kit | ratio |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for c in SEQ:
        if c not in rows:
            continue
        r = rows[c]
        for corner in CORNERS:
            for dv in (0, 1):
                e, en, ek = r[("e", corner, dv)], r[("e_nopex", corner, dv)], r[("kit_e", corner, dv)]
                lib = (f"{_f(r[('e_lib', corner)], 1)} | {_f(r[('kit_e_lib', corner)], 1)} | "
                       f"{_ratio(r[('e_lib', corner)], r[('kit_e_lib', corner)])}") if dv == 0 else "″ | ″ | ″"
                L.append(f"| {c} | {r['kit']} | {corner} | {dv} | {_f(e, 1)} | {_f(en, 1)} | {_f(ek, 1)} | "
                         f"{_ratio(e, ek)} | {_ratio(en, ek)} | {lib} |")
    odd = [c for c, r in rows.items() if abs(r["area"] - r["w"] * ROW_H) > 0.005 * r["w"] * ROW_H]
    L += ["", "## Notes", "",
          ("- Our Liberty area agrees with prBoundary width x 4.08 um for every cell (within 0.5 %)."
           if not odd else "- Our Liberty area DIFFERS from prBoundary width x 4.08 um (> 0.5 %) for: "
           + ", ".join(f"{c} ({rows[c]['area']:.3f} vs {rows[c]['w'] * ROW_H:.3f})" for c in odd)
           + "; the tables use the Liberty area."),
          "- TIEHI and TIELO are each compared with conb_1, the kit's only tie cell, which gives HI "
          "and LO together and ties through two poly resistors (sky130_fd_pr__res_generic_po): it "
          "has no transistor, so the FET ratio is 'inf'.",
          "- The kit has no Liberty entry for tapvpwrvgnd_1 and fill_*: their area is LEF SIZE "
          "width x height (marked LEF), and they have no leakage figure; nor do our TAP/FILL cells "
          "unless our Liberty gives one.",
          "- DLYBUF is a hold-fixing delay cell: its delay aim is read like the others (<= 1.10 x "
          "dlygate4sd3_1), although a delay cell shorter than the kit's is not better per se.",
          "- Input cap and leakage ratios are figures, not aims.",
          ] + _leak_outliers(rows) + [
          ]
    L.append("")
    return "\n".join(L)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("-o", "--out", type=Path, default=OUT)
    ap.add_argument("-j", "--jobs", type=int, default=2)
    ap.add_argument("--lib-dir", type=Path, default=OURS_LIB_DIR,
                    help="folder holding our kitedge_<corner>.lib (default lib/)")
    a = ap.parse_args(argv)
    t = time.time()
    rows = collect(a.jobs, a.lib_dir)
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(render(rows, time.time() - t, a.lib_dir))
    print(f"wrote {a.out} in {time.time() - t:.0f} s")
    return 0


if __name__ == "__main__":
    cli(main)
