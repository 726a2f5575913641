"""Per-cell description for characterization and Liberty writing."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

from ..tools import REPO, ToolError

# ------------------------------------------------------------------ corners
# A corner is named as the kit names its Liberty corners: <model section>_<temperature>C_
# <supply>, e.g. ss_100C_1v60 = the kit's `ss` model section at 100 C and 1.60 V
# (n40C = -40 C). The name is the definition: conditions() decodes it, and every bench
# (characterization, re-simulation, extracted netlist against Verilog) takes its model
# section, temperature and supply from there.
_CORNER = re.compile(r"^(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d)v(\d+)$")


class CornerError(ValueError):
    pass


def conditions(corner: str) -> tuple[str, float, float]:
    """(model section, temperature C, supply V) of a kit-style corner name."""
    m = _CORNER.match(corner)
    if not m:
        raise CornerError(f"corner '{corner}' is not <tt|ss|ff|sf|fs>_<[n]temp>C_<v>v<mv> "
                          "(e.g. ss_100C_1v60)")
    model, neg, t, v, frac = m.groups()
    return model, (-1 if neg else 1) * float(t), float(f"{v}.{frac}")


# the corners `make views` characterizes (lib/kitedge_<corner>.lib)
CORNERS = {c: conditions(c) for c in ("tt_025C_1v80", "ss_100C_1v60")}

LIB_DIR = REPO / "lib"
LIB_PREFIX = "kitedge_"


class LibertyError(ToolError):
    """A Liberty file that cannot be read as asked: missing, a group or attribute that does
    not parse, a cell, pin, attribute or table asked for and absent, a table whose values do
    not fill its index axes. The message names the file (or text) and what is wrong."""


def _line(text: str, i: int) -> int:
    return text.count("\n", 0, i) + 1


def liberty_braces(text: str, src: str) -> None:
    """The whole file's braces pair up, the last one closing the library group: a cut or
    a removed brace anywhere (also in a cell nobody asked for) is a LibertyError."""
    depth = 0
    for m in re.finditer(r"[{}]", text):
        depth += 1 if m.group() == "{" else -1
        if depth < 0:
            raise LibertyError(f"{src}:{_line(text, m.start())}: '}}' closes no group "
                               f"(unbalanced braces)")
        if depth == 0 and text[m.end():].strip():
            raise LibertyError(f"{src}:{_line(text, m.end())}: text after the library group "
                               f"closed (unbalanced braces)")
    if depth:
        raise LibertyError(f"{src}: {depth} group(s) left open at the end (a cut file or a "
                           f"removed '}}')")


def lib_corners(lib_dir: Path = LIB_DIR) -> dict[str, tuple[str, float, float]]:
    """Every corner with a Liberty file in lib/ (kitedge_<corner>.lib) and its conditions:
    a new corner file is picked up by every check that iterates over this."""
    out = {}
    for p in sorted(Path(lib_dir).glob(f"{LIB_PREFIX}*.lib")):
        name = p.stem[len(LIB_PREFIX):]
        out[name] = conditions(name)
    return out

# table axes (ns, pF). Loads are for drive 1 and scale with the cell's drive strength.
SLEWS = [0.01, 0.05, 0.15, 0.5, 1.5]
LOADS_X1 = [0.0005, 0.002, 0.005, 0.015, 0.05]
# setup/hold tables: related (clock) slew x constrained (data) slew
CONSTRAINT_SLEWS = [0.05, 0.5]
# bisection resolution of setup/hold (ns) and the CLK->Q push-out criterion
CONSTRAINT_RES = 0.002
PUSHOUT = 1.10

# Razor II characterization clock (reports/razor_mc.md): CLK high time 50 %-50 % (ns) used by
# the razor setup/hold benches; the error window and so the hold figure depend on it.
RZ_HIGH = 1.25
# DC waveform driven into RZ2DFFS (no internal generator): falls this long after CLK rises
# (50 %-50 %) and stays low this long (50 %-50 %), ns: kitedge_DCGEN as characterized here
# (Magic-extracted with parasitics) at DC_SLEW clock slew and DC_LOAD, interpolated from
# its CLK->DC tables (tests/test_liberty.py holds these figures to DCGEN's Liberty).
DC_LOAD = 0.020        # pF: the 4-bit bank's DC net (four RZ2DFFS DC pins, about 2.2 fF each, and 10.8 fF of routed wire, reports/razor_bank.md)
DC_PULSE = {"tt_025C_1v80": (0.057, 0.479), "ss_100C_1v60": (0.085, 0.721)}
DC_SLEW = 0.05


@dataclass
class Cell:
    name: str
    kind: str                    # comb | tie | phys | latch | ff | razor | pulse
    inputs: list[str] = field(default_factory=list)
    outputs: dict[str, str] = field(default_factory=dict)   # pin -> liberty function
    py: dict[str, object] = field(default_factory=dict)     # pin -> python f(dict)->bool
    drive: float = 1.0
    settle: float = 2.0          # ns allowed for the output to settle after an input edge
    clock: str = ""              # latch enable / ff clock pin
    clock_active_high: bool = True
    data: str = "D"              # latch / ff / razor data pin
    q: str = "Q"                 # latch / ff / razor stored-state output
    dc: str = ""                 # razor: detection-clock input pin (RZ2DFFS), "" = internal
    err: str = ""                # razor: error-flag output pin

    @property
    def loads(self) -> list[float]:
        return [round(c * self.drive, 6) for c in LOADS_X1]

    def sensitizations(self, pin: str, out: str) -> list[tuple[dict, bool]]:
        """Side-input assignments under which `out` follows `pin`; (assignment, positive?)."""
        f = self.py[out]
        others = [p for p in self.inputs if p != pin]
        res = []
        for bits in product([0, 1], repeat=len(others)):
            side = dict(zip(others, bits))
            lo, hi = f({**side, pin: 0}), f({**side, pin: 1})
            if lo != hi:
                res.append((side, bool(hi)))
        return res


def _c(name, ins, out, fn, py, **kw):
    return Cell(name, "comb", ins, {out: fn}, {out: py}, **kw)


CELLS: dict[str, Cell] = {c.name: c for c in [
    _c("INV_X1", ["A"], "Y", "(!A)", lambda v: not v["A"]),
    _c("INV_X2", ["A"], "Y", "(!A)", lambda v: not v["A"], drive=2),
    _c("INV_X4", ["A"], "Y", "(!A)", lambda v: not v["A"], drive=4),
    _c("BUF_X2", ["A"], "X", "(A)", lambda v: bool(v["A"]), drive=2),
    _c("DLYBUF", ["A"], "X", "(A)", lambda v: bool(v["A"]), settle=5.0),
    _c("NAND2", ["A", "B"], "Y", "(!(A&B))", lambda v: not (v["A"] and v["B"])),
    _c("NOR2", ["A", "B"], "Y", "(!(A|B))", lambda v: not (v["A"] or v["B"])),
    _c("XOR2", ["A", "B"], "Y", "(A^B)", lambda v: bool(v["A"]) != bool(v["B"])),
    _c("OR4", ["A", "B", "C", "D"], "X", "(A|B|C|D)",
       lambda v: bool(v["A"] or v["B"] or v["C"] or v["D"])),
    # static CMOS family (kitedge/cells/cmos.py)
    _c("NAND3", ["A", "B", "C"], "Y", "(!(A&B&C))",
       lambda v: not (v["A"] and v["B"] and v["C"])),
    _c("NOR3", ["A", "B", "C"], "Y", "(!(A|B|C))",
       lambda v: not (v["A"] or v["B"] or v["C"])),
    _c("AOI21", ["A1", "A2", "B1"], "Y", "(!((A1&A2)|B1))",
       lambda v: not ((v["A1"] and v["A2"]) or v["B1"])),
    _c("OAI21", ["A1", "A2", "B1"], "Y", "(!((A1|A2)&B1))",
       lambda v: not ((v["A1"] or v["A2"]) and v["B1"])),
    _c("AND2", ["A", "B"], "X", "(A&B)",
       lambda v: bool(v["A"] and v["B"])),
    _c("OR2", ["A", "B"], "X", "(A|B)",
       lambda v: bool(v["A"] or v["B"])),
    _c("AOI22", ["A1", "A2", "B1", "B2"], "Y", "(!((A1&A2)|(B1&B2)))",
       lambda v: not ((v["A1"] and v["A2"]) or (v["B1"] and v["B2"]))),
    _c("OAI22", ["A1", "A2", "B1", "B2"], "Y", "(!((A1|A2)&(B1|B2)))",
       lambda v: not ((v["A1"] or v["A2"]) and (v["B1"] or v["B2"]))),
    _c("NAND4", ["A", "B", "C", "D"], "Y", "(!(A&B&C&D))",
       lambda v: not (v["A"] and v["B"] and v["C"] and v["D"])),
    # four series pfets: the rise into the top load (50 fF) takes over 2 ns at ss
    _c("NOR4", ["A", "B", "C", "D"], "Y", "(!(A|B|C|D))",
       lambda v: not (v["A"] or v["B"] or v["C"] or v["D"]), settle=5.0),
    _c("AND3", ["A", "B", "C"], "X", "(A&B&C)",
       lambda v: bool(v["A"] and v["B"] and v["C"])),
    _c("OR3", ["A", "B", "C"], "X", "(A|B|C)",
       lambda v: bool(v["A"] or v["B"] or v["C"])),
    _c("AOI211", ["A1", "A2", "B1", "C1"], "Y", "(!((A1&A2)|B1|C1))",
       lambda v: not ((v["A1"] and v["A2"]) or v["B1"] or v["C1"])),
    _c("OAI211", ["A1", "A2", "B1", "C1"], "Y", "(!((A1|A2)&B1&C1))",
       lambda v: not ((v["A1"] or v["A2"]) and v["B1"] and v["C1"])),
    Cell("TIEHI", "tie", [], {"HI": "1"}),
    Cell("TIELO", "tie", [], {"LO": "0"}),
    Cell("TAP", "phys"),
    Cell("FILL1", "phys"),
    Cell("FILL2", "phys"),
    Cell("FILL4", "phys"),
    Cell("LATCHP", "latch", ["D", "G"], {"Q": "IQ"}, clock="G", clock_active_high=True),
    Cell("LATCHN", "latch", ["D", "GN"], {"Q": "IQ"}, clock="GN", clock_active_high=False),
    Cell("DFF", "ff", ["D", "CLK"], {"Q": "IQ"}, clock="CLK", clock_active_high=True),
    # Razor II: positive-edge error synchroniser (master + slave latch = flip-flop)
    Cell("ERRSYNC", "ff", ["ERR_IN", "CLK"], {"ERR_OUT": "IQ"}, clock="CLK",
         data="ERR_IN", q="ERR_OUT"),
    # Razor II detection-clock generator: DC low pulse after every CLK rise (drives >= 4
    # RZ2DFFS);
    # loads to 50 fF: 4 RZ2DFFS DC pins are ~10 fF; at 100 fF the ~0.4 ns pulse no longer
    # reaches 20 % VDD (measured, tt and ss)
    # load axis to 25 fF: eight RZ2DFFS DC pins (about 2.2 fF each) and their wiring; at
    # 50 fF and a 1.5 ns clock slew the DC pulse no longer reaches 20 % VDD
    Cell("DCGEN", "pulse", ["CLK"], {"DC": ""}, clock="CLK", drive=0.5),
    # Razor II flip-flops: ERR has no Boolean function (a flag set by D moving in the window)
    Cell("RZ2DFFS", "razor", ["D", "CLK", "DC"], {"Q": "IQ", "ERR": ""}, clock="CLK",
         dc="DC", err="ERR"),
    Cell("RZ2DFF", "razor", ["D", "CLK"], {"Q": "IQ", "ERR": ""}, clock="CLK", err="ERR"),
]}
