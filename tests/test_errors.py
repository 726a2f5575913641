"""Bad input gets a clear error naming what is wrong, and leaves nothing half-written."""
import os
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
    assert cp.returncode != 0 and "off the 0.005 um grid" in cp.stderr
    assert not any(tmp_path.rglob("*.gds"))
