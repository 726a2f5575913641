# expect: unknown key(s) xfail
rows:
  - {id: a-figure, goal: g, measured: m, command: c, asked: issue 99, xfail: true}
