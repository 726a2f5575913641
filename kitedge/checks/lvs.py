"""netgen LVS of a Magic-extracted netlist against a hand schematic.

netgen exits 0 and prints "Circuits match uniquely" even when W/L differ, so a
pass needs the match line AND an empty property-error / bad-net / bad-device list
in its JSON report. Two pins exchanged give "Netlists match uniquely" (the devices and
nets correspond) but "Final result: Top level cell failed pin matching": the match is
read from the final result line, and a "(no matching pin)" in the JSON pin lists of the
top circuit counts as a pin error too.
"""
from __future__ import annotations

import json
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import proc
from ..tools import ToolError, pdk_file, tool


@dataclass
class LvsResult:
    match: bool                 # "Circuits match uniquely"
    property_errors: int
    bad_nets: int
    bad_devices: int
    report: Path
    pin_errors: int = 0
    notes: list[str] = field(default_factory=list)

    @property
    def ok(self) -> bool:
        return self.match and not (self.property_errors or self.bad_nets or self.bad_devices or self.pin_errors)


def lvs(layout_spice: Path, layout_cell: str, schematic_spice: Path, schematic_cell: str, workdir: Path) -> LvsResult:
    work = Path(workdir).resolve()
    work.mkdir(parents=True, exist_ok=True)
    out = work / f"{layout_cell}.lvs.txt"
    js = out.with_suffix(".json")
    for p in (out, js):
        p.unlink(missing_ok=True)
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
    if not out.exists():
        raise ToolError(f"netgen wrote no report for {layout_cell} in {work} "
                        f"({proc.exit_text(cp.returncode)}):\n{cp.stdout[-2000:]}")
    text = out.read_text()
    final = [l for l in text.splitlines() if l.startswith("Final result:")]
    match = (bool(final) and "Circuits match uniquely" in final[-1]
             and "Netlists do not match" not in text)
    perr = bad_n = bad_d = bad_p = 0
    if js.exists():
        circuits = json.loads(js.read_text())
        for c in circuits:
            bad_n += len(c.get("badnets", []))
            bad_d += len(c.get("badelements", []))
            perr += len(c.get("properties", []))
        # pins of the top circuit (netgen lists it last); subcircuits of a hierarchical
        # compare may have their pin lists "altered to match", which is not an error
        if circuits:
            bad_p = sum(p == "(no matching pin)" for side in circuits[-1].get("pins", []) for p in side)
    else:
        raise ToolError(f"netgen wrote no JSON for {layout_cell}")
    if "Property errors were found" in text:
        perr = max(perr, 1)
    return LvsResult(match, perr, bad_n, bad_d, out, bad_p)
