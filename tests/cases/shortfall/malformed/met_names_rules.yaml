# expect: unknown key(s) rules
rows: []
met:
  - {id: a-rule, goal: g, met: confirmed, rules: [nsdm.width]}
