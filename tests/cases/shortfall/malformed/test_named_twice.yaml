# expect: is named by both 'one' and 'two'
rows:
  - {id: one, goal: g, measured: m, command: c, asked: issue 99, test: tests/test_x.py::test_y}
  - {id: two, goal: g, measured: m, command: c, asked: issue 99, test: tests/test_x.py::test_y}
