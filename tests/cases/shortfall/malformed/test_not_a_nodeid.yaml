# expect: 'test' must be a pytest node id
rows:
  - {id: a-figure, goal: g, measured: m, command: c, asked: issue 99, test: test_something}
