#!/bin/sh
# Damaged case (tests/test_time_limits.py): a CPU-seconds limit on ngspice.
ulimit -t 600
ngspice -b deck.sp
