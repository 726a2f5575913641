"""Shared test set-up.

ngspice's OpenMP model evaluation uses every core by default; with pytest-xdist
running one session per core that oversubscribes the machine (one transient was
measured going from 0.1 s to 26 s), so every simulation runs single-threaded.
"""
import os

os.environ["OMP_NUM_THREADS"] = "1"
