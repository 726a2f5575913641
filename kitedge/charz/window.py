"""The Razor window as a constraint a designer signs off (issue 19, item 2): the minimum CLK
high time of RZ2DFF and RZ2DFFS, written into the Liberty as min_pulse_width_high on CLK.

    min high = guarded-window opening (DC reaching 90 % VDD after the CLK rise, mean +
               K_SIGMA sigma)
             + WINDOW_FO4 x FO4 of the corner (the guarded window the clock must leave)
             + latch setup at the CLK fall (transparent D -> NB, mean + K_SIGMA sigma)

i.e. the CLK high time at which razor_mc's guarded window [dc90 + K sigma, CLK fall -
(dnb + K sigma)] is exactly WINDOW_FO4 FO4 long. The sigmas are LOCAL MISMATCH: the figure
comes from razor_mc's pilot run (a fixed-seed Monte Carlo, seeds 1..SAMPLES, one ngspice
session) at the corner's matching mismatch condition (tt_025C_1v80 -> tt_mm, 25 C, 1.8 V;
the corner's model section + `_mm`, its temperature and supply), at the condition's
FO4-scaled clock (razor_mc.clock_for), on the same Magic extractions (parasitic C) the
characterization uses. FO4 = razor_mc.fo4_of (extracted INV_X1 at the corner's nominal
process, temperature and supply: the one FO4 figure of every bench).

RZ2DFF: its own layout (its DCGEN_X1 block drives only its own detector).
RZ2DFFS: the DC pin driven by a real DC generator loaded with its designed fan-out
(razor_bank.DCGEN_FANOUT): an extracted DCGEN driving the flop under test and FANOUT - 1
more extracted RZ2DFFS (same D and CLK, Q and ERR loaded as the flop under test), joined in
a SPICE wrapper (composite). Chosen over the bank row of razor_bank (the same cells placed
and extracted as one row) because that row brings an ERRSYNC per bit and its pilot costs
about eight flops' worth of sense amplifiers per sample, and over a lumped capacitor for
the other DC pins because the footer / precharge gates of the other flops load DC with
their own state-dependent (Miller) charge: the real gates need no number typed in. The
bank row, extracted as a whole, is the independent bench the tests compare this with.

SAMPLES: the figure's statistical error is dominated by the K_SIGMA sigma terms (with n
samples a sigma is known to about 1/sqrt(2 (n - 1)) of itself, on a 4-sigma guard).
Measured (reports/razor_mpw.md: the figure over disjoint seed blocks against 200 / 96
samples): the worst block of 32 lies within 2.4 % of the many-sample figure at both
corners (64: 0.7 %, 16: 4.4 %, 8: 6.8 %), at 0.45 CPU-s per sample for RZ2DFF and 1.9 for
the RZ2DFFS composite. 32 samples: about 150 CPU-s for both cells at both corners, and a
figure a few tens of ps from the long-run one. Seeds are fixed (1..SAMPLES): every
regeneration writes the same figure.
"""
from __future__ import annotations

from pathlib import Path

from ..checks import razor_bank, razor_mc as R
from ..checks.signoff import extract
from ..tools import BUILD, ToolError
from .spec import conditions

WINDOW_FO4 = 3.0      # the guarded window the CLK high time must leave, FO4 of the corner
SAMPLES = R.PILOT_SAMPLES   # 32 mismatch samples (seeds 1..SAMPLES; see the docstring): the
                            # Monte Carlo's own pilot, so at a corner's condition RZ2DFF's run
                            # is the CI Monte Carlo's pilot deck, simulated once (share.once)
CELLS = ("RZ2DFF", "RZ2DFFS")


def condition(corner: str) -> R.Condition:
    """The razor_mc mismatch condition of a Liberty corner: its model section + `_mm`, its
    temperature and supply (tt_025C_1v80 -> tt_mm 25 C 1.8 V)."""
    model, temp, vdd = conditions(corner)
    return R.Condition("", f"{model}_mm", temp, vdd).at(vdd)


def fanout_composite(ffs: Path, dcgen: Path, fanout: int, out: Path,
                     dcgen_subckt: str = "kitedge_DCGEN") -> Path:
    """A kitedge_RZ2DFF-shaped wrapper (D CLK Q ERR + rails) around an extracted RZ2DFFS
    (instance Xs: the flop under test) whose DC comes from an extracted DC generator (Xg)
    that also drives `fanout` - 1 more RZ2DFFS (Xl1..: same D and CLK, Q and ERR loaded as
    razor_mc loads the flop under test)."""
    if fanout < 1:
        raise ValueError(f"fan-out {fanout}: a DC generator drives at least the flop under test")
    s_sub = R._subckt_name(ffs, "kitedge_RZ2DFFS")
    g_sub = R._subckt_name(dcgen, dcgen_subckt)
    sup = {"VPWR": "VPWR", "VGND": "VGND", "VPB": "VPB", "VNB": "VNB"}
    lines = [f"* RZ2DFFS with its DC from {g_sub} loaded with its fan-out of {fanout} "
             f"(kitedge.charz.window.fanout_composite)",
             f".include {Path(ffs).resolve()}", f".include {Path(dcgen).resolve()}",
             ".subckt kitedge_RZ2DFF D CLK Q ERR VPWR VGND VPB VNB",
             R._instance("Xs", ffs, s_sub, {"D": "D", "CLK": "CLK", "Q": "Q", "ERR": "ERR",
                                            "DC": "DC", **sup}),
             R._instance("Xg", dcgen, g_sub, {"CLK": "CLK", "DC": "DC", **sup})]
    for i in range(1, fanout):
        lines += [R._instance(f"Xl{i}", ffs, s_sub, {"D": "D", "CLK": "CLK", "Q": f"QL{i}",
                                                     "ERR": f"EL{i}", "DC": "DC", **sup}),
                  f"Cql{i} QL{i} VGND {R.LOAD_Q_FF}f", f"Cel{i} EL{i} VGND {R.LOAD_ERR_FF}f"]
    lines.append(".ends")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


