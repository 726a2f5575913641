"""Shared test set-up.

ngspice's OpenMP model evaluation runs 2 threads by default; with pytest-xdist running one
session per core that oversubscribes the machine (one transient was measured going from
0.1 s to 26 s), so every simulation runs single-threaded: kitedge/spice.py writes
`set num_threads=1` into every run's .spiceinit (ngspice-45 ignores OMP_NUM_THREADS, which
is set here for other OpenMP code).

The shortfall list (shortfall.yaml, kitedge/shortfall.py) is the only way a test may be
expected to fail: `@pytest.mark.shortfall("<row id>")`.
- row in `rows`: the test must fail by an assertion (shown as xfailed, naming the shortfall row);
  if it passes, it is reported FAILED until the row is moved to `met`; an error other
  than an assertion stays an error (a broken test is not a shortfall);
- row in `met`: the marker changes nothing, the test must pass;
- an id in neither section, two shortfall markers, or a marker that disagrees with the
  row's `test` field: the test fails at set-up naming the problem;
- a malformed list stops the session before any test runs.
The list is printed at the end of every session (also when it is empty).
"""
import os
import time
from pathlib import Path

os.environ["OMP_NUM_THREADS"] = "1"

# One run folder per worker: every test writes under build/pytest/<worker>/ (xdist's worker
# id, "main" without xdist), so no two tests running at the same time share a folder (two
# modules once extracted the same cell into one build/signoff/<cell>/ext at once). Set
# before kitedge is imported: kitedge.tools.BUILD and every tool the tests start (make,
# ORFS, Magic) read it from the environment.
# The xdist controller runs no test: pytest_configure gives it back the folder it was
# started with, so its workers (started after that) each add their own id to that folder.
# A pytest session that a test starts nests under that test's worker folder.
WORKER = os.environ.get("PYTEST_XDIST_WORKER", "main")
BUILD_GIVEN = os.environ.get("KITEDGE_BUILD")
os.environ["KITEDGE_BUILD"] = str(Path(BUILD_GIVEN or Path(__file__).resolve().parent.parent / "build")
                                  / "pytest" / WORKER)
# The session's shared store (kitedge.share.once): a result that several tests and the
# Liberty regeneration read (a Monte Carlo session of the same deck) is computed once per
# session, in the run folder of the worker that asks first, and filed here for the others.
# Emptied when the session starts (pytest_configure of the controller, or of the one process
# without xdist): every `make test` computes each result afresh.
SHARED = Path(BUILD_GIVEN or Path(__file__).resolve().parent.parent / "build") / "pytest" / "shared"
os.environ["KITEDGE_SHARED"] = str(SHARED)

import json  # noqa: E402

import pytest  # noqa: E402

from kitedge import shortfall  # noqa: E402
from kitedge.timing import cpu_seconds as _cpu  # noqa: E402

# Modules whose tests share an expensive module-scoped fixture (an MC run, the ORFS
# block, a Liberty regeneration): all their tests go to one xdist worker
# (`--dist loadgroup`, pytest.ini), else every worker that gets one of them runs the
# fixture again, into the same build/ folder (measured: two MC sessions writing one
# ngspice.log, one sample lost).
SHARED_FIXTURE_MODULES = {"test_flow", "test_kit_xor", "test_lef", "test_liberty",
                          "test_pin_access", "test_razor_ext"}

ROW = pytest.StashKey[str]()
PROBLEM = pytest.StashKey[str]()
CPU0 = pytest.StashKey[float]()


