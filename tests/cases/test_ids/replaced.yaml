# Tests of tests/cases/test_ids/a973fbe.txt no longer collected, each with the test(s) that
# now check the same thing and why it moved: {old id: {by: [new ids], why: "..."}}.
# Empty: every test of that suite is still collected under its own id.
{}
