"""Sign-off checks: Magic DRC/extraction, the kit KLayout deck, netgen LVS, ngspice."""
