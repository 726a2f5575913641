"""Liberty (NLDM) views at tt_025C_1v80 and ss_100C_1v60, characterized with ngspice.

    python -m kitedge.views.liberty                 characterize every cell, write lib/*.lib
    python -m kitedge.views.liberty -j 2            worker processes (default 2)
    python -m kitedge.views.liberty --cells DFF     re-characterize only these; the others
                                                    come from build/liberty/<corner>/<cell>.json

Each (cell, corner) is one ngspice session (kitedge.charz.ngspice) on the Magic-extracted
netlist with parasitics when the cell has a layout, else on the hand schematic; the .lib
header records which, per cell. Area = prBoundary width x 4.08 um from the layout
(kitedge.cells.build), or an estimate (marked) when the layout does not exist yet.
"""
from __future__ import annotations

import argparse
import json
import math
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from ..charz import comb, razor, seq, window
from ..charz.netlist import has_layout, netlist
from ..charz.ngspice import Session
from ..charz.spec import (CELLS, CONSTRAINT_SLEWS, CORNERS, DC_PULSE, RZ_HIGH, SLEWS, Cell,
                          LibertyError)
from ..timing import cpu_seconds
from ..tools import BUILD, REPO, cli

LIB_DIR = REPO / "lib"
WORK = BUILD / "liberty"
ROW_H = 4.08
SITE_W = 0.46
LIBNAME = "kitedge"


def lib_path(corner: str) -> Path:
    return LIB_DIR / f"{LIBNAME}_{corner}.lib"


# --------------------------------------------------------------------------- area
def area(cell: str) -> tuple[float, str]:
    from ..cells import build
    if has_layout(cell):
        import klayout.db as db
        ly = db.Layout()
        ly.dbu = 0.001
        c = build(cell, ly)
        li = ly.find_layer(235, 4)
        if li is not None:
            bb = c.bbox_per_layer(li)
            if not bb.empty():
                w = bb.width() * ly.dbu
                return round(w * ROW_H, 4), f"layout prBoundary {w:.2f} x {ROW_H}"
    # no layout yet: estimate one site per device pair plus one
    sch = (REPO / "schematics" / f"{cell}.spice").read_text().splitlines()
    ndev = sum(1 for l in sch if l[:1].upper() == "X")
    sites = max(1, math.ceil(ndev / 2) + 1)
    return round(sites * SITE_W * ROW_H, 4), f"ESTIMATE (no layout yet): {sites} sites"


# ---------------------------------------------------------------- characterization
def constraint_hints(cell: str, corner: str, lib: Path | None = None) -> dict | None:
    """{(kind, rising): 2x2 rows} of the cell's setup and hold tables in the committed
    Liberty (lib/ unless `lib`), where characterization starts each constraint search:
    the bisection's answer is then confirmed by its two decisive trials instead of found
    in eleven (charz.seq.bisect_again), and any figure that moved is bisected in full. No
    file, cell or table of that shape: None (every search in full)."""
    c = CELLS[cell]
    p = Path(lib) if lib else lib_path(corner)
    if c.kind not in ("latch", "ff", "razor") or not p.exists():
        return None
    edge = "falling" if (c.kind == "latch" and c.clock_active_high) else "rising"
    text, out = p.read_text(), {}
    for kind in ("setup", "hold"):
        for rising in (True, False):
            try:
                i1, i2, rows = read_table(text, cell, c.data, c.clock,
                                          f"{'rise' if rising else 'fall'}_constraint", f"{kind}_{edge}")
            except LibertyError:        # no table of that shape: every search in full
                return None
            if list(i1) != CONSTRAINT_SLEWS or list(i2) != CONSTRAINT_SLEWS:
                return None
            out[(kind, rising)] = rows
    return out


