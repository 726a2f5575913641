# Kitedge — SKY130 standard cells with Razor II flip-flops.
#   make        install the project venv, build the library into build/
#   make test   rebuild from source and run every check (pytest)
SHELL   := bash
VENV    := .venv
PY      := $(VENV)/bin/python
JOBS    ?= $(shell nproc)
export PYTHONPATH := $(CURDIR)

.PHONY: all venv library rules primitives test clean
all: library

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@
venv: $(VENV)/.done

# Generate every primitive and cell GDS into build/.
library: venv
	$(PY) -m kitedge.build

# Confirm every rule-table entry with Magic (and the KLayout deck); writes reports/rules.md.
rules: venv
	$(PY) -m kitedge.checks.confirm_rules --jobs $(JOBS)

test: venv
	$(PY) -m pytest -n $(JOBS) tests

clean:
	rm -rf build
