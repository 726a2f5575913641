"""Soft-error (SEU) injection at latch node N of the Magic-extracted RZ2DFF (+ ERRSYNC), and
at its other STRIKE_NODES (NB and the detector's delay-chain nodes X2, X3), at every Monte
Carlo condition, with mismatch samples.

Conditions: razor_mc's Monte Carlo conditions (razor_mc.CI_CONDITIONS, defined once in
razor_mc.CONDITIONS: model section with mismatch, temperature, VDD), each at its FO4-scaled
clock (razor_mc.clock_for); VPWR, CLK, D and every level follow the condition's VDD.
Mismatch sample N = `setseed N` + `reset` (razor_mc's convention), seeds 1..S fixed
(`--samples S`; `make test` runs CI_SAMPLES, `make seu` SAMPLES). Every ngspice session
loops the samples it is given: one per condition for the pre-run, per condition, stored
value (and struck node) sessions of at most MAX_SESSION_STRIKES strikes, one per condition
and step for the sensitivity. Its '@R' lines are read by razor_mc._parse: a missing sample,
an unparsed line or a failed measurement is an error, never a pass. Every transient runs
at the bench's step (Bench.tstep_ps, TSTEP_PS = 5 ps unless a caller gives another: no
coarser than the strike's 5 ps rise; issue 52 found silent corruptions that a 10 ps step
missed and 5 ps and 1 ps agree on), the largest step ngspice takes.

Measured first, PER SAMPLE, on the same extracted cell ("pre-run", one session per
condition; per sample a DC sweep, then a transient), so that nothing below is a number
typed for today's cells:
  * the levels N is judged by: every static gate that reads N (found in the netlist: a
    channel-connected group holding both an nfet and a pfet gated by N; today only the
    storage inverter N -> NB) has its transfer curve swept with N forced by a source
    (through RFORCE_OHM, opened to ROPEN_OHM for the transient; CLK low; 1 mV steps over
    the middle half of VDD, where the levels must lie, 10 mV outside it); its
    unity-gain points (dVout/dVin = -1) give V_IL and V_IH and Vout = Vin its switching
    threshold V_M. The criterion takes the least favourable reader ON THE DATA PATH (spec:
    seu.validity in kitedge/spec.yaml): a reader whose output reaches Q or the latch loop
    through the gates it drives (data_path_readers(); today the storage inverter N -> NB),
    the lowest V_IL / V_M for a stored 0, the highest V_IH / V_M for a stored 1. A sensing
    stage of the detector (its output reaches only the detector) is outside that set; the
    report also counts the escapes had every reader been held to it (the all-readers count);
  * the instant DC re-enables the detector (DC rising through 90 % VDD after the CLK rise,
    t_en) and DC's fall, from a strike-free transient (cycle 2), and t_en of cycle 1, which
    every strike session measures again before its first strike: a strike session whose
    sample differs from the pre-run's by more than SAME_SAMPLE_NS there is an error (the
    sessions must draw the same mismatch sample for one seed).
Strike times are placed from each sample's own measured timing (REFS): fractions of the
DC-low interval (DC fall to t_en), fractions of the CLK-high window after re-enable,
offsets from re-enable, fractions of the cycle, offsets before the next rise (scaled: ns of
the 2.5 ns reference clock times the condition's FO4 scale razor_mc.Clock.k), and, not
scaled, ns after the CLK rise, before the next rise, from re-enable and from the CLK fall
(the report grid's 5 ps windows). The strike sources' delays and amplitudes are deck
parameters (seu_t<k>, seu_i<k>) set per sample with `alterparam` before its `reset`, so
one session can give each sample its own strikes (run_packed).

Strike model: a double-exponential current I(t) = I0 (exp(-t/TAU_F) - exp(-t/TAU_R)),
TAU_R = 5 ps, TAU_F = 50 ps (ngspice EXP source with td1 = td2), charge Q = I0 (TAU_F -
TAU_R), injected INTO the struck node (positive polarity: charges it up) or OUT OF it
(negative), with N holding 0 or 1 (D held at that value). A struck node is appended to the
extracted RZ2DFF's ports (expose_n, razor_mc.expose_nodes) and must be a node of that
netlist (a node the layout does not label is an error). Every strike has its own cycle A
followed by a quiet cycle B. Outcome (the criterion of shortfall row seu-criterion):
  * DETECTED: ERR_OUT = 1 after ERRSYNC (read at the next rise + CLK high time);
  * BENIGN: ERR_OUT = 0, N at a valid level (below V_IL for a stored 0, above V_IH for a
    stored 1, the sample's own levels) when DC next reaches 90 % on re-enable, and Q
    correct before the next rise (what the next stage samples) and at the end of cycle B;
  * UNDETECTED (an escape): neither. why = "q": Q wrong (a corruption delivered); "n": Q
    correct but N not valid at re-enable; "e": ERR_OUT at neither logic level.
Also recorded: whether N crossed the reading gate's V_M after the strike (flipped).
SILENT corruption (shortfall row seu-silent-corruption, counted apart from the
escapes, goal none): Q wrong just before a CLK rise the bench reads after the strike (the
next rise, the one after cycle B) while ERR_OUT stays below VDD / 2 from the next rise to
the read after cycle B (silent_of(); silent() lists them). A silent strike is UNDETECTED
with why "q"; the escape row keeps the other escapes.
Escapes are a SCORE (score()): per condition, strikes run, detected, benign, UNDETECTED
split by why, the silent ones among them, and the escapes with N past V_M. Every escape
(silent ones included) of a report run is a listed
case in ESCAPES (write_escapes(), `--escapes`; load_escapes() refuses a file that is
garbled, incomplete or changed after the command wrote it: its digest covers the entries), re-run by
rerun_listed(). A later report run ADDS its escapes and never drops a listed case: a strike
that once escaped stays listed (with `found`, the commit of the run that found it) after
a redesign, so the re-run shows what the redesign fixed and what still escapes. Cases
found elsewhere live in fixture files of their own (load_cases(): ISSUE52, the four silent
corruptions issue 52's author found), re-run the same way. rerun_listed(entries,
tstep_ps=...) re-runs cases at another step (make test: the issue 52 cases at half the
step must keep their outcome, step_changes()).

The report grid (make seu; run_grid(), grid_specs()): per condition, sample, struck node,
stored value and polarity, strike times at GRID_CYCLE_FRACS of the cycle (both phases) and
every DENSE_PS = 5 ps (not scaled) in DENSE_WINDOWS around the CLK rise, the sample's
re-enable and the CLK fall; at each time the charges of LADDER_FC, extended (at most
EXTEND_RUNGS rungs) to twice the smallest charge that flipped N there, then every FILL_FC
= 1 fC between neighbouring charges whose class (detected, benign, silent, escape)
differs; grid_coverage() reports a time where that was not reached (the run then fails).
`--plan` prints the ladder's strike count for sizing a run. make test runs a fixed part
of it instead (CI_SWEEPS) and every listed case.

Sensitivity (sensitivity()): in two phases with the detector enabled - latch opaque (CLK
low) and latch transparent (CLK high after re-enable) - for both stored values and
polarities, per sample, the smallest charge that flips N (crosses V_M) and the smallest that
raises ERR_OUT, by a coarse charge grid then bisection to SENS_REL (each step one session
over the samples; the per-sample charges are deck parameters too). Over the samples
(sens_summary()): the smallest flipping charge, the largest flagged charge and the largest
ratio flagged / flipping, each with its sample; the aim (flag no larger than flip) is met
in a row when it is met in every sample.

Node names come from razor_mc's probes (PROBES: n, nb, dc, x2) and STRIKE_NODES (the
struck nodes, N first), nothing else here names a node of the cell.

CLI: python -m kitedge.checks.razor_seu [--samples S] [--report reports/razor_seu.md]
     [--escapes tests/cases/seu/escapes.yaml] [--conditions NAME..] [--nodes NODE..]
     [--plan] [--sweeps] [--times NS..] [--en-offsets NS..] [--charges FC..]
     [--no-sensitivity] [--jobs N]
The default is the report grid at every node of STRIKE_NODES; --sweeps runs make test's
CI_SWEEPS instead, --times / --en-offsets the given times at N.
"""
from __future__ import annotations

import hashlib
import json
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from .. import share, spice
from ..tools import BUILD, REPO, ToolError
from . import razor_mc as R
from .extracted import subckt_devices
from .logic_equiv import subckt_ports

TAU_R_PS = 5.0
TAU_F_PS = 50.0
# transient step (= ngspice's largest internal step), not scaled: no coarser than the strike's
# rise TAU_R_PS (issue 52: at 10 ps three of the four silent corruptions its author found came
# out benign; 5 ps and 1 ps agreed). A bench takes its step as an argument (Bench.tstep_ps):
# rerun_listed(..., tstep_ps=TSTEP_PS / 2) re-runs listed cases at half of it (step_changes).
TSTEP_PS = 5.0
CHARGES_FC = (2.0, 5.0, 10.0, 20.0, 50.0)
FINE_CHARGES_FC = (5.0, 10.0, 20.0, 30.0, 50.0)
CLK_LOW_FRAC = 0.64                              # in the CLK-low (opaque) phase: 0.64 of the cycle
BEFORE_RISE_NS = (0.30, 0.20, 0.15, 0.10, 0.05)  # dense, just before the next CLK rise (x Clock.k)
FINE_EN_OFFSETS_NS = (-0.25, -0.20, -0.15, -0.10, -0.05, 0.0, 0.05, 0.10)   # from re-enable (x Clock.k)
RFORCE_OHM = 1.0            # the transfer-curve source's series resistor (DC sweep) ...
ROPEN_OHM = 1e12            # ... and opened for the pre-run's transient
VTC_FINE = (0.25, 0.75)     # the transfer curve swept in VTC_FINE_MV steps over this part of VDD
VTC_FINE_MV = 1.0           # (where V_IL, V_M and V_IH must lie) ...
VTC_COARSE_MV = 10.0        # ... and in VTC_COARSE_MV steps outside it
SAME_SAMPLE_NS = 0.001
RAILS = {"vpwr", "vgnd", "vpb", "vnb", "0"}      # cycle-1 re-enable of a strike session against the pre-run's, same seed

# The nodes a strike may hit (Strike.node; lower case), N first (the default). Each is appended
# to the extracted RZ2DFF's ports (razor_mc.expose_nodes) and must be a node of that netlist,
# else the bench is an error (a node the layout does not label is not in it).
STRIKE_NODES = ("n", "nb", "x2", "x3")

# The Monte Carlo conditions: razor_mc's table, not a second one
CONDITIONS = R.CI_CONDITIONS
SAMPLES = 10                # mismatch samples per condition of the report run (make seu)
# ... of make test (tests/test_razor_seu.py): one per condition, with the listed cases (ESCAPES:
# every failing strike of the report run, re-run in its own sample). At the 5 ps step a strike
# (two cycles) costs about 1 CPU-s at tt_mm 25 C (times the clock's k elsewhere; issue 52's
# measurements), a sample of CI_SWEEPS with its sensitivity and pre-run a few hundred per
# condition, so one at each of the six conditions is what the file's CPU budget holds
CI_SAMPLES = 1
ESCAPES = REPO / "tests" / "cases" / "seu" / "escapes.yaml"

# Where a strike falls, (reference, value), resolved against each sample's measured timing
# and the condition's clock (Pre.coeffs):
#   ("dclow", f)   fraction f of [DC fall, t_en]: detector disabled, latch transparent
#   ("window", f)  fraction f of [t_en, CLK fall]: detector enabled, latch transparent
#   ("en", dt)     dt x Clock.k ns after t_en (the fine sweep around re-enable)
#   ("cycle", f)   fraction f of the clock period after the CLK rise
#   ("before", d)  d x Clock.k ns before the next CLK rise
#   ("rise", t)    t ns after the CLK rise, not scaled (the CLI's --times; the dense window
#                  after the rise)
#   ("next", dt)   dt ns after the next CLK rise (dt < 0), not scaled (dense window before it)
#   ("reen", dt)   dt ns after t_en, not scaled (dense window around re-enable)
#   ("fall", dt)   dt ns after the CLK fall, not scaled (dense window around it)
REFS = ("dclow", "window", "en", "cycle", "before", "rise", "next", "reen", "fall")
GRID_SPECS = (("dclow", 0.15), ("dclow", 0.5), ("dclow", 0.85), ("window", 0.5),
              ("cycle", CLK_LOW_FRAC), *(("before", d) for d in BEFORE_RISE_NS))
FINE_SPECS = tuple(("en", x) for x in FINE_EN_OFFSETS_NS)
SWEEPS = (("grid", GRID_SPECS, CHARGES_FC), ("fine", FINE_SPECS, FINE_CHARGES_FC))
CASES = ((0, 1), (0, -1), (1, 1), (1, -1))      # (stored N, polarity)
UPSET = ((0, 1), (1, -1))       # the polarity that drives N towards the other rail
OWN_RAIL = ((0, -1), (1, 1))    # ... and towards its own rail (never flipped N in any run)

@dataclass(frozen=True)
class Sweep:
    """Strikes of a sweep: every spec x charge x (stored value, polarity) of `cases` x
    struck node of `nodes`, at the conditions named (None: every condition of the run)."""
    name: str
    specs: tuple
    charges: tuple
    nodes: tuple = ("n",)
    cases: tuple | None = None            # None: the run's cases
    conditions: tuple | None = None

    def items(self, cond: str, state: int, cases) -> list[tuple]:
        if self.conditions is not None and cond not in self.conditions:
            return []
        return [(s, p, spec, q, self.name, node) for node in self.nodes
                for s, p in (self.cases or cases) if s == state for spec in self.specs
                for q in self.charges]


