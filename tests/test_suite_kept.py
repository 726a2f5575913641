"""Issues 18 and 34: the suite got cheaper without losing a check. Every test id collected
at a973fbe (tests/cases/test_ids/a973fbe.txt, the suite before issue 18 reworked the
benches) and at 2e92f2b (2e92f2b.txt, the suite before issue 34 cut its cost) is still
collected, or tests/cases/test_ids/replaced.yaml names the collected test(s) that replace
it and why. The collection is pytest's own (--collect-only, one process, a
second or so)."""
from __future__ import annotations

import subprocess
import sys

import pytest
import yaml

from kitedge.tools import REPO

IDS = REPO / "tests" / "cases" / "test_ids"


BASELINES = {"a973fbe": 1177, "2e92f2b": 1250}     # commit -> test ids collected there


def baseline(commit: str = "a973fbe") -> list[str]:
    return [ln.strip() for ln in (IDS / f"{commit}.txt").read_text().splitlines()
            if ln.strip() and not ln.startswith("#")]


def replaced() -> dict:
    return yaml.safe_load((IDS / "replaced.yaml").read_text()) or {}


@pytest.fixture(scope="module")
def collected() -> set[str]:
    cp = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:xdist",
                         "-p", "no:cacheprovider", "-o", "addopts=", "tests"],
                        cwd=REPO, capture_output=True, text=True)
    ids = {ln.strip() for ln in cp.stdout.splitlines() if "::" in ln and not ln.startswith(" ")}
    assert cp.returncode == 0 and ids, cp.stdout[-2000:] + cp.stderr[-2000:]
    return ids


def missing(base: list[str], now: set[str], repl: dict) -> list[str]:
    """Baseline ids neither collected now nor replaced by collected tests (with a reason)."""
    out = []
    for t in base:
        if t in now:
            continue
        r = repl.get(t) or {}
        by = r.get("by") or []
        if not (by and r.get("why") and all(b in now for b in by)):
            out.append(t)
    return out


def test_baseline_is_the_suite_of_a973fbe():
    base = baseline()
    assert len(base) == len(set(base)) == BASELINES["a973fbe"]


def test_baseline_is_the_suite_of_2e92f2b():
    base = baseline("2e92f2b")
    assert len(base) == len(set(base)) == BASELINES["2e92f2b"]


def _gone(collected, commit):
    gone = missing(baseline(commit), collected, replaced())
    assert not gone, f"{len(gone)} test(s) of the {commit} suite gone without a replacement: {gone[:10]}"
    assert not set(replaced()) & collected, "replaced.yaml names a test that is still collected"


def test_no_test_removed_without_replacement(collected):
    _gone(collected, "a973fbe")


def test_no_test_of_2e92f2b_removed_without_replacement(collected):
    _gone(collected, "2e92f2b")


def test_damaged_removed_test_is_caught(collected):
    """A test dropped from the collection, and one 'replaced' by a test that does not exist
    or without a reason, are each reported."""
    base, repl = baseline(), replaced()         # the committed replacements stand
    victim = next(t for t in base[len(base) // 2:] if t in collected)
    assert missing(base, collected - {victim}, repl) == [victim]
    assert missing(base, collected - {victim}, {**repl, victim: {"by": ["tests/nokit.py::test_x"], "why": "w"}}) == [victim]
    assert missing(base, collected - {victim}, {**repl, victim: {"by": [base[0]]}}) == [victim]
    assert missing(base, collected - {victim}, {**repl, victim: {"by": [base[0]], "why": "same check"}}) == []
