"""How the project's processes share the machine and their results (issue 34).

SLOTS. No test starts more simultaneous tool processes than its worker's share of the cores:
every ngspice run (kitedge.spice: batch and pipe sessions) and every other tool run
(kitedge.proc: Magic, netgen, KLayout, OpenROAD, OpenSTA, Icarus) holds one of the worker's
`slots()` while it runs, and waits for a free one otherwise. The share is

    KITEDGE_SLOTS when set, else JOBS (the Makefile's core count; the machine's when unset)
    divided by the pytest-xdist worker count (PYTEST_XDIST_WORKER_COUNT; 1 outside pytest),
    at least 1.

A slot is an flock on one of the files <BUILD>/slots/<i>: BUILD is the worker's own folder
(kitedge.tools.BUILD, build/pytest/<worker>/ under pytest), so every process the worker starts
(the Liberty regeneration's -j processes, a Monte Carlo's condition threads) queues on the
same slots, and another worker's never. The kernel drops the lock of a process that dies, so
a killed run never keeps its slot. Waiting is by count (a free slot), never by a clock.

ONCE. A result that several tests, the Liberty regeneration and the reports read (a Monte
Carlo session: the same extracted netlists, condition, seeds and samples give the same
figures) is computed once per run and read by every later caller: `once(key, compute)` runs
`compute()` in the caller's own run folder and files its JSON result under the key in the
run's shared store (KITEDGE_SHARED, default <BUILD>/shared; tests/conftest.py points every
worker of one pytest session at one store and empties it when the session starts, so every
`make test` computes each result afresh). The key is a digest of everything the result
depends on (kitedge.spice.deck_key: the deck text with every included file replaced by the
digest of its contents, the init file and the ngspice executable). A second caller of the
same key waits for the first (an flock on the key), then reads its record; a failed
computation files nothing (the next caller runs it again and fails the same way).
"""
from __future__ import annotations

import contextlib
import fcntl
import hashlib
import json
import os
import pickle
import threading
import time
from pathlib import Path

from .tools import BUILD

POLL_S = 0.05        # how often a waiting process tries the slots again (not a limit)


def slots() -> int:
    """The number of tool processes this worker may run at once."""
    v = os.environ.get("KITEDGE_SLOTS")
    if v:
        return max(1, int(v))
    jobs = int(os.environ.get("JOBS") or len(os.sched_getaffinity(0)))
    workers = int(os.environ.get("PYTEST_XDIST_WORKER_COUNT") or 1)
    return max(1, jobs // max(1, workers))


def slot_dir() -> Path:
    return Path(os.environ.get("KITEDGE_BUILD", BUILD)) / "slots"


_HELD = threading.local()


@contextlib.contextmanager
def slot():
    """Hold one of the worker's slots for the duration (re-entrant within a thread: a tool
    started while this thread already holds a slot runs in it)."""
    if getattr(_HELD, "depth", 0):
        _HELD.depth += 1
        try:
            yield
        finally:
            _HELD.depth -= 1
        return
    d = slot_dir()
    d.mkdir(parents=True, exist_ok=True)
    n = slots()
    fds = [os.open(d / str(i), os.O_RDWR | os.O_CREAT, 0o644) for i in range(n)]
    got = None
    try:
        while got is None:
            for fd in fds:
                try:
                    fcntl.flock(fd, fcntl.LOCK_EX | fcntl.LOCK_NB)
                except BlockingIOError:
                    continue
                got = fd
                break
            else:
                time.sleep(POLL_S)
        for fd in fds:
            if fd != got:
                os.close(fd)
        fds = [got]
        _HELD.depth = 1
        yield
    finally:
        _HELD.depth = 0
        for fd in fds:
            os.close(fd)          # closing the descriptor drops its lock


# ------------------------------------------------------------------ results computed once

def shared_dir() -> Path:
    return Path(os.environ.get("KITEDGE_SHARED") or Path(os.environ.get("KITEDGE_BUILD", BUILD)) / "shared")


def digest(*parts: str) -> str:
    h = hashlib.sha256()
    for p in parts:
        h.update(p.encode())
        h.update(b"\0")
    return h.hexdigest()


def once(key: str, compute, pickled: bool = False) -> tuple[object, bool]:
    """(record, reused): the record filed under `key` in this run's shared store, or
    compute() -> record filed there (JSON; pickled=True: any picklable object). reused:
    True when another caller computed it."""
    root = shared_dir()
    root.mkdir(parents=True, exist_ok=True)
    rec = root / f"{key}.{'pickle' if pickled else 'json'}"
    with open(root / f"{key}.lock", "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)          # a second caller waits for the first
        if rec.exists():
            return (pickle.loads(rec.read_bytes()) if pickled else json.loads(rec.read_text())), True
        out = compute()
        root.mkdir(parents=True, exist_ok=True)
        tmp = rec.with_name(f".{rec.name}.{os.getpid()}.{threading.get_ident()}")
        tmp.write_bytes(pickle.dumps(out) if pickled else json.dumps(out).encode())
        os.replace(tmp, rec)
        return out, False


_SOURCES: list[str] = []


def generator_digest() -> str:
    """Digest of every file a cell's layout is generated from (the rule table, the template,
    the primitives and the cell generators, the hand schematics the static CMOS generator
    reads, the Verilog models whose port order the pin texts carry): a result keyed with it is stale as soon as any of them changes."""
    if not _SOURCES:
        from .tools import REPO
        files = sorted(p for d in ("kitedge/rules", "kitedge/template", "kitedge/primitives",
                                   "kitedge/cells", "schematics", "verilog")
                       for p in (REPO / d).rglob("*") if p.is_file() and p.suffix in (".py", ".yaml", ".spice", ".v"))
        other = os.environ.get("KITEDGE_RULES")      # a rule table given in place of ours
        _SOURCES.append(digest(*(f"{p.relative_to(REPO)}\n{p.read_text()}" for p in files),
                               Path(other).read_text() if other and Path(other).is_file() else str(other)))
    return _SOURCES[0]
