"""Issue 34: how the suite's processes share the machine and their results (kitedge/share.py).

* slots: a worker's share of the cores is JOBS / pytest workers (at least 1, KITEDGE_SLOTS
  when given); ngspice runs started at once from several threads of one worker never run more
  at a time than its slots (their run intervals, recorded by kitedge.spice, never overlap
  with one slot); the same check on runs that bypass the slots (a damaged copy of the
  launcher) finds the overlap;
* once: a batch deck run twice in one session is simulated once (the second caller reads
  the first's output); the key follows the contents of the included files, not their paths
  (the same netlist elsewhere is the same run, another netlist under the same name is not);
  a deck that writes files is refused (only its standard output would be kept); a failed
  run is never filed;
* the static CMOS generator's wiring search made once gives the wiring the search gives.
"""
from __future__ import annotations

import contextlib
import threading

import pytest

from kitedge import share, spice

DECK = """* share test: an RC step
.include {inc}
V1 a 0 PWL(0 0 1n 1)
X1 a b rc
.control
tran 10p 3n
meas tran t50 when v(b)=0.5 rise=1
echo "@T $&t50"
.endc
.end
"""
RC = ".subckt rc a b\nR1 a b {r}\nC1 b 0 1p\n.ends\n"


def _deck(tmp_path, name="inc.spice", r="1k"):
    inc = tmp_path / name
    inc.write_text(RC.format(r=r))
    return DECK.format(inc=inc)


def _t50(run) -> float:
    return float(next(ln for ln in run.stdout.splitlines() if ln.startswith("@T ")).split()[1])


@pytest.mark.parametrize("env, want", [({"JOBS": "2", "PYTEST_XDIST_WORKER_COUNT": "2"}, 1),
                                       ({"JOBS": "6", "PYTEST_XDIST_WORKER_COUNT": "2"}, 3),
                                       ({"JOBS": "2", "PYTEST_XDIST_WORKER_COUNT": "6"}, 1),
                                       ({"JOBS": "8", "PYTEST_XDIST_WORKER_COUNT": ""}, 8),
                                       ({"KITEDGE_SLOTS": "2", "JOBS": "8"}, 2)])
def test_slots_are_the_workers_share(monkeypatch, env, want):
    for k in ("KITEDGE_SLOTS", "JOBS", "PYTEST_XDIST_WORKER_COUNT"):
        monkeypatch.delenv(k, raising=False)
    for k, v in env.items():
        monkeypatch.setenv(k, v)
    assert share.slots() == want


def overlaps(spans: list[tuple[float, float]]) -> int:
    """The most intervals running at one instant."""
    ev = sorted([(a, 1) for a, _ in spans] + [(b, -1) for _, b in spans], key=lambda e: (e[0], e[1]))
    n = most = 0
    for _, d in ev:
        n += d
        most = max(most, n)
    return most


def _parallel(tmp_path, k: int) -> list[tuple[float, float]]:
    text = _deck(tmp_path)
    runs = [None] * k

    def go(i):
        runs[i] = spice.batch(tmp_path / f"run{i}", "d.sp", text)
    ts = [threading.Thread(target=go, args=(i,)) for i in range(k)]
    for t in ts:
        t.start()
    for t in ts:
        t.join()
    return [(r.started, r.started + r.wall_s) for r in runs]


def test_ngspice_runs_queue_within_the_slots(monkeypatch, tmp_path):
    monkeypatch.setenv("KITEDGE_SLOTS", "1")
    monkeypatch.setenv("KITEDGE_BUILD", str(tmp_path / "build"))
    assert overlaps(_parallel(tmp_path, 4)) == 1


def test_damaged_launcher_without_slots_is_caught(monkeypatch, tmp_path):
    """Damaged copy: the launcher with its slot taken out runs the four at once, and the same
    measure sees more than one at a time."""
    monkeypatch.setenv("KITEDGE_SLOTS", "1")
    monkeypatch.setenv("KITEDGE_BUILD", str(tmp_path / "build"))
    monkeypatch.setattr(share, "slot", contextlib.nullcontext)
    assert overlaps(_parallel(tmp_path, 4)) > 1


def test_overlaps_counts():
    assert overlaps([(0, 1), (1, 2), (2, 3)]) == 1
    assert overlaps([(0, 2), (1, 3)]) == 2 and overlaps([(0, 3), (1, 2), (1.5, 2.5)]) == 3