def characterize(cell: str, corner: str, work: Path | None = None, cold: bool = False,
                 hints_lib: Path | None = None) -> dict:
    """One (cell, corner): simulate, cache the figures in <work>/<corner>/<cell>.json.
    cold: every setup/hold search a full bisection (no start from the committed file);
    hints_lib: start them from this .lib instead of lib/'s."""
    work = Path(work or WORK)
    c = CELLS[cell]
    model, temp, vdd = CORNERS[corner]
    t = time.time()
    cpu0 = cpu_seconds()
    a, a_src = area(cell)
    res = {"cell": cell, "corner": corner, "area": a, "area_src": a_src}
    if c.kind == "phys":
        # no devices: nothing to simulate. pg_pins follow the schematic's ports (TAP:
        # VPWR VGND; its extraction names the merged nets after the well labels instead)
        from ..checks import signoff
        ports = signoff.ports(REPO / "schematics" / f"{cell}.spice", "kitedge_" + cell)
        res.update(ports=ports, source="physical-only cell, no devices: not simulated")
    else:
        sp, ports, src = netlist(cell, corner)
        res.update(ports=ports, source=src)
        wd = work / corner / cell
        with Session(wd, sp, "kitedge_" + cell, ports, c.inputs, list(c.outputs),
                     model, temp, vdd) as s:
            s.corner = corner
            if c.kind == "comb":
                res.update(comb.characterize(s, c))
            elif c.kind == "pulse":
                res.update(razor.dcgen_characterize(s, c))
            elif c.kind == "tie":
                for o in c.outputs:
                    s.load(o, 0.0)
                res["leakage"], res["leakage_avg"] = comb.leakage(s, c)
            else:
                near = None if cold else constraint_hints(cell, corner, hints_lib)
                r = (razor.characterize if c.kind == "razor" else seq.characterize)(s, c, near)
                r["constraints"] = {f"{k}_{'rise' if rr else 'fall'}": v
                                    for (k, rr), v in r["constraints"].items()}
                res.update(r)
            if c.kind == "razor":
                # the minimum CLK high time that leaves the guarded window (a mismatch run
                # of its own, on the same extraction: kitedge.charz.window)
                res["min_pulse_high"] = window.min_high(cell, corner, sp, wd / "min_pulse")
            res["n_tran"] = s.n_tran
    res["seconds"] = round(time.time() - t, 1)
    res["cpu_s"] = round(cpu_seconds() - cpu0, 2)      # this process + its ngspice: `make times`
    out = work / corner / f"{cell}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(res))
    return res


def characterize_leakage(cell: str, corner: str, sp: Path | None = None) -> dict:
    """Re-measure only the leakage figures of a cell into its cached result (the other
    figures are kept). `sp`: the netlist to use (default: extracted now, as characterize)."""
    c = CELLS[cell]
    model, temp, vdd = CORNERS[corner]
    cache = WORK / corner / f"{cell}.json"
    res = json.loads(cache.read_text())
    if c.kind == "phys":
        return res
    ports = res["ports"]
    if sp is None:
        sp, ports, _ = netlist(cell, corner)
    with Session(WORK / corner / cell, sp, "kitedge_" + cell, ports, c.inputs,
                 list(c.outputs), model, temp, vdd) as s:
        s.corner = corner
        for o in c.outputs:
            s.load(o, 0.0)
        if c.kind in ("latch", "ff", "razor"):
            res["leakage"], res["leakage_avg"] = seq.state_leakage(s, c)
        else:
            res["leakage"], res["leakage_avg"] = comb.leakage(s, c)
    cache.write_text(json.dumps(res))
    return res


# --------------------------------------------------------------------------- writer
def f(x: float) -> str:
    return f"{x:.6g}" if abs(x) >= 1e-12 else "0"


def idx(vals) -> str:
    return '"' + ", ".join(f(v) for v in vals) + '"'


def table(name: str, tmpl: str, ind: int, i1, i2, vals) -> list[str]:
    p = " " * ind
    out = [f"{p}{name} (\"{tmpl}\") {{", f"{p}    index_1({idx(i1)});"]
    if i2 is not None:
        out.append(f"{p}    index_2({idx(i2)});")
        rows = ", \\\n".join(f"{p}        {idx(r)}" for r in vals)
        out.append(f"{p}    values(\\\n{rows});")
    else:
        out.append(f"{p}    values({idx(vals)});")
    out.append(f"{p}}}")
    return out


def pg_pins(ports: list[str]) -> list[str]:
    spec = {"VPWR": ("primary_power", "VPB"), "VGND": ("primary_ground", "VNB"),
            "VPB": ("nwell", None), "VNB": ("pwell", None)}
    out = []
    for n in ("VGND", "VNB", "VPB", "VPWR"):
        if n not in ports:
            continue
        typ, bias = spec[n]
        out.append(f'        pg_pin ("{n}") {{')
        out.append(f'            pg_type : "{typ}";')
        if bias and bias in ports:
            out.append(f'            related_bias_pin : "{bias}";')
        if typ in ("nwell", "pwell"):
            out.append('            physical_connection : "device_layer";')
        out.append(f'            voltage_name : "{n}";')
        out.append("        }")
    return out