# make test's fixed part of the strike space (tests/test_razor_seu.py; every listed case is
# re-run besides). At the 5 ps step the old sweeps (SWEEPS, both polarities at every charge)
# made tests/test_razor_seu.py cost 1.34x its 10 ps time (3,642 against 2,748 CPU-s on one
# machine at one time, issue 52), so CI_SWEEPS leaves out what never flipped N in the report
# run (reports/razor_seu.md at 8604822, 10 samples at each condition: no strike of 5 fC and
# none towards N's own rail flipped N, and every one of the latter was benign): 5 fC (2 fC
# stays, the test asserts it benign) and the polarity towards N's own rail except at the
# largest charge in the grid sweep. Added at tt_mm 25 C: the region of issue 52's silent corruptions
# (strikes 1.05-1.20 ns after the rise, 18-30 fC, coarsely) and strikes at the other nodes of
# STRIKE_NODES.
CI_CHARGES_FC = tuple(q for q in CHARGES_FC if q != 5.0)
CI_FINE_CHARGES_FC = tuple(q for q in FINE_CHARGES_FC if q != 5.0)
ISSUE52_SPECS = tuple(("rise", t) for t in (1.05, 1.10, 1.15, 1.20))
ISSUE52_CHARGES_FC = (18.0, 21.0, 24.0, 27.0, 30.0)
NODE_SPECS = (("dclow", 0.85), ("window", 0.5), ("cycle", CLK_LOW_FRAC))
NODE_CHARGES_FC = (20.0, 50.0)
CI_SWEEPS = (
    Sweep("grid", GRID_SPECS, CI_CHARGES_FC, cases=UPSET),
    Sweep("grid", GRID_SPECS, CHARGES_FC[-1:], cases=OWN_RAIL),
    Sweep("fine", FINE_SPECS, CI_FINE_CHARGES_FC, cases=UPSET),
    Sweep("issue52", ISSUE52_SPECS, ISSUE52_CHARGES_FC, cases=UPSET, conditions=(R.CI_CONDITIONS[0],)),
    Sweep("nodes", NODE_SPECS, NODE_CHARGES_FC, nodes=tuple(n for n in STRIKE_NODES if n != "n"),
          cases=CASES, conditions=(R.CI_CONDITIONS[0],)),
)

# Sensitivity: phases with the detector enabled, coarse charges, bisection resolution
SENS_PHASES = (("opaque", ("cycle", CLK_LOW_FRAC)), ("transparent", ("window", 0.5)))
SENS_GRID_FC = (1.0, 2.0, 5.0, 10.0, 20.0, 50.0, 100.0, 200.0)
SENS_REL = 1.05             # bisect until hi / lo <= 1.05
SENS_MAX_STEPS = 12


def spec_label(spec) -> str:
    ref, x = spec
    return {"dclow": f"DC low {x:.0%}", "window": f"window {x:.0%}",
            "en": f"re-enable {x:+.2f} ns x k", "cycle": f"cycle {x:.0%}",
            "before": f"next rise -{x:.2f} ns x k", "rise": f"rise +{x:g} ns",
            "next": f"next rise {x:+.3f} ns", "reen": f"re-enable {x:+.3f} ns",
            "fall": f"CLK fall {x:+.3f} ns"}[ref]


# ------------------------------------------------------------------ netlist

def _bench_node(netlist: Path, subckt: str, probe: str) -> str:
    """The spelling, in `netlist`, of the node razor_mc's probe names (case-insensitive)."""
    devs = subckt_devices(netlist).get(_sub(netlist, subckt), [])
    for d in devs:
        for n in d.nodes:
            if n.lower() == probe.lower():
                return n
    raise ValueError(f"{netlist}: no node {probe} in .subckt {subckt}")


def _sub(netlist: Path, subckt: str) -> str:
    return R._subckt_name(netlist, subckt)


def readers(netlist: Path, subckt: str, node: str) -> list[str]:
    """Outputs of the static gates that read `node`: channel-connected groups (devices
    joined through source/drain, rails excluded) holding both an nfet and a pfet whose gate
    is `node`; their outputs are the group's nets that are gates of other devices or ports."""
    sub = _sub(netlist, subckt)
    devs = subckt_devices(netlist)[sub]
    rails = RAILS
    parent: dict[str, str] = {}

    def find(a):
        while parent.setdefault(a, a) != a:
            a = parent[a]
        return a
    for d in devs:
        s, dr = d.nodes[0], d.nodes[2]
        if s.lower() not in rails and dr.lower() not in rails:
            parent[find(s)] = find(dr)
    groups: dict[str, dict] = {}
    for d in devs:
        if d.nodes[1].lower() != node.lower():
            continue
        kind = "p" if "pfet" in d.model.lower() else "n"
        for t in (d.nodes[0], d.nodes[2]):
            if t.lower() not in rails:
                groups.setdefault(find(t), set()).add(kind)
    gates = {d.nodes[1].lower() for d in devs}
    ports = {p.lower() for p in subckt_ports(netlist, sub)}
    out = []
    for root, kinds in groups.items():
        if kinds != {"n", "p"}:
            continue
        nets = {n for d in devs for n in (d.nodes[0], d.nodes[2]) if n.lower() not in rails
                and find(n) == root}
        out += sorted(n for n in nets if n.lower() != node.lower()
                      and (n.lower() in gates or n.lower() in ports))
    return out


def _groups(devs) -> tuple[dict, dict]:
    """Channel-connected groups of a subckt's devices (joined through source / drain, rails
    excluded): (net -> group root, group root -> its nets)."""
    parent: dict[str, str] = {}

    def find(a):
        while parent.setdefault(a, a) != a:
            a = parent[a]
        return a
    for d in devs:
        s, dr = d.nodes[0].lower(), d.nodes[2].lower()
        find(s), find(dr)
        if s not in RAILS and dr not in RAILS:
            parent[find(s)] = find(dr)
    nets: dict[str, set] = {}
    for n in list(parent):
        if n not in RAILS:
            nets.setdefault(find(n), set()).add(n)
    return {n: find(n) for n in parent if n not in RAILS}, nets


def reaches(netlist: Path, subckt: str, start: str) -> set[str]:
    """Every net (lower case) that `start` reaches through the gates it drives: a net
    reaches the nets of the channel-connected group of every device whose gate it is, and
    onwards."""
    devs = subckt_devices(netlist)[_sub(netlist, subckt)]
    root, nets = _groups(devs)
    by_gate: dict[str, set] = {}
    for d in devs:
        g = d.nodes[1].lower()
        for t in (d.nodes[0].lower(), d.nodes[2].lower()):
            if t in root:
                by_gate.setdefault(g, set()).add(root[t])
    seen, todo = set(), [start.lower()]
    while todo:
        n = todo.pop()
        for r in by_gate.get(n, ()):
            for m in nets[r]:
                if m not in seen:
                    seen.add(m)
                    todo.append(m)
    return seen


def data_path_readers(netlist: Path, subckt: str, node: str, q: str = "Q") -> list[str]:
    """The readers of `node` (readers()) on the data path (spec: seu.validity): those whose
    output reaches Q or the latch loop (`node` itself) through the gates it drives. A
    sensing stage of the detector reaches neither (it drives only the detector)."""
    return [r for r in readers(netlist, subckt, node)
            if {q.lower(), node.lower()} & reaches(netlist, subckt, r)]


def data_path_problems(netlist: Path, subckt: str, node: str = "N", q: str = "Q") -> list[str]:
    """The structure the criterion relies on (spec: seu.validity): the readers of `node`
    whose output reaches Q or the latch loop are exactly the spec's data_path_readers, and
    every other reader (a sensing stage of the detector) reaches neither."""
    from ..spec import SPEC
    want = sorted(x.lower() for x in SPEC["seu"]["validity"]["data_path_readers"])
    allr = readers(netlist, subckt, node)
    got = sorted(r.lower() for r in data_path_readers(netlist, subckt, node, q))
    bad = []
    if got != want:
        bad.append(f"{Path(netlist).name}: readers of {node} reaching {q} or the loop are {got}, "
                   f"the spec's data path (seu.validity.data_path_readers) {want}")
    for r in allr:
        if r.lower() not in want:
            hit = {q.lower(), node.lower()} & reaches(netlist, subckt, r)
            if hit:
                bad.append(f"{Path(netlist).name}: sensing reader {r} of {node} reaches {sorted(hit)}")
    return bad


def expose_n(nl: R.Netlists, tag: str, nodes=STRIKE_NODES) -> tuple[Path, str, dict]:
    """Copy of the flop netlist with the struck nodes (N first) appended to its ports (for
    the strike sources): (netlist, N's spelling, {node: its spelling}). A node the extracted
    netlist does not hold is an error naming it."""
    if "." in nl.probes["n"]:
        raise ToolError(f"SEU bench: N is inside a sub-instance ({nl.probes['n']}); it needs "
                        f"the flop as one extracted subckt")
    names = [nl.probes["n"].lower(), *(x.lower() for x in nodes if x.lower() != nl.probes["n"].lower())]
    ports = {}
    for x in names:
        try:
            ports[x] = _bench_node(nl.ff, nl.ff_subckt, x)
        except ValueError as e:
            raise ToolError(f"SEU bench: struck node {x.upper()} is not a node of the extracted "
                            f"flop ({e}); razor_seu.STRIKE_NODES names only nodes the layout "
                            f"labels") from None
    out = BUILD / "razor_seu" / f"{tag}_RZ2DFF_struck.pex.spice"
    return R.expose_nodes(nl.ff, nl.ff_subckt, list(ports.values()), out), ports[names[0]], ports


def q_from_nb(netlist: Path, out: Path, probes: dict | None = None) -> Path:
    """Damaged copy: the Q inverter's gates moved from X2 back to NB (the design before
    the SEU fix). The sweep must then report Q wrong with no flag before the CLK rise."""
    p = probes or R.PROBES
    x2, nb = p["q_src"].lower(), p["nb"]
    lines = Path(netlist).read_text().replace("\n+", " ").splitlines()
    n = 0
    for i, ln in enumerate(lines):
        f = ln.split()
        if len(f) > 4 and f[0][0] in "Xx" and "q" in (f[1].lower(), f[3].lower()) \
                and f[2].lower() == x2:
            f[2] = nb.upper()
            lines[i] = " ".join(f)
            n += 1
    if n != 2:
        raise ValueError(f"{netlist}: expected 2 Q-inverter devices gated by {x2}, found {n}")
    hdr = ["* DELIBERATE TEST BUG: a damaged copy for the tests, never a cell of the library.",
           f"* DAMAGED COPY (kitedge.checks.razor_seu.q_from_nb) of {Path(netlist).name}: the Q "
           f"inverter's {n} devices gated by {nb.upper()} instead of {x2.upper()}."]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(hdr + lines) + "\n")
    return out


def detector_off(netlist: Path, out: Path, probes: dict | None = None) -> Path:
    """Damaged copy: the detector's flag disabled (every device gated by DC in the flop,
    i.e. the detector's footer and precharge, tied to VGND: precharged for ever, ERR never
    rises). The DC generator still drives DC, so re-enable is measured as usual."""
    p = probes or R.PROBES
    return R.plant_dc_stuck(netlist, out, level=0, dc_net=p["dc"])


# ------------------------------------------------------------------ bench

def _lvl(v: float | None, vdd: float) -> int | None:
    if v is None:
        return None
    return 1 if v > 0.9 * vdd else 0 if v < 0.1 * vdd else None


@dataclass
class Bench:
    cond: R.Condition
    clk: R.Clock
    ff: Path            # flop netlist with the struck nodes exposed (N first)
    n_port: str
    sync: Path
    probes: dict
    ff_subckt: str = "kitedge_RZ2DFF"
    ports: dict = field(default_factory=dict)   # struck node (lower case) -> its port in ff
    tstep_ps: float = TSTEP_PS                  # transient step of every run of this bench

    def path(self, key: str) -> str:
        """The bench's name of razor_mc's probe `key`."""
        return self.node(self.probes[key])

    def node(self, name: str) -> str:
        """The bench's name of the flop's internal node `name`: its bench net when it is
        exposed for strikes (net()), else xff.<name>."""
        x = name.lower()
        return self.net(x) if x == self.n_port.lower() or x in self.ports else f"xff.{name}"

    def rise(self, cycle: int) -> float:
        return R.rise_at(cycle, self.clk)

    def net(self, node: str) -> str:
        """The bench net a strike at `node` drives: n for N, s_<node> for the others."""
        node = node.lower()
        if node == self.n_port.lower():
            return "n"
        if node not in self.ports:
            raise ToolError(f"SEU bench: node {node} is not exposed for strikes (exposed: "
                            f"{', '.join([self.n_port.lower(), *self.ports])})")
        return f"s_{node}"

    def lines(self, title: str, d_src: str) -> list[str]:
        """razor_mc.bench_head at the condition (its corner with mismatch, temperature, VDD)
        and clock, the flop with N on node n (every other struck node on s_<node>), ERRSYNC,
        the loads of razor_mc's benches."""
        ff_sub, sy_sub = _sub(self.ff, self.ff_subckt), _sub(self.sync, "kitedge_ERRSYNC")
        sup = R.SUP
        struck = {p.upper(): self.net(x) for x, p in self.ports.items() if x != self.n_port.lower()}
        return [*R.bench_head(title, self.cond, [self.ff, self.sync], clk=self.clk),
                f"Vd d 0 {d_src}",
                R._instance("Xff", self.ff, ff_sub, {"D": "d", "CLK": "clk", "Q": "q",
                                                     "ERR": "err", self.n_port.upper(): "n",
                                                     **struck, **sup}),
                R._instance("Xsync", self.sync, sy_sub, {"ERR_IN": "err", "CLK": "clk",
                                                         "ERR_OUT": "errout", **sup}),
                f"Cq q 0 {R.LOAD_Q_FF}f", f"Cerr err 0 {R.LOAD_ERR_FF}f",
                f"Ceo errout 0 {R.LOAD_Q_FF}f"]


def _echo(i: int, names: list[str]) -> list[str]:
    return [f'echo "@R {i} ' + " ".join(f"{n}=$&{n}" for n in names[j:j + 40]) + '"'
            for j in range(0, len(names), 40)]


def _session(work: Path, name: str, text: str, names: list[str], seeds: list[int]) -> list[dict]:
    """Run a deck whose control block holds one run per entry of `seeds` (echoed as
    '@R <run index>'), every measurement of `names` per run: a non-zero exit, output that
    does not give every run once with every name (razor_mc._parse) or a measurement that
    failed is a ToolError naming the log."""
    rc, out, _ = R.run_ngspice(work, name, text)
    where = f"ngspice {name} in {work} (runs 0..{len(seeds) - 1} = seeds {seeds})"
    if rc:
        raise ToolError(f"{where}: {spice.exit_text(rc)}, see {work / 'ngspice.log'}")
    try:
        samples = R._parse(out, names, range(len(seeds)))
    except R.MeasureError as e:
        raise R.MeasureError(f"{where}: {e}, see {work / 'ngspice.log'}") from None
    res = []
    for smp in samples:
        missing = [n for n in names if smp.v[n] is None]
        if missing:
            raise ToolError(f"{where}: run {smp.seed} (seed {seeds[smp.seed]}): {len(missing)} "
                            f"measurements failed (e.g. {missing[:5]}), see {work / 'ngspice.log'}")
        res.append(smp.v)
    return res


