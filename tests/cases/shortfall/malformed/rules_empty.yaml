# expect: 'rules' must be a non-empty list
rows:
  - {id: a-rule, goal: g, measured: m, command: c, asked: issue 99, rules: []}
