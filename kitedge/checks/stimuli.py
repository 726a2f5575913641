"""Per-cell stimuli for the logic-equivalence check (kitedge.checks.logic_equiv).

A stimulus is a list of input vectors applied one per step. Every step changes the
inputs once (sequential cells: exactly one input per step, so clock and data never
move together), and every output is checked near the end of every step against the
Verilog model simulated on the same vectors.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from itertools import product


@dataclass(frozen=True)
class Stimulus:
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    vectors: tuple[tuple[int, ...], ...]   # one value per input, per step
    step_ns: float = 2.0                   # step length
    slew_ns: float = 0.05                  # input ramp (0-100 %)
    check_before_end_ns: float = 0.1       # check time = step end - this
    sequential: bool = False
    pulse: "Pulse | None" = None
    note: str = field(default="", compare=False)


@dataclass(frozen=True)
class Pulse:
    """An output that answers each rising `clock` edge with a pulse and then returns
    (DCGEN's DC low pulse). Sampled only at the end of a step, such an output is always
    back at rest, so a cell that never pulses would pass: at a Liberty corner the check
    also samples it inside every pulse, at the pulse's centre as the cell's Liberty arcs
    (clock rise -> out fall / rise) place it at the stimulus slew and load; the Verilog
    model then gets the pulse end from the same arcs through its parameter `model_param`
    (the model pulses from the clock edge for that long)."""
    clock: str
    out: str
    model_param: str = "T_DC"


def _truth_table(n: int) -> tuple[tuple[int, ...], ...]:
    """Every input combination in binary order, then back in reverse-binary order, so
    each vector is reached from two different predecessors."""
    fwd = list(product((0, 1), repeat=n))
    return tuple(fwd + fwd[::-1][1:])


def _comb(inputs, outputs, note=""):
    return Stimulus(tuple(inputs), tuple(outputs), _truth_table(len(inputs)), note=note)


# Latch (D, G) with G active high: capture, transparency in both directions, hold of
# both values while D toggles with the gate closed. One input changes per step.
_LATCH_HI = (
    (0, 0),  # unknown state
    (0, 1),  # open: capture 0
    (1, 1),  # transparent 0 -> 1
    (1, 0),  # close: hold 1
    (0, 0),  # D moves, hold 1
    (0, 1),  # open: 0
    (0, 0),  # close: hold 0
    (1, 0),  # D moves, hold 0
    (1, 1),  # open: 1
    (0, 1),  # transparent 1 -> 0
    (1, 1),  # transparent 0 -> 1
    (1, 0),  # close: hold 1
    (0, 0),  # D moves, hold 1
    (1, 0),  # D moves back, hold 1
    (0, 0),  # hold 1
    (0, 1),  # open: 0
)

# DFF (D, CLK): rising-edge capture of 0 and 1, D toggling while CLK is high and while
# CLK is low must not reach Q, falling edges must not change Q, a rising edge with an
# unchanged D keeps Q.
_DFF = (
    (0, 0),  # unknown state
    (0, 1),  # rise: Q = 0
    (1, 1),  # D moves while high: hold 0
    (1, 0),  # fall: hold 0 (master opens)
    (0, 0),  # D moves while low: hold 0
    (1, 0),  # hold 0
    (1, 1),  # rise: Q = 1
    (0, 1),  # hold 1
    (0, 0),  # fall: hold 1
    (1, 0),  # hold 1
    (0, 0),  # hold 1
    (0, 1),  # rise: Q = 0
    (0, 0),  # fall: hold 0
    (1, 0),  # hold 0
    (1, 1),  # rise: Q = 1
    (1, 0),  # fall: hold 1
    (1, 1),  # rise, same D: Q = 1
    (0, 1),  # hold 1
    (0, 0),  # fall: hold 1
    (0, 1),  # rise: Q = 0
    (1, 1),  # hold 0
)

# Razor II flip-flop with internal DC (D, CLK). Every D change while CLK = 1 happens a
# full step (2 ns) after the rise, i.e. inside the error window (DC rises ~0.4 ns after
# the rise): early data (D moves while CLK = 0) must be captured at the rise with
# ERR = 0; late data (D moves while CLK = 1) must reach Q and set ERR, held through
# the low phase and cleared by the next rise.
_RZ2DFF = (
    (0, 0),  # unknown state
    (0, 1),  # rise: Q = 0, ERR cleared
    (0, 0),  # fall
    (1, 0),  # early data 0 -> 1: hold
    (1, 1),  # rise: Q = 1, no error
    (1, 0),  # fall
    (0, 0),  # early data 1 -> 0
    (0, 1),  # rise: Q = 0, no error
    (1, 1),  # LATE 0 -> 1 in the window: Q = 1, ERR = 1
    (1, 0),  # fall: ERR held
    (0, 0),  # early data: ERR still held, Q = 1
    (0, 1),  # rise: Q = 0, ERR cleared
    (0, 0),  # fall
    (1, 0),  # early data 0 -> 1
    (1, 1),  # rise: Q = 1, no error
    (0, 1),  # LATE 1 -> 0: Q = 0, ERR = 1
    (0, 0),  # fall: ERR held
    (0, 1),  # rise, same D: Q = 0, ERR cleared
    (0, 0),  # fall
    (1, 0),  # early data
    (1, 1),  # rise: Q = 1, no error
    (1, 0),  # fall
)

# Razor II flip-flop with DC as an input (D, CLK, DC): DC low pulse around each rise
# as kitedge_DCGEN makes it, stretched to whole steps; a D change while CLK = 1 and
# DC = 0 is borrowing (no error), while CLK = 1 and DC = 1 it is an error.
_RZ2DFFS = (
    (0, 0, 1),  # unknown state
    (0, 0, 0),  # DC low: ERR cleared
    (0, 1, 0),  # rise: Q = 0
    (0, 1, 1),  # window opens
    (0, 0, 1),  # fall
    (1, 0, 1),  # early data: hold
    (1, 0, 0),  # DC low
    (1, 1, 0),  # rise: Q = 1, no error
    (0, 1, 0),  # borrowing: Q = 0, no error
    (0, 1, 1),  # window opens
    (1, 1, 1),  # LATE 0 -> 1: Q = 1, ERR = 1
    (1, 0, 1),  # fall: ERR held
    (0, 0, 1),  # early data: hold
    (0, 0, 0),  # DC low: ERR cleared
    (0, 1, 0),  # rise: Q = 0
    (0, 1, 1),  # window opens
    (0, 0, 1),  # fall
    (1, 0, 1),  # early data
    (1, 0, 0),  # DC low
    (1, 1, 0),  # rise: Q = 1
    (1, 1, 1),  # window opens
    (0, 1, 1),  # LATE 1 -> 0: Q = 0, ERR = 1
    (0, 0, 1),  # fall: ERR held
)

STIMULI: dict[str, Stimulus] = {
    "INV_X1": _comb("A", "Y"),
    "INV_X2": _comb("A", "Y"),
    "INV_X4": _comb("A", "Y"),
    "BUF_X2": _comb("A", "X"),
    "DLYBUF": _comb("A", "X"),
    "TIEHI": Stimulus((), ("HI",), ((),)),
    "TIELO": Stimulus((), ("LO",), ((),)),
    "NAND2": _comb("AB", "Y"),
    "NOR2": _comb("AB", "Y"),
    "XOR2": _comb("AB", "Y"),
    "OR4": _comb("ABCD", "X"),
    "NAND3": _comb('ABC', "Y"),
    "NOR3": _comb('ABC', "Y"),
    "AOI21": _comb(['A1', 'A2', 'B1'], "Y"),
    "OAI21": _comb(['A1', 'A2', 'B1'], "Y"),
    "AND2": _comb('AB', "X"),
    "OR2": _comb('AB', "X"),
    "AOI22": _comb(['A1', 'A2', 'B1', 'B2'], "Y"),
    "OAI22": _comb(['A1', 'A2', 'B1', 'B2'], "Y"),
    "NAND4": _comb('ABCD', "Y"),
    "NOR4": _comb('ABCD', "Y"),
    "AND3": _comb('ABC', "X"),
    "OR3": _comb('ABC', "X"),
    "AOI211": _comb(['A1', 'A2', 'B1', 'C1'], "Y"),
    "OAI211": _comb(['A1', 'A2', 'B1', 'C1'], "Y"),
    "LATCHP": Stimulus(("D", "G"), ("Q",), _LATCH_HI, sequential=True),
    "LATCHN": Stimulus(("D", "GN"), ("Q",),
                       tuple((d, 1 - g) for d, g in _LATCH_HI), sequential=True),
    "DFF": Stimulus(("D", "CLK"), ("Q",), _DFF, sequential=True),
    "RZ2DFF": Stimulus(("D", "CLK"), ("Q", "ERR"), _RZ2DFF, sequential=True),
    "RZ2DFFS": Stimulus(("D", "CLK", "DC"), ("Q", "ERR"), _RZ2DFFS, sequential=True),
    "DCGEN": Stimulus(("CLK",), ("DC",), ((0,), (1,), (0,), (1,), (0,), (1,)),
                      sequential=True, pulse=Pulse("CLK", "DC")),
    "ERRSYNC": Stimulus(("ERR_IN", "CLK"), ("ERR_OUT",), _DFF, sequential=True),
}

# Cells with no logic function (no devices): nothing to simulate.
PHYSICAL_ONLY = ("TAP", "FILL1", "FILL2", "FILL4")


def check_times(stim: Stimulus) -> list[float]:
    """Check time (ns) of each step."""
    return [(k + 1) * stim.step_ns - stim.check_before_end_ns for k in range(len(stim.vectors))]
