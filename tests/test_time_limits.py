"""Facts, not seconds (issue 17, item 1): no test and no check decides by wall time.

A tool is bounded by the work it is given (samples, points, iterations), a tool that dies
is reported as such (kitedge.spice, kitedge.proc), and run times are figures in
reports/times.md (kitedge/timing.py), never limits. This scanner reads every Python file
of tests/ and kitedge/ (syntax tree), and the Makefile, Tcl, make-include, shell and ini
files there and at the top (text), and fails on any time limit that can decide a result:

  timeout-keyword     a `timeout=` (or any *timeout*) keyword argument
  timeout-parameter   a function parameter named *timeout*
  timeout-attribute   an attribute named *timeout* (pytest.mark.timeout, sock.settimeout)
  timer               threading.Timer / Timer(...)
  alarm               signal.alarm, setitimer, SIGALRM, ITIMER_*
  cpu-limit           resource.RLIMIT_CPU
  timeout-command     a `timeout` command or a `--timeout` option in a string
  positional-timeout  .wait(20), .join(5), .result(60), .communicate(30): a number as timeout
  clock-compare       a comparison with a clock reading (time.time(), perf_counter(), ...)
  duration-compare    a comparison of a duration-named value (elapsed, wall_s, seconds,
                      runtime, deadline, ...) with anything
  text-timeout / text-alarm / text-after / text-ulimit   the same in non-Python files

Recording elapsed seconds (t = time.time() - t0) is fine; comparing them is not.
Each kind has a damaged case in tests/cases/timelimits/ that must be flagged, and
clean.* there must pass. The scanner skips itself and those cases, by path.
"""
from __future__ import annotations

import ast
import re
from pathlib import Path

import pytest

from kitedge.tools import REPO

SELF = Path(__file__).resolve()
CASES = REPO / "tests" / "cases" / "timelimits"
TEXT_SUFFIXES = {".tcl", ".mk", ".sh", ".ini", ".cfg", ".toml", ".sdc"}
TEXT_NAMES = {"Makefile", "run"}        # .ci/run
TOP_FILES = [REPO / "Makefile", REPO / "pytest.ini", REPO / ".ci" / "run", REPO / ".ci" / "provision"]

CLOCKS = {"time", "perf_counter", "monotonic", "process_time", "thread_time", "time_ns",
          "perf_counter_ns", "monotonic_ns", "process_time_ns", "now", "utcnow", "today"}
DURATION = re.compile(r"(?i)(?:^|_)(?:seconds?|secs?|elapsed|wall|walltime|duration|runtime|"
                      r"minutes?|mins|hours?|deadline|budget|timeout|ttl)(?:_|$)|_s$|^dt$")
TIMEOUT = re.compile(r"(?i)timeout")
ALARMS = {"alarm", "setitimer", "SIGALRM", "ITIMER_REAL", "ITIMER_VIRTUAL", "ITIMER_PROF"}
WAITS = {"wait", "join", "result", "exception", "communicate", "wait_for", "as_completed"}
ORDER = (ast.Lt, ast.LtE, ast.Gt, ast.GtE)
SHELL_TIMEOUT = re.compile(r"--timeout|(?:^|[\s;&|(`])timeout\s+-?[\d-]")


def _name(node: ast.AST) -> str:
    if isinstance(node, ast.Name):
        return node.id
    if isinstance(node, ast.Attribute):
        return node.attr
    return ""


def _number(node: ast.AST) -> bool:
    if isinstance(node, ast.UnaryOp):
        node = node.operand
    return isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) \
        and not isinstance(node.value, bool)


def _clock_call(node: ast.AST) -> bool:
    return any(isinstance(n, ast.Call) and _name(n.func) in CLOCKS
               and (isinstance(n.func, ast.Attribute) or _name(n.func) != "time")
               for n in ast.walk(node))


def _duration_named(node: ast.AST) -> bool:
    for n in ast.walk(node):
        if isinstance(n, (ast.Name, ast.Attribute)) and DURATION.search(_name(n)):
            return True
        if isinstance(n, ast.Subscript) and isinstance(n.slice, ast.Constant) \
                and isinstance(n.slice.value, str) and DURATION.search(n.slice.value):
            return True
    return False


