"""Voltage sweep of the Razor II flip-flop (extracted kitedge_RZ2DFF -> ERRSYNC): a report,
not a CI check.

For each base condition (BASES: tt_mm 25 C and ss_mm 100 C) VDD steps down from V_START by
V_STEP. At every step:
  * FO4 of our extracted INV_X1 (razor_mc.fo4_of, the one FO4 of every Razor bench: fan-out-4 chain, process corner without
    mismatch, the step's temperature and VDD);
  * the clock scaled with it: period T(VDD) = 2.5 ns x FO4(VDD) / FO4(tt, 25 C, 1.8 V),
    50 % duty (the 2.5 ns / 1.25 ns clock of the CI Monte Carlo at tt 1.8 V is the
    reference); the transient step scales by the same factor, so every bench keeps the
    number of steps per clock period and per gate delay of the 1.8 V tt bench whose 20 ps
    step was measured against 50 ps (razor_mc.SPEED_NOTES); slews stay 0.05 ns;
  * the razor_mc Monte Carlo (pilot + main run, `samples` mismatch samples, late grid
    planned from the pilot at this step), every level at the step's VDD.
Each step is classified:
  CORRECT      guarded window non-empty with >= 2 late times inside it, no false error, no
               missed error, Q right on every early and every checked late event;
  NO WINDOW    the flop still works with no timing error present (no false error, Q right
               on early data) but the guarded window is empty (or holds < 2 grid times):
               the detector has no interval in which to guarantee a flag;
  MISSED       a late event inside the guarded window was not flagged or captured wrong;
  CELL FAILS   FIRST FAILURE OF THE CELL ITSELF: with no timing error present - data
               settled before the CLK rise (0.4 x T and the setup time before it), the
               clock scaled with FO4 - the latch captures the wrong value, or the detector
               raises ERR (a false error), or the DC pulse / latch transition the bench
               measures does not happen (a characterisation measurement missing), on any
               sample.
  NO FO4       the INV_X1 FO4 chain itself does not switch (within 288 ns per edge): the
               clock cannot be scaled; the sweep of that base ends there.
The sweep of a base stops at its first CELL FAILS or NO FO4 step (reported) or at V_FLOOR.
The cell
is "correct down to" the lowest VDD of the unbroken run of CORRECT steps from V_START.

CLI: python -m kitedge.checks.razor_vsweep [--samples 20] [--report reports/razor_vsweep.md]
"""
from __future__ import annotations

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..tools import BUILD, ToolError
from . import razor_mc as R

BASES = ("tt_mm_025C_1v80", "ss_mm_100C_1v60")     # corner + temperature of each sweep
V_START = 1.95
V_STEP = 0.05
V_FLOOR = 0.40
SAMPLES = 10
PILOT_SAMPLES = 8
WORK = BUILD / "razor_vsweep"
NO_FO4 = "NO FO4"          # the INV_X1 chain does not switch within the FO4 bench: sweep ends


def classify(r: R.CornerResult) -> str:
    c = r.counts
    if (c.get("false") or c.get("q_early_bad")
            or any("measurement missing" in f for f in r.failures)):
        return "CELL FAILS"
    if c.get("missed") or c.get("q_late_bad"):
        return "MISSED"
    if r.window_empty or len(r.stats.get("late_inside", [])) < 2:
        return "NO WINDOW"
    return "CORRECT"


def step(base: R.Condition, vdd: float, samples: int, nl: R.Netlists,
         pilot_samples: int = PILOT_SAMPLES, tag: str = "") -> dict:
    cond = base.at(vdd)
    try:
        f = R.fo4_of(cond)
    except ToolError:
        # the reference inverter chain itself does not switch: no clock to scale
        return {"vdd": vdd, "cond": cond, "fo4": None, "clk": None, "result": None,
                "status": NO_FO4}
    clk = R.clock_for(cond)
    r = R.run_corner(cond, samples, nl.ff, nl.sync, WORK / f"{tag}{nl.ff.stem}_{cond.name}",
                     probes=nl.probes, clk=clk, pilot_samples=pilot_samples)
    return {"vdd": vdd, "cond": cond, "fo4": f, "clk": clk, "result": r, "status": classify(r)}


