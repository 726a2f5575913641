"""Kitedge cell characterization: ngspice benches behind kitedge.views.liberty.

    spec.py     what each cell is (pins, function, kind, drive, table axes)
    ngspice.py  one long-lived ngspice session per (cell, corner), driven over a pipe
                (model load ~4 s once; every point afterwards is `alter` + `tran`)
    netlist.py  which netlist to simulate: Magic-extracted with parasitics when the cell
                has a layout (kitedge.cells.CELLS), else the hand schematic
    comb.py     combinational / tie / leakage benches
    seq.py      latch and flip-flop benches (edge->Q, D->Q, setup/hold by bisection)
"""
