Damaged and sample inputs of the shortfall mechanism (tests/test_shortfall.py):

- `malformed/*.yaml`: lists the loader must refuse, each naming its entry (first line of each
  file: the message expected).
- `session/`: a pytest session run inside a temporary folder with a copy of tests/conftest.py
  (`case_tests.py` is copied there as `tests/test_case.py`; it is not named test_* here so that
  the project's own session does not collect it), and the lists it runs against.
- `uses_skip.py`: every forbidden way to skip or expect a failure, once; the scan in
  tests/test_shortfall.py must find exactly these and nothing else in tests/ or kitedge/.
- `malformed/` also holds lists whose `cells`, `corners` or `rules` are malformed (not a list,
  a name of the wrong form, a name twice, one name in two entries, `rules` in a met entry).
- `asked/`: the gates of what is asked and not built (tests/test_asked.py,
  `kitedge.shortfall.gaps`), on inputs of their own: `lib/` (a LEF reduced to two MACROs and a
  Liberty file reduced to its name), `rules.yaml` (a rule table of three entries: one Magic
  confirms, one only sky130A_mr.drc, one only sky130A.lydrc), `good/` (an asked file and a list
  that pass every gate) and `gaps/` (copies of one of the two, each damaged once: first line the
  one fault the gates must report; `<case>.list.yaml` replaces the list, `<case>.asked.yaml` the
  asked file). `rules_report_missing.md`: a rules report that leaves out one of the table's
  entries Magic does not confirm.
- `asked_malformed/*.yaml`: asked files the loader must refuse (first line: the message expected).
