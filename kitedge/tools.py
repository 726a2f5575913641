"""Where the external tools and the kit lie; fail clearly when one is absent."""
from __future__ import annotations

import os
import shutil
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("KITEDGE_BUILD", REPO / "build"))


class ToolError(RuntimeError):
    pass


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ToolError("PDK_ROOT is not set: point it at the folder holding sky130A")
    p = Path(root) / "sky130A"
    if not p.is_dir():
        raise ToolError(f"PDK_ROOT={root} holds no sky130A folder")
    return Path(root)


def pdk_file(rel: str) -> Path:
    p = pdk_root() / "sky130A" / rel
    if not p.exists():
        raise ToolError(f"kit file missing: {p}")
    return p


def tool(name: str) -> str:
    exe = shutil.which(name)
    if not exe:
        raise ToolError(f"required tool '{name}' is not on PATH")
    return exe
