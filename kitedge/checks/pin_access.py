"""Pin access of every cell, decided by OpenROAD's detailed router itself.

    python -m kitedge.checks.pin_access [--lef PATH] [CELL ...]

One OpenROAD run: the kit tech LEF, lib/kitedge_site.lef and the cell LEF are read; a
floorplan is made on our site (`initialize_floorplan`), the routing tracks come from the
platform's own kitedge/flow/platform/make_tracks.tcl and the routing layers from its
fastroute.tcl (MIN/MAX_ROUTING_LAYER read from platform/config.mk), so the router sees
exactly what `make block` gives it. Each cell is placed in two rows (an R0 row and an
MX row), as abutting copies alternating with their Y-mirror (R0/MY, MX/R180): all four
orientations the placer may use, each beside a copy of itself. Every signal pin gets a
net of its own (a generated Verilog netlist, linked against the LEF masters). Then drt's
`pin_access` runs (the stage `detailed_route` starts with, and what ORFS runs before
global routing); a pin drt finds no access point for is reported by it
as DRT-0073 "No access point for <inst>/<pin>". After the run every signal ITerm is
also asked for its access points (dbITerm getPrefAccessPoints) when drt completed, so
every copy, not only the unique instances drt analyses, is counted.

drt (this OpenROAD) groups instances into unique instances by master and orientation
(136 copies of two cells gave 8 unique instances), so one copy per orientation is what
it analyses anyway; `offsets=17` (--offsets 17) places 17 copies per orientation at
every offset of the site grid (0.46) against the met1 x tracks (0.34) for a version
that tells them apart. Run time: about 10 s for the library with one copy per
orientation (the row-pattern stage grows fast with the number of copies: about 90 s
with 17).

Result: {cell: [pins without access]} (empty lists = every pin is reachable).
"""
from __future__ import annotations

import argparse
import os
import re
import sys
import tempfile
import time
from pathlib import Path

from .. import proc
from ..cells import CELLS, PREFIX
from ..tools import REPO, cli, pdk_file, tool
from ..views import lef as lefv

PLATFORM = REPO / "kitedge" / "flow" / "platform"
SITE_X = 0.46
ROW_H = 4.08
MET1_X_PITCH = 0.34
# number of distinct offsets of a site-aligned cell against the met1 x tracks
N_OFFSETS = 17          # 0.46 k mod 0.34 takes 17 values (gcd 0.02)
NO_ACCESS = re.compile(r"DRT-0073\]\s*No access point for ([^/\s]+)/(\S+) \(")


def platform_var(name: str) -> str:
    m = re.search(rf"^export\s+{name}\s*\??=\s*(\S+)", (PLATFORM / "config.mk").read_text(), re.M)
    if not m:
        raise KeyError(f"{name} not set in {PLATFORM / 'config.mk'}")
    return m.group(1)


def signal_pins(lef_text: str, cells) -> dict[str, tuple[int, list[str]]]:
    """cell -> (width in sites, signal pin names) from the LEF (cells without a MACRO left out)."""
    macros = lefv.parse_lef(lef_text)
    out = {}
    for c in cells:
        m = macros.get(PREFIX + c)
        if m is None:
            continue
        pins = [p for p, d in m.pins.items() if (d["use"] or "SIGNAL") not in ("POWER", "GROUND")]
        out[c] = (round(m.size[0] / SITE_X), sorted(pins))
    return out


def copy_pitch(w: int) -> int:
    """Copy pitch in sites: >= width and prime to N_OFFSETS (and to 2, so that the
    alternating orientations each meet all offsets)."""
    p = w
    while p % N_OFFSETS == 0:
        p += 1
    return p


