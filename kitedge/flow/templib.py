"""Temporary bring-up Liberty for the flow, written to build/flow/lib/ -- NOT characterized.

Used only while lib/kitedge_tt_025C_1v80.lib / lib/kitedge_ss_100C_1v60.lib do not exist
(kitedge/views/liberty.py produces those). Functions, pins and areas are the real ones
(areas from lib/kitedge.lef); timing is a linear estimate (intrinsic + drive * load) of
the same order as sky130_fd_sc_hd, scaled x1.7 for ss. Figures obtained with it are
bring-up figures, never sign-off.

    python -m kitedge.flow.templib     -> build/flow/lib/kitedge_tmp_{tt_025C_1v80,ss_100C_1v60}.lib
"""
from __future__ import annotations

import re
import sys

from kitedge.tools import BUILD, REPO as ROOT

OUT = BUILD / "flow" / "lib"
CORNERS = {"tt_025C_1v80": (1.80, 25.0, 1.0), "ss_100C_1v60": (1.60, 100.0, 1.7)}
# cell -> (inputs {pin: cap pF}, output pin, function, intrinsic ns, drive ns/pF)
COMB = {
    "INV_X1": ({"A": 0.0023}, "Y", "!A", 0.040, 5.0),
    "INV_X2": ({"A": 0.0045}, "Y", "!A", 0.035, 2.6),
    "INV_X4": ({"A": 0.0090}, "Y", "!A", 0.035, 1.3),
    "BUF_X2": ({"A": 0.0023}, "X", "A", 0.110, 2.6),
    "DLYBUF": ({"A": 0.0020}, "X", "A", 0.450, 5.0),
    "NAND2": ({"A": 0.0025, "B": 0.0025}, "Y", "!(A&B)", 0.050, 5.5),
    "NOR2": ({"A": 0.0028, "B": 0.0028}, "Y", "!(A|B)", 0.070, 8.0),
}
SEQ = {  # cell -> (clock pin, kind, clk->q ns, setup ns, hold ns)
    "DFF": ("CLK", "ff", 0.330, 0.120, 0.040),
    "LATCHP": ("G", "latch_p", 0.280, 0.100, 0.040),
    "LATCHN": ("GN", "latch_n", 0.280, 0.100, 0.040),
}
PHYS = ["TAP", "FILL1", "FILL2", "FILL4"]
SLEW = (0.01, 1.5)
LOAD = (0.0005, 0.2)


def areas() -> dict[str, float]:
    txt = (ROOT / "lib" / "kitedge.lef").read_text()
    return {m: float(w) * float(h) for m, w, h in
            re.findall(r"MACRO kitedge_(\w+).*?SIZE ([\d.]+) BY ([\d.]+)", txt, re.S)}


def tbl(name: str, d0: float, r: float, k: float) -> list[str]:
    rows = []
    for s in SLEW:
        rows.append(", ".join(f"{k * (d0 + r * c) + 0.3 * s:.4f}" for c in LOAD))
    vals = " \\\n          ".join(f'"{x}"' for x in rows)
    return [f"      {name} (tmpl) {{", f'        values ({vals});', "      }"]


def arcs(rel: str, sense: str, d0: float, r: float, k: float, ttype: str | None = None) -> list[str]:
    out = ["    timing () {", f'      related_pin : "{rel}";', f"      timing_sense : {sense};"]
    if ttype:
        out.append(f"      timing_type : {ttype};")
    for n, dd, rr in (("cell_rise", d0, r), ("cell_fall", d0 * 0.8, r * 0.7),
                      ("rise_transition", 0.02, 2 * r), ("fall_transition", 0.02, 1.4 * r)):
        out += tbl(n, dd, rr, k)
    return out + ["    }"]


def constraint(rel: str, ttype: str, v: float, k: float) -> list[str]:
    out = ["    timing () {", f'      related_pin : "{rel}";', f"      timing_type : {ttype};"]
    for n in ("rise_constraint", "fall_constraint"):
        out += [f"      {n} (scalar) {{", f'        values ("{k * v:.4f}");', "      }"]
    return out + ["    }"]


def pg(lines: list[str]) -> None:
    for p, t in (("VPWR", "primary_power"), ("VGND", "primary_ground"),
                 ("VPB", "nwell"), ("VNB", "pwell")):
        lines += [f"  pg_pin ({p}) {{", f"    pg_type : {t};", f"    voltage_name : {p};", "  }"]