def benches(cell: str, corner: str, ff: Path, work: Path) -> list[tuple[str, Path, dict]]:
    """(label, flop netlist shaped as kitedge_RZ2DFF, probes) of every bench the cell's
    figure is the worst of: RZ2DFF itself; RZ2DFFS once per DC generator of the library,
    each at its designed fan-out. `ff`: the cell's extracted netlist (the characterization's)."""
    if cell == "RZ2DFF":
        return [("own DCGEN_X1", Path(ff), dict(R.PROBES))]
    if cell != "RZ2DFFS":
        raise ValueError(f"{cell}: no Razor min pulse width bench (cells {CELLS})")
    out = []
    for g, n in razor_bank.dcgens().items():
        dcg = extract(g, parasitics=True, tag=f"mpw_{cell}_{corner}")
        comp = fanout_composite(ff, dcg, n, work / f"RZ2DFFS_{g}_x{n}.spice",
                                dcgen_subckt=f"kitedge_{g}")
        out.append((f"{g} driving {n} RZ2DFFS", comp, R.probes_for("xs.", keep_dc=True)))
    if not out:
        raise ToolError("the library has no DC generator cell to drive RZ2DFFS")
    return out


def min_high(cell: str, corner: str, ff: Path, work: Path, samples: int = SAMPLES) -> dict:
    """The minimum CLK high time (ns, 50 %-50 %) of a Razor flop at a Liberty corner and
    what it is made of (ns and FO4). The worst over the cell's benches."""
    cond = condition(corner)
    work = Path(work).resolve()
    # job-private extractions: the characterization runs cells in parallel processes, each
    # extracting into its own folder (the same layout gives the same netlist)
    sync = extract("ERRSYNC", parasitics=True, tag=f"mpw_{cell}_{corner}")
    clk = R.clock_for(cond)
    fo4 = R.fo4_of(cond)
    best = None
    for label, nl, probes in benches(cell, corner, ff, work):
        p = R.pilot(cond, nl, sync, work / label.split()[0], probes=probes, clk=clk,
                    samples=samples)
        st = p["stats"]
        opens, closes = R.guarded_window(st, clk)
        if not (st.get("dc90", {}).get("n") and st.get("dnb", {}).get("n")):
            raise ToolError(f"{cell} at {cond.label} ({label}): DC 90 % or D->NB not measured "
                            f"(see {work})")
        setup = clk.high - closes
        r = {"cell": cell, "corner": corner, "condition": cond.name,
             "condition_label": cond.label, "bench": label,
             "samples": samples, "k_sigma": R.K_SIGMA, "window_fo4": WINDOW_FO4,
             "fo4": fo4, "clock_high": clk.high, "clock_period": clk.period,
             "dc90_mean": st["dc90"]["mean"], "dc90_sigma": st["dc90"]["sigma"],
             "dnb_mean": st["dnb"]["mean"], "dnb_sigma": st["dnb"]["sigma"],
             "opens": opens, "setup": setup, "cpu_s": p["cpu"]}
        r["min_high"] = opens + WINDOW_FO4 * fo4 + setup
        r["min_high_fo4"] = r["min_high"] / fo4
        if best is None or r["min_high"] > best["min_high"]:
            best = r
    return best


def from_stats(stats: dict, fo4: float, high: float) -> float:
    """The same figure from any run's measured stats (razor_mc.analyse: dc90, dnb) at a
    clock of high time `high`: the independent benches' side of the comparison."""
    opens, closes = R.guarded_window(stats, R.Clock(high=high))
    return opens + WINDOW_FO4 * fo4 + (high - closes)


# ------------------------------------------------------------------ sample-count study

def _bench_samples(cell: str, corner: str, samples: int, work: Path) -> tuple[list, R.Clock, float, str]:
    """Per-sample results of the pilot deck (seeds 1..samples) on the cell's first bench."""
    from .netlist import netlist
    cond = condition(corner)
    work = Path(work).resolve()
    ff = netlist(cell, corner)[0]
    sync = extract("ERRSYNC", parasitics=True, tag=f"mpw_{cell}_{corner}")
    clk = R.clock_for(cond)
    label, nl, probes = benches(cell, corner, ff, work)[0]
    g = R.pilot_grid(clk)
    text, names = R.deck(nl, sync, cond, samples, 1, probes=probes, grid=g, clk=clk)
    res, _, cpu = R._session(work / "study", text, names, samples, f"study {cell} {cond.name}")
    res.sort(key=lambda s: s.seed)
    return res, clk, cpu, label


