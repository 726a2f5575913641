# Sample asked names: every gate passes with good/list.yaml against ../lib and ../rules.yaml.
issues:
  91:
    title: a cell that exists, a cell that does not, and a style of them
    cells: [INV_X1, NEWCELL]
    styles: {sample style: [NEWCELL]}
  92:
    title: a corner that exists and one that does not
    corners: [tt_025C_1v80, ss_100C_1v60]
    conditions: [tt_mm 25 C 1.8 V]
  93:
    title: an issue naming only figures