# ------------------------------------------------------------------ pre-run: timing, levels

@dataclass
class Levels:
    """Transfer curves of the gates reading N and the levels taken from them."""
    curves: dict            # reader net -> (vin list, vout list)
    points: dict            # reader net -> {"vil", "vm", "vih"}
    vil: float              # least favourable: lowest V_IL (stored 0)
    vih: float              # highest V_IH (stored 1)
    vm0: float              # lowest V_M (a stored 0 is flipped above it)
    vm1: float              # highest V_M (a stored 1 is flipped below it)

    def valid(self, state: int, v: float) -> bool:
        return v < self.vil if state == 0 else v > self.vih

    def flipped(self, state: int, vmax: float, vmin: float) -> bool:
        return vmax > self.vm0 if state == 0 else vmin < self.vm1


def _gain(vin: list, vout: list, x: float, h: float = 0.005) -> float:
    def at(t):
        i = max(1, min(len(vin) - 1, next((k for k, u in enumerate(vin) if u >= t), len(vin) - 1)))
        a = (t - vin[i - 1]) / (vin[i] - vin[i - 1])
        return vout[i - 1] + a * (vout[i] - vout[i - 1])
    return (at(x + h) - at(x - h)) / (2 * h)


def unity_gain_points(vin: list, vout: list) -> dict:
    """V_IL / V_IH: first and last input where the slope crosses -1; V_M: Vout = Vin."""
    g = [(vout[i + 1] - vout[i]) / (vin[i + 1] - vin[i]) for i in range(len(vin) - 1)]
    x = [(vin[i + 1] + vin[i]) / 2 for i in range(len(vin) - 1)]
    cross = [x[i] + (x[i + 1] - x[i]) * (-1 - g[i]) / (g[i + 1] - g[i])
             for i in range(len(g) - 1) if (g[i] + 1) * (g[i + 1] + 1) < 0]
    vm = next((vin[i] + (vin[i + 1] - vin[i]) * (vout[i] - vin[i]) /
               ((vout[i] - vin[i]) - (vout[i + 1] - vin[i + 1]))
               for i in range(len(vin) - 1) if (vout[i] - vin[i]) * (vout[i + 1] - vin[i + 1]) <= 0),
              None)
    if len(cross) < 2 or vm is None:
        raise ToolError(f"transfer curve has no two unity-gain points ({len(cross)}) or no V_M")
    return {"vil": cross[0], "vm": vm, "vih": cross[-1]}


def check_levels(lv: Levels, vdd: float, vil: float | None = None, vih: float | None = None) -> list[str]:
    """Problems with the levels used for the criterion (default: lv's own), judged on the
    measured transfer curves: 0 < V_IL < V_M < V_IH < VDD, the least favourable reader's
    slope at V_IL and V_IH within 5 % of -1 and no reader steeper than -1 below V_IL or
    above V_IH (measured on the curve, not taken from the finder)."""
    vil = lv.vil if vil is None else vil
    vih = lv.vih if vih is None else vih
    bad = []
    if not 0 < vil < lv.vm0 <= lv.vm1 < vih < vdd:
        bad.append(f"levels out of order: V_IL {vil:.3f}, V_M {lv.vm0:.3f}/{lv.vm1:.3f}, "
                   f"V_IH {vih:.3f}, VDD {vdd}")
    for level, name in ((vil, "V_IL"), (vih, "V_IH")):
        gs = {r: _gain(*c, level) for r, c in lv.curves.items()}
        if not any(abs(g + 1) <= 0.05 for g in gs.values()):
            bad.append(f"{name} {level:.3f} V: no reader has slope -1 there ({gs})")
    for r, (vin, vout) in lv.curves.items():
        steep = [u for u in vin[5:-5] if (u < vil - 0.01 or u > vih + 0.01) and _gain(vin, vout, u) < -1.05]
        if steep:
            bad.append(f"reader {r}: slope below -1 outside [V_IL, V_IH] at {steep[0]:.3f} V")
    return bad


@dataclass
class Pre:
    """One mismatch sample's pre-run at one condition (times in ns after the CLK rise)."""
    cond: R.Condition
    clk: R.Clock
    seed: int
    t_dcf: float        # DC falls through 50 % (cycle 2)
    t_en: float         # DC rises through 90 % VDD (cycle 2): the detector re-enabled
    t_en1: float        # the same in cycle 1 (every strike session measures it again)
    levels: Levels      # over the data path's readers (spec: seu.validity): the criterion
    readers: list       # every static reader of N
    levels_all: Levels | None = None    # over every reader of N (reported beside it)

    def coeffs(self, spec) -> tuple[float, float, float]:
        """(c0, a, b): the strike time is c0 + a t_dcf + b t_en (ns after the CLK rise)."""
        ref, x = spec
        c = self.clk
        if ref == "dclow":
            return 0.0, 1 - x, x
        if ref == "window":
            return x * c.high, 0.0, 1 - x
        if ref == "en":
            return x * c.k, 0.0, 1.0
        if ref == "cycle":
            return x * c.period, 0.0, 0.0
        if ref == "before":
            return c.period - x * c.k, 0.0, 0.0
        if ref == "rise":
            return float(x), 0.0, 0.0
        if ref == "next":
            return c.period + x, 0.0, 0.0
        if ref == "reen":
            return float(x), 0.0, 1.0
        if ref == "fall":
            return c.high + x, 0.0, 0.0
        raise ValueError(f"unknown strike time reference {ref!r} (known: {', '.join(REFS)})")

    def resolve(self, spec) -> float:
        c0, a, b = self.coeffs(spec)
        t = c0 + a * self.t_dcf + b * self.t_en
        if not 0 < t < self.clk.period or (spec[0] == "window" and self.t_en >= self.clk.high):
            raise ToolError(f"{self.cond.label} seed {self.seed}: strike time {spec_label(spec)} = "
                            f"{t:.3f} ns does not fall in the cycle (t_en {self.t_en:.3f} ns, "
                            f"period {self.clk.period:.3f} ns)")
        return t


def _vtc(path: Path, lo: float, hi: float, n_readers: int, where: str) -> list[list[float]]:
    """One segment of a transfer-curve sweep (wrdata columns: N, reader output, per reader)."""
    if not path.exists():
        raise ToolError(f"{where}: transfer-curve data {path.name} missing")
    try:
        data = [[float(x) for x in ln.split()] for ln in path.read_text().splitlines() if ln.strip()]
    except ValueError as e:
        raise ToolError(f"{where}: {path.name} does not parse ({e})") from None
    if len(data) < 10 or any(len(r) != 2 * n_readers for r in data) \
            or abs(data[0][0] - lo) > 1e-6 or abs(data[-1][0] - hi) > 1e-6:
        raise ToolError(f"{where}: {path.name}: {len(data)} points, not a sweep of N from {lo:g} "
                        f"to {hi:g} V with {2 * n_readers} columns")
    return data


def vtc_segments(vdd: float) -> list[tuple[float, float, float]]:
    """(start, stop, step) V of the transfer-curve sweep: VTC_FINE_MV steps over VTC_FINE
    (fractions of VDD, on the coarse grid) and VTC_COARSE_MV steps outside it."""
    c = VTC_COARSE_MV / 1000
    a, b = (round(f * vdd / c) * c for f in VTC_FINE)
    return [(0.0, round(a, 4), c), (round(a, 4), round(b, 4), VTC_FINE_MV / 1000), (round(b, 4), vdd, c)]


def prerun(b: Bench, seeds: list[int], work: Path) -> dict[int, Pre]:
    """Per sample, strike-free (one ngspice session over `seeds`): the readers' transfer
    curves from a DC sweep of N forced by a source, then DC's timing from a transient with
    that source opened. {seed: Pre}."""
    vdd, clk = b.cond.vdd, b.clk
    rdr = readers(b.ff, b.ff_subckt, b.n_port)
    if not rdr:
        raise ToolError(f"{b.ff}: no static gate reads {b.n_port}")
    dpath = data_path_readers(b.ff, b.ff_subckt, b.n_port, "Q")
    if not dpath:
        raise ToolError(f"{b.ff}: no reader of {b.n_port} reaches Q or the latch loop")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    for f in work.glob("vtc_*.txt"):
        f.unlink()
    tr1, tr2 = b.rise(1), b.rise(2)
    segs = vtc_segments(vdd)
    names = ["dcf", "den", "den1"]
    dc = b.path("dc")
    d = b.lines(f"razor_seu pre-run {b.cond.name}", "0") + [
        "Vvtc nvtc 0 0", f"Rvtc nvtc n {RFORCE_OHM:g}", ".control"]
    for i, s in enumerate(seeds):
        d += [f"* run {i}: mismatch sample {s}", f"setseed {s}", "reset",
              # CLK low (the PULSE source's t=0 value), D = 0
              *(f"dc vvtc {lo:g} {hi:g} {st:g}\nwrdata vtc_{s}_{j}.txt " + " ".join(f"v({b.node(r)})" for r in rdr)
                for j, (lo, hi, st) in enumerate(segs)),
              f"alter rvtc {ROPEN_OHM:g}",
              f"tran {b.tstep_ps:g}p {b.rise(3):.4f}n",
              f"meas tran dcf when v({dc})={vdd / 2} fall=1 td={tr2 - 0.1:.4f}n",
              f"meas tran den when v({dc})={0.9 * vdd} rise=1 td={tr2 - 0.1:.4f}n",
              f"meas tran den1 when v({dc})={0.9 * vdd} rise=1 td={tr1 - 0.1:.4f}n",
              *_echo(i, names), "destroy all"]
    d += [".endc", ".end"]
    vals = _session(work, "pre.sp", "\n".join(d) + "\n", names, list(seeds))
    out = {}
    for s, v in zip(seeds, vals):
        where = f"pre-run {b.cond.label} seed {s} ({work})"
        data = []
        for j, (lo, hi, _) in enumerate(segs):
            seg = _vtc(work / f"vtc_{s}_{j}.txt", lo, hi, len(rdr), where)
            data += seg[1:] if data else seg        # a segment starts where the last one ended
        curves, points = {}, {}
        for j, r in enumerate(rdr):
            vin, vout = [row[2 * j] for row in data], [row[2 * j + 1] for row in data]
            if vout[0] > 0.9 * vdd and vout[-1] < 0.1 * vdd:       # switches with N in this state
                curves[r] = (vin, vout)
                points[r] = unity_gain_points(vin, vout)
        if not points:
            raise ToolError(f"{where}: none of the readers {rdr} of N switches with N")
        fine = segs[1][:2]
        off = {r: p for r, p in points.items() if not all(fine[0] < x < fine[1] for x in p.values())}
        if off:
            raise ToolError(f"{where}: levels outside the finely swept {fine[0]:g}-{fine[1]:g} V: {off}")
        missing = [r for r in dpath if r not in points]
        if missing:
            raise ToolError(f"{where}: data-path reader(s) {missing} of N do not switch with N")
        out[s] = Pre(b.cond, clk, s, round(v["dcf"] * 1e9 - tr2, 6), round(v["den"] * 1e9 - tr2, 6),
                     round(v["den1"] * 1e9 - tr1, 6), levels_of(curves, points, dpath), rdr,
                     levels_of(curves, points, list(points)))
    return out


_PRE: dict = {}          # prerun_shared's store: (netlists' digest, condition, clock, step, seed) -> Pre


def prerun_shared(b: Bench, seeds: list[int], work: Path) -> dict[int, Pre]:
    """prerun() of the seeds this process has not pre-run yet on the same netlists (by
    content), condition, clock and step; the others from its store (make test's sweep and
    listed re-run share sample 1 at every condition). {seed: Pre}. Every strike session
    measures the sample's re-enable again against the Pre it is given (same_sample)."""
    dg = hashlib.sha256(Path(b.ff).read_bytes() + Path(b.sync).read_bytes()).hexdigest()
    key = {s: (dg, b.cond, b.clk, b.tstep_ps, s) for s in seeds}
    todo = [s for s in seeds if key[s] not in _PRE]
    if todo:
        for s, p in prerun(b, todo, work).items():
            _PRE[key[s]] = p
    return {s: _PRE[key[s]] for s in seeds}


def levels_of(curves: dict, points: dict, keep: list[str]) -> Levels:
    """The levels over the readers `keep` (the data path's, or all of them): the least
    favourable V_IL / V_M / V_IH among them."""
    if not keep:
        raise ToolError("no reader of N to take levels from")
    pts = [points[r] for r in keep]
    return Levels({r: curves[r] for r in keep}, {r: points[r] for r in keep},
                  vil=min(p["vil"] for p in pts), vih=max(p["vih"] for p in pts),
                  vm0=min(p["vm"] for p in pts), vm1=max(p["vm"] for p in pts))


# ------------------------------------------------------------------ strikes

@dataclass(frozen=True)
class Strike:
    k: int
    state: int          # stored value of N (= D)
    pol: int            # +1 charges N up, -1 pulls it down
    spec: tuple         # where it falls (reference, value): resolved per sample (Pre.resolve)
    q_fc: float         # charge (fC)
    cycle: int          # cycle A
    sweep: str = ""
    node: str = "n"     # the struck node (STRIKE_NODES; N by default)


def schedule(items, per: int = 2) -> list[Strike]:
    """items: (state, pol, spec, charge, sweep[, node]); stored 0 first (cycles 0, 1 settle
    with D = 0), then D = 1 loaded; `per` cycles per strike (2: strike cycle + a quiet one)."""
    items = sorted(items, key=lambda x: x[0])
    out, cyc = [], 2
    for k, (state, pol, spec, q, sweep, *node) in enumerate(items):
        if state == 1 and (not out or out[-1].state == 0):
            cyc += 3 - per          # load D = 1 (D moves EARLY_FRAC x period before the rise before cyc)
        out.append(Strike(k, state, pol, spec, q, cyc, sweep, *(x.lower() for x in node)))
        cyc += per
    return out


def _d_pwl(st: list[Strike], vdd: float, clk: R.Clock) -> str:
    first1 = min((s.cycle for s in st if s.state == 1), default=None)
    if first1 is None:
        return "0"
    t50 = R.rise_at(first1 - 1, clk) - R.EARLY_FRAC * clk.period
    return f"PWL(0 0 {t50 - clk.slew / 2:.4f}n 0 {t50 + clk.slew / 2:.4f}n {vdd})"


FULL = ("eo", "qa", "qb", "nmax", "nmin", "bmax", "bmin", "ten", "nen", "eomax")


