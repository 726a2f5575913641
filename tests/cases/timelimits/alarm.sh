#!/bin/sh
# Damaged case (tests/test_time_limits.py): a shell trap on SIGALRM that fails the run.
trap 'echo too slow; exit 1' ALRM
( sleep 600; kill -s ALRM $$ ) &
ngspice -b deck.sp
