"""Logic equivalence of a transistor netlist against the cell's Verilog model.

`compare(cell, netlist, subckt, corner)` drives ANY netlist of a cell (hand schematic,
Magic extraction with or without parasitics) with the cell's stimulus from
kitedge.checks.stimuli in an ngspice transient, simulates the Verilog model
(verilog/<CELL>.v) with Icarus on the same vectors, and compares every output at every
check time. The subckt is instantiated by port NAME: its port order is read from its
.subckt line, so an extracted netlist with Magic's port order works unchanged.

An analog output counts as 1 above (1 - tol) * VDD and as 0 below tol * VDD (tol = 10 %);
anything in between is a mismatch. Check times where the Verilog model gives x/z
(e.g. a flip-flop before its first clock edge) are reported as unchecked.

`corner` is either a Liberty corner (tt_025C_1v80, ss_100C_1v60, ...: model section,
temperature and supply decoded by kitedge.charz.spec.conditions, the one definition) or a
bare model section (tt, ss, tt_mm, mc, ...) run at 25 C and 1.8 V.
"""
from __future__ import annotations

import math
import re
from bisect import bisect_left
from dataclasses import dataclass, field
from pathlib import Path

from .. import proc, spice
from ..charz.spec import CornerError, conditions, lib_corners
from ..tools import BUILD, REPO, ToolError, check_cells, cli, tool
from .extracted import subckt_ports  # noqa: F401 (re-exported for callers)
from .stimuli import STIMULI, Stimulus, check_times

CORNERS = ("tt", "ss", "ff", "sf", "fs")
NOMINAL = (25.0, 1.8)     # temperature C, supply V of a bare model section


def bench_conditions(corner: str) -> tuple[str, float, float]:
    """(model section, temperature, supply) a corner name stands for."""
    try:
        return conditions(corner)
    except CornerError:
        pass
    if corner not in CORNERS and not corner.endswith("_mm") and corner != "mc":
        raise ValueError(f"unknown corner {corner}")
    return (corner, *NOMINAL)
SUPPLY_PORTS = ("VPWR", "VGND", "VPB", "VNB")
VERILOG_DIR = REPO / "verilog"


@dataclass
class Check:
    time_ns: float
    pin: str
    expected: str          # Verilog value: '0', '1', 'x', 'z'
    volts: float
    got: str               # '0', '1' or '?' (between the thresholds)

    @property
    def checked(self) -> bool:
        return self.expected in "01"

    @property
    def ok(self) -> bool:
        return not self.checked or self.expected == self.got


@dataclass
class Result:
    cell: str
    corner: str
    checks: list[Check] = field(default_factory=list)

    @property
    def mismatches(self) -> list[Check]:
        return [c for c in self.checks if not c.ok]

    @property
    def n_checked(self) -> int:
        return sum(c.checked for c in self.checks)

    @property
    def passed(self) -> bool:
        return self.n_checked > 0 and not self.mismatches

    def summary(self) -> str:
        lines = [f"{self.cell} @ {self.corner}: {self.n_checked} checked, "
                 f"{len(self.mismatches)} mismatches"]
        for c in self.mismatches:
            lines.append(f"  t={c.time_ns:.3f} ns {c.pin}: expected {c.expected}, "
                         f"got {c.volts:.3f} V ({c.got})")
        return "\n".join(lines)


# ---------------------------------------------------------------- netlist ports


# ---------------------------------------------------------------- SPICE side

def _pwl(values: list[int], stim: Stimulus, vdd: float) -> str:
    pts = [(0.0, values[0])]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            t0 = k * stim.step_ns
            pts += [(t0, values[k - 1]), (t0 + stim.slew_ns, values[k])]
    return " ".join(f"{t:.4f}n {v * vdd:g}" for t, v in pts)


