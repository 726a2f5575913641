# expect: must be a mapping with 'rows'
- {id: a-figure, goal: g, measured: m, command: c, asked: issue 99}
