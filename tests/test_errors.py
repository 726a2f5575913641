"""Bad input gets a clear error naming what is wrong, and leaves nothing half-written."""
import os
import re
import subprocess
import sys

import pytest

from kitedge.checks import magic
from kitedge.tools import REPO, ToolError

ENV = {**os.environ, "PYTHONPATH": str(REPO)}


def test_unknown_cell(tmp_path):
    cp = subprocess.run([sys.executable, "-m", "kitedge.build", "NAND9"], capture_output=True, text=True,
                        env={**ENV, "KITEDGE_BUILD": str(tmp_path)})
    assert cp.returncode == 2 and "unknown cell 'NAND9'" in cp.stderr
    assert not any(tmp_path.rglob("*.gds"))


def test_missing_pdk_root(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ToolError, match="PDK_ROOT is not set"):
        magic.drc(tmp_path / "x.gds", "X", tmp_path)


def test_pdk_root_without_sky130a(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ToolError, match="holds no sky130A"):
        magic.drc(tmp_path / "x.gds", "X", tmp_path)


def test_absent_tool(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ToolError, match="'magic' is not on PATH"):
        magic.drc(tmp_path / "x.gds", "X", tmp_path)


def test_malformed_rule_table_stops_the_build(tmp_path):
    bad = REPO / "tests" / "cases" / "rules" / "off_grid.yaml"
    cp = subprocess.run([sys.executable, "-m", "kitedge.build", "FILL1"], capture_output=True, text=True,
                        env={**ENV, "KITEDGE_RULES": str(bad), "KITEDGE_BUILD": str(tmp_path)})
    assert cp.returncode != 0 and "off the 0.005 um grid" in cp.stderr and "Traceback" not in cp.stderr
    assert not any(tmp_path.rglob("*.gds"))


# ------------------------------------------------------------------ every command line
# The module entry points a user runs (README, Makefile), with arguments that get past
# argument parsing. kitedge.checks.razor_{mc,seu,bank} are left out: the Razor checks are
# being redesigned on main and are not edited here (they still show a traceback).
NEEDS_PDK = [
    ("kitedge.checks.confirm_rules", []),
    ("kitedge.checks.kit_compare", []),
    ("kitedge.checks.kit_xor", []),
    ("kitedge.checks.latchup", []),
    ("kitedge.checks.pin_access", []),
    ("kitedge.checks.signoff", ["INV_X1"]),
    ("kitedge.checks.logic_equiv", ["INV_X1"]),
    ("kitedge.flow.block", []),
    ("kitedge.views.liberty", ["--cells", "INV_X1", "--corners", "tt_025C_1v80"]),
]


def _run(mod, args, tmp_path, **env):
    e = {k: v for k, v in ENV.items() if k not in env.get("_drop", ())}
    e.update({k: v for k, v in env.items() if not k.startswith("_")})
    e["KITEDGE_BUILD"] = str(tmp_path / "build")
    return subprocess.run([sys.executable, "-m", mod, *args], capture_output=True, text=True,
                          cwd=tmp_path, env=e)


def _one_line(cp, what):
    err = cp.stderr.strip().splitlines()
    assert cp.returncode != 0, cp.stdout[-500:]
    assert "Traceback" not in cp.stderr, cp.stderr[-2000:]
    assert len(err) == 1 and err[0].startswith("error: ") and what in err[0], cp.stderr


@pytest.mark.parametrize("mod,args", NEEDS_PDK, ids=[m.rsplit(".", 1)[1] for m, _ in NEEDS_PDK])
def test_entry_point_without_pdk_root(mod, args, tmp_path):
    cp = _run(mod, args, tmp_path, _drop=("PDK_ROOT",))
    _one_line(cp, "PDK_ROOT is not set")


@pytest.mark.parametrize("mod,args", NEEDS_PDK, ids=[m.rsplit(".", 1)[1] for m, _ in NEEDS_PDK])
def test_entry_point_with_a_wrong_kit(mod, args, tmp_path):
    """The kit variant is a parameter (PDK, default sky130A): a name that is not a kit of
    $PDK_ROOT stops every command with one line naming it."""
    cp = _run(mod, args, tmp_path, PDK="nokit")
    _one_line(cp, "holds no nokit folder")


def test_kit_variant_default_and_parameter(monkeypatch):
    from kitedge import tools
    monkeypatch.delenv("PDK", raising=False)
    assert tools.pdk() == "sky130A" and tools.pdk_file("libs.tech/magic/{pdk}.magicrc").name == "sky130A.magicrc"
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(ToolError, match="holds no nokit folder"):
        tools.pdk_file("libs.tech/magic/{pdk}.magicrc")


def test_no_file_names_a_kit_not_installed():
    """Every SKY130 variant name (sky130 + one capital letter) in the repository is a kit
    installed under $PDK_ROOT; a made-up one in a test is `nokit`."""
    from kitedge.tools import pdk_root
    tracked = subprocess.run(["git", "ls-files"], cwd=REPO, capture_output=True, text=True).stdout.split()
    installed = {d.name for d in pdk_root().iterdir() if d.is_dir()}
    bad = []
    for f in tracked:
        p = REPO / f
        if p.is_file() and p.suffix not in (".lib", ".lef"):
            for m in re.finditer(r"\bsky130[A-Z]\b", p.read_text(errors="replace")):
                if m.group(0) not in installed:
                    bad.append(f"{f}: {m.group(0)}")
    assert not bad, bad


@pytest.mark.parametrize("mod,args", [("kitedge.checks.signoff", ["INV_X1"]),
                                      ("kitedge.checks.logic_equiv", ["INV_X1"]),
                                      ("kitedge.flow.block", [])],
                         ids=["signoff", "logic_equiv", "block"])
def test_entry_point_with_a_tool_missing(mod, args, tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    cp = _run(mod, args, tmp_path, PATH=str(empty))
    _one_line(cp, "is not on PATH")


@pytest.mark.parametrize("mod", ["kitedge.checks.signoff", "kitedge.checks.logic_equiv", "kitedge.build"])
def test_unknown_cell_lists_the_cells(mod, tmp_path):
    from kitedge.cells import CELLS
    cp = _run(mod, ["NOSUCHCELL"], tmp_path)
    _one_line(cp, "unknown cell 'NOSUCHCELL'; the library has: " + ", ".join(CELLS))
    assert not (tmp_path / "build").exists() or not any((tmp_path / "build").rglob("*.gds"))


def test_a_bug_still_shows_its_traceback(tmp_path):
    """cli() turns input errors into one line, nothing else: a programming error keeps its
    traceback (the damaged case of the wrapper)."""
    code = ("from kitedge.tools import cli\n"
            "def main():\n    return {}['x']\n"
            "cli(main)\n")
    cp = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, env=ENV)
    assert cp.returncode == 1 and "Traceback" in cp.stderr and "KeyError" in cp.stderr
