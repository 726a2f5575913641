"""Every ngspice run of the project starts here, on one thread.

ngspice-45 evaluates its BSIM4 devices on 2 OpenMP threads and ignores OMP_NUM_THREADS;
only `set num_threads=1` in the deck or in `.spiceinit` makes it run one. Under
`pytest -n` or `make -j` the second thread only oversubscribes the cores. This module

* writes the run folder's `.spiceinit`: the kit's `libs.tech/combined/spinit` plus
  `set num_threads=1` (write_spiceinit);
* launches ngspice there: batch (`ngspice -b deck`, batch()) or pipe (`ngspice -p deck`,
  the characterization session, Pipe);
* while the process runs, reads its thread count from /proc/<pid>/stat (a polling
  thread, _Watch) and keeps the peak in the run's record (Run.peak_threads; the last run
  of each folder in RUNS), so a test reads the fact (tests/test_ngspice_threads.py);
* reports a dead ngspice as such: killed by a signal -> SpiceDied (always, in batch);
  a non-zero exit -> SpiceDied where the caller needs the results (check=True);
* gives every deck its model library: `lib_line(section)`, the kit's `.lib <section>` of
  libs.tech/combined/sky130.lib.spice with its FET model file cut down to the FETs the
  library uses (models(), below).

Nothing here limits a run by the clock: a run is bounded by the work its deck asks for.
Elapsed and CPU seconds are recorded as figures, never compared. No other module of
kitedge names the ngspice executable or the kit's spinit (tests/test_ngspice_threads.py).
"""
from __future__ import annotations

import contextlib
import functools
import os
import re
import subprocess
import threading
import time
from dataclasses import dataclass
from pathlib import Path

from . import share
from .tools import BUILD, ToolError, exit_text, pdk, pdk_dir, pdk_file, tool

THREADS = 1
KIT_SPINIT = "libs.tech/combined/spinit"
KIT_LIB = "libs.tech/combined/sky130.lib.spice"
KIT_FET_MODELS = "continuous/models_fet.spice"      # as the kit's .lib sections include it
# The FETs any bench instantiates: the brief's three (our cells, their extractions) are
# also all the kit's sky130_fd_sc_hd netlists use from the FET model file (their
# special_nfet_01v8 comes from the section's corners/ files, which stay whole).
FETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")
LOG, ERR = "ngspice.log", "ngspice.err"       # batch: standard output, standard error


class SpiceDied(ToolError):
    """ngspice killed by a signal, or ended with a non-zero exit where results were due."""


def spiceinit_text(threads: int | None = THREADS) -> str:
    """The kit's spinit, then `set num_threads=<threads>` (None: leave ngspice's default
    of 2 threads: only the damaged case of tests/test_ngspice_threads.py asks for that)."""
    text = pdk_file(KIT_SPINIT).read_text()
    if threads is not None:
        text = (text.rstrip("\n") + "\n* kitedge/spice.py: one thread per run (ngspice-45 runs 2 "
                "OpenMP threads and ignores OMP_NUM_THREADS)\n" + f"set num_threads={threads}\n")
    return text


def write_spiceinit(work: Path, threads: int | None = THREADS) -> Path:
    p = Path(work) / ".spiceinit"
    p.write_text(spiceinit_text(threads))
    return p



# ------------------------------------------------------------------ model library
# The kit's FET model file holds the models of every FET of the process (2 MB: the 20 V,
# 10 V, 5 V, ESD, lvt, ... devices); ngspice parses all of it in every run, 3.5 of the 4 CPU
# seconds it takes to start a bench (measured: a one-transistor deck at tt). models()
# writes, once per build folder, the kit's own `.lib <section>` with that one include
# replaced by a copy holding only the FETS subckts, verbatim; every other file of the
# section (parameters, global switches, mismatch, diodes, resistors, corners/) is included
# from the kit as it stands. The same parameters reach the same model cards, so a bench
# gives the same figures to the last printed digit, mismatch draws included
# (tests/test_models.py); a deck that instantiates any other FET stops with ngspice's
# unknown-subcircuit error, never with other figures.

class ModelError(ToolError):
    """A section the kit's library does not have, or a library not laid out as expected."""


def _fet_models(src: Path, keep: tuple[str, ...]) -> str:
    out, inside = [], None
    for ln in src.read_text().splitlines():
        tok = ln.split()
        if tok and tok[0].lower() == ".subckt":
            inside = tok[1] if len(tok) > 1 else ""
        if inside is None or inside in keep:
            out.append(ln)
        if tok and tok[0].lower() == ".ends":
            inside = None
    missing = [f for f in keep if not any(re.match(rf"\.subckt\s+{f}\s", ln, re.I) for ln in out)]
    if missing:
        raise ModelError(f"{src} defines no subckt {', '.join(missing)}")
    return "\n".join(out) + "\n"