def in_pin(name: str, caps, clock: bool = False, extra: list[str] = (),
           max_tr: float = 1.5) -> list[str]:
    rc, fc = caps
    out = [f'        pin ("{name}") {{', '            direction : "input";',
           f'            capacitance : {f((rc + fc) / 2)};',
           f'            rise_capacitance : {f(rc)};', f'            fall_capacitance : {f(fc)};',
           f'            clock : "{"true" if clock else "false"}";',
           f'            max_transition : {f(max_tr)};',
           '            related_ground_pin : "VGND";', '            related_power_pin : "VPWR";']
    out += list(extra)
    out.append("        }")
    return out


def nldm(arc: dict, related: str, sense: str, ttype: str, comment: str = "") -> list[str]:
    t = arc["tables"]
    out = ["            timing () {"]
    if comment:
        out += [f"                /* {l} */" for l in comment.split("\n")]
    out += [f'                related_pin : "{related}";',
            f'                timing_sense : "{sense}";', f'                timing_type : "{ttype}";']
    for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        if k in t:
            out += table(k, "del_5x5", 16, arc["slews"], arc["loads"], t[k])
    out.append("            }")
    return out


def ipower(arc: dict, related: str) -> list[str]:
    t = arc["tables"]
    out = ["            internal_power () {", f'                related_pin : "{related}";']
    for k in ("rise_power", "fall_power"):
        out += table(k, "pwr_5x5", 16, arc["slews"], arc["loads"], t[k])
    out.append("            }")
    return out


def out_pin(name: str, func: str, loads, body: list[str]) -> list[str]:
    out = [f'        pin ("{name}") {{', '            direction : "output";']
    if func:
        out.append(f'            function : "{func}";')
    if loads:
        out.append(f'            max_capacitance : {f(loads[-1])};')
        out.append('            max_transition : 1.5;')
    out += ['            power_down_function : "(!VPWR + VGND)";',
            '            related_ground_pin : "VGND";', '            related_power_pin : "VPWR";']
    out += body
    out.append("        }")
    return out


def cell_text(r: dict) -> list[str]:
    c: Cell = CELLS[r["cell"]]
    out = [f'    cell ("kitedge_{c.name}") {{', f"        area : {f(r['area'])};"]
    if c.kind != "phys":
        out.append(f"        cell_leakage_power : {f(r['leakage_avg'])};")
        for w, v in r.get("leakage", []) or []:
            if w:
                out += ["        leakage_power () {", f"            value : {f(v)};",
                        f'            when : "{w}";', "        }"]
    out += pg_pins(r["ports"])
    if c.kind == "comb":
        for p in c.inputs:
            caps = r["pins"][p]
            out += in_pin(p, (caps["rise_cap"], caps["fall_cap"]))
        for o, fn in c.outputs.items():
            body = []
            for a in r["arcs"]:
                if a["out"] == o:
                    body += ipower(a, a["pin"])
                    body += nldm(a, a["pin"], a["sense"], "combinational")
            out += out_pin(o, fn, c.loads, body)
    elif c.kind == "tie":
        for o, fn in c.outputs.items():
            out += out_pin(o, fn, None, [])
    elif c.kind in ("latch", "ff", "razor"):
        out += seq_text(c, r)
    elif c.kind == "pulse":
        out += pulse_text(c, r)
    out.append("    }")
    return out


def _cons(ck: str, kind: str, edge: str, vals: dict, comment: list[str] = ()) -> list[str]:
    out = ["            timing () {"] + [f"                /* {l} */" for l in comment]
    out += [f'                related_pin : "{ck}";', f'                timing_type : "{kind}_{edge}";']
    for d in ("rise", "fall"):
        out += table(f"{d}_constraint", "vio_2x2", 16, CONSTRAINT_SLEWS, CONSTRAINT_SLEWS,
                     vals[f"{kind}_{d}"])
    out.append("            }")
    return out


