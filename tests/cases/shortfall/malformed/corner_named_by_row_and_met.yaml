# expect: corner ff_n40C_1v95 is named by both 'a-corner' and 'b-corner'
rows:
  - {id: a-corner, goal: g, measured: m, command: c, asked: issue 99, corners: [ff_n40C_1v95]}
met:
  - {id: b-corner, goal: g, met: built, corners: [ff_n40C_1v95]}