_MODELS: dict[tuple[str, str], Path] = {}
_FET_FILES: set[Path] = set()          # written by this process (a stale one is rewritten)
_LOCK = threading.Lock()               # benches of one process start ngspice from threads


def _write(p: Path, text: str) -> None:
    """Whole or not at all: another process reading p never sees half a file."""
    tmp = p.with_name(f".{p.name}.{os.getpid()}")
    tmp.write_text(text)
    os.replace(tmp, p)


def models(section: str) -> Path:
    """The library file a deck names in `.lib <file> <section>` (lib_line): written whole
    before any thread of this process gets its name."""
    with _LOCK:
        return _models(section)


def _models(section: str) -> Path:
    key = (pdk(), section)
    if key in _MODELS and _MODELS[key].exists():
        return _MODELS[key]
    kit = pdk_file(KIT_LIB)
    m = re.search(rf"^\.lib\s+{re.escape(section)}\s*\n(.*?)^\.endl\s+{re.escape(section)}\s*$",
                  kit.read_text(), re.M | re.S)
    if not m:
        raise ModelError(f"no section '{section}' in the kit's {KIT_LIB}")
    body = m.group(1)
    if not re.search(rf"^\.include\s+{re.escape(KIT_FET_MODELS)}\s*$", body, re.M):
        raise ModelError(f"section '{section}' of {kit} does not include {KIT_FET_MODELS}")
    out = BUILD / "models" / pdk()
    out.mkdir(parents=True, exist_ok=True)
    fet = out / "models_fet.spice"
    if fet not in _FET_FILES:
        _write(fet, f"* {KIT_FET_MODELS} of {pdk()}, only: {' '.join(FETS)} (kitedge/spice.py)\n"
               + _fet_models(kit.parent / KIT_FET_MODELS, FETS))
        _FET_FILES.add(fet)
    base = kit.parent
    body = re.sub(r"^(\.include\s+)(\S+)", lambda mm: mm.group(1) + (
        str(fet) if mm.group(2) == KIT_FET_MODELS else str(base / mm.group(2).strip('"'))),
        body, flags=re.M)
    lib = out / f"{section}.lib"
    _write(lib, f"* the kit's .lib {section} ({KIT_LIB}), FET models cut to {' '.join(FETS)}\n"
           f".lib {section}\n{body}.endl {section}\n")
    _MODELS[key] = lib
    return lib


def lib_line(section: str) -> str:
    """`.lib <model library> <section>`: the first line of every bench's models."""
    return f".lib {models(section)} {section}"


@dataclass
class Run:
    """One ngspice process: where, what, how it ended and the facts read while it ran."""
    work: Path
    deck: str
    mode: str                          # "batch" or "pipe"
    returncode: int | None = None      # None while a pipe session runs
    peak_threads: int = 0              # highest thread count read from /proc/<pid>/stat
    polls: int = 0                     # how many times it was read
    cpu_s: float | None = None         # user + system seconds of the process
    wall_s: float | None = None        # elapsed seconds (a figure, never a limit)
    started: float | None = None       # when the process started (epoch seconds; a record)
    stdout: str = ""
    stderr: str = ""
    reused: bool = False               # batch_once: the output of an earlier run of this deck

    @property
    def killed(self) -> bool:
        return self.returncode is not None and self.returncode < 0

    def describe(self) -> str:
        how = "still running" if self.returncode is None else exit_text(self.returncode)
        logs = f"; see {self.work / LOG} and {self.work / ERR}" if self.mode == "batch" else ""
        return f"ngspice ({self.mode}) {how} on deck {self.deck} in {self.work}{logs}"


RUNS: dict[str, Run] = {}             # resolved run folder -> its last ngspice run