def seq_text(c: Cell, r: dict) -> list[str]:
    ck, D, Q = c.clock, c.data, c.q
    out = []
    if c.kind in ("ff", "razor"):
        out += ['        ff ("IQ", "IQN") {', f'            clocked_on : "{ck}";',
                f'            next_state : "{D}";', "        }"]
        edge = "rising"
    else:
        en = ck if c.clock_active_high else f"!{ck}"
        out += ['        latch ("IQ", "IQN") {', f'            enable : "{en}";',
                f'            data_in : "{D}";', "        }"]
        edge = "falling" if c.clock_active_high else "rising"   # closing edge
    cons = _cons(ck, "setup", edge, r["constraints"], [
        "Razor: D settled this long before CLK rises -> flip-flop behaviour (Q from the",
        "edge within 10 % push-out, ERR stays low). Negative: the borrowing region - D",
        "arriving after CLK rises but before the detection window opens (DC rising) is",
        "captured late through the transparent latch WITHOUT error (Q later by the",
        "borrowed time); later D (up to CLK fall) is captured AND flags ERR."]
        if c.kind == "razor" else [])
    if c.kind == "razor":
        dcf, dcw = DC_PULSE[r["corner"]]
        cons += _cons(ck, "hold", edge, r["constraints"], [
            "Razor window hold: the next value may not reach D before the window closes",
            "(CLK falling + latch hold), else it is captured into this cycle's Q and flagged.",
            "Stated as a same-edge hold_rising (what OpenSTA checks against the launching",
            f"edge), value MEASURED at the characterization clock: CLK high {RZ_HIGH:g} ns",
            "(50 %-50 %). For another high time T_H use hold + (T_H - " + f"{RZ_HIGH:g}" + ") ns",
            "(e.g. set_min_delay / a derated library); a hold_falling would be checked against",
            "the previous falling edge by STA and not constrain the short path at all."])
    else:
        cons += _cons(ck, "hold", edge, r["constraints"])
    out += in_pin(D, r["caps"][D], extra=cons)
    cp = r["clock_power"]
    ckpow = ["            internal_power () {"]
    ckpow += table("rise_power", "pwr_in_5", 16, cp["slews"], None, cp["rise"])
    ckpow += table("fall_power", "pwr_in_5", 16, cp["slews"], None, cp["fall"])
    ckpow.append("            }")
    out += in_pin(ck, r["caps"][ck], clock=True, extra=ckpow + min_pulse_text(r))
    if c.dc:
        out += in_pin(c.dc, r["caps"][c.dc], extra=[
            "            /* detection clock from kitedge_DCGEN DC (not a clock pin: data-like, its",
            "               arrival comes through DCGEN's CLK->DC rising_edge arc) */"])
    ea = r["edge_arc"]
    etype = "rising_edge" if c.clock_active_high else "falling_edge"
    body = ipower(ea, ck) + nldm(ea, ck, "non_unate", etype)
    if c.kind == "latch":
        body += ipower(r["d_arc"], D) + nldm(r["d_arc"], D, "positive_unate", "combinational")
    out += out_pin(Q, "IQ", c.loads, body)
    if c.kind == "razor":
        body = nldm(r["err_arc"], D, "non_unate", "combinational",
                    "ERR rise when D (either direction) moves inside the error window\n"
                    "(DC high .. CLK falling): data-triggered, so its arrival is D's + this.\n"
                    "Measured with the whole D ramp inside the window.")
        ca = r["clear_arc"]
        if c.dc:
            body += nldm(ca, c.dc, "positive_unate", "combinational",
                         "ERR clear: DC falling (the DCGEN low pulse) resets the flag.")
        else:
            body += nldm(ca, ck, "non_unate", "rising_edge",
                         "ERR clear: the internal DC low pulse after CLK rises resets the flag\n"
                         "(cell_fall only; ERR rise is the D->ERR arc).")
        lt = r.get("err_latest")
        if lt:
            body.insert(0, f"            /* latest ERR rise seen: D at {lt['t_d']:.3f} ns after CLK rise "
                           f"(window edge) -> ERR at {lt['t_err']:.3f} ns after CLK rise (CLK high "
                           f"{RZ_HIGH:g} ns, slews {lt['slew_c']:g}/{lt['slew_d']:g}); ERR is sampled "
                           "by kitedge_ERRSYNC at the next rise */")
        out += out_pin(c.err, "", c.loads, body)
    return out


