# the list the session case runs against (see case_tests.py)
rows:
  - {id: figure-not-met, goal: g <= 1.3, measured: "1.66", command: c, asked: issue 99,
     test: tests/test_case.py::test_figure_not_met}
  - {id: figure-now-met, goal: g <= 1.3, measured: "1.66", command: c, asked: issue 99,
     test: tests/test_case.py::test_figure_listed_but_passes}
  - {id: figure-broken-test, goal: g, measured: m, command: c, asked: issue 99,
     test: tests/test_case.py::test_figure_broken_test}
  - {id: figure-unmarked, goal: g, measured: m, command: c, asked: issue 99,
     test: tests/test_case.py::test_named_by_a_row_without_marker}
  - {id: figure-wrong-test, goal: g, measured: m, command: c, asked: issue 99,
     test: tests/test_case.py::test_plain_elsewhere}
  - {id: figure-no-test, goal: g, measured: "not yet measured: no bench", command: make bench, asked: issue 99}
met:
  - {id: figure-met-earlier, goal: g, met: commit abc, test: tests/test_case.py::test_figure_met_earlier_passes}
  - {id: figure-met-earlier-2, goal: g, met: commit abc, test: tests/test_case.py::test_figure_met_earlier_fails_again}