def test_once_runs_a_deck_once(monkeypatch, tmp_path):
    monkeypatch.setenv("KITEDGE_SHARED", str(tmp_path / "shared"))
    text = _deck(tmp_path)
    a = spice.batch_once(tmp_path / "a", "d.sp", text)
    b = spice.batch_once(tmp_path / "b", "d.sp", text)
    assert not a.reused and b.reused and a.stdout == b.stdout and b.cpu_s == a.cpu_s
    assert (tmp_path / "b" / spice.LOG).read_text() == a.stdout
    # the same netlist under another path is the same run; other contents under the same
    # name are not
    other_dir = tmp_path / "elsewhere"
    other_dir.mkdir()
    c = spice.batch_once(tmp_path / "c", "d.sp", _deck(other_dir))
    assert c.reused and _t50(c) == _t50(a)
    d = spice.batch_once(tmp_path / "d", "d.sp", _deck(other_dir, "inc2.spice", r="2k"))
    assert not d.reused and _t50(d) > 1.5 * _t50(a)


def test_once_refuses_a_deck_that_writes_files(monkeypatch, tmp_path):
    monkeypatch.setenv("KITEDGE_SHARED", str(tmp_path / "shared"))
    text = _deck(tmp_path).replace('echo "@T $&t50"', "wrdata out.txt v(b)")
    with pytest.raises(ValueError, match="writes files"):
        spice.batch_once(tmp_path / "w", "d.sp", text)


def test_once_never_files_a_failed_run(monkeypatch, tmp_path):
    monkeypatch.setenv("KITEDGE_SHARED", str(tmp_path / "shared"))
    text = _deck(tmp_path).replace("X1 a b rc", "X1 a b no_such_subckt")
    a = spice.batch_once(tmp_path / "a", "d.sp", text)
    b = spice.batch_once(tmp_path / "b", "d.sp", text)
    assert a.returncode != 0 and b.returncode != 0 and not b.reused
    assert not list((tmp_path / "shared").glob("*.json"))


def test_plan_once_is_the_search(monkeypatch, tmp_path):
    """The generator's wiring search made once (cmos.plan) gives what the search gives, and a
    second call reads the first's result."""
    import klayout.db as db
    from kitedge.cells import cmos
    monkeypatch.setenv("KITEDGE_SHARED", str(tmp_path / "shared"))
    seen = []
    orig = cmos.search

    def spy(*a, **k):
        out = orig(*a, **k)
        seen.append((a, out))
        return out
    monkeypatch.setattr(cmos, "search", spy)
    monkeypatch.setattr(cmos, "_PLANS", {})
    ly = db.Layout()
    ly.dbu = 0.001
    cmos.build(ly, "kitedge_AOI21", "B1 A1 A2")
    assert len(seen) == 1
    (needs, fr, rows, *_), got = seen[0]
    assert cmos.plan(needs, fr, rows) == got == orig(needs, fr, rows)
    assert len(seen) == 1                      # the second plan() read the first's result


def _tool_spans(tmp_path, k: int) -> list[tuple[float, float]]:
    """k tool runs started at once through kitedge.proc, each writing its own start and end."""
    from kitedge import proc
    ts = []
    for i in range(k):
        f = tmp_path / f"span{i}"
        ts.append(threading.Thread(target=proc.run, args=(
            ["bash", "-c", f"date +%s.%N > {f}; sleep 0.3; date +%s.%N >> {f}"], tmp_path)))
    for t in ts:
        t.start()
    for t in ts:
        t.join()
    return [tuple(float(x) for x in (tmp_path / f"span{i}").read_text().split()) for i in range(k)]


def test_tool_runs_queue_within_the_slots(monkeypatch, tmp_path):
    """Magic, netgen, KLayout, OpenROAD ... (kitedge.proc) hold a slot as ngspice does: three
    runs at once with two slots never run three at a time; the damaged launcher does."""
    monkeypatch.setenv("KITEDGE_SLOTS", "2")
    monkeypatch.setenv("KITEDGE_BUILD", str(tmp_path / "build"))
    assert overlaps(_tool_spans(tmp_path, 3)) == 2
    monkeypatch.setattr(share, "slot", contextlib.nullcontext)
    assert overlaps(_tool_spans(tmp_path, 3)) == 3
