# Kitedge — SKY130 standard cells with Razor II flip-flops.
#   make          install the project venv (.venv) and build the library into build/gds/
#   make test     rebuild every cell from source and run every check (pytest, parallel)
# Capabilities, one target each:
#   make rules       confirm each rule-table entry with Magic/KLayout -> reports/rules.md
#   make primitives  primitive sweep (FETs, taps, guard rings, via stacks), both decks + extraction
#   make signoff     per-cell DRC / LVS / extracted simulation, one job per cell (make -j)
#   make views       regenerate lib/ (LEF, Liberty tt and ss)
#   make tapspacing  re-measure the longest TAP gap Magic's latch-up rules allow
#   make block       pipe8 with Razor II (RZ2DFF; RZ2DFFS+DCGEN) + libcover through ORFS, and pipe8 on
#                    sky130hd; STA/DRC/LVS/sim -> reports/block.md
SHELL   := bash
VENV    := .venv
PY      := $(VENV)/bin/python
JOBS    ?= $(shell nproc)
export PYTHONPATH := $(CURDIR)
export OMP_NUM_THREADS := 1   # one ngspice thread per job: make -j and pytest -n supply the parallelism

.PHONY: all venv library rules primitives signoff views tapspacing block test clean
all: library

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@
venv: $(VENV)/.done

library: venv
	$(PY) -m kitedge.build

rules: venv
	$(PY) -m kitedge.checks.confirm_rules --jobs $(JOBS)

primitives: venv
	$(PY) -m pytest -n $(JOBS) tests/test_primitives.py

CELL_NAMES = $(shell $(PY) -c "from kitedge.cells import CELLS; print(' '.join(CELLS))" 2>/dev/null)
signoff: venv
	$(MAKE) -j$(JOBS) $(addprefix signoff-,$(CELL_NAMES))
signoff-%: venv
	@$(PY) -m kitedge.checks.signoff $*

views: venv
	$(PY) -m kitedge.views.lef
	$(PY) -m kitedge.views.liberty -j $(JOBS)

# Razor II Monte Carlo (tt_mm, ss_mm): CI size, and the long run committed as a report
mc: venv
	$(PY) -m kitedge.checks.razor_mc --samples 200
mc-long: venv
	$(PY) -m kitedge.checks.razor_mc --samples 1000 --report reports/razor_mc.md

# Benchmark against sky130_fd_sc_hd (a report, not a pass mark)
kitcompare: venv
	$(PY) -m kitedge.checks.kit_compare -j $(JOBS)

tapspacing: venv
	$(PY) -m kitedge.checks.latchup

# KITEDGE_FLOPS=latchpair: registers as LATCHP pairs (bring-up while DFF D has no access point)
block: library
	NUM_CORES=2 $(PY) -m kitedge.flow.block --flops $${KITEDGE_FLOPS:-dff}

test: venv
	$(PY) -m pytest -n $(JOBS) tests

clean:
	rm -rf build
