"""One run folder per worker (issue 17, item 3).

tests/conftest.py gives every pytest worker its own build folder, build/pytest/<worker>/
(xdist's worker id; "main" without xdist), through KITEDGE_BUILD, before kitedge is
imported; kitedge.tools.BUILD, the Makefile, the ORFS platform and every tool a test
starts read it from there. So no two tests running at the same time write one folder.
Here: the folder is the worker's (in this session and in a session of two workers), and
no file of the project names the repository's build/ folder past that one variable.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

from kitedge.tools import BUILD, REPO

CASES = REPO / "tests" / "cases" / "run_folders"
# a path into the repository's build/ folder that bypasses kitedge.tools.BUILD / KITEDGE_BUILD
PY_SHARED = re.compile(r"""REPO\s*/\s*["']build["']|["']build/[\w.]""")
MK_SHARED = re.compile(r"\$\((?:KITEDGE_ROOT|CURDIR)\)/build\b")
# the only places that name it: the default of the variable itself, and the controller's
# record of test times (written once, by the xdist controller)
ALLOWED = {("kitedge/tools.py", 'BUILD = Path(os.environ.get("KITEDGE_BUILD", REPO / "build"))'),
           ("kitedge/flow/platform/config.mk", "KITEDGE_BUILD ?= $(KITEDGE_ROOT)/build"),
           ("Makefile", "KITEDGE_PYTEST_TIMES=$(CURDIR)/build/times/pytest.json $(TIMED) $(PY) -m pytest -n $(JOBS) tests")}


def _code(line: str) -> str:
    """The line without its comment (Python, Make, Tcl: '#')."""
    return line.split("#", 1)[0].strip()


def shared_paths(path: Path) -> list[str]:
    """Lines of one file that name the repository's build/ folder directly."""
    pat = MK_SHARED if path.suffix in (".mk", ".tcl") or path.name == "Makefile" else PY_SHARED
    rel = path.relative_to(REPO).as_posix() if path.is_relative_to(REPO) else path.name
    out, in_doc = [], False
    for line in path.read_text().splitlines():
        code = _code(line)
        if path.suffix == ".py" and '"""' in line:      # docstrings describe, they write nothing
            in_doc ^= line.count('"""') % 2 == 1
            continue
        if in_doc or not code or (rel, code) in ALLOWED:
            continue
        if pat.search(code):
            out.append(f"{rel}: {code}")
    return out


def project_files():
    for top in ("kitedge", "tests"):
        for p in sorted((REPO / top).rglob("*")):
            if (p.is_file() and p.suffix in (".py", ".mk", ".tcl") and CASES not in p.parents
                    and p != Path(__file__).resolve()):
                yield p
    yield REPO / "Makefile"


def test_this_worker_has_its_own_folder():
    worker = os.environ.get("PYTEST_XDIST_WORKER", "main")
    assert BUILD.name == worker and BUILD.parent.name == "pytest", BUILD
    assert os.environ["KITEDGE_BUILD"] == str(BUILD)


def test_two_workers_two_folders(tmp_path):
    """A session of two xdist workers: each test sees its own worker's folder, and the two
    folders differ."""
    rec = tmp_path / "record.txt"
    env = {**os.environ, "KITEDGE_RECORD": str(rec), "PYTHONPATH": str(REPO)}
    env.pop("PYTEST_XDIST_WORKER", None)
    env["KITEDGE_BUILD"] = str(tmp_path / "build")
    cp = subprocess.run([sys.executable, "-m", "pytest", "-q", "-n", "2", "-p", "no:cacheprovider",
                         str(CASES / "case_worker_dirs.py")], cwd=REPO, env=env, capture_output=True, text=True)
    assert cp.returncode == 0, cp.stdout[-3000:]
    seen = {}
    for line in rec.read_text().splitlines():
        w, b = line.split(" ", 1)
        seen.setdefault(w, set()).add(b)
    assert sorted(seen) == ["gw0", "gw1"], seen
    for w, b in seen.items():
        assert b == {str(tmp_path / "build" / "pytest" / w)}, (w, b)


def test_no_file_names_the_shared_build_folder():
    bad = [hit for p in project_files() for hit in shared_paths(p)]
    assert not bad, "paths into build/ that bypass the worker's run folder:\n" + "\n".join(bad)


def test_the_scan_catches_a_shared_folder():
    assert shared_paths(CASES / "shared_build.py") == [
        'tests/cases/run_folders/shared_build.py: WORK = REPO / "build" / "signoff"']
    assert len(shared_paths(CASES / "shared_build.mk")) == 1
