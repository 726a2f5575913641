# Kitedge — SKY130 standard cells with Razor II flip-flops.
#   make          install the project venv (.venv) and build the library into build/gds/
#   make test     rebuild every cell from source and run every check (pytest, parallel); prints
#                 the shortfall list at the end
# Capabilities, one target each:
#   make rules       confirm each rule-table entry with Magic/KLayout -> reports/rules.md
#   make primitives  primitive sweep (FETs, taps, guard rings, via stacks), both decks + extraction
#   make signoff     per-cell DRC / LVS / extracted simulation, one job per cell (make -j); ends
#                    with one line: cells passed / failed
#   make views       regenerate lib/ (LEF, Liberty tt and ss)
#   make tapspacing  re-measure the longest TAP gap Magic's latch-up rules allow
#   make mc          Razor II Monte Carlo, 200 samples at each of the six sign-off conditions, each at
#                    its FO4-scaled clock (make test runs razor_mc.CI_SAMPLES: 200 at tt_mm 25 C and
#                    ss_mm 100 C, 50 at the other four)
#   make mc-long     Razor II Monte Carlo, 1000 samples per CI condition -> reports/razor_mc.md
#   make bank        Razor II banks (DCGEN + 4 and + 8 RZ2DFFS, each one wired, extracted row)
#                    at the six conditions; energy with the pins driven through the kit's inv_2,
#                    per block and per bit against dfxtp_1 -> reports/razor_bank.md
#   make seu         Razor II soft errors at latch node N, NB, X2, X3 at the six Monte Carlo conditions,
#                    SEU_SAMPLES (10) mismatch samples each, the report grid at a 5 ps step (charges to 2x the
#                    flipping charge, 1 fC at class boundaries; 5 ps windows at CLK rise, re-enable, CLK fall)
#                    -> reports/razor_seu.md and its listed cases tests/cases/seu/escapes.yaml (make test runs
#                    razor_seu.CI_SWEEPS at CI_SAMPLES per condition and re-runs the listed cases; the grid's
#                    size: python -m kitedge.checks.razor_seu --plan --samples N)
#   make vsweep      Razor II voltage sweep from 2.0 V in 0.1 V steps, the Monte Carlo (40 samples) at
#                    each step, down to the first failure -> reports/razor_vsweep.md
#   make kitcompare  benchmark against sky130_fd_sc_hd -> reports/kit_compare.md
#   make block       pipe8 with Razor II (RZ2DFF; RZ2DFFS+DCGEN) + libcover through ORFS, and pipe8 on
#                    sky130hd; STA/DRC/LVS/sim -> reports/block.md
# Records and release:
#   make shortfall   print the shortfall list (shortfall.yaml): every figure not yet met
#   make summary     the library's headline figures, from the generated reports -> reports/summary.md;
#                    the metastability detector's cost against the cell before it -> reports/detector_cost.md
#   make times       table the run times the targets above recorded in build/times/, make test per
#                    capability, the unit costs and the growth model they give -> reports/times.md
#   make release     tag v$(VERSION) with release notes; refuses while the shortfall list holds a row
#                    (make release DRY_RUN=1: notes only, no tag)
SHELL   := bash
VENV    := .venv
PY      := $(VENV)/bin/python
# the core count: not `nproc`, which obeys the OMP_NUM_THREADS exported below (make passes
# exported variables into $(shell)), so JOBS would always be 1
JOBS    ?= $(shell getconf _NPROCESSORS_ONLN)
export JOBS
# the kit variant under $PDK_ROOT (kitedge.tools.pdk); `make ... PDK=<name>` to choose another
PDK     ?= sky130A
export PDK
export PYTHONPATH := $(CURDIR)
# one thread per job for OpenMP tools: make -j and pytest -n supply the parallelism (ngspice-45
# ignores it: kitedge/spice.py starts every ngspice run with one thread)
export OMP_NUM_THREADS := 1
# each capability records its wall and CPU time in build/times/<target>.json (`make times` tables them)
TIMED    = $(PY) -m kitedge.timing run $@ --
# mismatch samples per condition of the soft-error report run (make seu)
SEU_SAMPLES ?= 10
# the last commit whose RZ2DFF / RZ2DFFS have no metastability detector (make summary tables
# the detector's cost against it: reports/detector_cost.md)
DETECTOR_BASE := b02ab30