def deck(b: Bench, slots: list[Strike], runs: list[tuple[Pre, dict]], meas=FULL) -> tuple[str, list[str]]:
    """One session over mismatch samples: `slots` are the strike sources (index k, stored
    value, cycle: common to every run); run i is sample runs[i][0] with the strikes
    runs[i][1] ({k: Strike}, each with its own polarity, place and charge), placed from that
    sample's own timing. Each source's delay and signed amplitude are deck parameters
    (seu_t<k>, seu_i<k>) set per run by `alterparam` before its `reset`; a slot a run does
    not use carries no charge there. Also measured per run: the cycle-1 re-enable ('tenref',
    before any strike) against the pre-run's (same_sample)."""
    vdd, clk = b.cond.vdd, b.clk
    last = max(s.cycle for s in slots) + 2 + ("eomax" in meas)   # eomax reads into cycle A+2
    tr, tf = TAU_R_PS * 1e-12, TAU_F_PS * 1e-12

    def placed(p: Pre, strikes: dict) -> dict:
        """k -> (strike time in s, signed amplitude in A, window start in ns) of one run."""
        out = {}
        for s in slots:
            x = strikes.get(s.k)
            if x is None:
                t0 = b.rise(s.cycle) + clk.period / 2
                out[s.k] = (t0 * 1e-9, 0.0, t0)
                continue
            if (x.state, x.cycle, x.node) != (s.state, s.cycle, s.node):
                raise ValueError(f"strike {x} does not fit slot {s}")
            t0 = b.rise(s.cycle) + p.resolve(x.spec)
            out[s.k] = (t0 * 1e-9, x.pol * x.q_fc * 1e-15 / (tf - tr), t0)
        return out
    where = [placed(p, strikes) for p, strikes in runs]
    d = b.lines(f"razor_seu {b.cond.name}", _d_pwl(slots, vdd, clk))
    d.append(".param " + " ".join(f"seu_t{k}={t:.6e} seu_i{k}={i:.6e}" for k, (t, i, _) in where[0].items()))
    for s in slots:
        d.append(f"Iseu{s.k} 0 {b.net(s.node)} EXP(0 {{seu_i{s.k}}} {{seu_t{s.k}}} {tr:.3e} {{seu_t{s.k}}} {tf:.3e})")
    d.append(".control")
    names = [f"{x}{s.k}" for s in slots for x in meas] + ["tenref"]
    nb, dc = b.path("nb"), b.path("dc")
    for i, ((p, _), pl) in enumerate(zip(runs, where)):
        d += [f"* run {i}: mismatch sample {p.seed}",
              *(f"alterparam seu_t{k} = {t:.6e}\nalterparam seu_i{k} = {a:.6e}" for k, (t, a, _) in pl.items()),
              f"setseed {p.seed}", "reset", f"tran {b.tstep_ps:g}p {b.rise(last):.4f}n"]
        for s in slots:
            t0 = pl[s.k][2]
            nxt, nxt2 = b.rise(s.cycle + 1), b.rise(s.cycle + 2)
            k = s.k
            m = {"eo": f"find v(errout) at={nxt + clk.high:.4f}n",
                 "qa": f"find v(q) at={nxt - 0.02:.4f}n",
                 "qb": f"find v(q) at={nxt2 - 0.02:.4f}n",
                 "nmax": f"max v(n) from={t0:.4f}n to={t0 + 0.4:.4f}n",
                 "nmin": f"min v(n) from={t0:.4f}n to={t0 + 0.4:.4f}n",
                 "bmax": f"max v({nb}) from={t0:.4f}n to={t0 + 0.4:.4f}n",
                 "bmin": f"min v({nb}) from={t0:.4f}n to={t0 + 0.4:.4f}n",
                 "ten": f"when v({dc})={0.9 * vdd} rise=1 td={t0:.4f}n",
                 "nen": f"find v(n) at=$&ten{k}",
                 # ERR_OUT from the next rise (it shows cycle A's ERR) to the read after
                 # the quiet cycle (cycle A+1's): a flag of this strike, on time or late
                 "eomax": f"max v(errout) from={nxt:.4f}n to={nxt2 + clk.high:.4f}n"}
            d += [f"meas tran {x}{k} {m[x]}" for x in meas]
        d += [f"meas tran tenref when v({dc})={0.9 * vdd} rise=1 td={b.rise(1) - 0.1:.4f}n",
              *_echo(i, names), "destroy all"]
    d += [".endc", ".end"]
    return "\n".join(d) + "\n", names


def same_sample(pres: list[Pre], tenref: list[float], clk: R.Clock) -> list[str]:
    """Runs whose cycle-1 re-enable (s after t=0) is not the pre-run's of the same seed
    within SAME_SAMPLE_NS: that session simulated another mismatch sample."""
    bad = []
    for p, t in zip(pres, tenref, strict=True):
        got = t * 1e9 - R.rise_at(1, clk)
        if not abs(got - p.t_en1) <= SAME_SAMPLE_NS:
            bad.append(f"seed {p.seed}: cycle-1 re-enable {got:.4f} ns, pre-run {p.t_en1:.4f} ns")
    return bad


def silent_of(state: int, qa: float, qb: float, eomax: float, vdd: float) -> bool:
    """Silent corruption: Q wrong (not at the stored value's level) just before a
    CLK rise the bench reads after the strike (qa: the next rise, qb: the one after the
    quiet cycle) while ERR_OUT stays low: below VDD / 2 from the next rise to the read after
    the quiet cycle (no flag, on time or late)."""
    return (_lvl(qa, vdd) != state or _lvl(qb, vdd) != state) and eomax < vdd / 2


def classify(s: Strike, v: dict, pre: Pre) -> dict:
    """One strike's outcome under the criterion (module docstring), in one sample."""
    vdd, lv, k = pre.cond.vdd, pre.levels, s.k
    eo, qa, qb = (_lvl(v[f"{x}{k}"], vdd) for x in ("eo", "qa", "qb"))
    n_ok = lv.valid(s.state, v[f"nen{k}"])
    q_ok = qa == s.state and qb == s.state
    lv_all = pre.levels_all or lv
    # the all-readers count: the outcome had every reader of N been held to the criterion
    esc_all = eo != 1 and not (eo == 0 and q_ok and lv_all.valid(s.state, v[f"nen{k}"]))
    if eo == 1:
        out, why = "detected", ""
    elif eo == 0 and q_ok and n_ok:
        out, why = "benign", ""
    else:
        out, why = "UNDETECTED", "q" if not q_ok else "n" if not n_ok else "e"
    # largest move of NB (output of the storage inverter) away from its rail
    nb_move = (vdd - v[f"bmin{k}"]) if s.state == 0 else v[f"bmax{k}"]
    return {"strike": s, "seed": pre.seed, "t": pre.resolve(s.spec), "outcome": out, "why": why,
            "escape_all_readers": esc_all,
            "nb_move": nb_move, "flipped": lv.flipped(s.state, v[f"nmax{k}"], v[f"nmin{k}"]),
            "t_en": v[f"ten{k}"] * 1e9 - R.rise_at(s.cycle, pre.clk),
            "silent": silent_of(s.state, v[f"qa{k}"], v[f"qb{k}"], v[f"eomax{k}"], vdd),
            **{x: v[f"{x}{k}"] for x in ("eo", "qa", "qb", "nen", "nmax", "nmin", "eomax")}}


def _strike_session(b: Bench, slots: list[Strike], runs: list[tuple[Pre, dict]], work: Path,
                    meas=FULL) -> list[dict]:
    text, names = deck(b, slots, runs, meas)
    pres = [p for p, _ in runs]
    vals = _session(Path(work), "seu.sp", text, names, [p.seed for p in pres])
    bad = same_sample(pres, [v["tenref"] for v in vals], b.clk)
    if bad:
        raise ToolError(f"strike session {work}: not the pre-run's mismatch samples: {'; '.join(bad)}")
    return vals


def run_strikes(b: Bench, pres: list[Pre], st: list[Strike], work: Path) -> list[dict]:
    """The same strikes `st` in every sample of `pres`: classified rows, sample by sample."""
    vals = _strike_session(b, st, [(p, {s.k: s for s in st}) for p in pres], work)
    return [classify(s, v, p) for p, v in zip(pres, vals) for s in st]


def run_packed(b: Bench, pres: list[Pre], per_seed: dict, work: Path, ex=None) -> dict:
    """Strikes that differ from sample to sample, packed into shared slots: per_seed {seed:
    [(state, pol, spec, charge, sweep, node), ...]}. Per struck node, the samples with the
    same number of stored-0 and of stored-1 strikes share sessions (no sample simulates a
    slot it does not use): slot i carries each such sample's i-th strike (its own time,
    polarity and charge are deck parameters), stored 0 first, then D = 1 loaded, at most
    MAX_SESSION_STRIKES slots a session (`ex`: an executor to run them in parallel).
    Returns {seed: [classified row per item, in per_seed's order]}."""
    pre = {p.seed: p for p in pres}
    work = Path(work)
    jobs = []
    for node in sorted({x[5] for xs in per_seed.values() for x in xs}):
        pieces: dict = {}           # (piece index, stored-0 count, stored-1 count) -> {seed: [(i, x)]}
        for sd, xs in per_seed.items():
            mine = sorted(((i, x) for i, x in enumerate(xs) if x[5] == node), key=lambda ix: ix[1][0])
            for j in range(0, len(mine), MAX_SESSION_STRIKES):
                part = mine[j:j + MAX_SESSION_STRIKES]
                n1 = sum(x[0] for _, x in part)
                pieces.setdefault((j, len(part) - n1, n1), {})[sd] = part
        for (j, n0, n1), by_seed in sorted(pieces.items()):
            slots = schedule([(0, 1, ("cycle", CLK_LOW_FRAC), 0.0, "", node)] * n0 +
                             [(1, 1, ("cycle", CLK_LOW_FRAC), 0.0, "", node)] * n1)
            runs, idx = [], []
            for sd in sorted(by_seed):
                strikes = {}
                for sl, (i, x) in zip(slots, by_seed[sd]):
                    strikes[sl.k] = Strike(sl.k, x[0], x[1], tuple(x[2]), float(x[3]), sl.cycle, x[4], node)
                    idx.append((sd, sl.k, i))
                runs.append((pre[sd], strikes))
            args = (b, slots, runs, work / f"{node}_{j}_{n0}_{n1}")
            jobs.append((runs, idx, ex.submit(_strike_session, *args) if ex else _strike_session(*args)))
    out = {sd: [None] * len(xs) for sd, xs in per_seed.items()}
    for runs, idx, f in jobs:
        vals = f.result() if ex else f
        by_seed = {p.seed: (p, st, v) for (p, st), v in zip(runs, vals)}
        for sd, k, i in idx:
            p, st, v = by_seed[sd]
            out[sd][i] = classify(st[k], v, p)
    missing = [(sd, i) for sd, rows in out.items() for i, r in enumerate(rows) if r is None]
    if missing:
        raise ToolError(f"{b.cond.name}: strikes {missing[:10]} were not simulated")
    return out


# ------------------------------------------------------------------ the report run's grid

# Issue 52, item 1. Per condition, sample, struck node, stored value and polarity:
#   times  GRID_CYCLE_FRACS of the cycle (both phases), and every DENSE_PS ps (not scaled) over
#          the DENSE_WINDOWS (reference, from, to; ns x k): before and after the CLK rise, around
#          each sample's measured re-enable, around the CLK fall;
#   charge LADDER_FC at every time, extended by at most EXTEND_RUNGS rungs (x EXTEND_RATIO each)
#          until it reaches twice the smallest ladder charge that flipped N there; then every
#          FILL_FC between two neighbouring charges whose outcome class (detected, benign,
#          silent, escape) differs. Every limit is a count.
GRID_CYCLE_FRACS = tuple(round(0.05 * i, 2) for i in range(1, 20))
DENSE_PS = 5.0
DENSE_WINDOWS = (("next", -0.15, -0.005), ("rise", 0.005, 0.10), ("reen", -0.25, 0.10),
                 ("fall", -0.30, 0.10))
LADDER_FC = (1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 8.0, 10.0, 12.0, 15.0, 18.0, 22.0, 27.0, 33.0, 40.0,
             50.0, 60.0)
EXTEND_RUNGS = 4
EXTEND_RATIO = 1.25
FILL_FC = 1.0


def grid_specs(clk: R.Clock) -> tuple:
    """The report grid's strike times at a condition's clock: the cycle fractions, then each
    dense window's offsets (multiples of DENSE_PS inside from..to x k)."""
    out = [("cycle", f) for f in GRID_CYCLE_FRACS]
    st = DENSE_PS / 1000
    for ref, a, b in DENSE_WINDOWS:
        i0, i1 = math.ceil(a * clk.k / st - 1e-9), math.floor(b * clk.k / st + 1e-9)
        out += [(ref, round(i * st, 4)) for i in range(i0, i1 + 1)]
    return tuple(out)


def outcome_class(r: dict) -> str:
    """detected / benign / silent / escape (UNDETECTED and not silent)."""
    return "silent" if r.get("silent") else "escape" if r["outcome"] == "UNDETECTED" else r["outcome"]


def ladder_extension(rows: list[dict]) -> list[float]:
    """Charges to add above the ladder at one (sample, time, stored value, polarity, node):
    rungs x EXTEND_RATIO until the largest is at least twice the smallest charge that
    flipped N (none when N never flipped or the ladder already reaches it); at most
    EXTEND_RUNGS."""
    flips = [r["strike"].q_fc for r in rows if r["flipped"]]
    top = max(r["strike"].q_fc for r in rows)
    out = []
    while flips and top < 2 * min(flips) and len(out) < EXTEND_RUNGS:
        top = round(top * EXTEND_RATIO, 1)
        out.append(top)
    return out


def fill_charges(rows: list[dict]) -> list[float]:
    """Charges every FILL_FC strictly between two neighbouring charges of `rows` (one
    sample, time, stored value, polarity, node) whose outcome class differs."""
    rs = sorted(rows, key=lambda r: r["strike"].q_fc)
    have = {r["strike"].q_fc for r in rs}
    out = []
    for a, b in zip(rs, rs[1:]):
        if outcome_class(a) != outcome_class(b):
            qa, qb = a["strike"].q_fc, b["strike"].q_fc
            j = 1
            while qa + j * FILL_FC < qb - 1e-9:
                q = round(qa + j * FILL_FC, 3)
                if q not in have:
                    out.append(q)
                j += 1
    return out


