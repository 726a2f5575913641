"""CI provisions itself (issue 17, item 4): `.ci/run` sets RUSTUP_HOME and a scratch HOME,
runs `.ci/provision` (Debian packages for a missing command, every tool checked, the kit
and ORFS found; one line naming what is missing), then the README's two commands.
`.ci/tools` lists every program the code runs; `.gitignore` hides flow and extraction
output; files taken from elsewhere have their own folder."""
import os
import re
import subprocess
from pathlib import Path

from kitedge.tools import REPO

CI = REPO / ".ci"


def listed_tools() -> dict[str, str]:
    out = {}
    for line in (CI / "tools").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            cmd, where = line.split()
            out[cmd] = where
    return out


def called_tools() -> set[str]:
    """Programs the code starts: kitedge.tools.tool("x"), subprocess.run(["x", ...]) and
    the tools the block flow checks for."""
    found = set()
    for p in (REPO / "kitedge").rglob("*.py"):
        s = p.read_text()
        found |= set(re.findall(r'\btool\("([\w.-]+)"\)', s))
        found |= set(re.findall(r'subprocess\.\w+\(\[\s*"([\w.-]+)"', s))
        for m in re.finditer(r'for t in \(([^)]*)\):', s):
            found |= set(re.findall(r'"([\w.-]+)"', m.group(1)))
    return found


def test_ci_run_sets_up_its_environment():
    run = (CI / "run").read_text()
    assert "export RUSTUP_HOME=/root/.rustup" in run
    assert re.search(r"^HOME=\$\(mktemp -d\)$", run, re.M) and "export HOME" in run
    lines = [l for l in run.splitlines() if l and not l.startswith("#")]
    assert lines[-3:] == ["bash .ci/provision", "make", "make test"], lines


def test_every_tool_the_code_runs_is_listed():
    missing = called_tools() - set(listed_tools())
    assert not missing, f"tools the code runs that .ci/tools does not list: {sorted(missing)}"
    # the scan itself finds what it looks for (else an empty scan would pass)
    assert {"magic", "netgen", "ngspice", "openroad", "yosys", "make", "git"} <= called_tools()


def _provision(tmp_path, path: str, **env):
    e = {**os.environ, "PATH": path, **env}
    return subprocess.run(["bash", str(CI / "provision")], capture_output=True, text=True, env=e)


def _bin_without(tmp_path, drop: str) -> str:
    """A PATH holding every listed command but `drop` (and what the script itself uses)."""
    b = tmp_path / "bin"
    b.mkdir()
    import shutil
    for cmd in [*listed_tools(), "dirname"]:
        if cmd.startswith("/") or cmd == drop:
            continue
        exe = shutil.which(cmd)
        assert exe, cmd
        (b / cmd).symlink_to(exe)
    return str(b)


def test_provision_passes_here():
    cp = subprocess.run(["bash", str(CI / "provision")], capture_output=True, text=True)
    assert cp.returncode == 0 and cp.stderr == "", cp.stderr


def test_provision_names_a_missing_tool(tmp_path):
    cp = _provision(tmp_path, _bin_without(tmp_path, "magic"))
    err = cp.stderr.strip().splitlines()
    assert cp.returncode == 2 and len(err) == 1 and "'magic'" in err[0], cp.stderr


def test_provision_names_a_missing_kit(tmp_path):
    cp = _provision(tmp_path, os.environ["PATH"], PDK="nokit")
    err = cp.stderr.strip().splitlines()
    assert cp.returncode == 2 and len(err) == 1 and "holds no nokit folder" in err[0], cp.stderr


def test_provision_without_pdk_root(tmp_path):
    e = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    cp = subprocess.run(["bash", str(CI / "provision")], capture_output=True, text=True, env=e)
    assert cp.returncode == 2 and cp.stderr.strip().startswith("error: PDK_ROOT is not set"), cp.stderr


def test_gitignore_hides_flow_and_extraction_output():
    pats = set((REPO / ".gitignore").read_text().split())
    assert {"*.spef", "*.def", "*.log", "/build/"} <= pats


def test_taken_files_have_their_folder():
    assert (REPO / "tests" / "fixtures" / "README.md").is_file()