def pytest_configure(config):
    if not hasattr(config, "workerinput"):      # the session's first process: a fresh store
        import shutil
        shutil.rmtree(SHARED, ignore_errors=True)
    if not hasattr(config, "workerinput") and getattr(config.option, "numprocesses", None):
        if BUILD_GIVEN is None:                 # the xdist controller (see WORKER above)
            del os.environ["KITEDGE_BUILD"]
        else:
            os.environ["KITEDGE_BUILD"] = BUILD_GIVEN
    config.addinivalue_line("markers", "xdist_group(name): tests that share an expensive fixture, on "
                            "one xdist worker (--dist loadgroup)")
    config.addinivalue_line("markers", "shortfall(row_id): asserts a figure of the shortfall list "
                            "(shortfall.yaml); expected to fail while the row is open")
    try:
        config._kitedge_shortfall = shortfall.load()
    except shortfall.ShortfallError as e:
        raise pytest.UsageError(f"shortfall list: {e}") from None
    config._kitedge_t0 = time.time()
    config._kitedge_tests = {}
    config.pluginmanager.register(_Recorder(config), "kitedge-recorder")


def _base(nodeid: str) -> str:
    return nodeid.split("[", 1)[0]


def _check(item, sf: shortfall.Shortfall) -> tuple[str | None, str | None]:
    """(row id, problem) of one collected test."""
    marks = list(item.iter_markers("shortfall"))
    named_by = [e.id for e in (*sf.rows, *sf.met) if _base(item.nodeid) in e.tests or item.nodeid in e.tests]
    if not marks:
        if named_by:
            return None, (f"shortfall row '{named_by[0]}' names this test, but it has no "
                          f"@pytest.mark.shortfall('{named_by[0]}')")
        return None, None
    if len(marks) > 1:
        return None, "more than one shortfall marker"
    m = marks[0]
    if len(m.args) != 1 or m.kwargs or not isinstance(m.args[0], str):
        return None, "shortfall marker takes exactly one row id"
    rid = m.args[0]
    if rid not in sf.open_ids | sf.met_ids:
        return None, (f"unknown shortfall row id '{rid}' (not in {sf.path.name}; open: "
                      f"{', '.join(sorted(sf.open_ids)) or 'none'})")
    if named_by != [rid]:
        return None, (f"shortfall row '{rid}' does not name this test in its 'test' field "
                      f"({', '.join(sf.tests_of(rid)) or 'empty'})")
    return rid, None


# The costliest groups first (their CPU-seconds in reports/times.md): xdist hands a worker a
# whole group at a time, in collection order (pytest.ini: --no-loadscope-reorder), and the
# next one when it is nearly done, so the long ones start at once and the many short tests
# fill the workers around them (longest first: the two-core hour). LAST: the groups that
# read what the FIRST ones compute (test_liberty's checks over both regenerated corners), so
# that they find it done instead of waiting for it.
FIRST = ("test_flow", "liberty_regen_ss_100C_1v60", "liberty_regen_tt_025C_1v80",
         "test_razor_seu", "razor_tt_mm_025C_1v80", "razor_ss_mm_100C_1v60", "razor_energy",
         "razor_ss_mm_n40C_1v60", "razor_ff_mm_n40C_1v95", "razor_fs_mm_n40C_1v80",
         "razor_sf_mm_025C_1v80", "test_razor_ext")
LAST = ("test_liberty",)


def _group(item) -> str | None:
    m = item.get_closest_marker("xdist_group")
    return (m.args[0] if m.args else m.kwargs.get("name")) if m else None


def pytest_collection_modifyitems(config, items):
    sf = config._kitedge_shortfall
    for it in items:
        mod = it.module.__name__.rsplit(".", 1)[-1]
        # a test's own group (a Monte Carlo condition, a Liberty corner) wins over its module's
        if mod in SHARED_FIXTURE_MODULES and _group(it) is None:
            it.add_marker(pytest.mark.xdist_group(mod))
        rid, problem = _check(it, sf)
        if problem:
            it.stash[PROBLEM] = problem
        elif rid in sf.open_ids:
            it.stash[ROW] = rid
    rank = {g: i for i, g in enumerate(FIRST)}
    rank.update({g: len(FIRST) + 1 + i for i, g in enumerate(LAST)})
    items.sort(key=lambda it: rank.get(_group(it), len(FIRST)))      # stable: else as collected