def min_pulse_text(r: dict) -> list[str]:
    """min_pulse_width_high on a Razor flop's CLK: the shortest CLK high time (50 %-50 %)
    that leaves the guarded window of window.WINDOW_FO4 FO4 (kitedge.charz.window)."""
    m = r.get("min_pulse_high")
    if not m:
        return []
    fo4 = m["fo4"]
    k = f"{m['k_sigma']:g}"
    return [
        "            /* Razor window as a sign-off constraint: the shortest CLK high time that leaves",
        f"               the guarded window of {m['window_fo4']:g} FO4 = window opening (DC 90 % after the CLK",
        f"               rise, mean + {k} sigma) {m['opens']:.3f} ns + {m['window_fo4']:g} FO4 "
        f"({m['window_fo4']:g} x {fo4 * 1000:.1f} ps) + latch",
        f"               setup at the CLK fall (D -> NB, mean + {k} sigma) {m['setup']:.3f} ns = "
        f"{m['min_high_fo4']:.2f} FO4.",
        f"               Sigmas: local mismatch, {m['samples']} samples (seeds 1..{m['samples']}) at "
        f"{m['condition_label']}; {m['bench']}. */",
        f"            min_pulse_width_high : {f(m['min_high'])};"]


def pulse_text(c: Cell, r: dict) -> list[str]:
    ck = c.clock
    o = next(iter(c.outputs))
    cp = r["clock_power"]
    ckpow = ["            internal_power () {"]
    ckpow += table("rise_power", "pwr_in_5", 16, cp["slews"], None, cp["rise"])
    ckpow += table("fall_power", "pwr_in_5", 16, cp["slews"], None, cp["fall"])
    ckpow.append("            }")
    out = in_pin(ck, r["caps"][ck], clock=True, extra=ckpow)
    ea = r["edge_arc"]
    body = ipower(ea, ck) + nldm(ea, ck, "non_unate", "rising_edge",
        "DC = NAND(CLK, CLK inverted and delayed): a low pulse started by every CLK rise.\n"
        "Modelled as a rising_edge arc (like CLK->Q): only the rising CLK edge produces\n"
        "DC edges - cell_fall = pulse start, cell_rise = pulse end (window opens); a\n"
        "combinational non_unate arc would let STA propagate CLK falls to DC as well.\n"
        "CLK-rise event energy on fall_power (DC rise only recharges the load); the\n"
        "CLK-fall event energy on the CLK pin.")
    out += out_pin(o, "", c.loads, body)
    return out


def header(corner: str, results: dict[str, dict]) -> list[str]:
    model, temp, vdd = CORNERS[corner]
    h = [f"/* Kitedge SKY130 standard cells, corner {corner}: models '{model}', {temp:g} C, {vdd:.2f} V.",
         " * Generated by `python -m kitedge.views.liberty` (kitedge/charz ngspice benches); do not edit.",
         " * Delays 50 %-50 %, transitions 20 %-80 %; input ramps linear; NLDM axes: input slew",
         " * (20-80 %, ns) x output load (pF, scaled by drive). Internal energy (pJ) = VPWR+VPB energy",
         " * minus static current minus C_load*V^2 on a rising output; edge->Q energy excludes the",
         " * clock pin's own energy (booked on the clock pin). Setup/hold: bisection, 10 % push-out.",
         " * Razor II (RZ2DFF, RZ2DFFS, DCGEN, ERRSYNC; reports/razor_mc.md): RZ2DFF(S) is an ff on",
         " * the rising CLK edge (next_state D); its hold_rising is the error-window hold measured",
         f" * at a CLK high time of {RZ_HIGH:g} ns (see the comments in the cells). RZ2DFFS is",
         f" * characterized with DC driven as DCGEN drives it: falls {DC_PULSE[corner][0]:g} ns after",
         f" * CLK rises, low {DC_PULSE[corner][1]:g} ns. min_pulse_width_high on their CLK: the shortest",
         f" * CLK high time that leaves the guarded window of {window.WINDOW_FO4:g} FO4 (kitedge/charz/window.py).",
         " * Per cell: netlist simulated; area source.",]
    for name in CELLS:
        r = results[name]
        h.append(f" *   kitedge_{name}: {r['source']}; area {r['area_src']}")
    h.append(" */")
    return h


