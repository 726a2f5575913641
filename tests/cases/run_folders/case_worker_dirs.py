"""Run by tests/test_run_folders.py as its own pytest session with two xdist workers:
each test writes the run folder its worker was given (kitedge.tools.BUILD) into the
record named by KITEDGE_RECORD, one line per test."""
import os

import pytest

from kitedge.tools import BUILD


@pytest.mark.parametrize("i", range(8))
def test_record_build_folder(i):
    with open(os.environ["KITEDGE_RECORD"], "a") as f:
        f.write(f"{os.environ.get('PYTEST_XDIST_WORKER', 'main')} {BUILD}\n")
