# expect: 'cells' names DFFR twice
rows:
  - {id: a-cell, goal: g, measured: m, command: c, asked: issue 99, cells: [DFFR, EDFF, DFFR]}
