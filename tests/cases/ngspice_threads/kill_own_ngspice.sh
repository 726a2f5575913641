#!/bin/sh
# Damaged case of tests/test_ngspice_threads.py::test_a_killed_run_is_reported: run from a
# deck's `shell` command, SIGKILL the nearest ancestor process named ngspice (no clock).
p=$PPID
while [ "$p" -gt 1 ] && [ "$(cat /proc/$p/comm)" != ngspice ]; do
    p=$(cut -d' ' -f4 /proc/$p/stat)
done
[ "$p" -gt 1 ] && kill -KILL "$p"
