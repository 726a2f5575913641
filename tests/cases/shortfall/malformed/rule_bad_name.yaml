# expect: 'rules' entry 'NSD.1' is not a rule-table entry key
rows:
  - {id: a-rule, goal: g, measured: m, command: c, asked: issue 99, rules: [NSD.1]}