def sweep_base(base: R.Condition, samples: int, nl: R.Netlists, v_start: float = V_START, v_step: float = V_STEP, v_floor: float = V_FLOOR,
               max_steps: int | None = None, jobs: int = 1, pilot_samples: int = PILOT_SAMPLES,
               tag: str = "") -> list[dict]:
    """Steps from v_start down, `jobs` steps at a time, until the first CELL FAILS step
    (kept), v_floor or max_steps; steps run past a failure in the same batch are dropped."""
    vs, v = [], v_start
    while v >= v_floor - 1e-9 and (max_steps is None or len(vs) < max_steps):
        vs.append(round(v, 3))
        v -= v_step
    out: list[dict] = []
    with ThreadPoolExecutor(jobs) as ex:
        for i in range(0, len(vs), jobs):
            batch = [ex.submit(step, base, x, samples, nl, pilot_samples, tag)
                     for x in vs[i:i + jobs]]
            for fu in batch:
                s = fu.result()
                out.append(s)
                print(f"razor_vsweep {base.section} {base.temp:g} C {s['vdd']:.2f} V: {s['status']}",
                      file=sys.stderr, flush=True)
                if s["status"] in ("CELL FAILS", NO_FO4):
                    return out
    return out


def run(bases=BASES, samples: int = SAMPLES, v_start: float = V_START, v_step: float = V_STEP,
        v_floor: float = V_FLOOR, max_steps: int | None = None, jobs: int = 1,
        pilot_samples: int = PILOT_SAMPLES, nl: R.Netlists | None = None, tag: str = "") -> dict:
    """{'fo4_ref': ns, 'sweeps': {base name: [step, ...]}}; bases in parallel, `jobs` steps
    of each at a time."""
    nl = nl or R.extracted_netlists("vsweep")
    fo4_ref = R.fo4_of(R.TT)
    conds = [R.condition(b) for b in bases]
    with ThreadPoolExecutor(len(conds)) as ex:
        futs = {c.name: ex.submit(sweep_base, c, samples, nl, v_start, v_step,
                                  v_floor, max_steps, jobs, pilot_samples, tag) for c in conds}
        return {"fo4_ref": fo4_ref, "netlists": nl, "samples": samples,
                "sweeps": {c: f.result() for c, f in futs.items()}}


def correct_down_to(steps: list[dict]) -> float | None:
    low = None
    for s in steps:
        if s["status"] != "CORRECT":
            break
        low = s["vdd"]
    return low


def meets_issue19(s: dict) -> bool:
    """Issue 19's figures at one step: CORRECT, guarded window >= 3 FO4 of the step and
    false-error margin >= 6 sigma."""
    r = s["result"]
    if s["status"] != "CORRECT" or r is None:
        return False
    win = (r.stats["late_hi"] - r.stats["late_lo"]) / s["fo4"]
    return win >= 3 and r.margin_sigmas >= 6


def figures_down_to(steps: list[dict]) -> float | None:
    """The lowest VDD of the unbroken run of steps from the start meeting meets_issue19."""
    low = None
    for s in steps:
        if not meets_issue19(s):
            break
        low = s["vdd"]
    return low


def first_cell_failure(steps: list[dict]) -> float | None:
    return next((s["vdd"] for s in steps if s["status"] == "CELL FAILS"), None)


def last_step_note(steps: list[dict]) -> str:
    s = steps[-1]
    if s["status"] == NO_FO4:
        return f"{s['vdd']:.2f} V: INV_X1 FO4 chain does not switch"
    return f"{s['vdd']:.2f} V"


def _t(x: float, k: int = 3) -> str:
    return f"{x:.{k}f}" if x is not None and math.isfinite(x) else "n/a"


