"""FILL1/2/4: frame only, no devices (CORE SPACER)."""
from ..template import frame


def build(layout, name, n_sites):
    return frame(layout, name, n_sites)