.PHONY: all venv library rules primitives signoff views tapspacing mc mc-long bank seu vsweep kitcompare block test \
        shortfall summary times release clean
all: library

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@
venv: $(VENV)/.done

library: venv
	$(TIMED) $(PY) -m kitedge.build

rules: venv
	$(TIMED) $(PY) -m kitedge.checks.confirm_rules --jobs $(JOBS)

primitives: venv
	$(TIMED) $(PY) -m pytest -n $(JOBS) tests/test_primitives.py

CELL_NAMES = $(shell $(PY) -c "from kitedge.cells import CELLS; print(' '.join(CELLS))" 2>/dev/null)
SIGNOFF_STATUS = $(or $(KITEDGE_BUILD),build)/signoff/status
signoff: venv
	@rm -rf $(SIGNOFF_STATUS) && mkdir -p $(SIGNOFF_STATUS)
	@$(TIMED) $(MAKE) -k -j$(JOBS) $(addprefix signoff-,$(CELL_NAMES)); rc=$$?; \
	  pass=$$(ls $(SIGNOFF_STATUS) | grep -c '\.pass$$'); fail=$$(ls $(SIGNOFF_STATUS) | grep '\.fail$$' | sed 's/\.fail$$//' | paste -sd' '); \
	  echo "signoff: $$pass of $(words $(CELL_NAMES)) cells passed; failed: $${fail:-none}"; exit $$rc
signoff-%: venv
	@mkdir -p $(SIGNOFF_STATUS)
	@if $(PY) -m kitedge.checks.signoff $*; then touch $(SIGNOFF_STATUS)/$*.pass; \
	 else touch $(SIGNOFF_STATUS)/$*.fail; exit 1; fi

views: venv
	$(TIMED) bash -c '$(PY) -m kitedge.views.lef && $(PY) -m kitedge.views.liberty -j $(JOBS)'

# Razor II Monte Carlo at the six sign-off conditions, and the long run committed as a report
mc: venv
	$(TIMED) $(PY) -m kitedge.checks.razor_mc --samples 200
mc-long: venv
	$(TIMED) $(PY) -m kitedge.checks.razor_mc --samples 1000 --report reports/razor_mc.md
bank: venv
	$(TIMED) $(PY) -m kitedge.checks.razor_bank --samples 20 --report reports/razor_bank.md
seu: venv
	$(TIMED) $(PY) -m kitedge.checks.razor_seu --samples $(SEU_SAMPLES) --report reports/razor_seu.md --escapes tests/cases/seu/escapes.yaml
vsweep: venv
	$(TIMED) $(PY) -m kitedge.checks.razor_vsweep --samples 40 --start 2.0 --step 0.1 --jobs 2 --report reports/razor_vsweep.md

# Benchmark against sky130_fd_sc_hd (a report, not a pass mark)
kitcompare: venv
	$(TIMED) $(PY) -m kitedge.checks.kit_compare -j $(JOBS)

tapspacing: venv
	$(TIMED) $(PY) -m kitedge.checks.latchup

# KITEDGE_FLOPS=latchpair: registers as LATCHP pairs (bring-up while DFF D has no access point)
block: library
	$(TIMED) $(PY) -m kitedge.flow.block --flops $${KITEDGE_FLOPS:-dff}

test: venv
	KITEDGE_PYTEST_TIMES=$(CURDIR)/build/times/pytest.json $(TIMED) $(PY) -m pytest -n $(JOBS) tests

shortfall: venv
	@$(PY) -m kitedge.shortfall

summary: venv
	$(PY) -m kitedge.summary
	$(PY) -m kitedge.checks.detector_cost --base $(DETECTOR_BASE) --report reports/detector_cost.md > /dev/null

times: venv
	$(PY) -m kitedge.timing report

release: venv
	$(PY) -m kitedge.release $(if $(DRY_RUN),--dry-run)

clean:
	rm -rf build
