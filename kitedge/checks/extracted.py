"""Parse the devices of a Magic-extracted SPICE netlist (ext2spice lvs output)."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path


@dataclass
class Device:
    inst: str
    model: str
    nodes: list
    params: dict = field(default_factory=dict)

    @property
    def w(self) -> float:
        return self.params["w"]

    @property
    def l(self) -> float:
        return self.params["l"]

    @property
    def m(self) -> float:
        return self.params.get("m", 1.0)


def _value(v: str) -> float | str:
    try:
        return float(v)
    except ValueError:
        return v


def spice_lines(text: str) -> list[str]:
    """SPICE lines with '+' continuation lines joined."""
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def subckt_ports(netlist: Path, subckt: str) -> list[str]:
    """Ports of `subckt` as written on its .subckt line (Magic's order for extractions)."""
    for line in spice_lines(Path(netlist).read_text()):
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1].lower() == subckt.lower():
            return [t for t in tok[2:] if "=" not in t]
    raise ValueError(f"no .subckt {subckt} in {netlist}")


def subckt_devices(spice: Path | str) -> dict[str, list[Device]]:
    """{subckt name: [Device]} for every X/M device line inside each .subckt.

    Magic writes devices as `X<n> d g s b model w=.. l=..` (kit models are subckts);
    continuation lines start with '+'. Lines outside a .subckt go under ''.
    """
    text = Path(spice).read_text() if not isinstance(spice, str) or "\n" not in spice else spice
    lines = spice_lines(text)
    out: dict[str, list[Device]] = {}
    cur = ""
    for ln in lines:
        tok = ln.split()
        if not tok or tok[0].startswith("*"):
            continue
        head = tok[0].lower()
        if head == ".subckt":
            cur = tok[1]
            out.setdefault(cur, [])
        elif head == ".ends":
            cur = ""
        elif head[0] in "xm":
            pos = [t for t in tok[1:] if "=" not in t]
            params = {k.lower(): _value(v) for k, v in (t.split("=", 1) for t in tok[1:] if "=" in t)}
            if not pos:
                continue
            out.setdefault(cur, []).append(Device(tok[0], pos[-1], pos[:-1], params))
    return out


def fet_summary(devs: list[Device]) -> dict[tuple[str, float, float], float]:
    """{(model, w, l): total multiplicity} for the FETs in one subckt."""
    res: dict[tuple[str, float, float], float] = {}
    for d in devs:
        if "fet" in d.model:
            key = (d.model, round(d.w, 6), round(d.l, 6))
            res[key] = res.get(key, 0) + d.m
    return res


def drop_devices(spice: Path, subckt: str, drop, out: Path) -> list[Device]:
    """Write `spice` to `out` without the devices of `subckt` for which drop(Device) holds
    (a damaged copy: e.g. a cut pull-down); returns the dropped devices."""
    lines = spice_lines(Path(spice).read_text())
    gone = [d for d in subckt_devices(Path(spice)).get(subckt, []) if drop(d)]
    names = {d.inst for d in gone}
    keep, cur = [], ""
    for ln in lines:
        tok = ln.split()
        if tok and tok[0].lower() == ".subckt":
            cur = tok[1]
        elif tok and tok[0].lower() == ".ends":
            cur = ""
        elif tok and cur == subckt and tok[0] in names:
            continue
        keep.append(ln)
    Path(out).write_text("\n".join(keep) + "\n")
    return gone