# CPU seconds of each phase (setup, call, teardown) of each test, taken on the worker that
# runs it and sent with its report (user_properties travel with xdist's reports): what
# `make times` tables per capability and per cell-corner.
@pytest.hookimpl(tryfirst=True)
def pytest_runtest_call(item):
    item.stash[CPU0] = _cpu()


@pytest.hookimpl(tryfirst=True)
def pytest_runtest_teardown(item):
    item.stash[CPU0] = _cpu()


@pytest.hookimpl(tryfirst=True)
def pytest_runtest_setup(item):
    item.stash[CPU0] = _cpu()
    if PROBLEM in item.stash:
        pytest.fail(f"[shortfall] {item.stash[PROBLEM]}", pytrace=False)


@pytest.hookimpl(wrapper=True)
def pytest_runtest_makereport(item, call):
    rep = yield
    if CPU0 in item.stash:
        rep.user_properties.append(("cpu_s", round(_cpu() - item.stash[CPU0], 2)))
    rid = item.stash.get(ROW, None)
    if rid is None or rep.when != "call":
        return rep
    if rep.failed and call.excinfo is not None and call.excinfo.errisinstance(AssertionError):
        rep.outcome = "skipped"
        rep.wasxfail = f"shortfall row '{rid}': figure not yet met"
    elif rep.passed:
        rep.outcome = "failed"
        rep.longrepr = (f"[shortfall] {item.nodeid} passed while row '{rid}' is open in "
                        f"{item.config._kitedge_shortfall.path.name}: the figure is met; move the row "
                        "to 'met' (the test must then keep passing)")
    return rep


def _record(config, report):
    t = config._kitedge_tests.setdefault(report.nodeid, {"seconds": 0.0, "cpu_s": 0.0, "outcome": "passed"})
    t["seconds"] = round(t["seconds"] + report.duration, 2)
    t["cpu_s"] = round(t["cpu_s"] + dict(report.user_properties).get("cpu_s", 0.0), 2)
    # when it ran (epoch seconds): `make times` takes a capability's wall time from these
    t["start"] = round(min(t.get("start", report.start), report.start), 2)
    t["stop"] = round(max(t.get("stop", report.stop), report.stop), 2)
    if getattr(report, "wasxfail", None):      # a shortfall row's expected failure
        t["outcome"] = "xfailed"           # (shortfall marker)
    elif report.failed:
        t["outcome"] = "failed" if report.when == "call" else "error"


class _Recorder:
    """Per-test durations and outcomes as the reports arrive (on the xdist controller too)."""
    def __init__(self, config):
        self.config = config

    def pytest_runtest_logreport(self, report):
        _record(self.config, report)


def pytest_terminal_summary(terminalreporter, config):
    sf = config._kitedge_shortfall
    tr = terminalreporter
    tr.write_sep("=", "shortfall list")
    for line in shortfall.render(sf):
        tr.write_line(line)
    seen = {n: t["outcome"] for n, t in config._kitedge_tests.items()}
    for r in sf.rows:
        runs = [f"{n}: {o}" for n, o in seen.items() if _base(n) in r.tests or n in r.tests]
        if runs:
            tr.write_line(f"  this run, {r.id}: " + "; ".join(runs))
    _write_times(config)


def _write_times(config):
    """The per-test durations of this session for `make times` (only when the Makefile
    asks: KITEDGE_PYTEST_TIMES names the record)."""
    dest = os.environ.get("KITEDGE_PYTEST_TIMES")
    if not dest or hasattr(config, "workerinput"):
        return
    from kitedge.timing import git_commit
    rec = {"command": "pytest " + " ".join(config.invocation_params.args),
           "wall_s": round(time.time() - config._kitedge_t0, 1),
           "workers": getattr(config.option, "numprocesses", None) or 1,
           "started": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(config._kitedge_t0)),
           "commit": git_commit(), "tests": config._kitedge_tests}
    Path(dest).parent.mkdir(parents=True, exist_ok=True)
    Path(dest).write_text(json.dumps(rec, indent=1))