def scan_python(text: str) -> list[tuple[int, str]]:
    out: list[tuple[int, str]] = []
    for n in ast.walk(ast.parse(text)):
        line = getattr(n, "lineno", 0)
        if isinstance(n, ast.Call):
            out += [(line, "timeout-keyword") for k in n.keywords if k.arg and TIMEOUT.search(k.arg)]
            f = _name(n.func)
            if f == "Timer":
                out.append((line, "timer"))
            if f in WAITS and any(_number(a) for a in n.args):
                out.append((line, "positional-timeout"))
        elif isinstance(n, (ast.FunctionDef, ast.AsyncFunctionDef, ast.Lambda)):
            a = n.args
            for p in (*a.posonlyargs, *a.args, *a.kwonlyargs):
                if TIMEOUT.search(p.arg):
                    out.append((p.lineno, "timeout-parameter"))
        elif isinstance(n, ast.Attribute) and TIMEOUT.search(n.attr):
            out.append((line, "timeout-attribute"))
        elif isinstance(n, (ast.Attribute, ast.Name)) and _name(n) in ALARMS:
            out.append((line, "alarm"))
        elif isinstance(n, (ast.Attribute, ast.Name)) and _name(n) == "RLIMIT_CPU":
            out.append((line, "cpu-limit"))
        elif isinstance(n, ast.ImportFrom):
            for a in n.names:
                if a.name in ALARMS | {"Timer", "RLIMIT_CPU"}:
                    out.append((line, "timer" if a.name == "Timer" else
                                "cpu-limit" if a.name == "RLIMIT_CPU" else "alarm"))
        elif isinstance(n, ast.Constant) and isinstance(n.value, str):
            if n.value == "timeout" or SHELL_TIMEOUT.search(n.value):
                out.append((line, "timeout-command"))
        elif isinstance(n, ast.Compare) and any(isinstance(o, ORDER) for o in n.ops):
            sides = [n.left, *n.comparators]
            if any(_clock_call(s) for s in sides):
                out.append((line, "clock-compare"))
            elif any(_duration_named(s) for s in sides):
                out.append((line, "duration-compare"))
    return sorted(set(out))


TEXT_RULES = [(re.compile(r"(?i)\btimeout\b"), "text-timeout"),
              (re.compile(r"\balarm\b|\b(?:SIG)?ALRM\b|setitimer"), "text-alarm"),
              (re.compile(r"\bafter\s+\d"), "text-after"),              # Tcl watchdog
              (re.compile(r"\bulimit\s+(?:-\w*)?t"), "text-ulimit")]


def scan_text(text: str, ini: bool = False) -> list[tuple[int, str]]:
    out = []
    for i, line in enumerate(text.splitlines(), 1):
        code = re.sub(r"(?:^|\s)#.*$", "", line)                # comments (make, sh, Tcl, ini)
        if ini:
            code = re.sub(r"^\s*;.*$", "", code)
        out += [(i, what) for rx, what in TEXT_RULES if rx.search(code)]
    return out


def scan(path: Path) -> list[tuple[int, str]]:
    text = path.read_text()
    if path.suffix == ".py":
        return scan_python(text)
    return scan_text(text, ini=path.suffix in (".ini", ".cfg", ".toml"))


def project_files() -> list[Path]:
    files = []
    for top in (REPO / "tests", REPO / "kitedge"):
        for p in sorted(top.rglob("*")):
            if not p.is_file() or "__pycache__" in p.parts:
                continue
            if p.resolve() == SELF or CASES in p.parents:
                continue
            if p.suffix == ".py" or p.suffix in TEXT_SUFFIXES or p.name in TEXT_NAMES:
                files.append(p)
    return files + [p for p in TOP_FILES if p.exists()]


def test_no_time_limit_decides_a_result():
    files = project_files()
    assert len([p for p in files if p.suffix == ".py"]) > 80
    assert REPO / "Makefile" in files and any(p.suffix == ".tcl" for p in files)
    found = [f"{p.relative_to(REPO)}:{line}: {what}" for p in files for line, what in scan(p)]
    assert not found, "time limits that decide a result (issue 17: facts, not seconds):\n" + "\n".join(found)


# one damaged case per kind: file -> the kind it must be flagged as
DAMAGED = {
    "timeout_keyword.py": "timeout-keyword",
    "timeout_parameter.py": "timeout-parameter",
    "pytest_mark_timeout.py": "timeout-attribute",
    "socket_settimeout.py": "timeout-attribute",
    "threading_timer.py": "timer",
    "timer_imported.py": "timer",
    "signal_alarm.py": "alarm",
    "signal_setitimer.py": "alarm",
    "sigalrm_handler.py": "alarm",
    "rlimit_cpu.py": "cpu-limit",
    "pytest_cli_timeout.py": "timeout-command",
    "shell_timeout_command.py": "timeout-command",
    "popen_wait_20.py": "positional-timeout",
    "future_result_60.py": "positional-timeout",
    "assert_elapsed.py": "duration-compare",
    "if_wall_seconds.py": "duration-compare",
    "if_clock.py": "clock-compare",
    "while_deadline.py": "clock-compare",
    "timeout.mk": "text-timeout",
    "pytest_timeout.ini": "text-timeout",
    "watchdog.tcl": "text-after",
    "alarm.sh": "text-alarm",
    "ulimit_cpu.sh": "text-ulimit",
}
CLEAN = ["clean.py", "clean.mk", "clean.tcl"]


def test_every_case_is_known():
    assert sorted(p.name for p in CASES.iterdir()) == sorted([*DAMAGED, *CLEAN])


@pytest.mark.parametrize("case", sorted(DAMAGED))
def test_damaged_case_is_flagged(case):
    found = scan(CASES / case)
    assert DAMAGED[case] in {what for _, what in found}, found


@pytest.mark.parametrize("case", CLEAN)
def test_clean_case_passes(case):
    assert scan(CASES / case) == []


def test_scanner_skips_only_itself_and_its_cases():
    files = project_files()
    assert SELF not in files and not any(CASES in p.parents for p in files)
    assert REPO / "tests" / "test_flow.py" in files and REPO / "kitedge" / "spice.py" in files
