"""Kitedge: an open SKY130 standard-cell library centred on Razor II flip-flops.

Folders: rules (the one rule table), template (the 12-track row), primitives
(FETs, taps, guard rings, via stacks), cells (generators), views (SPICE,
Verilog, LEF, Liberty), checks (DRC, LVS, simulation), flow (OpenROAD).
"""