def _deck(stim: Stimulus, netlist: Path, subckt: str, ports: list[str], corner: str,
          vdd: float, temp: float, load_ff: float, out: Path) -> str:
    inputs = {p.lower(): p for p in stim.inputs}
    outputs = {p.lower(): p for p in stim.outputs}
    supply = {"vpwr": "vpwr", "vgnd": "0", "vpb": "vpwr", "vnb": "0"}
    nodes = []
    for p in ports:
        lp = p.lower()
        if lp in inputs:
            nodes.append(f"in_{lp}")
        elif lp in outputs:
            nodes.append(f"out_{lp}")
        elif lp in supply:
            nodes.append(supply[lp])
        else:
            raise ValueError(f"{subckt}: port {p} is neither a pin of the stimulus "
                             f"({stim.inputs} -> {stim.outputs}) nor a supply")
    missing = [p for p in stim.inputs + stim.outputs if p.lower() not in {q.lower() for q in ports}]
    if missing:
        raise ValueError(f"{subckt}: ports {missing} missing from the .subckt line {ports}")
    tstop = len(stim.vectors) * stim.step_ns
    d = [f"* logic_equiv {subckt} {corner}",
         spice.lib_line(corner),
         ".option scale=1.0u",
         f".temp {temp:g}",
         f".include {Path(netlist).resolve()}",
         f"Vvpwr vpwr 0 {vdd:g}"]
    for i, p in enumerate(stim.inputs):
        d.append(f"Vin_{p.lower()} in_{p.lower()} 0 PWL({_pwl([v[i] for v in stim.vectors], stim, vdd)})")
    for p in stim.outputs:
        d.append(f"Cload_{p.lower()} out_{p.lower()} 0 {load_ff:g}f")
    d.append(f"Xdut {' '.join(nodes)} {subckt}")
    vecs = " ".join(f"v(out_{p.lower()})" for p in stim.outputs)
    d += [".control",
          "set wr_singlescale",
          f"tran 5p {tstop:.4f}n",
          f"wrdata {out} {vecs}",
          ".endc",
          ".end"]
    return "\n".join(d) + "\n"


def _interp(ts: list[float], vs: list[float], t: float) -> float:
    """Voltage at `t` between the two transient points around it (callers keep t inside
    [ts[0], ts[-1]]: read_wrdata's `times` check)."""
    k = bisect_left(ts, t)
    if k <= 0:
        return vs[0]
    t0, t1 = ts[k - 1], ts[k]
    return vs[k - 1] + (vs[k] - vs[k - 1]) * (t - t0) / (t1 - t0) if t1 > t0 else vs[k]


def read_wrdata(path: Path, pins: list[str], times: list[float]) -> dict[str, list[float]]:
    """{pin: [volts at each of `times` (ns)]} from ngspice's `wrdata` file of the bench
    (wr_singlescale, no header: one line per transient point, the time in seconds then one
    column per pin). Every line must be that many finite numbers, the times must not go
    back, and the data must span every asked time: a transient that stopped early (a
    convergence failure, a killed run whose file is cut) has no voltage past its last point,
    and holding the last one would compare a voltage nobody simulated. Raises ToolError
    naming the file and the line."""
    path = Path(path)
    if not path.is_file():
        raise ToolError(f"ngspice wrote no data file {path}")
    ts: list[float] = []
    cols: list[list[float]] = [[] for _ in pins]
    for n, line in enumerate(path.read_text().splitlines(), 1):
        f = line.split()
        if not f:
            continue
        try:
            vals = [float(x) for x in f]
        except ValueError:
            raise ToolError(f"{path}:{n}: not a line of numbers: {line.strip()[:120]!r}") from None
        if len(vals) != 1 + len(pins) or not all(map(math.isfinite, vals)):
            raise ToolError(f"{path}:{n}: expected the time and {len(pins)} finite voltages "
                            f"({', '.join(pins)}), got {line.strip()[:120]!r}")
        t = vals[0] * 1e9
        if ts and t < ts[-1]:
            raise ToolError(f"{path}:{n}: time {t:g} ns goes back (previous {ts[-1]:g} ns)")
        ts.append(t)
        for i in range(len(pins)):
            cols[i].append(vals[1 + i])
    if not ts:
        raise ToolError(f"ngspice wrote no data into {path}")
    outside = [t for t in times if not ts[0] <= t <= ts[-1]]
    if outside:
        raise ToolError(f"{path}: the transient spans {ts[0]:g} to {ts[-1]:g} ns, not the "
                        f"check time(s) {', '.join(f'{t:g}' for t in outside[:5])} ns "
                        f"({len(outside)} of {len(times)} outside)")
    return {p: [_interp(ts, cols[i], t) for t in times] for i, p in enumerate(pins)}