def grid_coverage(rows: list[dict]) -> list[str]:
    """What the adaptive grid did not reach at one (sample, time, stored value, polarity,
    node): N flipped at the smallest charge (the grid starts above the flipping charge), the
    largest charge below twice the smallest flipping charge, or a class change between two
    neighbouring charges more than FILL_FC apart."""
    rs = sorted(rows, key=lambda r: r["strike"].q_fc)
    bad = []
    if rs[0]["flipped"]:
        bad.append(f"N flipped at the smallest charge {rs[0]['strike'].q_fc:g} fC")
    flips = [r["strike"].q_fc for r in rs if r["flipped"]]
    if flips and rs[-1]["strike"].q_fc < 2 * min(flips) - 1e-9:
        bad.append(f"largest charge {rs[-1]['strike'].q_fc:g} fC < 2 x flipping charge {min(flips):g} fC")
    for a, b in zip(rs, rs[1:]):
        if outcome_class(a) != outcome_class(b) and b["strike"].q_fc - a["strike"].q_fc > FILL_FC + 1e-9:
            bad.append(f"{outcome_class(a)} at {a['strike'].q_fc:g} fC, {outcome_class(b)} at "
                       f"{b['strike'].q_fc:g} fC: not filled")
    return bad


def _gkey(r: dict) -> tuple:
    s = r["strike"]
    return (r["seed"], s.node, s.state, s.pol, s.spec)


def grid_plan(conditions=CONDITIONS, samples: int = 1, nodes=STRIKE_NODES, cases=CASES) -> dict:
    """{condition: (times, ladder strikes per sample)} of the report grid (before extension
    and filling): for sizing a run."""
    out = {}
    for c in conditions:
        clk = R.clock_for(R.condition(c))
        n = len(grid_specs(clk))
        out[R.condition(c).name] = (n, n * len(LADDER_FC) * len(cases) * len(nodes) * samples)
    return out


def run_grid(b: Bench, pres: list[Pre], work: Path, nodes=STRIKE_NODES, cases=CASES,
             specs=None, ladder=None, ex=None) -> list[dict]:
    """The report grid at one condition over the samples of `pres`: the ladder at every time
    (grid_specs), then per sample the extension, then the filling (each pass one packed set
    of sessions, run_packed). Every row is classified; sweep 'ladder', 'extend' or 'fill'."""
    specs = grid_specs(b.clk) if specs is None else specs
    ladder = LADDER_FC if ladder is None else ladder
    work = Path(work)
    rows: list[dict] = []
    base = [(st, pol, spec, q, "ladder", node) for node in nodes for st, pol in cases
            for spec in specs for q in ladder]
    got = run_packed(b, pres, {p.seed: base for p in pres}, work / "ladder", ex)
    rows += [r for rs in got.values() for r in rs]
    for name, more in (("extend", ladder_extension), ("fill", fill_charges)):
        groups: dict = {}
        for r in rows:
            groups.setdefault(_gkey(r), []).append(r)
        per_seed: dict = {p.seed: [] for p in pres}
        for (seed, node, st, pol, spec), rs in groups.items():
            per_seed[seed] += [(st, pol, spec, q, name, node) for q in more(rs)]
        if any(per_seed.values()):
            got = run_packed(b, pres, {sd: x for sd, x in per_seed.items() if x}, work / name, ex)
            rows += [r for rs in got.values() for r in rs]
    return rows


# ------------------------------------------------------------------ sensitivity

@dataclass
class Bracket:
    """Smallest charge giving the event lies in (lo, hi]; hi None: not reached by SENS_GRID_FC[-1]."""
    lo: float
    hi: float | None
    grid: list = field(default_factory=list)        # (charge, event) on the coarse grid

    @property
    def monotone(self) -> bool:
        ev = [e for _, e in sorted(self.grid)]
        return all(b or not a for a, b in zip(ev, ev[1:]))

    @property
    def resolved(self) -> bool:
        return self.hi is None or self.lo == 0 or self.hi / self.lo <= SENS_REL

    def text(self) -> str:
        if self.hi is None:
            return f"> {self.lo:g}"
        return f"<= {self.hi:g}" if self.lo == 0 else f"{self.hi:.3g} ({self.lo:.3g}-{self.hi:.3g})"


def sensitivity(b: Bench, pres: list[Pre], work: Path) -> dict[int, dict]:
    """{seed: {(phase, state, pol): {"flip": Bracket, "flag": Bracket}}}, per sample: a
    coarse grid of charges, then bisection (geometric midpoints) of each sample's brackets
    to SENS_REL, one ngspice session per step over the samples (each sample's charges are
    deck parameters; a strike whose bracket is resolved in that sample gets no charge), one
    cycle per strike (N is rewritten by D in the next transparent phase and ERR cleared by
    the next DC low pulse before the next strike)."""
    cases = [(ph, st, pol) for ph, _ in SENS_PHASES for st, pol in CASES]
    spec = dict(SENS_PHASES)
    work = Path(work)

    def event(s: Strike, v: dict, p: Pre) -> dict:
        return {"flip": p.levels.flipped(s.state, v[f"nmax{s.k}"], v[f"nmin{s.k}"]),
                "flag": _lvl(v[f"eo{s.k}"], b.cond.vdd) == 1}
    meas = ("eo", "nmax", "nmin")
    sched = schedule([(st, pol, spec[ph], q, ph) for ph, st, pol in cases for q in SENS_GRID_FC], per=1)
    vals = _strike_session(b, sched, [(p, {s.k: s for s in sched}) for p in pres], work / "step0", meas)
    br: dict[int, dict] = {}
    for p, v in zip(pres, vals):
        ev = {((s.sweep, s.state, s.pol), s.q_fc): event(s, v, p) for s in sched}
        br[p.seed] = {}
        for c in cases:
            br[p.seed][c] = {}
            for what in ("flip", "flag"):
                grid = [(q, ev[(c, q)][what]) for q in SENS_GRID_FC]
                hit = [q for q, e in grid if e]
                if not hit:
                    br[p.seed][c][what] = Bracket(SENS_GRID_FC[-1], None, grid)
                else:
                    lower = [q for q, e in grid if q < hit[0]]
                    br[p.seed][c][what] = Bracket(lower[-1] if lower else 0.0, hit[0], grid)
    for step in range(1, SENS_MAX_STEPS + 1):
        todo = {p.seed: {(c, w): round(math.sqrt(x.lo * x.hi), 3) for c in cases
                         for w, x in br[p.seed][c].items() if not x.resolved} for p in pres}
        cw = sorted({x for t in todo.values() for x in t})
        if not cw:
            break
        # one slot per (row, event) unresolved in some sample; each sample charges it with
        # its own midpoint, or leaves it empty where that bracket is resolved
        slots = schedule([(c[1], c[2], spec[c[0]], 0.0, f"{c[0]}:{w}") for c, w in cw], per=1)
        of = {s.k: ((s.sweep.split(":")[0], s.state, s.pol), s.sweep.split(":")[1]) for s in slots}
        runs = [(p, {s.k: Strike(s.k, s.state, s.pol, s.spec, todo[p.seed][of[s.k]], s.cycle, s.sweep)
                     for s in slots if of[s.k] in todo[p.seed]}) for p in pres]
        vals = _strike_session(b, slots, runs, work / f"step{step}", meas)
        for (p, strikes), v in zip(runs, vals):
            for k, s in strikes.items():
                c, w = of[k]
                x = br[p.seed][c][w]
                if event(s, v, p)[w]:
                    x.hi = s.q_fc
                else:
                    x.lo = s.q_fc
    return br


def _worst_key(b: Bracket) -> float:
    return math.inf if b.hi is None else b.hi


def sample_aim(x: dict) -> bool | None:
    """One sample's row: None when N never flips (nothing to flag), else flagged no later
    than flipped (upper ends of the brackets)."""
    fl, fg = x["flip"], x["flag"]
    if fl.hi is None:
        return None
    return fg.hi is not None and fg.hi <= fl.hi


def sens_summary(sens: dict[int, dict]) -> dict:
    """Over the samples ({seed: table}), per row (phase, state, pol): "flip" = (the smallest
    flipping charge's Bracket, its seed), "flag" = (the largest flagged charge's, its seed;
    never flagged counts as the largest), "ratio" = (the largest flagged / flipping ratio of
    one sample, its seed; None when no sample flips), "met" = samples meeting the aim,
    "judged" = samples where N flips."""
    rows = {}
    seeds = sorted(sens)
    for c in (sens[seeds[0]] if seeds else {}):
        flip = min(((sens[s][c]["flip"], s) for s in seeds), key=lambda bs: (_worst_key(bs[0]), bs[1]))
        flag = max(((sens[s][c]["flag"], s) for s in seeds), key=lambda bs: (_worst_key(bs[0]), -bs[1]))
        ratios = []
        for s in seeds:
            fl, fg = sens[s][c]["flip"], sens[s][c]["flag"]
            if fl.hi is not None:
                ratios.append((math.inf if fg.hi is None else fg.hi / fl.hi, s))
        ratio = max(ratios, key=lambda rs: (rs[0], -rs[1])) if ratios else None
        aims = [sample_aim(sens[s][c]) for s in seeds]
        rows[c] = {"flip": flip, "flag": flag, "ratio": ratio,
                   "met": sum(a is True for a in aims), "judged": sum(a is not None for a in aims)}
    return rows


# ------------------------------------------------------------------ run

@dataclass
class CondResult:
    cond: R.Condition
    clk: R.Clock
    pre: dict                   # seed -> Pre
    rows: list                  # classify() rows, every sample
    sens: dict | None           # seed -> sensitivity table
    tstep_ps: float = TSTEP_PS  # the transient step of every run

    @property
    def label(self) -> str:
        return self.cond.label


def benches(conditions, tag: str = "seu", damage=None, nodes=STRIKE_NODES,
            tstep_ps: float = TSTEP_PS) -> tuple[dict, R.Netlists]:
    """{condition name: Bench} on the extracted netlists (the struck `nodes` exposed, N
    first; `damage`: a function (netlist, out, probes) -> damaged copy, q_from_nb or
    detector_off), every run at transient step `tstep_ps`."""
    nl = R.extracted_netlists(tag="seu")
    ff, n_port, ports = expose_n(nl, tag, nodes)
    if damage:
        ff = damage(ff, BUILD / "razor_seu" / f"{tag}_RZ2DFF_N_damaged.pex.spice", nl.probes)
    out = {}
    for c in conditions:
        cond = R.condition(c)
        out[cond.name] = Bench(cond, R.clock_for(cond), ff, n_port, nl.sync, nl.probes,
                               ports=ports, tstep_ps=tstep_ps)
    return out, nl


def _sweep(x) -> Sweep:
    return x if isinstance(x, Sweep) else Sweep(*x)


MAX_SESSION_STRIKES = 250   # strikes per ngspice session (its length, and memory, bounded by count)


def chunks(items: list, n: int = MAX_SESSION_STRIKES) -> list[list]:
    return [items[i:i + n] for i in range(0, len(items), n)]


def run(conditions=CONDITIONS, samples: "int | dict[str, int]" = CI_SAMPLES, tag: str = "seu",
        damage=None, sweeps=SWEEPS, cases=CASES, sens: bool = True, jobs: int | None = None,
        nodes=STRIKE_NODES, tstep_ps: float = TSTEP_PS, grid: bool = False,
        grid_nodes=STRIKE_NODES) -> dict:
    """Pre-run, strike sweeps and sensitivity at each condition (names or razor_mc
    Conditions) over mismatch samples 1..`samples` (one count, or {condition name: count});
    ngspice sessions in parallel (`jobs`,
    default the worker's share of the cores; each also holds a kitedge.share slot): per
    condition the pre-run, then the sweeps split by stored value (sessions of at most
    MAX_SESSION_STRIKES strikes) and the sensitivity's chain of steps; with `grid`, the
    report grid (run_grid) at every node of `grid_nodes` too. `sweeps`: Sweep or (name,
    specs, charges) tuples (those strike N). Returns {condition name: CondResult,
    "_netlists": Netlists}."""
    sweeps = [_sweep(x) for x in sweeps]
    nodes = tuple(dict.fromkeys([*nodes, *(n for sw in sweeps for n in sw.nodes),
                                 *(grid_nodes if grid else ())]))
    bs, nl = benches(conditions, tag, damage, nodes, tstep_ps)
    seeds = {}
    for c in bs:
        n = samples[c] if isinstance(samples, dict) else samples
        if not isinstance(n, int) or n < 1:
            raise ValueError(f"{c}: samples must be a positive integer, got {n!r}")
        seeds[c] = list(range(1, n + 1))
    root = (BUILD / "razor_seu").resolve()
    with ThreadPoolExecutor(jobs or share.slots()) as ex:
        pre = {c: ex.submit(prerun_shared, b, seeds[c], root / f"{tag}_{c}" / "pre") for c, b in bs.items()}
        pre = {c: f.result() for c, f in pre.items()}
        futs = {}
        for c, b in bs.items():         # the sensitivity chains first (several sessions each)
            if sens:
                futs[(c, "sens")] = ex.submit(sensitivity, b, [pre[c][s] for s in seeds[c]],
                                              root / f"{tag}_{c}" / "sens")
        for c, b in bs.items():
            for state in (0, 1):
                items = [x for sw in sweeps for x in sw.items(c, state, cases)]
                for j, part in enumerate(chunks(items)):
                    futs[(c, state, j)] = ex.submit(run_strikes, b, [pre[c][s] for s in seeds[c]],
                                                    schedule(part), root / f"{tag}_{c}" / f"n{state}_{j}")
        with ThreadPoolExecutor(len(bs)) as outer:     # run_grid waits on its own sessions
            gfuts = {c: outer.submit(run_grid, b, [pre[c][s] for s in seeds[c]],
                                     root / f"{tag}_{c}" / "grid", tuple(grid_nodes), cases, ex=ex)
                     for c, b in bs.items()} if grid else {}
            gres = {c: f.result() for c, f in gfuts.items()}
        out: dict = {}
        for c, b in bs.items():
            rows = [r for k in sorted(x for x in futs if x[0] == c and x[1] != "sens")
                    for r in futs[k].result()] + gres.get(c, [])
            out[c] = CondResult(b.cond, b.clk, pre[c], rows, futs[(c, "sens")].result() if sens else None,
                                b.tstep_ps)
    out["_netlists"] = nl
    return out


def conds(res: dict) -> list[str]:
    return [c for c in res if not c.startswith("_")]