def study(cell: str, corner: str, samples: int = 200, sizes=(8, 16, 32, 64),
          work: Path | None = None) -> dict:
    """The figure from disjoint seed blocks of each size (1..n, n+1..2n, ...) against the
    figure from all `samples`: how far a Liberty run of n samples can land from it."""
    cond = condition(corner)
    work = Path(work or BUILD / "window" / f"study_{cell}_{corner}")
    res, clk, cpu, label = _bench_samples(cell, corner, samples, work)
    fo4 = R.fo4_of(cond)

    def fig(smp):
        r = R.analyse(R.CornerResult(cond.name, smp, 0.0, cond=cond, grid=R.pilot_grid(clk),
                                     clk=clk))
        return from_stats(r.stats, fo4, clk.high)
    full = fig(res)
    blocks = {}
    for n in sizes:
        vals = [fig(res[i:i + n]) for i in range(0, len(res) - n + 1, n)]
        blocks[n] = {"blocks": len(vals), "min": min(vals), "max": max(vals),
                     "first": vals[0], "worst_dev": max(abs(v - full) for v in vals)}
    return {"cell": cell, "corner": corner, "bench": label, "samples": samples, "fo4": fo4,
            "full": full, "blocks": blocks, "cpu_per_sample": cpu / samples}


def report(rows: list[dict], cmd: str, sizes) -> str:
    L = ["# Razor II minimum CLK high time: how many Monte Carlo samples", "",
         f"Command: `{cmd}`", "",
         "Generated by `kitedge/charz/window.py` (see its docstring for the method). The Liberty's "
         "`min_pulse_width_high` on CLK of RZ2DFF and RZ2DFFS is DC 90 % (mean + "
         f"{R.K_SIGMA:g} sigma) + {WINDOW_FO4:g} FO4 + latch setup (D -> NB, mean + "
         f"{R.K_SIGMA:g} sigma), from a fixed-seed mismatch run of {SAMPLES} samples (seeds "
         f"1..{SAMPLES}) at the corner's `_mm` condition. Here the same bench runs more samples; "
         "the figure is computed over each disjoint seed block of n samples (1..n, n+1..2n, ...) "
         "and compared with the figure over all of them.", "",
         "| cell | corner | bench | samples | figure, all samples (ns / FO4) | "
         + " | ".join(f"n = {n}: blocks, min .. max (ns), worst deviation" for n in sizes)
         + " | CPU-s per sample |",
         "|---|---|---|---|---|" + "---|" * len(sizes) + "---|"]
    for r in rows:
        cells = []
        for n in sizes:
            b = r["blocks"].get(n)
            cells.append("—" if not b else f"{b['blocks']}, {b['min']:.3f} .. {b['max']:.3f}, "
                         f"{b['worst_dev'] * 1000:.0f} ps ({b['worst_dev'] / r['full'] * 100:.1f} %)")
        L.append(f"| {r['cell']} | {r['corner']} | {r['bench']} | {r['samples']} | "
                 f"{r['full']:.3f} / {r['full'] / r['fo4']:.2f} | " + " | ".join(cells)
                 + f" | {r['cpu_per_sample']:.2f} |")
    L += ["", f"The Liberty uses n = {SAMPLES}: its figure is the first block of that size "
          "(seeds 1..n)."]
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    import argparse
    import sys
    from concurrent.futures import ThreadPoolExecutor
    from .spec import CORNERS
    ap = argparse.ArgumentParser(description="Razor min CLK high time: sample-count study")
    ap.add_argument("--cells", nargs="+", default=list(CELLS))
    ap.add_argument("--corners", nargs="+", default=list(CORNERS))
    ap.add_argument("--samples", nargs="+", type=int, default=[200],
                    help="samples per cell (one value, or one per cell)")
    ap.add_argument("--sizes", nargs="+", type=int, default=[8, 16, 32, 64])
    ap.add_argument("-j", "--jobs", type=int, default=2)
    ap.add_argument("--report", type=Path)
    a = ap.parse_args(argv)
    ns = dict(zip(a.cells, a.samples * len(a.cells) if len(a.samples) == 1 else a.samples))
    todo = [(c, k) for c in a.cells for k in a.corners]
    with ThreadPoolExecutor(a.jobs) as ex:
        rows = list(ex.map(lambda ck: study(ck[0], ck[1], ns[ck[0]], a.sizes), todo))
    cmd = "python -m kitedge.charz.window " + " ".join(sys.argv[1:] if argv is None else argv)
    text = report(rows, cmd, a.sizes)
    print(text)
    if a.report:
        a.report.write_text(text)
    return 0


if __name__ == "__main__":
    from ..tools import cli
    cli(main)