def tcl_script(pins: dict[str, tuple[int, list[str]]], cell_lef: Path, site_lef: Path,
               verilog: Path, offsets: int = 1, threads: int = 0) -> str:
    """The OpenROAD script; writes the netlist (one instance per copy, a net per signal pin) to `verilog`."""
    n_copies = 2 * offsets
    threads = threads or min(8, os.cpu_count() or 1)
    row_sites = max(copy_pitch(w) * n_copies for w, _ in pins.values()) + 4
    n_rows = 2 * len(pins)
    mx, my = 5 * SITE_X, ROW_H          # core margin: whole sites and rows, nothing snaps
    die_w = row_sites * SITE_X + 2 * mx
    die_h = n_rows * ROW_H + 2 * my
    lines = [
        f"set_thread_count {threads}",
        f"set ::env(MIN_ROUTING_LAYER) {platform_var('MIN_ROUTING_LAYER').split('?')[0]}",
        f"set ::env(MAX_ROUTING_LAYER) {platform_var('MAX_ROUTING_LAYER')}",
        f"set ::env(MIN_CLK_ROUTING_LAYER) {platform_var('MIN_CLK_ROUTING_LAYER')}",
        f"read_lef {pdk_file(lefv.TECH_LEF)}",
        f"read_lef {site_lef.resolve()}",
        f"read_lef {cell_lef.resolve()}",
        f"read_verilog {verilog.resolve()}",
        "link_design pa",
        "set block [ord::get_db_block]",
        f"initialize_floorplan -die_area {{0 0 {die_w:.2f} {die_h:.2f}}} "
        f"-core_area {{{mx:.2f} {my:.2f} {die_w - mx:.2f} {die_h - my:.2f}}} -site {lefv.SITE_NAME}",
        f"if {{ [llength [[ord::get_db_block] getRows]] != {n_rows} }} {{ error \"expected {n_rows} rows\" }}",
        f"source {PLATFORM / 'make_tracks.tcl'}",
        f"source {PLATFORM / 'fastroute.tcl'}",
        "set rows [$block getRows]",
        "proc place {name row site orient} {",
        "  set block [ord::get_db_block]",
        "  set inst [$block findInst $name]",
        "  set o [$row getOrigin]",
        "  set sw [[$row getSite] getWidth]",
        "  $inst setOrient $orient",
        "  $inst setLocation [expr {[lindex $o 0] + $site * $sw}] [lindex $o 1]",
        "  $inst setPlacementStatus PLACED",
        "}",
    ]
    r = 0
    vl: list[str] = []
    wires: list[str] = []
    for c, (w, pl) in pins.items():
        p = copy_pitch(w)
        for base in (("R0", "MY"), ("MX", "R180")):
            lines.append(f"set row [lindex $rows {r}]")
            lines.append("set ro [$row getOrient]")
            for i in range(n_copies):
                orient = base[i % 2]
                nm = f"{c}__{r}_{i}"
                # the row's own orientation decides R0-vs-MX; keep the mirror choice only
                lines.append(
                    f"place {nm} $row {i * p} "
                    f"[expr {{$ro == \"R0\" ? \"{'R0' if i % 2 == 0 else 'MY'}\" : \"{'MX' if i % 2 == 0 else 'R180'}\"}}]")
                vl.append(f"  {PREFIX + c} {nm} (" + ", ".join(f".{q}({nm}_{q})" for q in pl) + ");")
                wires += [f"{nm}_{q}" for q in pl]
            r += 1
    lines += [
        # routing layers: set_routing_layers in the platform's fastroute.tcl. A pin without
        # access makes drt raise DRT-0073 after it has analysed every unique instance.
        "set rc [catch { pin_access } msg]",
        "puts \"PIN_ACCESS_DONE $rc $msg\"",
        "foreach inst [$block getInsts] {",
        "  foreach it [$inst getITerms] {",
        "    if { [$it getNet] == \"NULL\" } { continue }",
        "    set n [llength [$it getPrefAccessPoints]]",
        "    puts \"APS [$inst getName] [[$it getMTerm] getName] $n [$inst getOrient]\"",
        "  }",
        "}",
    ]
    verilog.write_text("module pa ();\n" + "".join(f"  wire {w};\n" for w in wires)
                       + "\n".join(vl) + "\nendmodule\n")
    return "\n".join(lines) + "\n"