def _escape_text(cr: CondResult, r: dict) -> str:
    s, lv = r["strike"], cr.pre[r["seed"]].levels
    lvl = f"V_IL {lv.vil:.2f} V" if s.state == 0 else f"V_IH {lv.vih:.2f} V"
    msg = {"q": "Q wrong", "e": f"ERR_OUT at {r['eo']:.2f} V",
           "n": f"N {r['nen']:.2f} V at re-enable ({lvl}), NB moved {r['nb_move']:.2f} V, Q correct"}
    what = (f"SILENT: Q wrong (before the next rise {r['qa']:.2f} V, after the quiet cycle "
            f"{r['qb']:.2f} V), ERR_OUT at most {r['eomax']:.2f} V" if r.get("silent") else msg[r["why"]])
    at = "" if s.node == "n" else f" at {s.node.upper()}"
    return (f"{cr.cond.name} seed {r['seed']}{at} N={s.state} pol={s.pol:+d} {spec_label(s.spec)} "
            f"(t={r['t']:.3f} ns) Q={s.q_fc:g} fC: {what}")


def undetected(res: dict, why: str | None = None, silent: bool | None = None) -> list[str]:
    """Strikes that fail the criterion (escapes), every sample; why="q" keeps only those
    that left Q wrong (a corruption delivered), why="n" those with Q correct but N not
    valid at re-enable, why="e" those with ERR_OUT at neither level; silent=True keeps only
    the silent corruptions (silent_of), silent=False all the others (the escape row)."""
    return [_escape_text(res[c], r) for c in conds(res) for r in res[c].rows
            if r["outcome"] == "UNDETECTED" and why in (None, r["why"])
            and silent in (None, bool(r.get("silent")))]


def silent(res: dict) -> list[str]:
    """Every silent corruption of a run: Q wrong at a CLK rise the bench reads
    after the strike while ERR_OUT stays low, one line each."""
    return undetected(res, silent=True)


def score(rows: list[dict]) -> dict:
    """The escapes as a score: strikes run, detected, benign, UNDETECTED (split: Q wrong,
    N not valid at re-enable, ERR_OUT undecided; and the silent corruptions among them),
    escapes with N past V_M, N past V_M."""
    und = [r for r in rows if r["outcome"] == "UNDETECTED"]
    return {"run": len(rows), "detected": sum(r["outcome"] == "detected" for r in rows),
            "benign": sum(r["outcome"] == "benign" for r in rows), "undetected": len(und),
            "q": sum(r["why"] == "q" for r in und), "n": sum(r["why"] == "n" for r in und),
            "e": sum(r["why"] == "e" for r in und), "und_flipped": sum(r["flipped"] for r in und),
            "flipped": sum(r["flipped"] for r in rows),
            "silent": sum(bool(r.get("silent")) for r in und),
            "und_all": sum(bool(r.get("escape_all_readers")) for r in rows)}


def sensitivity_problems(sens: dict) -> list[str]:
    """What makes one sample's sensitivity table incomplete or physically inconsistent: a
    row missing; a bracket not bisected to SENS_REL or empty; an event not monotone in
    charge on the coarse grid; a strike towards N's own rail flipping N; a strike towards
    the other rail not flipping N within the charge range or, with the latch opaque (nothing
    restores N before the next rise), not flagged within it."""
    bad = []
    want = {(p, s, q) for p, _ in SENS_PHASES for s, q in CASES}
    if set(sens) != want:
        bad.append(f"rows missing: {sorted(want - set(sens))}, extra: {sorted(set(sens) - want)}")
    for (ph, st, pol), x in sens.items():
        row = f"{ph} N={st} pol={pol:+d}"
        for what in ("flip", "flag"):
            b = x[what]
            if not (b.resolved and b.monotone and (b.hi is None or b.lo < b.hi)):
                bad.append(f"{row} {what}: bracket {b.lo}-{b.hi}, grid {b.grid}")
        towards = (st == 0 and pol > 0) or (st == 1 and pol < 0)
        if not towards and x["flip"].hi is not None:
            bad.append(f"{row}: a strike towards N's own rail flipped it at {x['flip'].hi} fC")
        if towards and x["flip"].hi is None:
            bad.append(f"{row}: N never flipped up to {SENS_GRID_FC[-1]:g} fC")
        if towards and ph == "opaque" and x["flag"].hi is None:
            bad.append(f"{row}: never flagged up to {SENS_GRID_FC[-1]:g} fC")
    return bad


def sensitivity_shortfalls(res: dict) -> list[str]:
    """Rows (condition, phase, stored value, polarity) where, in some sample, the detector
    needs more charge to flag than it takes to flip N (the aim: the smallest flagged charge
    no larger than the smallest flipping charge), with the worst sample's ratio."""
    out = []
    for c in conds(res):
        for (ph, st, pol), x in sens_summary(res[c].sens or {}).items():
            if x["met"] < x["judged"]:
                ratio, seed = x["ratio"]
                fl, fg = (res[c].sens[seed][(ph, st, pol)][w] for w in ("flip", "flag"))
                out.append(f"{c} {ph} N={st} pol={pol:+d}: aim met in {x['met']} of {x['judged']} "
                           f"samples; worst seed {seed}: flips N at {fl.text()} fC, flagged at "
                           f"{fg.text()} fC (ratio {ratio:.2f})")
    return out


# ------------------------------------------------------------------ listed cases (escapes)

ESCAPE_KEYS = {"condition": str, "seed": int, "state": int, "pol": int, "where": list,
               "charge_fc": float, "sweep": str, "t_ns": float, "n_at_reenable_v": float,
               "why": str, "flipped": bool, "found": str}
ESCAPE_FILE_KEYS = ("command", "commit", "samples", "digest", "escapes")
OPTIONAL_KEYS = {"node": str}      # absent: the strike hit N (entries written before strikes named their node)


class EscapesError(ToolError):
    """The listed-cases file is missing, garbled, incomplete or not the report command's."""


def escape_key(e: dict) -> tuple:
    """What makes a listed case one strike: condition, sample, stored value, polarity,
    where, charge."""
    return (e["condition"], e["seed"], e["state"], e["pol"], tuple(e["where"]), e["charge_fc"],
            str(e.get("node", "n")).lower())


def escape_entries(res: dict, found: str = "") -> list[dict]:
    """One entry per failing strike of a run: what re-runs it (condition, seed, stored
    value, polarity, where, charge), what it gave (sweep, time, N at re-enable, why) and
    `found`, the commit of the run."""
    out = []
    for c in conds(res):
        for r in res[c].rows:
            if r["outcome"] != "UNDETECTED":
                continue
            s = r["strike"]
            out.append({"condition": c, "seed": r["seed"], "state": s.state, "pol": s.pol,
                        "where": [s.spec[0], float(s.spec[1])], "charge_fc": float(s.q_fc),
                        "sweep": s.sweep, "t_ns": round(r["t"], 4),
                        "n_at_reenable_v": round(r["nen"], 4), "why": r["why"],
                        "flipped": bool(r["flipped"]), "found": found,
                        **({"node": s.node} if s.node != "n" else {})})
    return out


def escapes_digest(entries: list[dict]) -> str:
    return hashlib.sha256(json.dumps(entries, sort_keys=True).encode()).hexdigest()[:16]


def listed_before(path: Path) -> tuple[list[dict], int]:
    """The listed cases already in `path` and their sample bound, ([], 0) when there is no
    file. A file that does not load is an error (never overwritten). A file written before
    entries carried `found` (no such key in any entry) is read with its own `commit` as
    every entry's `found`."""
    path = Path(path)
    if not path.exists():
        return [], 0
    try:
        data = load_escapes(path)
    except EscapesError:
        raw = yaml.safe_load(path.read_text())
        if not (isinstance(raw, dict) and isinstance(raw.get("escapes"), list) and raw["escapes"]
                and all(isinstance(e, dict) and "found" not in e for e in raw["escapes"])):
            raise
        for e in raw["escapes"]:
            e["found"] = str(raw.get("commit", ""))
        raw["digest"] = escapes_digest(raw["escapes"])
        tmp = path.with_name(path.name + ".found")
        tmp.write_text(yaml.safe_dump(raw, sort_keys=False))
        try:
            data = load_escapes(tmp)
        finally:
            tmp.unlink()
    return data["escapes"], data["samples"]


def write_escapes(res: dict, path: Path, cmd: str, commit: str, samples: int) -> str:
    """Write the listed cases: every case already listed in `path`, unchanged, then each
    escape of this run not listed yet (only this command writes the file: the digest covers
    the entries). Returns the digest."""
    entries, before = listed_before(path)
    have = {escape_key(e) for e in entries}
    entries = entries + [e for e in escape_entries(res, commit) if escape_key(e) not in have]
    dg = escapes_digest(entries)
    head = ("# Listed cases of the soft-error sweep: every strike that failed the criterion in a\n"
            "# report run (kitedge/checks/razor_seu.py, write_escapes; `found`: the commit of the run\n"
            "# that found it). A later run adds its escapes and never drops a case. Written by that\n"
            "# command only: `digest` covers the entries (load_escapes refuses entries that do\n"
            "# not match it). tests/test_razor_seu.py re-runs every entry on the current cell.\n")
    body = yaml.safe_dump({"command": cmd, "commit": commit, "samples": max(samples, before),
                           "digest": dg, "escapes": entries}, sort_keys=False, width=100,
                          default_flow_style=None)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(head + body)
    return dg


def load_escapes(path: Path = ESCAPES) -> dict:
    """The listed-cases file, checked: every key present with its type, conditions among
    razor_mc's, seeds within the run's samples, known strike references, positive charges,
    no entry twice, the digest that of the entries. Anything else is an EscapesError."""
    path = Path(path)
    if not path.exists():
        raise EscapesError(f"listed cases {path} missing (written by `make seu`)")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as e:
        raise EscapesError(f"{path}: not YAML ({str(e).splitlines()[0]})") from None
    if not isinstance(data, dict) or set(data) != set(ESCAPE_FILE_KEYS):
        got = sorted(data) if isinstance(data, dict) else type(data).__name__
        raise EscapesError(f"{path}: must be a mapping with keys {', '.join(ESCAPE_FILE_KEYS)}; got {got}")
    if not isinstance(data["samples"], int) or isinstance(data["samples"], bool) or data["samples"] < 1:
        raise EscapesError(f"{path}: samples {data['samples']!r} is not a positive integer")
    if not isinstance(data["escapes"], list):
        raise EscapesError(f"{path}: escapes must be a list")
    for k in ("command", "commit", "digest"):
        if not isinstance(data[k], str) or not data[k].strip():
            raise EscapesError(f"{path}: {k} must be a non-empty string")
    seen = set()
    for i, e in enumerate(data["escapes"]):
        where = f"{path}: escapes[{i}]"
        if not isinstance(e, dict) or not set(ESCAPE_KEYS) <= set(e) <= set(ESCAPE_KEYS) | set(OPTIONAL_KEYS):
            got = sorted(e) if isinstance(e, dict) else type(e).__name__
            raise EscapesError(f"{where}: keys must be {', '.join(ESCAPE_KEYS)} (and optionally "
                               f"{', '.join(OPTIONAL_KEYS)}); got {got}")
        if "node" in e and (not isinstance(e["node"], str) or e["node"].lower() not in STRIKE_NODES):
            raise EscapesError(f"{where}: node {e['node']!r} is not one of STRIKE_NODES "
                               f"({', '.join(STRIKE_NODES)})")
        for k, t in ESCAPE_KEYS.items():
            v = e[k]
            ok = isinstance(v, (int, float)) and not isinstance(v, bool) if t is float else \
                isinstance(v, t) and (t is bool or not isinstance(v, bool))
            if not ok:
                raise EscapesError(f"{where}: {k} {v!r} is not {t.__name__}")
        if e["condition"] not in R.CONDITIONS:
            raise EscapesError(f"{where}: condition {e['condition']!r} is not one of razor_mc's "
                               f"({', '.join(R.CONDITIONS)})")
        if not 1 <= e["seed"] <= data["samples"]:
            raise EscapesError(f"{where}: seed {e['seed']} outside 1..{data['samples']}")
        if e["state"] not in (0, 1) or e["pol"] not in (1, -1) or e["why"] not in ("q", "n", "e"):
            raise EscapesError(f"{where}: state {e['state']!r} / pol {e['pol']!r} / why {e['why']!r} "
                               f"not in (0, 1) / (1, -1) / (q, n, e)")
        w = e["where"]
        if len(w) != 2 or w[0] not in REFS or isinstance(w[1], bool) or not isinstance(w[1], (int, float)):
            raise EscapesError(f"{where}: where {w!r} is not [reference, value] with a reference "
                               f"among {', '.join(REFS)}")
        if not e["charge_fc"] > 0:
            raise EscapesError(f"{where}: charge {e['charge_fc']!r} fC is not positive")
        key = escape_key(e)
        if key in seen:
            raise EscapesError(f"{where}: the same strike listed twice {key}")
        seen.add(key)
    if escapes_digest(data["escapes"]) != data["digest"]:
        raise EscapesError(f"{path}: digest {data['digest']} is not that of the entries "
                           f"({escapes_digest(data['escapes'])}): changed after the command wrote it? Regenerate with "
                           f"`make seu`")
    return data


CASE_KEYS = {"condition": str, "seed": int, "state": int, "pol": int, "where": list,
             "charge_fc": float, "node": str, "found": str}
ISSUE52 = REPO / "tests" / "fixtures" / "seu" / "issue52_silent.yaml"


