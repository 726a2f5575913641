Damaged and sample inputs of the shortfall mechanism (tests/test_shortfall.py):

- `malformed/*.yaml`: lists the loader must refuse, each naming its entry (first line of each
  file: the message expected).
- `session/`: a pytest session run inside a temporary folder with a copy of tests/conftest.py
  (`case_tests.py` is copied there as `tests/test_case.py`; it is not named test_* here so that
  the project's own session does not collect it), and the lists it runs against.
- `uses_skip.py`: every forbidden way to skip or expect a failure, once; the scan in
  tests/test_shortfall.py must find exactly these and nothing else in tests/ or kitedge/.