def run(cells=None, cell_lef: Path = lefv.CELL_LEF, site_lef: Path = lefv.SITE_LEF,
        workdir: Path | None = None, offsets: int = 1) -> tuple[dict[str, list[str]], dict]:
    """{cell: sorted pins without an access point}, info (runtime, log path, counts)."""
    cells = list(CELLS) if cells is None else list(cells)
    pins = signal_pins(Path(cell_lef).read_text(), cells)
    missing = [c for c in cells if c not in pins]        # LEF not regenerated yet
    pins = {c: v for c, v in pins.items() if v[1]}        # TAP/FILL: nothing to reach
    if not pins:
        return {}, {"runtime_s": 0.0, "missing": missing, "pins": 0, "no_access": []}
    with tempfile.TemporaryDirectory(prefix="kitedge_pa_") as td:
        wd = Path(workdir or td)
        wd.mkdir(parents=True, exist_ok=True)
        tcl = wd / "pin_access.tcl"
        tcl.write_text(tcl_script(pins, Path(cell_lef), Path(site_lef), wd / "pa.v", offsets))
        t0 = time.time()
        cp = proc.run([tool("openroad"), "-no_init", "-no_splash", "-exit", str(tcl)],
                      where=wd, cwd=wd)
        dt = time.time() - t0
        out = cp.stdout + cp.stderr
        (wd / "pin_access.log").write_text(out)
    if cp.returncode or "PIN_ACCESS_DONE" not in out or "DRT-0165" not in out:
        raise RuntimeError(f"openroad pin_access run failed ({proc.exit_text(cp.returncode)}):\n"
                           + "\n".join(out.splitlines()[-30:]))
    bad: dict[str, set[str]] = {c: set() for c in pins}
    failed = [(i, p) for i, p in NO_ACCESS.findall(out)]
    pa_rc = int(re.search(r"^PIN_ACCESS_DONE (\d+)", out, re.M).group(1))
    for inst, pin in failed:
        bad[inst.split("__")[0]].add(pin)
    if pa_rc:
        # drt stops with DRT-0073 after analysing every unique instance; the access
        # points are then not stored, so the DRT-0073 lines are the result
        if not failed:
            raise RuntimeError("pin_access failed without DRT-0073:\n" + "\n".join(out.splitlines()[-30:]))
    else:
        aps = re.findall(r"^APS (\S+) (\S+) (\d+) (\S+)", out, re.M)
        n_expected = sum(2 * 2 * offsets * len(pl) for _, pl in pins.values())
        if len(aps) != n_expected:
            raise RuntimeError(f"pin_access: {len(aps)} pin reports, expected {n_expected}")
        for inst, pin, n, orient in aps:
            if int(n) == 0:
                bad[inst.split("__")[0]].add(pin)
                failed.append((inst, pin))
    info = {"runtime_s": round(dt, 1), "missing": missing, "pins": sum(2 * 2 * offsets * len(pl) for _, pl in pins.values()),
            "no_access": sorted(f"{i}/{p}" for i, p in set(failed))}
    return {c: sorted(v) for c, v in bad.items()}, info


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*", help="cells (default: all of CELLS)")
    ap.add_argument("--lef", type=Path, default=lefv.CELL_LEF, help="cell LEF (default lib/kitedge.lef)")
    ap.add_argument("--offsets", type=int, default=1,
                    help=f"copies per orientation (default 1; {N_OFFSETS} = every met1 track offset)")
    ap.add_argument("--workdir", type=Path, help="keep the Tcl script and the log here")
    a = ap.parse_args(argv)
    bad, info = run(a.cells or None, a.lef, workdir=a.workdir, offsets=a.offsets)
    for c, pl in bad.items():
        print(f"{c:10s} {'no access: ' + ', '.join(pl) if pl else 'ok'}")
    for c in info["missing"]:
        print(f"{c:10s} no MACRO in {a.lef} (regenerate: python -m kitedge.views.lef)")
    for k in info["no_access"]:
        print(f"  no access point: {k}")
    print(f"{info['pins']} pin instances, OpenROAD {info['runtime_s']} s")
    return 1 if any(bad.values()) or info["missing"] else 0


if __name__ == "__main__":
    cli(main)
