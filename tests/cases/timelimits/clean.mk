# Clean case (tests/test_time_limits.py): every run timed as a figure, none limited.
# (a comment may say timeout: it decides nothing)
TIMED = $(PY) -m kitedge.timing run $@ --
block:
	$(TIMED) $(PY) -m kitedge.flow.block