def load_cases(path: Path) -> list[dict]:
    """A fixture file of listed cases found outside the report run (e.g. ISSUE52, the
    strikes an issue's author found): a first-line comment saying where they come from,
    then `cases:`, each with every key of CASE_KEYS and its type (found: who found it and
    how), a condition of razor_mc's, a positive seed, stored value 0/1, polarity +-1, a
    known strike reference, a positive charge and a node of STRIKE_NODES, no case twice.
    Anything else is an EscapesError. The entries re-run like the listed cases
    (rerun_listed)."""
    path = Path(path)
    if not path.exists():
        raise EscapesError(f"listed cases {path} missing")
    text = path.read_text()
    if not text.startswith("#"):
        raise EscapesError(f"{path}: the first line must be a comment saying where the cases come from")
    try:
        data = yaml.safe_load(text)
    except yaml.YAMLError as e:
        raise EscapesError(f"{path}: not YAML ({str(e).splitlines()[0]})") from None
    if not isinstance(data, dict) or set(data) != {"cases"} or not isinstance(data["cases"], list) \
            or not data["cases"]:
        raise EscapesError(f"{path}: must be a mapping with one key, cases: a non-empty list")
    seen = set()
    for i, e in enumerate(data["cases"]):
        where = f"{path}: cases[{i}]"
        if not isinstance(e, dict) or set(e) != set(CASE_KEYS):
            got = sorted(e) if isinstance(e, dict) else type(e).__name__
            raise EscapesError(f"{where}: keys must be {', '.join(CASE_KEYS)}; got {got}")
        for k, t in CASE_KEYS.items():
            v = e[k]
            ok = isinstance(v, (int, float)) and not isinstance(v, bool) if t is float else \
                isinstance(v, t) and not isinstance(v, bool)
            if not ok:
                raise EscapesError(f"{where}: {k} {v!r} is not {t.__name__}")
        w = e["where"]
        if e["condition"] not in R.CONDITIONS or e["seed"] < 1 or e["state"] not in (0, 1) \
                or e["pol"] not in (1, -1) or not e["charge_fc"] > 0 \
                or e["node"].lower() not in STRIKE_NODES or len(w) != 2 or w[0] not in REFS \
                or isinstance(w[1], bool) or not isinstance(w[1], (int, float)):
            raise EscapesError(f"{where}: not a strike (condition of razor_mc's, seed >= 1, state "
                               f"0/1, pol +-1, [reference, value] with a reference among "
                               f"{', '.join(REFS)}, charge > 0, node among {', '.join(STRIKE_NODES)}): {e}")
        key = escape_key(e)
        if key in seen:
            raise EscapesError(f"{where}: the same strike listed twice {key}")
        seen.add(key)
    return data["cases"]


def rerun_listed(entries: list[dict], tag: str = "seu_listed", jobs: int | None = None,
                 tstep_ps: float = TSTEP_PS) -> list[tuple[dict, dict]]:
    """Re-run every listed case on the current cell at transient step `tstep_ps`: per
    condition, a pre-run of the seeds the cases name, then the cases packed into sessions
    (run_packed: per stored value and struck node, slot i holds each seed's i-th case, each
    in its own strike and quiet cycle). An entry strikes N unless it names another `node`.
    [(entry, row)] in the entries' order."""
    if not entries:
        return []
    nodes = tuple(dict.fromkeys([*STRIKE_NODES, *(str(e.get("node", "n")).lower() for e in entries)]))
    bs, _ = benches(sorted({e["condition"] for e in entries}), tag, nodes=nodes, tstep_ps=tstep_ps)
    root = (BUILD / "razor_seu").resolve()
    out: dict[int, dict] = {}
    with ThreadPoolExecutor(jobs or share.slots()) as ex:
        pre = {}
        for c, b in bs.items():
            seeds = sorted({e["seed"] for e in entries if e["condition"] == c})
            pre[c] = ex.submit(prerun_shared, b, seeds, root / f"{tag}_{c}" / "pre")
        pre = {c: f.result() for c, f in pre.items()}
        futs = []
        with ThreadPoolExecutor(len(bs)) as outer:     # conditions side by side; ngspice runs
            for c, b in bs.items():                     # hold the worker's slots (kitedge.share)
                per_seed: dict[int, list] = {}
                where: dict[int, list] = {}
                for i, e in enumerate(entries):
                    if e["condition"] != c:
                        continue
                    per_seed.setdefault(e["seed"], []).append(
                        (e["state"], e["pol"], (e["where"][0], e["where"][1]), e["charge_fc"],
                         e.get("sweep", "listed"), str(e.get("node", "n")).lower()))
                    where.setdefault(e["seed"], []).append(i)
                futs.append((where, outer.submit(run_packed, b, list(pre[c].values()), per_seed,
                                                 root / f"{tag}_{c}", ex)))
            for where, f in futs:
                for sd, rows in f.result().items():
                    for i, r in zip(where[sd], rows):
                        out[i] = r
    missing = [i for i in range(len(entries)) if i not in out]
    if missing:
        raise ToolError(f"listed cases {missing[:10]} were not simulated")
    return [(entries[i], out[i]) for i in range(len(entries))]


def step_problems(tstep_ps: float) -> list[str]:
    """A transient step coarser than the strike's rise (TAU_R_PS) is a problem: the strike would be stepped over."""
    return [] if tstep_ps <= TAU_R_PS else [f"transient step {tstep_ps:g} ps is coarser than the "
                                             f"strike's rise {TAU_R_PS:g} ps"]


def step_changes(a: list[tuple[dict, dict]], b: list[tuple[dict, dict]]) -> list[str]:
    """The listed cases whose outcome differs between two re-runs ([(entry, row)], the same
    entries in the same order, e.g. at TSTEP_PS and at half of it): class (outcome_class:
    detected, benign, silent, escape) or, for an escape, why."""
    if [e for e, _ in a] != [e for e, _ in b]:
        raise ValueError("step_changes: the two re-runs hold different cases")
    out = []
    for (e, ra), (_, rb) in zip(a, b):
        x = (outcome_class(ra), ra["why"])
        y = (outcome_class(rb), rb["why"])
        if x != y:
            out.append(f"{e['condition']} seed {e['seed']} N={e['state']} pol={e['pol']:+d} "
                       f"{spec_label(tuple(e['where']))} {e['charge_fc']:g} fC: {x} -> {y}")
    return out


# ------------------------------------------------------------------ report

_SYM = {"detected": "D", "benign": "b", "UNDETECTED": "X"}


def _cell(rows: list[dict]) -> str:
    """One table cell: the outcomes of the same strike over the samples (a symbol, or each
    symbol with its count when the samples differ); `*` when N crossed V_M in any."""
    syms = ["Xs" if r.get("silent") else _SYM[r["outcome"]] + r["why"] for r in rows]
    uniq = sorted(set(syms), key=syms.index)
    txt = uniq[0] if len(uniq) == 1 else " ".join(f"{syms.count(u)}{u}" for u in uniq)
    for x in ("Xq", "Xn", "Xe", "Xs"):
        txt = txt.replace(x, f"**{x}**")
    return txt + ("*" if any(r["flipped"] for r in rows) else "")


def _rng(xs, fmt: str = ".3f") -> str:
    lo, hi = min(xs), max(xs)
    return f"{lo:{fmt}}" if f"{lo:{fmt}}" == f"{hi:{fmt}}" else f"{lo:{fmt}}-{hi:{fmt}}"


def _score_row(name: str, sc: dict) -> str:
    rate = f"{100 * sc['undetected'] / sc['run']:.1f} %" if sc["run"] else "-"
    return (f"| {name} | {sc['run']} | {sc['detected']} | {sc['benign']} | **{sc['undetected']}** | "
            f"{sc['q']} | {sc['n']} | {sc['e']} | {sc['und_flipped']} | {rate} | **{sc['silent']}** |")


def _group(r: dict) -> str:
    """A row's sweep as the report groups it: the sweep's name, with the struck node
    appended (name_node) for nodes other than N."""
    s = r["strike"]
    return s.sweep if s.node == "n" else f"{s.sweep}_{s.node}"


GRID_SWEEPS = ("ladder", "extend", "fill")      # run_grid's rows: tabled by count, not strike by strike


def report(res: dict, cmd: str, commit: str = "", escapes: str | None = None) -> str:
    nl = res["_netlists"]
    cs = conds(res)
    L = ["# Razor II soft errors at latch node N" + (f" and at {', '.join(n.upper() for n in _nodes(res)[1:])}"
                                                      if len(_nodes(res)) > 1 else "") +
         " (kitedge_RZ2DFF -> ERRSYNC)", "",
         f"Command: `{cmd}`" + (f" (commit {commit})" if commit else ""), "",
         f"Generated by `kitedge/checks/razor_seu.py` (method in its docstring). Netlists: "
         f"{nl.source}. "
         f"Conditions: razor_mc's Monte Carlo conditions ({', '.join(cs)}), each at its "
         f"FO4-scaled clock (razor_mc.clock_for, 50 % duty); mismatch samples "
         f"1..S at each (S in the first table; sample N = `setseed N` + `reset`, the same in "
         f"every session of a condition); every figure below is per sample or over the samples, as stated. Q "
         f"and ERR_OUT {R.LOAD_Q_FF} fF, ERR {R.LOAD_ERR_FF} fF + ERRSYNC; transient step "
         f"{_steps(res)} ps (the largest internal step; no coarser than the strike's rise). Struck "
         f"nodes: {', '.join(n.upper() for n in _nodes(res))} (each appended to the RZ2DFF subckt's "
         f"ports for its strike source; a sweep named name_node struck that node, the others N).", "",
         f"Strike: double exponential, tau_rise {TAU_R_PS:g} ps, tau_fall {TAU_F_PS:g} ps, both "
         f"polarities (+ = into N, charging it up; - = out of N), N holding 0 and 1. Times "
         f"written `x k` are ns of the 2.5 ns reference clock times the condition's FO4 scale k "
         f"(the period column); the `t` columns give the time after the CLK rise.", "",
         "## Conditions and what was measured before the strikes (per sample)", "",
         "t_en: DC through 90 % VDD after the CLK rise (the detector re-enabled); strike times "
         "are placed from each sample's own. V_IL / V_M / V_IH: unity-gain points and switching "
         "threshold of the transfer curve of each gate reading N (DC sweep of N forced by a "
         "source, CLK low), per sample; the criterion uses the sample's least favourable. "
         "Ranges are min-max over the samples.", "",
         "| condition | samples | period (ns) | k | DC falls (ns) | t_en (ns) | data-path reader(s) of N | V_IL (V) | V_M (V) | V_IH (V) |",
         "|---|---|---|---|---|---|---|---|---|---|"]
    for c in cs:
        cr = res[c]
        ps = list(cr.pre.values())
        rdr = list(ps[0].levels.points)
        L.append(f"| {c} | {len(ps)} | {cr.clk.period:.3f} | {cr.clk.k:.3f} | {_rng([p.t_dcf for p in ps])} | "
                 f"{_rng([p.t_en for p in ps])} | " + ", ".join(f"N -> {r}" for r in rdr) + " | "
                 + " | ".join(_rng([p.levels.points[r][key] for p in ps for r in rdr])
                              for key in ("vil", "vm", "vih")) + " |")
    L += ["", "Outcome: **detected** = ERR_OUT 1 after ERRSYNC; **benign** = ERR_OUT 0, N at a "
          "valid level (below V_IL for a stored 0, above V_IH for a stored 1) when DC next "
          "reaches 90 % on re-enable, and Q correct before the next rise and after the quiet "
          "cycle; **UNDETECTED** = neither (an escape: fails the criterion).", "",
          "## Escapes: the score", "",
          "Per condition and sweep, every strike in every sample. Q wrong / N not valid / "
          "ERR_OUT undecided split the escapes; 'past V_M' = escapes in which N crossed the "
          "reading gate's switching threshold.", "",
          "| condition, sweep | strikes run | detected | benign | UNDETECTED | Q wrong | N not valid at re-enable | ERR_OUT undecided | escapes past V_M | escape rate | of them silent |",
          "|---|---|---|---|---|---|---|---|---|---|---|"]
    for c in cs:
        rows = res[c].rows
        for sw in dict.fromkeys(_group(r) for r in rows):
            L.append(_score_row(f"{c}, {sw}", score([r for r in rows if _group(r) == sw])))
        L.append(_score_row(f"**{c}**", score(rows)))
    L += [_score_row("**all conditions**", score([r for c in cs for r in res[c].rows])), ""]
    for c in cs:            # one line per condition and sweep (read by kitedge.summary)
        rows = res[c].rows
        for sw in dict.fromkeys(_group(r) for r in rows):
            sc = score([r for r in rows if _group(r) == sw])
            L.append(f"- **{c}**, {sw}: {sc['run']} strikes: detected {sc['detected']}, benign "
                     f"{sc['benign']}, UNDETECTED {sc['undetected']} (Q wrong {sc['q']}; silent "
                     f"{sc['silent']}); N flipped past V_M in {sc['flipped']}.")
    L.append("")
    L += _grid_section(res, cs)
    L += _silent_section(res, cs)
    for c in cs:
        rows = res[c].rows
        for sw in dict.fromkeys(_group(r) for r in rows if r["strike"].sweep not in GRID_SWEEPS):
            rr = [r for r in rows if _group(r) == sw]
            charges = sorted({r["strike"].q_fc for r in rr})
            specs = list(dict.fromkeys(r["strike"].spec for r in rr))
            L += [f"## {c}: {sw}, every strike over the samples", "",
                  f"Cell = outcome in the {len(res[c].pre)} samples: D detected, b benign, **Xq** "
                  "UNDETECTED with Q wrong and a late or undecided flag, **Xs** silent corruption "
                  "(Q wrong, ERR_OUT low), **Xn** UNDETECTED with Q correct but N not at a valid "
                  "level at re-enable, **Xe** ERR_OUT at neither level (with counts when the "
                  "samples differ); `*` = N crossed V_M in some sample. t: range over the samples.", "",
                  "| N | pol | where | t (ns) | " + " | ".join(f"{q:g} fC" for q in charges) + " |",
                  "|---|---|---|---|" + "---|" * len(charges)]
            for state, pol in CASES:
                for spec in specs:
                    cell: dict = {}
                    for r in rr:
                        s = r["strike"]
                        if (s.state, s.pol, s.spec) == (state, pol, spec):
                            cell.setdefault(s.q_fc, []).append(r)
                    if not cell:
                        continue
                    ts = [r["t"] for x in cell.values() for r in x]
                    L.append(f"| {state} | {'+' if pol > 0 else '-'} | {spec_label(spec)} | {_rng(ts)} | "
                             + " | ".join(_cell(cell[q]) if q in cell else "" for q in charges) + " |")
            L.append("")
    if any(res[c].sens for c in cs):
        L += ["## Sensitivity: smallest charge that flips N, and that the detector flags", "",
              f"Detector enabled; opaque = {spec_label(dict(SENS_PHASES)['opaque'])} (CLK low), "
              f"transparent = {spec_label(dict(SENS_PHASES)['transparent'])} (CLK high after "
              f"re-enable). Flip: N crosses the reading gate's V_M; flag: ERR_OUT = 1 after "
              f"ERRSYNC. Per sample: charges {', '.join(f'{q:g}' for q in SENS_GRID_FC)} fC, then "
              f"bisection to within {SENS_REL - 1:.0%}: a figure is the smallest charge seen to "
              f"give the event (bracket in brackets); '> {SENS_GRID_FC[-1]:g}' = not reached. Over "
              f"the samples (sens_summary): flips N = the smallest in any sample, flagged = the "
              f"largest in any sample, worst ratio = the largest flagged / flipping ratio of one "
              f"sample; the seed in brackets. Aim: flag no larger than flip, judged per sample "
              f"and met in a row when met in every sample where N flips.", "",
              "| condition | phase | N | pol | flips N (fC) | flagged (fC) | worst ratio flag / flip | aim met (samples) |",
              "|---|---|---|---|---|---|---|---|"]
        for c in cs:
            for (ph, st, pol), x in sens_summary(res[c].sens or {}).items():
                (fl, sfl), (fg, sfg) = x["flip"], x["flag"]
                ratio = "n/a" if x["ratio"] is None else (
                    f"{x['ratio'][0]:.2f} (seed {x['ratio'][1]})" if math.isfinite(x["ratio"][0])
                    else f"not flagged (seed {x['ratio'][1]})")
                met = "n/a" if not x["judged"] else (
                    f"yes ({x['met']} of {x['judged']})" if x["met"] == x["judged"]
                    else f"**no** ({x['met']} of {x['judged']})")
                def fig(b, seed):
                    return b.text() + (f" (seed {seed})" if b.hi is not None and len(res[c].sens) > 1 else "")
                L.append(f"| {c} | {ph} | {st} | {'+' if pol > 0 else '-'} | {fig(fl, sfl)} | "
                         f"{fig(fg, sfg)} | {ratio} | {met} |")
        L.append("")
    L += ["## Near the CLK rise: why Q is driven from the detector's chain", "",
          "Strikes in the last moments before the rise flip N while the latch is opaque and "
          "the detector enabled. With Q driven from NB, Q (N -> NB -> Q) turned wrong before "
          "the rise while the flag (one stage more, then ERRSYNC's master) arrived after the "
          "master had closed, and the DC low pulse then cleared it. Q is now driven from X2 on "
          "the detector's delay chain, so Q cannot change before the detector has started "
          "flagging. `q_from_nb()` rebuilds the earlier wiring in the extracted netlist as a "
          "damaged copy, and tests/test_razor_seu.py asserts that the bench catches it; "
          "`detector_off()` (detector footer and precharge tied low) is the damaged copy for "
          "the criterion itself.", ""]
    L += _failing(res, cs)
    bad = undetected(res, silent=False)
    sil = silent(res)
    sc = score([r for c in cs for r in res[c].rows])
    L += ["## Verdict", "", "Silent corruption (shortfall row seu-silent-corruption): " +
          (f"none in {sc['run']} strikes." if not sil else
           f"**{len(sil)}** of {sc['run']} strikes (every condition, node and sample) leave Q wrong "
           f"at a CLK rise while ERR_OUT stays low; listed in 'Silent corruption', one row each."), "",
          "Escapes (shortfall row seu-criterion, the silent corruptions apart): " +
          ("every other strike detected or benign in every sample." if not bad else
           f"{len(bad)} of {sc['run']} strikes fail the criterion (no ERR_OUT, and not benign): Q "
           f"wrong (ERR_OUT late or undecided) {sc['q'] - sc['silent']}, N not valid at re-enable "
           f"{sc['n']}, ERR_OUT undecided {sc['e']}; listed above, one row each."), ""]
    cov = coverage_problems(res)
    if any(r["strike"].sweep in GRID_SWEEPS for c in cs for r in res[c].rows):
        L += ["Grid coverage: " + ("every time reached from below the flipping charge to twice it, "
              "every class change filled to FILL_FC." if not cov else
              f"**not reached** at {len(cov)} times:\n" + "\n".join(f"- {x}" for x in cov[:200])), ""]
    L += [f"Criterion levels (spec: seu.validity): over the data path's readers of N (those whose "
          f"output reaches Q or the latch loop: {', '.join(sorted({r for c in cs for p in res[c].pre.values() for r in p.levels.points}))}). "
          f"Under the all-readers count (every static reader of N: "
          f"{', '.join(sorted({r for c in cs for p in res[c].pre.values() for r in p.readers}))}) "
          f"{sc['und_all']} of {sc['run']} strikes would fail it.", ""]
    if escapes:
        L += [f"Listed cases: {escapes}.", ""]
    sf = sensitivity_shortfalls(res)
    if any(res[c].sens for c in cs):
        L += ["Sensitivity aim (flag no larger than flip): " + ("met in every row and sample." if not sf else
              f"not met in {len(sf)} rows:\n" + "\n".join(f"- {x}" for x in sf)), ""]
    return "\n".join(L)


