# expect: id must be lower-case words joined by '-'
rows:
  - {id: Bad_ID, goal: g, measured: m, command: c, asked: issue 99}
