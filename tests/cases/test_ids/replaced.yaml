# Tests of tests/cases/test_ids/a973fbe.txt no longer collected, each with the test(s) that
# now check the same thing and why it moved: {old id: {by: [new ids], why: "..."}}.
# (Empty when every test of that suite is still collected under its own id.)
tests/test_razor_seu.py::test_seu_levels_from_transfer_curve[tt_025C_1v80]:
  by:
  - tests/test_razor_seu.py::test_seu_levels_from_transfer_curve[tt_mm_025C_1v80]
  why: 'the soft-error bench runs at razor_mc''s Monte Carlo conditions with mismatch samples: the same
    check, at the Monte Carlo condition of the same process corner (with mismatch), temperature and supply,
    and at the four other conditions'
tests/test_razor_seu.py::test_seu_levels_from_transfer_curve[ss_100C_1v60]:
  by:
  - tests/test_razor_seu.py::test_seu_levels_from_transfer_curve[ss_mm_100C_1v60]
  why: 'the soft-error bench runs at razor_mc''s Monte Carlo conditions with mismatch samples: the same
    check, at the Monte Carlo condition of the same process corner (with mismatch), temperature and supply,
    and at the four other conditions'
tests/test_razor_seu.py::test_seu_wrong_levels_caught[tt_025C_1v80]:
  by:
  - tests/test_razor_seu.py::test_seu_wrong_levels_caught[tt_mm_025C_1v80]
  why: 'the soft-error bench runs at razor_mc''s Monte Carlo conditions with mismatch samples: the same
    check, at the Monte Carlo condition of the same process corner (with mismatch), temperature and supply,
    and at the four other conditions'
tests/test_razor_seu.py::test_seu_wrong_levels_caught[ss_100C_1v60]:
  by:
  - tests/test_razor_seu.py::test_seu_wrong_levels_caught[ss_mm_100C_1v60]
  why: 'the soft-error bench runs at razor_mc''s Monte Carlo conditions with mismatch samples: the same
    check, at the Monte Carlo condition of the same process corner (with mismatch), temperature and supply,
    and at the four other conditions'
tests/test_razor_seu.py::test_seu_reenable_is_the_monte_carlos_dc90[tt_025C_1v80]:
  by:
  - tests/test_razor_seu.py::test_seu_reenable_is_the_monte_carlos_dc90[tt_mm_025C_1v80]
  why: 'the soft-error bench runs at razor_mc''s Monte Carlo conditions with mismatch samples: the same
    check, at the Monte Carlo condition of the same process corner (with mismatch), temperature and supply,
    and at the four other conditions'
tests/test_razor_seu.py::test_seu_reenable_is_the_monte_carlos_dc90[ss_100C_1v60]:
  by:
  - tests/test_razor_seu.py::test_seu_reenable_is_the_monte_carlos_dc90[ss_mm_100C_1v60]
  why: 'the soft-error bench runs at razor_mc''s Monte Carlo conditions with mismatch samples: the same
    check, at the Monte Carlo condition of the same process corner (with mismatch), temperature and supply,
    and at the four other conditions'
tests/test_razor_seu.py::test_seu_times_from_measured_reenable[tt_025C_1v80]:
  by:
  - tests/test_razor_seu.py::test_seu_times_from_measured_reenable[tt_mm_025C_1v80]
  why: 'the soft-error bench runs at razor_mc''s Monte Carlo conditions with mismatch samples: the same
    check, at the Monte Carlo condition of the same process corner (with mismatch), temperature and supply,
    and at the four other conditions'
tests/test_razor_seu.py::test_seu_times_from_measured_reenable[ss_100C_1v60]:
  by:
  - tests/test_razor_seu.py::test_seu_times_from_measured_reenable[ss_mm_100C_1v60]
  why: 'the soft-error bench runs at razor_mc''s Monte Carlo conditions with mismatch samples: the same
    check, at the Monte Carlo condition of the same process corner (with mismatch), temperature and supply,
    and at the four other conditions'
tests/test_razor_seu.py::test_seu_sensitivity_table_complete[tt_025C_1v80]:
  by:
  - tests/test_razor_seu.py::test_seu_sensitivity_table_complete[tt_mm_025C_1v80]
  why: 'the soft-error bench runs at razor_mc''s Monte Carlo conditions with mismatch samples: the same
    check, at the Monte Carlo condition of the same process corner (with mismatch), temperature and supply,
    and at the four other conditions'
tests/test_razor_seu.py::test_seu_sensitivity_table_complete[ss_100C_1v60]:
  by:
  - tests/test_razor_seu.py::test_seu_sensitivity_table_complete[ss_mm_100C_1v60]
  why: 'the soft-error bench runs at razor_mc''s Monte Carlo conditions with mismatch samples: the same
    check, at the Monte Carlo condition of the same process corner (with mismatch), temperature and supply,
    and at the four other conditions'
tests/test_razor_seu.py::test_seu_sweep_complete_and_detects:
  by:
  - tests/test_razor_seu.py::test_seu_sweep_complete
  - tests/test_razor_seu.py::test_seu_opaque_flips_detected
  why: 'split in two: the completeness and 2 fC checks pass on the cell with the metastability detector;
    the opaque-latch flips flagged (unchanged assertion) fails there (a 20 fC flip recovers unflagged)
    and is a listed miss of row seu-sensitivity'
