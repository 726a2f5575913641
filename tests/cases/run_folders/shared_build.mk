# Damaged case for tests/test_run_folders.py: a platform file that reads the run-time files
# from the repository's build/ folder, not from $(KITEDGE_BUILD).
export GDS_FILES = $(KITEDGE_ROOT)/build/gds/kitedge.gds