class _Watch:
    """The peak thread count of a running process, read from /proc/<pid>/stat (field 20,
    num_threads) by a polling thread: every 2 ms for the first FAST_POLLS reads (about 10
    s: the model load and the first simulation of a run, where ngspice starts its OpenMP
    threads, which then live until it ends), every 20 ms after. The /proc file is held
    open, so a finished process ends the polling (its reads fail) and a reused pid is
    never read."""
    FAST, SLOW, FAST_POLLS = 0.002, 0.02, 5000

    def __init__(self, pid: int):
        self.peak = 0
        self.polls = 0
        self._stop = False
        try:
            self._fd: int | None = os.open(f"/proc/{pid}/stat", os.O_RDONLY)
        except OSError:
            self._fd = None
        self._read()
        self._thread = threading.Thread(target=self._loop, name=f"ngspice-threads-{pid}", daemon=True)
        self._thread.start()

    def _read(self) -> bool:
        if self._fd is None:
            return False
        try:
            s = os.pread(self._fd, 4096, 0)
            n = int(s[s.rindex(b")") + 2:].split()[17])
        except (OSError, ValueError, IndexError):
            return False
        self.peak = max(self.peak, n)
        self.polls += 1
        return True

    def _loop(self) -> None:
        while not self._stop and self._read():
            time.sleep(self.FAST if self.polls < self.FAST_POLLS else self.SLOW)

    def stop(self) -> None:
        self._stop = True
        self._thread.join()
        if self._fd is not None:
            os.close(self._fd)
            self._fd = None


def _env() -> dict[str, str]:
    # ngspice ignores OMP_NUM_THREADS (the .spiceinit line is what counts); set for any OpenMP
    # library. OMP_WAIT_POLICY=PASSIVE: a run with two OpenMP threads (only the damaged case of
    # tests/test_ngspice_threads.py) sleeps at its barriers instead of spinning: two such runs
    # on two busy cores took 352 s instead of 7 s (issue 34, measured)
    return {**os.environ, "OMP_NUM_THREADS": str(THREADS), "OMP_WAIT_POLICY": "PASSIVE"}


def batch(work: Path, deck: str, text: str | None = None, *, check: bool = False,
          threads: int | None = THREADS) -> Run:
    """`ngspice -b deck` in `work` (deck written from `text` when given), beside the
    .spiceinit of write_spiceinit. Standard output goes to work/ngspice.log, standard
    error to work/ngspice.err (one file would let ngspice's unbuffered notes cut a
    buffered line in two); both are in the returned Run. Raises SpiceDied when the
    process is killed by a signal, and (check=True) on a non-zero exit."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    write_spiceinit(work, threads)
    if text is not None:
        (work / deck).write_text(text)
    run = Run(work.resolve(), deck, "batch")
    exe = tool("ngspice")
    with share.slot(), open(work / LOG, "w") as log, open(work / ERR, "w") as err:
        t0 = run.started = time.time()
        p = subprocess.Popen([exe, "-b", deck], cwd=work, stdout=log, stderr=err, env=_env())
        watch = _Watch(p.pid)
        try:
            _, status, ru = os.wait4(p.pid, 0)
        except BaseException:
            p.kill()
            p.wait()
            raise
        finally:
            watch.stop()
        p.returncode = os.waitstatus_to_exitcode(status)
        run.wall_s = time.time() - t0           # the process's span, inside its slot
    run.returncode = p.returncode
    run.cpu_s = ru.ru_utime + ru.ru_stime
    run.peak_threads, run.polls = watch.peak, watch.polls
    run.stdout = (work / LOG).read_text()
    run.stderr = (work / ERR).read_text()
    RUNS[str(run.work)] = run
    if run.killed or (check and run.returncode):
        raise SpiceDied(run.describe())
    return run


class Pipe:
    """`ngspice -p deck` in `work`: commands on stdin, replies on stdout (standard error
    merged), line-buffered text. peak_threads is read live; close() ends the session
    without a clock: `quit`, end of input, then wait for the process."""

    def __init__(self, work: Path, deck: str, *, threads: int | None = THREADS):
        work = Path(work)
        work.mkdir(parents=True, exist_ok=True)
        write_spiceinit(work, threads)
        self.run = Run(work.resolve(), deck, "pipe")
        self._slot = contextlib.ExitStack()
        self._slot.enter_context(share.slot())        # held until the session ends (_finish)
        self._t0 = time.time()
        try:
            self.p = subprocess.Popen([tool("ngspice"), "-p", deck], cwd=work, env=_env(),
                                      stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                      stderr=subprocess.STDOUT, text=True, bufsize=1)
        except BaseException:
            self._slot.close()
            raise
        self._watch = _Watch(self.p.pid)
        self.stdin, self.stdout = self.p.stdin, self.p.stdout
        RUNS[str(self.run.work)] = self.run

    @property
    def peak_threads(self) -> int:
        return max(self._watch.peak, self.run.peak_threads)

    def _finish(self, rc: int) -> Run:
        if self.run.returncode is None:
            self._watch.stop()
            self.run.returncode = rc
            self.run.wall_s = time.time() - self._t0
            self.run.peak_threads, self.run.polls = self._watch.peak, self._watch.polls
            self._slot.close()
        return self.run

    def _reap(self) -> int:
        """Wait for the process (no clock); its CPU seconds go to the record."""
        if self.p.returncode is None:
            try:
                _, status, ru = os.wait4(self.p.pid, 0)
            except ChildProcessError:           # already reaped by Popen
                return self.p.wait()
            self.p.returncode = os.waitstatus_to_exitcode(status)
            self.run.cpu_s = ru.ru_utime + ru.ru_stime
        return self.p.returncode

    def ended(self) -> str:
        """After the session's output ended unasked: wait for the process and say how it
        ended (exit status or signal), naming the deck and the folder."""
        return self._finish(self._reap()).describe()

    def close(self) -> Run:
        if self.p.returncode is None:
            for step in (lambda: self.stdin.write("quit\n"), self.stdin.flush, self.stdin.close):
                try:
                    step()
                except (OSError, ValueError):      # already gone: the wait below says how
                    pass
            try:
                self.stdout.read()                 # what it prints while it quits
            except (OSError, ValueError):
                pass
        run = self._finish(self._reap())
        self.stdout.close()
        return run


# ------------------------------------------------------------------ one run per deck
# A batch deck whose text and included files are the same gives the same output: such a run
# is made once per test session and read by every later caller (kitedge.share.once), so a
# Monte Carlo session that a test, the Liberty regeneration and a report all ask for is
# simulated once.

_DIGESTS: dict[tuple[str, int, int], str] = {}
_INCL = re.compile(r"^(\s*\.(?:include|inc|lib)\s+)(\"?)([^\s\"]+)\2", re.I | re.M)


def _file_digest(p: Path, seen: tuple = ()) -> str:
    """Digest of a netlist file with every file it includes replaced by that file's digest
    (so the same contents give the same digest wherever they lie). Files of the kit are
    named by path (they do not change during a run)."""
    p = Path(p).resolve()
    st = p.stat()
    k = (str(p), st.st_mtime_ns, st.st_size)
    if k in _DIGESTS:
        return _DIGESTS[k]
    try:
        under_kit = p.is_relative_to(_kit_dir())
    except ToolError:
        under_kit = False
    if under_kit:
        d = share.digest("kit", str(p), str(st.st_size), str(st.st_mtime_ns))
    elif str(p) in seen:
        d = share.digest("cycle", p.name)
    else:
        d = share.digest("file", _normalized(p.read_text(errors="replace"), p.parent, (*seen, str(p))))
    _DIGESTS[k] = d
    return d


@functools.cache
def _kit_dir() -> Path:
    return pdk_dir().resolve()


def _normalized(text: str, where: Path, seen: tuple = ()) -> str:
    def sub(m):
        f = Path(m.group(3))
        f = f if f.is_absolute() else where / f
        return m.group(1) + (_file_digest(f, seen) if f.is_file() else m.group(3))
    return _INCL.sub(sub, text)


def deck_key(text: str, where: Path, threads: int | None = THREADS) -> str:
    """The digest of everything a batch run's output depends on: the deck with its included
    files' contents, the init file, and the ngspice executable."""
    exe = Path(tool("ngspice")).resolve()
    st = exe.stat()
    return share.digest("ngspice-batch", str(exe), str(st.st_size), str(st.st_mtime_ns),
                        spiceinit_text(threads), _normalized(text, Path(where)))


