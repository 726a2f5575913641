# expect: 'cells' entry 'kitedge_DFFR' is not a cell name as the issues write it
rows:
  - {id: a-cell, goal: g, measured: m, command: c, asked: issue 99, cells: [kitedge_DFFR]}
