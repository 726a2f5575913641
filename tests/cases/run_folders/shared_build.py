# Damaged case for tests/test_run_folders.py: a module that writes under the repository's
# build/ folder itself instead of through kitedge.tools.BUILD (the worker's run folder).
from kitedge.tools import REPO

WORK = REPO / "build" / "signoff"
