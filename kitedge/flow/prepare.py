"""Run-time platform files for the Kitedge ORFS platform, into build/flow/platform/.

  kitedge_merged.lef  lib/kitedge_site.lef + lib/kitedge.lef (ORFS reads SC_LEF as one file;
                      the SITE must precede the MACROs that name it)
  liberty.mk          KITEDGE_LIB_TT / KITEDGE_LIB_SS: the characterized
                      lib/kitedge_{tt_025C_1v80,ss_100C_1v60}.lib

Every MACRO of lib/kitedge.lef must be a cell of both Liberty files; a missing file or cell
stops the flow with its name (there is no stand-in Liberty any more). KITEDGE_LIB_DIR
points at another folder holding the two files (a candidate Liberty; default lib/).
"""
from __future__ import annotations

import os
import re
from pathlib import Path

from kitedge.tools import BUILD, REPO, cli

RUN = BUILD / "flow" / "platform"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")


class LibertyMissing(RuntimeError):
    pass


def lef_cells() -> list[str]:
    return re.findall(r"^MACRO\s+(\S+)", (REPO / "lib" / "kitedge.lef").read_text(), re.M)


def lib_cells(p: Path) -> set[str]:
    return set(re.findall(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)', p.read_text(), re.M))


def liberty() -> dict[str, Path]:
    d = Path(os.environ.get("KITEDGE_LIB_DIR", REPO / "lib"))
    libs = {c: d / f"kitedge_{c}.lib" for c in CORNERS}
    need = lef_cells()
    problems = []
    for c, p in libs.items():
        if not p.exists():
            problems.append(f"{p}: no such file")
            continue
        miss = [m for m in need if m not in lib_cells(p)]
        if miss:
            problems.append(f"{p.name}: no Liberty for {', '.join(miss)}")
    if problems:
        raise LibertyMissing("Kitedge Liberty incomplete (every LEF macro needs a cell; run `make views`):\n  "
                             + "\n  ".join(problems))
    return libs


def merged_lef(out: Path) -> Path:
    site = (REPO / "lib" / "kitedge_site.lef").read_text()
    cells = (REPO / "lib" / "kitedge.lef").read_text()
    site = site.replace("END LIBRARY", "").rstrip() + "\n\n"
    body = cells.split("BUSBITCHARS", 1)
    # site definitions go after the header of the cell LEF
    head, rest = body[0], "BUSBITCHARS" + body[1]
    line_end = rest.index("\n") + 1
    site_only = site[site.index("SITE "):]
    out.write_text(head + rest[:line_end] + "\n" + site_only + rest[line_end:])
    return out


def main() -> int:
    RUN.mkdir(parents=True, exist_ok=True)
    lef = merged_lef(RUN / "kitedge_merged.lef")
    libs = liberty()
    (RUN / "liberty.mk").write_text(
        f"export KITEDGE_LIB_TT = {libs['tt_025C_1v80']}\n"
        f"export KITEDGE_LIB_SS = {libs['ss_100C_1v60']}\n")
    print(f"{lef}\nLiberty: {libs['tt_025C_1v80']} {libs['ss_100C_1v60']}")
    return 0


if __name__ == "__main__":
    cli(main)