def batch_once(work: Path, deck: str, text: str) -> Run:
    """batch() of a deck that may already have run in this test session: the same deck key
    (deck_key) reads the first run's output (Run.reused, its cpu_s the first run's), else
    the deck runs here and its output is filed for the next caller. A run that failed
    (non-zero exit, killed) is never filed: it raises or returns as batch() does."""
    if re.search(r"^\s*(wrdata|write|wrs2p)\b", text, re.M | re.I):
        raise ValueError(f"{deck}: a deck that writes files is not filed by batch_once (only its "
                         "standard output would be)")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    fields = ("returncode", "peak_threads", "polls", "cpu_s", "wall_s", "started", "stdout", "stderr")
    failed: list[Run] = []

    def compute():
        r = batch(work, deck, text)
        if r.returncode != 0:
            failed.append(r)
            raise _NotFiled
        return {k: getattr(r, k) for k in fields}
    try:
        rec, reused = share.once(deck_key(text, work), compute)
    except _NotFiled:
        return failed[0]
    if not reused:
        return RUNS[str(work.resolve())]
    (work / deck).write_text(text)
    (work / LOG).write_text(rec["stdout"])
    (work / ERR).write_text(rec["stderr"])
    run = Run(work.resolve(), deck, "batch", reused=True, **{k: rec[k] for k in fields})
    RUNS[str(run.work)] = run
    return run


class _NotFiled(Exception):
    pass
