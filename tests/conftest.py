"""Shared test set-up.

ngspice's OpenMP model evaluation uses every core by default; with pytest-xdist
running one session per core that oversubscribes the machine (one transient was
measured going from 0.1 s to 26 s), so every simulation runs single-threaded.
"""
import os

os.environ["OMP_NUM_THREADS"] = "1"

import pytest

# Modules whose tests share an expensive module-scoped fixture (an MC run, the ORFS
# block, a Liberty regeneration): all their tests go to one xdist worker
# (`--dist loadgroup`, pytest.ini), else every worker that gets one of them runs the
# fixture again, into the same build/ folder (measured: two MC sessions writing one
# ngspice.log, one sample lost).
SHARED_FIXTURE_MODULES = {"test_flow", "test_kit_xor", "test_lef", "test_liberty",
                          "test_pin_access", "test_razor_ext"}


def pytest_collection_modifyitems(items):
    for it in items:
        mod = it.module.__name__.rsplit(".", 1)[-1]
        if mod in SHARED_FIXTURE_MODULES:
            it.add_marker(pytest.mark.xdist_group(mod))