def run_spice(stim: Stimulus, netlist: Path, subckt: str, corner: str, work: Path,
              vdd: float = 1.8, temp: float = 25.0, load_ff: float = 5.0,
              times: list[float] | None = None) -> dict[str, list[float]]:
    """Output voltages at every check time (default: check_times): {pin: [volts]}."""
    work.mkdir(parents=True, exist_ok=True)
    if not Path(netlist).is_file():
        raise ToolError(f"netlist {netlist} missing (subckt {subckt})")
    ports = subckt_ports(netlist, subckt)
    data = work / "out.txt"
    data.unlink(missing_ok=True)
    deck = work / "deck.sp"
    deck.write_text(_deck(stim, netlist, subckt, ports, corner, vdd, temp, load_ff, data.name))
    r = spice.batch(work, deck.name)       # one thread (kitedge.spice); a killed run raises
    if r.returncode != 0 or not data.exists():
        raise ToolError(f"{r.describe()}; {'no ' + data.name if not data.exists() else ''}:\n"
                        + (r.stdout + r.stderr)[-2000:])
    times = check_times(stim) if times is None else times
    return read_wrdata(data, list(stim.outputs), times)


# ---------------------------------------------------------------- Verilog side

def run_verilog(cell: str, stim: Stimulus, work: Path, model: Path | None = None,
                times: list[float] | None = None,
                params: dict[str, float] | None = None) -> dict[str, list[str]]:
    """Verilog model outputs at every check time (default: check_times), the model's
    parameters overridden by `params`: {pin: ['0'|'1'|'x'|'z' per time]}."""
    work.mkdir(parents=True, exist_ok=True)
    model = Path(model or VERILOG_DIR / f"{cell}.v").resolve()
    if not model.is_file():
        raise ToolError(f"Verilog model {model} of {cell} missing")
    times = check_times(stim) if times is None else times
    tb = ["`timescale 1ns/1ps", "module tb;"]
    tb += [f"  reg {p} = 1'b0;" for p in stim.inputs]
    tb += [f"  wire {p};" for p in stim.outputs]
    conns = ", ".join(f".{p}({p})" for p in stim.inputs + stim.outputs)
    over = ", ".join(f".{k}({v:.6g})" for k, v in (params or {}).items())
    tb.append(f"  kitedge_{cell} {'#(' + over + ') ' if over else ''}dut ({conns});")
    tb.append("  initial begin")
    # vector k is applied at k * step, before any check at the same instant
    events = sorted([(k * stim.step_ns, 0, k) for k in range(len(stim.vectors))] +
                    [(t, 1, n) for n, t in enumerate(times)])
    fmt = " ".join("%b" for _ in stim.outputs)
    t_now = 0.0
    for t, is_check, k in events:
        if t > t_now:
            tb.append(f"    #{t - t_now:.4f};")
            t_now = t
        if is_check:
            tb.append(f'    $display("CHK {k} {fmt}", {", ".join(stim.outputs)});')
        else:
            tb += [f"    {p} = 1'b{v};" for p, v in zip(stim.inputs, stim.vectors[k])]
    tb += ["    $finish;", "  end", "endmodule"]
    (work / "tb.v").write_text("\n".join(tb) + "\n")
    vvp_file = work / "tb.vvp"
    cp = proc.run([tool("iverilog"), "-g2012", "-o", str(vvp_file), str(work / "tb.v"),
                   str(model)], where=work)
    if cp.returncode != 0:
        raise ToolError(f"iverilog failed ({proc.exit_text(cp.returncode)}) in {work}:\n{cp.stdout}{cp.stderr}")
    cp = proc.run([tool("vvp"), "-n", str(vvp_file)], where=work)
    if cp.returncode != 0:
        raise ToolError(f"vvp {proc.exit_text(cp.returncode)} in {work} (model {model}):\n"
                        f"{(cp.stdout + cp.stderr)[-2000:]}")
    return read_chk(cp.stdout, list(stim.outputs), len(times), f"vvp in {work}")


