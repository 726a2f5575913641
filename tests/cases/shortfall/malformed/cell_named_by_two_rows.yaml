# expect: cell DFFR is named by both 'a-cell' and 'b-cell'
rows:
  - {id: a-cell, goal: g, measured: m, command: c, asked: issue 99, cells: [DFFR]}
  - {id: b-cell, goal: g, measured: m, command: c, asked: issue 99, cells: [EDFF, DFFR]}
