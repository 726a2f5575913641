rows: []
met:
  - {id: figure-met-earlier, goal: g, met: commit abc, test: tests/test_case.py::test_figure_met_earlier_passes}