CHK = re.compile(r"CHK\b")


def read_chk(text: str, pins: list[str], n_times: int, where: str) -> dict[str, list[str]]:
    """{pin: [value per check time]} from the test bench's `CHK <index> <value per pin>`
    lines. Every index 0..n_times-1 exactly once, each with one value per pin among 0, 1,
    x, z: a model that ends the run early ($finish in the model, a crash) leaves times it
    never printed, and those are an error, not 'x'. An x the model printed stays an x (the
    comparison does not check that time: a flip-flop before its first clock edge)."""
    res: dict[str, list[str | None]] = {p: [None] * n_times for p in pins}
    for n, line in enumerate(text.splitlines(), 1):
        ln = line.strip()
        if not CHK.match(ln):
            continue
        f = ln.split()
        if len(f) != 2 + len(pins) or not f[1].isdigit():
            raise ToolError(f"{where}: output line {n} {ln!r} is not 'CHK <index> "
                            f"<{' '.join(pins)}>'")
        k = int(f[1])
        if k >= n_times:
            raise ToolError(f"{where}: output line {n} {ln!r}: check index {k}, only "
                            f"{n_times} check times asked for")
        if res[pins[0]][k] is not None:
            raise ToolError(f"{where}: output line {n} {ln!r}: check {k} printed twice")
        for p, v in zip(pins, f[2:]):
            if v.lower() not in ("0", "1", "x", "z"):
                raise ToolError(f"{where}: output line {n} {ln!r}: {p} = {v!r} is not 0, 1, x or z")
            res[p][k] = v.lower()
    missing = [k for k in range(n_times) if res[pins[0]][k] is None]
    if missing:
        raise ToolError(f"{where}: the model printed {n_times - len(missing)} of {n_times} "
                        f"check times; none for index {', '.join(map(str, missing[:10]))}"
                        f"{' ...' if len(missing) > 10 else ''}")
    return res  # type: ignore[return-value]


# ---------------------------------------------------------------- delays

def edge_delays(cell: str, netlist_path, corner: str, *, subckt_name: str | None = None,
                workdir: Path | None = None, vdd: float | None = None,
                temp: float | None = None, load_ff: float = 5.0,
                resolution_ns: float = 0.001) -> list[tuple[int, str, str, float]]:
    """The check's own bench (same deck, corner conditions as compare() takes them) read
    as delays: for every step whose inputs change, each output's first 50 % crossing in
    that step after the inputs' 50 % point -> [(step, output, 'rise'|'fall', ns)]."""
    stim = STIMULI[cell]
    section, t_c, v_c = bench_conditions(corner)
    vdd = v_c if vdd is None else vdd
    temp = t_c if temp is None else temp
    subckt = subckt_name or f"kitedge_{cell}"
    work = Path(workdir or BUILD / "logic_equiv" / f"{cell}_{subckt}_{corner}_delays").resolve()
    n = round(stim.step_ns / resolution_ns)
    times = [k * resolution_ns for k in range(n * len(stim.vectors))]
    volts = run_spice(stim, Path(netlist_path), subckt, section, work, vdd, temp, load_ff, times)
    out = []
    for k in range(1, len(stim.vectors)):
        if stim.vectors[k] == stim.vectors[k - 1]:
            continue
        t_in = k * stim.step_ns + stim.slew_ns / 2
        for p in stim.outputs:
            v = volts[p]
            a = round(t_in / resolution_ns)
            for m in range(a, (k + 1) * n - 1):
                if (v[m] - vdd / 2) * (v[m + 1] - vdd / 2) < 0:
                    tc = times[m] + resolution_ns * (vdd / 2 - v[m]) / (v[m + 1] - v[m])
                    out.append((k, p, "rise" if v[m + 1] > v[m] else "fall", tc - t_in))
                    break
    return out