def write(corner: str, results: dict[str, dict], path: Path | None = None) -> Path:
    model, temp, vdd = CORNERS[corner]
    L = header(corner, results)
    name = f"{LIBNAME}_{corner}"
    L += [f'library ("{name}") {{', '    technology ("cmos");', '    delay_model : "table_lookup";',
          '    time_unit : "1ns";', '    voltage_unit : "1V";', '    current_unit : "1mA";',
          '    leakage_power_unit : "1nW";', '    pulling_resistance_unit : "1kohm";',
          '    capacitive_load_unit (1.0, "pf");',
          '    default_max_transition : 1.5;', '    default_cell_leakage_power : 0;',
          '    default_fanout_load : 1;', '    default_inout_pin_cap : 0;',
          '    default_input_pin_cap : 0;', '    default_output_pin_cap : 0;',
          '    input_threshold_pct_rise : 50;', '    input_threshold_pct_fall : 50;',
          '    output_threshold_pct_rise : 50;', '    output_threshold_pct_fall : 50;',
          '    slew_lower_threshold_pct_rise : 20;', '    slew_lower_threshold_pct_fall : 20;',
          '    slew_upper_threshold_pct_rise : 80;', '    slew_upper_threshold_pct_fall : 80;',
          '    slew_derate_from_library : 1;',
          f'    nom_process : 1;', f'    nom_temperature : {temp:g};', f'    nom_voltage : {vdd:g};',
          f'    voltage_map ("VPWR", {vdd:g});', '    voltage_map ("VGND", 0);',
          f'    voltage_map ("VPB", {vdd:g});', '    voltage_map ("VNB", 0);',
          f'    operating_conditions ("{corner}") {{', '        process : 1;',
          f'        temperature : {temp:g};', f'        voltage : {vdd:g};',
          '        tree_type : "balanced_tree";', '    }',
          f'    default_operating_conditions : "{corner}";']
    n = len(SLEWS)
    dummy = ", ".join(str(i + 1) for i in range(n))
    L += ['    lu_table_template ("del_5x5") {', '        variable_1 : "input_net_transition";',
          '        variable_2 : "total_output_net_capacitance";',
          f'        index_1("{dummy}");', f'        index_2("{dummy}");', '    }',
          '    power_lut_template ("pwr_5x5") {', '        variable_1 : "input_transition_time";',
          '        variable_2 : "total_output_net_capacitance";',
          f'        index_1("{dummy}");', f'        index_2("{dummy}");', '    }',
          '    power_lut_template ("pwr_in_5") {', '        variable_1 : "input_transition_time";',
          f'        index_1("{dummy}");', '    }',
          '    lu_table_template ("vio_2x2") {', '        variable_1 : "related_pin_transition";',
          '        variable_2 : "constrained_pin_transition";',
          '        index_1("1, 2");', '        index_2("1, 2");', '    }']
    for cname in CELLS:
        L += cell_text(results[cname])
    L.append("}")
    p = path or lib_path(corner)
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text("\n".join(L) + "\n")
    return p


# ----------------------------------------------------------------------------- main
COST = {"RZ2DFF": 16, "RZ2DFFS": 20, "ERRSYNC": 9, "DCGEN": 2, "DFF": 9, "LATCHP": 9, "LATCHN": 9, "OR4": 4, "XOR2": 4, "NAND2": 2, "NOR2": 2}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("-j", "--jobs", type=int, default=2)
    ap.add_argument("--cells", nargs="*", help="re-characterize only these (others from cache)")
    ap.add_argument("--corners", nargs="*", default=list(CORNERS))
    ap.add_argument("--out", type=Path, help="write the .lib files (and the simulation work) under this "
                    "folder instead of lib/ (a regeneration to compare with the committed files)")
    ap.add_argument("--cold", action="store_true",
                    help="bisect every setup/hold in full (by default each search starts at the "
                         "committed figure and confirms it with the bisection's two decisive trials)")
    ap.add_argument("--leakage-only", action="store_true",
                    help="with --cells: re-measure only their leakage, keep the other cached figures")
    a = ap.parse_args(argv)
    todo = a.cells if a.cells is not None else list(CELLS)
    if a.out and (a.cells is not None or a.leakage_only):
        ap.error("--out regenerates every cell: no --cells / --leakage-only with it")
    work = (a.out / "work").resolve() if a.out else WORK
    bad = [c for c in todo if c not in CELLS]
    if bad:
        ap.error(f"unknown cells {bad}")
    t0 = time.time()
    results = {k: {} for k in a.corners}
    jobs = sorted(((c, k) for c in todo for k in a.corners), key=lambda j: -COST.get(j[0], 1))
    with ProcessPoolExecutor(a.jobs) as ex:
        if a.leakage_only:
            futs = {ex.submit(characterize_leakage, c, k): (c, k) for c, k in jobs}
        else:
            futs = {ex.submit(characterize, c, k, work, a.cold): (c, k) for c, k in jobs}
        for fu in as_completed(futs):
            c, k = futs[fu]
            r = fu.result()
            results[k][c] = r
            print(f"{k} {c}: {r.get('seconds')} s, {r.get('n_tran', 0)} transients"
                  + (f", leakage {r.get('leakage_avg')} nW" if a.leakage_only else ""), flush=True)
    for k in a.corners:
        for c in CELLS:
            if c not in results[k]:
                cache = WORK / k / f"{c}.json"
                if not cache.exists():
                    print(f"no result for {c} at {k}: run without --cells first", file=sys.stderr)
                    return 1
                results[k][c] = json.loads(cache.read_text())
        print("wrote", write(k, results[k], a.out / lib_path(k).name if a.out else None))
    print(f"total {time.time() - t0:.1f} s")
    return 0



