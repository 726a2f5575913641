"""Shared helpers for the primitive generators: rule lookup in dbu, shapes, cut arrays."""
from __future__ import annotations

import klayout.db as db

from ..rules import RULES


def r(name: str) -> int:
    """A length rule in database units (every generator dimension goes through here)."""
    return RULES.dbu(name)


def um(x: float) -> int:
    """A caller-supplied length in um -> dbu; off-grid requests are refused."""
    try:
        return RULES.to_dbu(x)
    except ValueError as e:
        raise ValueError(f"{x} um is off the {RULES.grid} um manufacturing grid (x.1b)") from e


def grid() -> int:
    return round(RULES.grid / RULES.dbu_um)


def snap_up(d: int) -> int:
    g = grid()
    return -(-d // g) * g


def snap_down(d: int) -> int:
    g = grid()
    return (d // g) * g


def li(layout: db.Layout, name: str) -> int:
    return layout.layer(*RULES.layer(name))


def box(cell: db.Cell, layer: str, b: db.Box) -> None:
    cell.shapes(li(cell.layout(), layer)).insert(b)


def region(cell: db.Cell, layer: str, reg: db.Region) -> None:
    cell.shapes(li(cell.layout(), layer)).insert(reg.merged())


def half(d: int) -> int:
    """Half a length, rounded up to the grid (for symmetric growth / abutment margins)."""
    return snap_up(-(-d // 2))


def cuts_1d(lo: int, hi: int, size: int, space: int, margin: int) -> list[int]:
    """Lower edges of as many cuts as fit in [lo+margin, hi-margin], centred on grid.

    Returns [] when not even one fits; the caller raises naming the rule.
    """
    avail = hi - lo - 2 * margin
    n = (avail + space) // (size + space)
    if n < 1:
        return []
    used = n * size + (n - 1) * space
    start = lo + margin + snap_down((avail - used) // 2)
    return [start + i * (size + space) for i in range(n)]


def check_min(value: int, minimum: int, what: str, rule: str) -> None:
    if value < minimum:
        raise ValueError(f"{what} {value * RULES.dbu_um:g} um is below {minimum * RULES.dbu_um:g} um "
                         f"(rule {rule}: {RULES.rules[rule].rule})")


def new_cell(layout: db.Layout, name: str) -> db.Cell:
    if layout.dbu != RULES.dbu_um:
        raise ValueError(f"layout dbu {layout.dbu} differs from the rule table's {RULES.dbu_um}")
    if layout.has_cell(name):
        raise ValueError(f"cell '{name}' already exists in the layout")
    return layout.create_cell(name)


def fmt(x: float) -> str:
    """A number for cell names: 0.42 -> '0p42'."""
    return f"{x:g}".replace(".", "p")