def report(res: dict, cmd: str) -> str:
    nl = res["netlists"]
    L = ["# Razor II voltage sweep (kitedge_RZ2DFF -> kitedge_ERRSYNC)", "",
         f"Command: `{cmd}`", "",
         "Generated by `kitedge/checks/razor_vsweep.py` (method and the step classes in its "
         f"docstring). Netlists: {nl.source}. {res['samples']} mismatch samples per step "
         "(razor_mc pilot + main run, late grid planned per step). Clock period scaled with "
         "the FO4 of our extracted INV_X1 at each step: T = 2.5 ns x FO4 / FO4(tt, 25 C, "
         f"1.80 V) = 2.5 ns x FO4 / {res['fo4_ref'] * 1000:.1f} ps, 50 % duty; the transient "
         "step scales by the same factor.", "",
         "Class of a step: CORRECT (non-empty guarded window holding >= 2 late times, no "
         "false / missed error, Q right); NO WINDOW (the flop works, no false error, but the "
         "guarded window is empty); MISSED (a late event inside the window not flagged or "
         "captured wrong); CELL FAILS (first failure of the cell itself: with data settled "
         "before the CLK rise and the clock scaled with FO4, Q wrong or ERR raised, or the "
         "DC pulse / latch transition not happening). The sweep stops at CELL FAILS.", ""]
    L += ["## Summary", "", "| base condition | correct (guarded window open) down to | "
          "guarded window >= 3 FO4 and margin >= 6 sigma down to | first failure of the cell "
          "itself | lowest VDD simulated |", "|---|---|---|---|---|"]
    for name, steps in res["sweeps"].items():
        c = steps[0]["cond"]
        cd, ff, fd = correct_down_to(steps), first_cell_failure(steps), figures_down_to(steps)
        L.append(f"| {c.section}, {c.temp:g} C | {f'{cd:.2f} V' if cd else 'not at any step'} | "
                 f"{f'{fd:.2f} V' if fd else 'not at any step'} | "
                 f"{f'{ff:.2f} V' if ff else 'none down to the lowest step'} | "
                 f"{last_step_note(steps)} |")
    for name, steps in res["sweeps"].items():
        c = steps[0]["cond"]
        L += ["", f"## {c.section}, {c.temp:g} C, VDD from {steps[0]['vdd']:.2f} V", "",
              "| VDD (V) | FO4 (ps) | period (ns) | DC width (ns) | window CLK fall - DC 50 % "
              "rise (ns / FO4) | guarded window (ns) | guarded (FO4) | late times inside | "
              "false / early | missed / checked | Q wrong | margin / sigma | class |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for s in steps:
            r, f = s["result"], s["fo4"]
            if r is None:
                L.append(f"| {s['vdd']:.2f} | INV_X1 FO4 chain does not switch | | | | | | | | | | "
                         f"| {s['status']} |")
                continue
            st = r.stats
            dcr = st["dcr"].get("mean") if st["dcr"].get("n") else None
            win = (r.clk.high - dcr) if dcr is not None else None
            g = (f"EMPTY ({_t(st['late_lo'])} .. {_t(st['late_hi'])})" if r.window_empty
                 else f"{st['late_lo']:.3f} .. {st['late_hi']:.3f}")
            gf = "-" if r.window_empty else f"{(st['late_hi'] - st['late_lo']) / f:.1f}"
            L.append(
                f"| {s['vdd']:.2f} | {f * 1000:.1f} | {r.clk.period:.3f} | "
                f"{_t(st['width'].get('mean'))} | {_t(win)} / {_t(win / f if win else None, 1)} | "
                f"{g} | {gf} | {len(st['late_inside'])} | {r.counts['false']} / "
                f"{r.counts['early']} | {r.counts['missed']} / {r.counts['late_checked']} | "
                f"{r.counts['q_early_bad'] + r.counts['q_late_bad']} | {_t(r.margin_sigmas, 1)} | "
                f"{s['status']} |")
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    import argparse
    import sys
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--samples", type=int, default=SAMPLES)
    ap.add_argument("--bases", nargs="+", default=list(BASES))
    ap.add_argument("--start", type=float, default=V_START)
    ap.add_argument("--step", type=float, default=V_STEP)
    ap.add_argument("--floor", type=float, default=V_FLOOR)
    ap.add_argument("--jobs", type=int, default=2, help="steps of each base run at a time")
    ap.add_argument("--report", type=Path)
    a = ap.parse_args(argv)
    res = run(tuple(a.bases), a.samples, a.start, a.step, a.floor, jobs=a.jobs)
    cmd = "python -m kitedge.checks.razor_vsweep " + " ".join(sys.argv[1:] if argv is None else argv)
    text = report(res, cmd)
    print(text)
    if a.report:
        a.report.parent.mkdir(parents=True, exist_ok=True)
        a.report.write_text(text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