# ------------------------------------------------------------- reading back (tests)
def _close(text: str, start: int, head: str, args: str) -> int:
    """Index just past the '}' that closes the group whose '{' ends at `start`; never
    closed (a cut file, a removed '}') is a LibertyError."""
    import re
    depth = 1
    for m in re.compile(r"[{}]").finditer(text, start):
        depth += 1 if m.group() == "{" else -1
        if not depth:
            return m.end()
    raise LibertyError(f"line {text.count(chr(10), 0, start) + 1}: {head} ({args}) is never closed")


def _blocks(text: str, head: str):
    """Yield (args, body) for every `head (args) {body}` group at any depth; a group whose
    braces never close (a cut file, a removed '}') is a LibertyError."""
    import re
    for m in re.finditer(rf"\b{head}\s*\(([^)]*)\)\s*{{", text):
        end = _close(text, m.end(), head, m.group(1).strip())
        yield m.group(1).strip().strip('"'), text[m.end():end - 1]


def _nums(s: str, what: str = "numbers") -> list[float]:
    """The numbers of a Liberty index or values list ("0.1, 0.2", "0.3, 0.4" over lines
    ending in a backslash): quotes, commas, blanks and backslashes separate them; anything
    else is a LibertyError."""
    import re
    out = []
    for x in re.split(r'[\s,"\\]+', s):
        if not x:
            continue
        try:
            v = float(x)
        except ValueError:
            raise LibertyError(f"{what}: {x!r} is not a number") from None
        if not math.isfinite(v):
            raise LibertyError(f"{what}: {x!r} is not a finite number")
        out.append(v)
    return out


def _one(text: str, head: str, name: str, what: str) -> str:
    """The body of the one `head ("name") { }` group of `text`: absent or twice is a
    LibertyError naming `what`."""
    import re
    got = list(re.finditer(rf'\b{head}\s*\(\s*"?{re.escape(name)}"?\s*\)\s*{{', text))
    if len(got) != 1:
        raise LibertyError(f"{what}: {'no' if not got else len(got)} {head} {name}")
    m = got[0]
    return text[m.end():_close(text, m.end(), head, name) - 1]


