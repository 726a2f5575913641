"""netgen LVS of a Magic-extracted netlist against a hand schematic.

netgen exits 0 and prints "Circuits match uniquely" even when W/L differ, so a
pass needs the match line AND an empty property-error / bad-net / bad-device list
in its JSON report. Two pins exchanged give "Netlists match uniquely" (the devices and
nets correspond) but "Final result: Top level cell failed pin matching": the match is
read from the final result line, and a "(no matching pin)" in the JSON pin lists of the
top circuit counts as a pin error too.

netgen matches the top cell's pins by name, so the order of the ports on the .subckt
lines is compared here (LvsResult.port_orders): the extracted order is the one the
layout carries (kitedge.cells.ports). A check that cannot be decided (an input netlist
missing or without the cell, netgen dead, a report or JSON without what the verdict
reads) raises LvsError, never a verdict.
"""
from __future__ import annotations

import json
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import proc
from ..tools import ToolError, pdk_file, tool
from .extracted import subckt_ports


class LvsError(ToolError):
    """An LVS that could not be decided: an input missing, netgen dead or a report that
    lacks what the verdict reads."""


@dataclass
class LvsResult:
    match: bool                 # "Final result: Circuits match uniquely"
    property_errors: int
    bad_nets: int
    bad_devices: int
    report: Path
    pin_errors: int = 0
    notes: list[str] = field(default_factory=list)
    # (extracted, schematic) port orders of the top cell when they are compared, else None
    port_orders: tuple[list[str], list[str]] | None = None

    @property
    def port_order_ok(self) -> bool:
        return self.port_orders is None or self.port_orders[0] == self.port_orders[1]

    @property
    def ok(self) -> bool:
        return (self.match and self.port_order_ok
                and not (self.property_errors or self.bad_nets or self.bad_devices or self.pin_errors))


def _ports(netlist: Path, cell: str, what: str) -> list[str]:
    if not Path(netlist).is_file():
        raise LvsError(f"LVS of {cell}: no {what} netlist {netlist}")
    try:
        return subckt_ports(netlist, cell)
    except ValueError as e:
        raise LvsError(f"LVS of {cell}: the {what} netlist: {e}") from None


def lvs(layout_spice: Path, layout_cell: str, schematic_spice: Path, schematic_cell: str, workdir: Path,
        port_order: bool = True) -> LvsResult:
    """netgen LVS of `layout_cell` in `layout_spice` against `schematic_cell`.

    port_order: the top cell's ports must also stand in the same order on both .subckt
    lines. netgen matches top-level pins by name, so two ports swapped on the schematic's
    line pass it, while every positional instance of that schematic connects them the
    other way round; the cell's layout carries its order (kitedge.cells.ports) and the
    extraction writes it. Off only for a layout that carries none (a routed block, whose
    port order is the router's)."""
    work = Path(workdir).resolve()
    work.mkdir(parents=True, exist_ok=True)
    out = work / f"{layout_cell}.lvs.txt"
    js = out.with_suffix(".json")
    for p in (out, js):
        p.unlink(missing_ok=True)
    lay_ports = _ports(layout_spice, layout_cell, "layout")
    sch_ports = _ports(schematic_spice, schematic_cell, "schematic")
    setup = pdk_file("libs.tech/netgen/{pdk}_setup.tcl")
    # a hand schematic may annotate a net with its designed wiring load (a C element, e.g.
    # the DC generator's starved nodes); an lvs-style extraction holds no capacitor, so the
    # compare is on devices: C elements are dropped from a copy of the schematic
    sch = Path(schematic_spice).resolve()
    text = sch.read_text()
    if re.search(r"^C\S*\s", text, re.M):
        sch = work / f"{sch.stem}.devices.spice"
        sch.write_text(re.sub(r"^C\S*\s.*\n", "", text, flags=re.M))
    cp = proc.run([tool("netgen"), "-batch", "lvs",
                   f"{Path(layout_spice).resolve()} {layout_cell}",
                   f"{sch} {schematic_cell}",
                   str(setup), str(out), "-json"],
                  where=work, cwd=work)
    if cp.returncode != 0 or not out.exists() or not js.exists():
        raise LvsError(f"netgen LVS of {layout_cell} in {work}: {proc.exit_text(cp.returncode)}, "
                       f"report {'written' if out.exists() else 'missing'}, JSON "
                       f"{'written' if js.exists() else 'missing'}:\n{cp.stdout[-2000:]}")
    # netgen reads on without a setup it cannot read (it only warns), and would compare
    # without the kit's permutations, parallel merging and tolerances
    said = cp.stdout + cp.stderr
    if (f"Reading setup file {setup}" not in said or "errors reading the setup file" in said
            or "does not exist" in said):
        raise LvsError(f"netgen LVS of {layout_cell} in {work}: the setup {setup} was not read "
                       f"cleanly:\n{said[-2000:]}")
    r = read_report(out.read_text(), js.read_text(), layout_cell, schematic_cell, out)
    if port_order:
        r.port_orders = (lay_ports, sch_ports)
    return r


def read_report(text: str, js_text: str, layout_cell: str, schematic_cell: str,
                report: Path = Path("-")) -> LvsResult:
    """The verdict of a netgen report and its JSON. What the verdict reads must be there:
    the report's "Final result:" line, and in the JSON the top circuit's entry (named
    [layout_cell, schematic_cell]) with its device, net, bad-net, bad-element and pin
    lists. netgen writes the "properties" list only when there are property errors, and
    then also the report line "Property errors were found"; either one counts."""
    final = [l for l in text.splitlines() if l.startswith("Final result:")]
    if not final:
        raise LvsError(f"{report}: netgen report without a 'Final result:' line")
    try:
        circuits = json.loads(js_text)
    except json.JSONDecodeError as e:
        raise LvsError(f"{report}: netgen JSON does not parse: {e}") from None
    if not isinstance(circuits, list) or not all(isinstance(c, dict) for c in circuits):
        raise LvsError(f"{report}: netgen JSON is not a list of circuits")
    want = [layout_cell.lower(), schematic_cell.lower()]
    tops = [c for c in circuits if [str(n).lower() for n in c.get("name", [])] == want]
    if len(tops) != 1:
        raise LvsError(f"{report}: netgen JSON holds {len(tops)} entries for {layout_cell} / {schematic_cell}")
    top = tops[0]
    missing = [k for k in ("devices", "nets", "badnets", "badelements", "pins") if k not in top]
    if missing:
        raise LvsError(f"{report}: netgen JSON entry of {layout_cell} lacks {', '.join(missing)}")
    match = "Circuits match uniquely" in final[-1] and "Netlists do not match" not in text
    perr = sum(len(c.get("properties", [])) for c in circuits)
    if "Property errors were found" in text:
        perr = max(perr, 1)
    bad_n = sum(len(c.get("badnets", [])) for c in circuits)
    bad_d = sum(len(c.get("badelements", [])) for c in circuits)
    # pins of the top circuit; subcircuits of a hierarchical compare may have their pin
    # lists "altered to match", which is not an error
    bad_p = sum(p == "(no matching pin)" for side in top["pins"] for p in side)
    return LvsResult(match, perr, bad_n, bad_d, Path(report), bad_p)
