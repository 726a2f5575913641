"""Damaged case (tests/test_time_limits.py): a CPU-time limit on the tools this process starts."""
import resource

resource.setrlimit(resource.RLIMIT_CPU, (600, 600))
