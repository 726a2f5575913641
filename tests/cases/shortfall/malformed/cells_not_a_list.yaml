# expect: 'cells' must be a non-empty list
rows:
  - {id: a-cell, goal: g, measured: m, command: c, asked: issue 99, cells: DFFR}
