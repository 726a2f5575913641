"""Where the external tools and the kit lie; fail clearly when one is absent."""
from __future__ import annotations

import os
import shutil
import signal
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("KITEDGE_BUILD", REPO / "build"))


class ToolError(RuntimeError):
    pass


def exit_text(rc: int) -> str:
    """'exit status N' or 'killed by signal N (SIGxxx)' of a subprocess return code."""
    if rc < 0:
        try:
            name = signal.Signals(-rc).name
        except ValueError:
            name = "unknown signal"
        return f"killed by signal {-rc} ({name})"
    return f"exit status {rc}"


# The kit variant under $PDK_ROOT: the `PDK` variable of the environment (or of make), as
# the kit's installers and OpenROAD-flow-scripts name it; sky130A when unset. The rule
# table is SKY130's, so a variant is a SKY130 one; a name that is not a folder of
# $PDK_ROOT stops every command with one line naming it.
DEFAULT_PDK = "sky130A"


def pdk() -> str:
    return os.environ.get("PDK") or DEFAULT_PDK


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ToolError(f"PDK_ROOT is not set: point it at the folder holding {pdk()}")
    if not (Path(root) / pdk()).is_dir():
        raise ToolError(f"PDK_ROOT={root} holds no {pdk()} folder (the kit variant, PDK={pdk()})")
    return Path(root)


def pdk_dir() -> Path:
    """$PDK_ROOT/<variant>."""
    return pdk_root() / pdk()


def pdk_file(rel: str) -> Path:
    """A file of the kit variant; "{pdk}" in `rel` stands for the variant's name, as in
    the kit's own file names (libs.tech/magic/{pdk}.magicrc)."""
    p = pdk_dir() / rel.replace("{pdk}", pdk())
    if not p.exists():
        raise ToolError(f"kit file missing: {p}")
    return p


def tool(name: str) -> str:
    exe = shutil.which(name)
    if not exe:
        raise ToolError(f"required tool '{name}' is not on PATH")
    return exe


# The exceptions a user's input or set-up causes (as opposed to a bug), by class name: a
# module run as `python -m` defines its classes a second time (as __main__), so they are
# matched by name, not identity. ToolError (tool, $PDK_ROOT, kit file), UnknownCell,
# RuleTableError, LibertyMissing (flow.prepare), ShortfallError, ReportFormatError (summary),
# ReleaseError.
INPUT_ERRORS = {"ToolError", "UnknownCell", "RuleTableError", "LibertyMissing", "ShortfallError",
                "ReportFormatError", "ReleaseError"}


def check_cells(names) -> None:
    """Raise the library's own UnknownCell message (which lists the valid cells) for the
    first name that is not a cell; build() raises it before it builds anything."""
    from .cells import CELLS, build
    for n in names:
        if n not in CELLS:
            build(n)


def cli(main, *, cells: bool = False):
    """Run a module's main() as its command line and exit with its status. Bad input
    (missing $PDK_ROOT or kit file, unknown cell, missing tool, malformed table or list)
    gives one line on stderr naming it and exit status 2, not a traceback; a bug still
    shows its traceback. cells=True: the positional arguments are cell names, checked
    against the registry before anything runs."""
    try:
        if cells:
            check_cells(a for a in sys.argv[1:] if not a.startswith("-"))
        rc = main()
    except FileNotFoundError as e:
        name = e.filename if isinstance(e.filename, str) else ""
        what = (f"required tool '{name}' is not on PATH" if name and os.sep not in name
                else f"file not found: {name or e}")
        print(f"error: {what}", file=sys.stderr)
        sys.exit(2)
    except Exception as e:  # noqa: BLE001 - narrowed just below, re-raised otherwise
        if not any(c.__name__ in INPUT_ERRORS for c in type(e).__mro__):
            raise
        msg = e.args[0] if e.args else type(e).__name__
        print(f"error: {' '.join(str(msg).split())}", file=sys.stderr)
        sys.exit(2)
    sys.exit(rc or 0)

