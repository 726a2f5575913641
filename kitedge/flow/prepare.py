"""Run-time platform files for the Kitedge ORFS platform, into build/flow/platform/.

  kitedge_merged.lef  lib/kitedge_site.lef + lib/kitedge.lef (ORFS reads SC_LEF as one file;
                      the SITE must precede the MACROs that name it)
  liberty.mk          KITEDGE_LIB_TT / KITEDGE_LIB_SS / KITEDGE_LIB_KIND: the characterized
                      lib/kitedge_{tt_025C_1v80,ss_100C_1v60}.lib when both exist, otherwise
                      the bring-up estimate of kitedge/flow/templib.py
"""
from __future__ import annotations

import sys
from pathlib import Path

from kitedge.tools import BUILD, REPO
from kitedge.flow import templib

RUN = BUILD / "flow" / "platform"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")


def liberty() -> tuple[dict[str, Path], str]:
    real = {c: REPO / "lib" / f"kitedge_{c}.lib" for c in CORNERS}
    if all(p.exists() for p in real.values()):
        return real, "characterized"
    templib.main()
    return {c: templib.OUT / f"kitedge_tmp_{c}.lib" for c in CORNERS}, "bring-up estimate"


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
    libs, kind = liberty()
    (RUN / "liberty.mk").write_text(
        f"export KITEDGE_LIB_TT = {libs['tt_025C_1v80']}\n"
        f"export KITEDGE_LIB_SS = {libs['ss_100C_1v60']}\n"
        f"export KITEDGE_LIB_KIND = {kind}\n")
    print(f"{lef}\nLiberty ({kind}): {libs['tt_025C_1v80']} {libs['ss_100C_1v60']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