def read_table(text: str, cell: str, pin: str, related: str, key: str, ttype: str | None = None):
    """(index_1, index_2, rows) of a timing table in a .lib text. The cell, its pin and the
    table absent or there more than once (which one would be read?), a table attribute
    missing or not numbers, or values that do not fill index_1 x index_2 (index_1 alone for
    a 1-D table): a LibertyError."""
    import re
    what = f"kitedge_{cell}/{pin} {key} related {related}" + (f" {ttype}" if ttype else "")
    body = _one(text, "cell", f"kitedge_{cell}", what)
    pbody = _one(body, "pin", pin, what)
    found = [tb for _, t in _blocks(pbody, "timing")
             if f'related_pin : "{related}"' in t and (not ttype or f'timing_type : "{ttype}"' in t)
             for _, tb in _blocks(t, key)]
    if len(found) > 1:
        raise LibertyError(f"{what}: {len(found)} such tables")
    if not found:
        raise LibertyError(f"{what}: not found")
    (tb,) = found
    m1 = re.search(r"index_1\((.*?)\);", tb)
    m2 = re.search(r"index_2\((.*?)\);", tb)
    mv = re.search(r"values\((.*?)\);", tb, re.S)
    if not m1 or not mv:
        raise LibertyError(f"{what}: no {'index_1' if not m1 else 'values'}")
    i1 = _nums(m1.group(1), f"{what} index_1")
    i2 = _nums(m2.group(1), f"{what} index_2") if m2 else None
    vals = _nums(mv.group(1), f"{what} values")
    n = len(i2) if i2 else len(vals)
    if not i1 or (i2 is not None and not i2) or len(vals) != len(i1) * (len(i2) if i2 else 1):
        raise LibertyError(f"{what}: {len(vals)} values do not fill index_1 ({len(i1)})"
                           + (f" x index_2 ({len(i2)})" if i2 is not None else ""))
    return i1, i2, [vals[k:k + n] for k in range(0, len(vals), n)]


def read_min_pulse(text: str, cell: str, pin: str, sense: str = "high") -> float | None:
    """min_pulse_width_<sense> of a pin in a .lib text (None: the pin has none)."""
    import re
    what = f"kitedge_{cell}/{pin} min_pulse_width_{sense}"
    pbody = _one(_one(text, "cell", f"kitedge_{cell}", what), "pin", pin, what)
    m = re.findall(rf"^\s*min_pulse_width_{sense}\s*:\s*([^;\n]*);", pbody, re.M)
    if len(m) > 1:
        raise LibertyError(f"{cell}/{pin}: {len(m)} min_pulse_width_{sense} attributes")
    if not m:
        return None
    v = _nums(m[0], what)
    if len(v) != 1:
        raise LibertyError(f"{what}: {m[0]!r} is not one number")
    return v[0]


def opensta_read(lib: Path, script: Path) -> str:
    """OpenSTA's read of a Liberty file: `sta -exit script` with LIB=<lib> in the
    environment (the script reads $LIB and prints KITEDGE_LIB_READ_OK). The read passes
    only when the file exists, sta exits 0, the marker is printed and no line says Error or
    Warning (OpenSTA reports a table row shorter than its axis, or a value that is not a
    float, as a Warning and goes on to exit 0). Returns sta's output; raises LibertyError
    naming the file and quoting sta otherwise."""
    import os
    import re
    from .. import proc
    from ..tools import tool
    lib = Path(lib)
    if not lib.is_file():
        raise LibertyError(f"Liberty file {lib} missing")
    cp = proc.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(script)],
                  where=lib, env={**os.environ, "LIB": str(lib)})
    out = cp.stdout + cp.stderr
    bad = [ln for ln in out.splitlines() if re.search(r"\b(Error|Warning)\b", ln)]
    if cp.returncode != 0 or bad or "KITEDGE_LIB_READ_OK" not in out:
        why = (f"sta {proc.exit_text(cp.returncode)}" if cp.returncode else
               f"{len(bad)} Error/Warning line(s)" if bad else "no KITEDGE_LIB_READ_OK")
        raise LibertyError(f"OpenSTA read of {lib}: {why}:\n" + "\n".join((bad or out.splitlines())[-20:]))
    return out


def resim(cell: str, corner: str, slew: float, load: float) -> dict:
    """Re-simulate one table point of a cell's first arc (comb: first input -> output;
    latch/ff/razor: clock edge -> Q; DCGEN: CLK rise -> DC) on the same netlist the generator uses."""
    c = CELLS[cell]
    model, temp, vdd = CORNERS[corner]
    sp, ports, _ = netlist(cell, corner)
    with Session(WORK / "resim" / corner / cell, sp, "kitedge_" + cell, ports, c.inputs,
                 list(c.outputs), model, temp, vdd) as s:
        if c.kind == "comb":
            out = next(iter(c.outputs))
            pin = c.inputs[0]
            rows = []
            for side, pos in c.sensitizations(pin, out):
                rows.append(comb.point(s, c, pin, out, side, pos, slew, load))
            return {k: max(r[k] for r in rows) for k in comb.KEYS}
        s.corner = corner
        if c.kind == "pulse":
            return razor.dcgen_point(s, c, slew, load)
        return seq.edge_q(s, c, slew, load)


if __name__ == "__main__":
    cli(main)