def library(corner: str) -> str:
    v, t, k = CORNERS[corner]
    a = areas()
    L = [f"library (kitedge_tmp_{corner}) {{",
         "  /* TEMPORARY bring-up Liberty (kitedge/flow/templib.py): estimated, not characterized */",
         "  delay_model : table_lookup;", '  time_unit : "1ns";', '  voltage_unit : "1V";',
         '  current_unit : "1mA";', "  capacitive_load_unit (1, pf);", '  pulling_resistance_unit : "1kohm";',
         '  leakage_power_unit : "1nW";', f"  nom_voltage : {v};", f"  nom_temperature : {t};",
         "  nom_process : 1;", f"  operating_conditions ({corner}) {{ process : 1; voltage : {v}; temperature : {t}; }}",
         f"  default_operating_conditions : {corner};",
         f"  voltage_map (VPWR, {v});", "  voltage_map (VGND, 0);", f"  voltage_map (VPB, {v});", "  voltage_map (VNB, 0);",
         "  input_threshold_pct_rise : 50; input_threshold_pct_fall : 50;",
         "  output_threshold_pct_rise : 50; output_threshold_pct_fall : 50;",
         "  slew_lower_threshold_pct_rise : 20; slew_upper_threshold_pct_rise : 80;",
         "  slew_lower_threshold_pct_fall : 20; slew_upper_threshold_pct_fall : 80;",
         "  default_max_transition : 1.5;", "  default_fanout_load : 1; default_input_pin_cap : 0.002;",
         "  default_output_pin_cap : 0; default_inout_pin_cap : 0.002; default_leakage_power_density : 0;",
         "  lu_table_template (tmpl) {", "    variable_1 : input_net_transition;",
         "    variable_2 : total_output_net_capacitance;",
         f'    index_1 ("{SLEW[0]}, {SLEW[1]}");', f'    index_2 ("{LOAD[0]}, {LOAD[1]}");', "  }"]
    for c in PHYS:
        L += [f"  cell (kitedge_{c}) {{", f"    area : {a[c]:.4f};", "    dont_touch : true;"]
        L += ["    is_filler_cell : true;"] if c != "TAP" else []
        pg(L)
        L.append("  }")
    for c, (hl, nm) in {"TIEHI": ("HI", "1"), "TIELO": ("LO", "0")}.items():
        L += [f"  cell (kitedge_{c}) {{", f"    area : {a[c]:.4f};"]
        pg(L)
        L += [f"    pin ({hl}) {{", "      direction : output;", f'      function : "{nm}";',
              '      related_power_pin : VPWR; related_ground_pin : VGND;', "      max_capacitance : 0.1;", "    }", "  }"]
    for c, (ins, o, fn, d0, r) in COMB.items():
        L += [f"  cell (kitedge_{c}) {{", f"    area : {a[c]:.4f};"]
        pg(L)
        for p, cap in ins.items():
            L += [f"    pin ({p}) {{", "      direction : input;", f"      capacitance : {cap};",
                  '      related_power_pin : VPWR; related_ground_pin : VGND;', "    }"]
        L += [f"    pin ({o}) {{", "      direction : output;", f'      function : "{fn}";',
              '      related_power_pin : VPWR; related_ground_pin : VGND;', "      max_capacitance : 0.15;"]
        sense = "negative_unate" if fn.startswith("!") else "positive_unate"
        for p in ins:
            L += arcs(p, sense, d0, r, k)
        L += ["    }", "  }"]
    for c, (ck, kind, cq, su, ho) in SEQ.items():
        L += [f"  cell (kitedge_{c}) {{", f"    area : {a[c]:.4f};"]
        pg(L)
        if kind == "ff":
            L += ["    ff (IQ, IQN) {", f'      next_state : "D";', f'      clocked_on : "{ck}";', "    }"]
            edge_s, edge_h, arc = "setup_rising", "hold_rising", "rising_edge"
        else:
            en = ck if kind == "latch_p" else f"!{ck}"
            L += ["    latch (IQ, IQN) {", '      data_in : "D";', f'      enable : "{en}";', "    }"]
            edge_s, edge_h = (("setup_falling", "hold_falling") if kind == "latch_p" else ("setup_rising", "hold_rising"))
            arc = "rising_edge" if kind == "latch_p" else "falling_edge"
        L += [f"    pin ({ck}) {{", "      direction : input;", "      capacitance : 0.0020;",
              "      clock : true;" if kind == "ff" else "", '      related_power_pin : VPWR; related_ground_pin : VGND;', "    }"]
        L += ["    pin (D) {", "      direction : input;", "      capacitance : 0.0020;",
              '      related_power_pin : VPWR; related_ground_pin : VGND;']
        L += constraint(ck, edge_s, su, k) + constraint(ck, edge_h, ho, k) + ["    }"]
        L += ["    pin (Q) {", "      direction : output;", '      function : "IQ";',
              '      related_power_pin : VPWR; related_ground_pin : VGND;', "      max_capacitance : 0.15;"]
        L += arcs(ck, "non_unate", cq, 5.0, k, arc)
        if kind != "ff":
            L += arcs("D", "positive_unate", cq * 0.8, 5.0, k)
        L += ["    }", "  }"]
    L.append("}")
    return "\n".join(x for x in L if x != "") + "\n"


def main() -> int:
    OUT.mkdir(parents=True, exist_ok=True)
    for c in CORNERS:
        p = OUT / f"kitedge_tmp_{c}.lib"
        p.write_text(library(c))
        print(p)
    return 0


if __name__ == "__main__":
    sys.exit(main())