def _steps(res: dict) -> str:
    return "/".join(f"{x:g}" for x in dict.fromkeys(res[c].tstep_ps for c in conds(res)))


def _nodes(res: dict) -> list[str]:
    got = {r["strike"].node for c in conds(res) for r in res[c].rows}
    return ["n", *sorted(got - {"n"})]


def coverage_problems(res: dict) -> list[str]:
    """Every (condition, sample, node, stored value, polarity, time) of the report grid
    that grid_coverage finds short."""
    out = []
    for c in conds(res):
        groups: dict = {}
        for r in res[c].rows:
            if r["strike"].sweep in GRID_SWEEPS:
                groups.setdefault(_gkey(r), []).append(r)
        for (seed, node, st, pol, spec), rs in groups.items():
            for x in grid_coverage(rs):
                out.append(f"{c} seed {seed} {node.upper()} N={st} pol={pol:+d} {spec_label(spec)}: {x}")
    return out


def _grid_section(res: dict, cs: list[str]) -> list[str]:
    rows = [(c, r) for c in cs for r in res[c].rows if r["strike"].sweep in GRID_SWEEPS]
    if not rows:
        return []
    L = ["## The grid", "",
         f"Per condition, sample, struck node, stored value and polarity (run_grid): strike times "
         f"at {len(GRID_CYCLE_FRACS)} fractions of the cycle ({GRID_CYCLE_FRACS[0]:g}-"
         f"{GRID_CYCLE_FRACS[-1]:g}: both phases) and every {DENSE_PS:g} ps (not scaled) in the "
         f"windows " + ", ".join(f"{ref} {a:+g} to {b:+g} ns x k" for ref, a, b in DENSE_WINDOWS) +
         " (next = before the next CLK rise, rise = after the CLK rise, reen = around the sample's "
         f"measured re-enable, fall = around the CLK fall); charges: the ladder "
         f"{', '.join(f'{q:g}' for q in LADDER_FC)} fC at every time, extended by at most "
         f"{EXTEND_RUNGS} rungs (x {EXTEND_RATIO:g}) to twice the smallest charge that flipped N "
         f"there, then every {FILL_FC:g} fC between neighbouring charges whose outcome class "
         "(detected, benign, silent, escape) differs.", "",
         "| condition | node | times | strikes (ladder + extension + filling) | charges (fC) | silent | escapes |",
         "|---|---|---|---|---|---|---|"]
    for c in cs:
        for node in dict.fromkeys(r["strike"].node for cc, r in rows if cc == c):
            rr = [r for cc, r in rows if cc == c and r["strike"].node == node]
            n = {sw: sum(r["strike"].sweep == sw for r in rr) for sw in GRID_SWEEPS}
            qs = [r["strike"].q_fc for r in rr]
            L.append(f"| {c} | {node.upper()} | {len({r['strike'].spec for r in rr})} | "
                     f"{len(rr)} ({n['ladder']} + {n['extend']} + {n['fill']}) | {min(qs):g}-{max(qs):g} | "
                     f"{sum(bool(r.get('silent')) for r in rr)} | "
                     f"{sum(outcome_class(r) == 'escape' for r in rr)} |")
    return L + [""]


def _silent_section(res: dict, cs: list[str]) -> list[str]:
    xs = [(c, r) for c in cs for r in res[c].rows if r.get("silent")]
    L = ["## Silent corruption", "",
         "A strike that leaves Q wrong just before a CLK rise the bench reads after it (the next "
         "rise, and the one after the quiet cycle) while ERR_OUT stays below VDD / 2 from the "
         "next rise to the read after the quiet cycle (razor_seu.silent_of). Counted apart from "
         "the escapes (shortfall row seu-silent-corruption; goal: none).", "",
         "| condition | strikes run | silent | samples with a silent strike |", "|---|---|---|---|"]
    for c in cs:
        rr = res[c].rows
        L.append(f"| {c} | {len(rr)} | **{sum(bool(r.get('silent')) for r in rr)}** | "
                 f"{len({r['seed'] for r in rr if r.get('silent')})} of {len(res[c].pre)} |")
    L.append("")
    if xs:
        L += ["| condition | seed | node | N | pol | where | t (ns) | charge (fC) | Q before next rise (V) | Q after quiet cycle (V) | ERR_OUT max (V) |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
        for c, r in xs:
            s = r["strike"]
            L.append(f"| {c} | {r['seed']} | {s.node.upper()} | {s.state} | {'+' if s.pol > 0 else '-'} | "
                     f"{spec_label(s.spec)} | {r['t']:.3f} | {s.q_fc:g} | {r['qa']:.2f} | {r['qb']:.2f} | "
                     f"{r['eomax']:.2f} |")
        L.append("")
    return L


def _failing(res: dict, cs: list[str]) -> list[str]:
    """Every failing strike, one row each, with measured facts: N at re-enable against the
    sample's level, how far NB (the storage inverter's output) moved, and whether the same
    strike later in the CLK-high window (after re-enable) of the same sample also flips N
    without a flag and is benign."""
    xs = [(c, r) for c in cs for r in res[c].rows if r["outcome"] == "UNDETECTED"]
    if not xs:
        return []
    L = ["## Every failing strike", "",
         "why: q = Q wrong, n = Q correct but N not at a valid level at re-enable, e = ERR_OUT "
         "at neither level (ERR_OUT read at the next rise + CLK high time). NB moved: largest excursion of the storage inverter's output from "
         "its rail after the strike. Later twin: the same sample, stored value, polarity and "
         "charge struck after re-enable while CLK is high, which also flips N with no flag and "
         "is benign because N is back before the next re-enable.", "",
         "| condition | seed | N | pol | where | t (ns) | charge (fC) | why | N at re-enable (V) | level (V) | ERR_OUT (V) | NB moved (V) | past V_M | later twin |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for c, r in xs:
        s, cr = r["strike"], res[c]
        lv, clk = cr.pre[r["seed"]].levels, cr.clk
        twin = [x for x in cr.rows if x["seed"] == r["seed"] and x["outcome"] == "benign"
                and x["flipped"] and r["flipped"]
                and (x["strike"].state, x["strike"].pol, x["strike"].q_fc) == (s.state, s.pol, s.q_fc)
                and r["t_en"] <= x["t"] < clk.high]
        tw = f"{min(x['t'] for x in twin):.3f} ns" if twin else "-"
        L.append(f"| {c} | {r['seed']} | {s.state} | {'+' if s.pol > 0 else '-'} | "
                 f"{spec_label(s.spec)} | {r['t']:.3f} | {s.q_fc:g} | {r['why']} | {r['nen']:.2f} | "
                 f"{lv.vil if s.state == 0 else lv.vih:.2f} | {r['eo']:.2f} | {r['nb_move']:.2f} | "
                 f"{'yes' if r['flipped'] else 'no'} | {tw} |")
    L.append("")
    return L


def main(argv=None) -> int:
    import argparse
    import sys
    from ..timing import git_commit
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--conditions", nargs="+", default=list(CONDITIONS), choices=list(R.CONDITIONS))
    ap.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples per condition "
                    "(seeds 1..N)")
    ap.add_argument("--report", type=Path)
    ap.add_argument("--escapes", type=Path, help="write the listed cases (every failing strike) "
                    "here, e.g. tests/cases/seu/escapes.yaml")
    ap.add_argument("--times", nargs="+", type=float, help="strike times, ns after the CLK "
                    "rise, not scaled (instead of the grid and fine sweep)")
    ap.add_argument("--en-offsets", nargs="+", type=float, help="strike times after the "
                    "sample's measured DC re-enable, ns x the condition's FO4 scale k")
    ap.add_argument("--charges", nargs="+", type=float, help="charges (fC) for --times / --en-offsets")
    ap.add_argument("--no-sensitivity", action="store_true")
    ap.add_argument("--nodes", nargs="+", default=list(STRIKE_NODES), type=str.lower,
                    help=f"struck nodes of the grid (default: {' '.join(STRIKE_NODES)})")
    ap.add_argument("--sweeps", action="store_true", help="the CI's fixed sweeps (SWEEPS, at N) "
                    "instead of the report grid")
    ap.add_argument("--plan", action="store_true", help="print the grid's ladder strikes per "
                    "condition for --samples and --nodes, and exit (nothing simulated)")
    ap.add_argument("--jobs", type=int, default=None, help="parallel ngspice sessions (default: "
                    "the machine's share, kitedge.share.slots)")
    a = ap.parse_args(argv)
    bad = [n for n in a.nodes if n not in STRIKE_NODES]
    if bad:
        ap.error(f"--nodes {' '.join(bad)}: not in razor_seu.STRIKE_NODES ({' '.join(STRIKE_NODES)})")
    if a.plan:
        plan = grid_plan(a.conditions, a.samples, a.nodes)
        for c, (n, k) in plan.items():
            print(f"{c}: {n} strike times, {k} ladder strikes over {a.samples} samples x "
                  f"{len(a.nodes)} nodes x {len(CASES)} cases (extension and filling come on top)")
        print(f"total: {sum(k for _, k in plan.values())} ladder strikes")
        return 0
    sweeps, grid = (), True
    if a.sweeps:
        sweeps, grid = SWEEPS, False
    if a.times or a.en_offsets:
        specs = tuple(("rise", t) for t in a.times or ()) + tuple(("en", t) for t in a.en_offsets or ())
        sweeps, grid = (("sweep", specs, tuple(a.charges or CHARGES_FC)),), False
    res = run(tuple(a.conditions), samples=a.samples, sweeps=sweeps, sens=not a.no_sensitivity,
              jobs=a.jobs, grid=grid, grid_nodes=tuple(a.nodes))
    cmd = ("python -m kitedge.checks.razor_seu " + " ".join(sys.argv[1:] if argv is None else argv)).strip()
    commit = git_commit()
    listed = None
    if a.escapes:
        dg = write_escapes(res, a.escapes, cmd, commit, a.samples)
        n = len(load_escapes(a.escapes)["escapes"])
        listed = (f"`{a.escapes.as_posix()}` ({n} entries, digest {dg}) - the escapes of this run "
                  f"and every case an earlier run listed - re-run by tests/test_razor_seu.py")
    text = report(res, cmd, commit, listed)
    print(text)
    if a.report:
        a.report.write_text(text)
    return 0 if not undetected(res) and not coverage_problems(res) else 1


if __name__ == "__main__":
    raise SystemExit(main())
