# Damaged case (tests/test_time_limits.py): a make recipe under the timeout command.
block:
	timeout 1800 $(PY) -m kitedge.flow.block
