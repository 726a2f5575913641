# expect: 'goal' must be a non-empty string
rows:
  - {id: a-figure, goal: "  ", measured: m, command: c, asked: issue 99}