# ---------------------------------------------------------------- comparison

def pulse_samples(cell: str, stim: Stimulus, corner: str,
                  load_ff: float) -> tuple[list[float], dict[str, float]]:
    """(times inside every output pulse, Verilog parameter overrides) of a pulse cell at a
    Liberty corner: the pulse centre after each rising clock edge of the stimulus, and
    the model's pulse length = the Liberty pulse end, both from the cell's Liberty arcs
    at the stimulus slew (20-80 % of its 0-100 % ramp) and load."""
    from .resim import lib_text, pulse_window
    pl = stim.pulse
    start, end, _ = pulse_window(cell, lib_text(corner), 0.6 * stim.slew_ns, load_ff * 1e-3)
    k_in = stim.inputs.index(pl.clock)
    rises = [k for k in range(1, len(stim.vectors))
             if stim.vectors[k - 1][k_in] == 0 and stim.vectors[k][k_in] == 1]
    at = [k * stim.step_ns + stim.slew_ns / 2 + (start + end) / 2 for k in rises]
    return at, {pl.model_param: end}


def compare(cell: str, netlist_path, subckt_name: str | None = None, corner: str = "tt", *,
            workdir: Path | None = None, vdd: float | None = None, temp: float | None = None,
            load_ff: float = 5.0, tol: float = 0.10, model: Path | None = None) -> Result:
    """Simulate `netlist_path` (subckt `subckt_name`, default kitedge_<cell>) at `corner`
    (its own temperature and supply unless `temp` / `vdd` override them) and compare with
    the Verilog model at every check time. Returns a Result; Result.mismatches lists
    each failing (time, pin)."""
    if cell not in STIMULI:
        raise KeyError(f"no stimulus for cell {cell}")
    section, t_c, v_c = bench_conditions(corner)
    vdd = v_c if vdd is None else vdd
    temp = t_c if temp is None else temp
    stim = STIMULI[cell]
    subckt = subckt_name or f"kitedge_{cell}"
    work = Path(workdir or BUILD / "logic_equiv" / f"{cell}_{subckt}_{corner}").resolve()
    times, params = check_times(stim), {}
    if stim.pulse and corner in lib_corners():
        inside, params = pulse_samples(cell, stim, corner, load_ff)
        times = sorted(times + inside)
    volts = run_spice(stim, Path(netlist_path), subckt, section, work, vdd, temp, load_ff, times)
    expect = run_verilog(cell, stim, work, model, times, params)
    res = Result(cell, corner)
    for p in stim.outputs:
        for t, v, e in zip(times, volts[p], expect[p]):
            got = "1" if v > (1 - tol) * vdd else "0" if v < tol * vdd else "?"
            res.checks.append(Check(t, p, e, v, got))
    return res


def main() -> int:
    import argparse
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell")
    ap.add_argument("netlist", nargs="?")
    ap.add_argument("--subckt")
    ap.add_argument("--corner", default="tt")
    a = ap.parse_args()
    check_cells([a.cell])
    r = compare(a.cell, a.netlist or REPO / "schematics" / f"{a.cell}.spice", a.subckt, a.corner)
    print(r.summary())
    return 0 if r.passed else 1


if __name__ == "__main__":
    cli(main)
