# Orsum PRBS receiver channel: views, benches, sign-off, datasheets and the unmet list.
# The two commands of the README: `make run` (main job) and `make test` (runs the main job, then the tests).
# Everything they write goes to build/; the committed copies (views/, docs/datasheets/, docs/model-report.md
# and its plots) are refreshed only by `make publish`, so a run leaves `git status` clean.

PY        ?= python3
ANALOG_CELLS := amplifier comparator spine
LOGIC_CELLS  := dff frame_timing lfsr_p0 lfsr_p1 lfsr_p2 lfsr_p3 lfsr_p4 lfsr_p5 lfsr_p6
ALL_CELLS := $(ANALOG_CELLS) $(LOGIC_CELLS)
CELL      ?=
CELLS     ?= $(if $(CELL),$(CELL),$(ALL_CELLS))
JOBS      ?= $(shell nproc 2>/dev/null || echo 2)
BUILD     := build
REPORTS   := $(BUILD)/docs
SHARED_SPEC ?= ../shared/spec/channel-specification.md
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A

RESULTS   = $(foreach c,$(filter $(ANALOG_CELLS),$(CELLS)),--results $(BUILD)/$(c)/results)
LOGIC_SELECTED = $(filter $(LOGIC_CELLS),$(CELLS))
TIME_LOG := $(BUILD)/stage-times.txt

.PHONY: run test setup spec views signoff benches datasheet unmet model metgate metrecord publish pytest clean

# One stage: run the target, append its wall time to $(TIME_LOG); a failed stage says so and stops.
define stage
	@mkdir -p $(BUILD); s=$$(date +%s); \
	$(MAKE) --no-print-directory $(1) || { echo "== stage $(1) FAILED after $$(( $$(date +%s) - s )) s =="; exit 1; }; \
	echo "$(1) $$(( $$(date +%s) - s )) s" >> $(TIME_LOG)
endef

run:
	@mkdir -p $(BUILD); rm -f $(TIME_LOG)
	$(call stage,setup)
	$(call stage,views)
	$(call stage,signoff)
	$(call stage,benches)
	$(call stage,datasheet)
	$(call stage,unmet)
	$(call stage,model)
	@echo "== stage wall times (s, JOBS=$(JOBS)) =="; cat $(TIME_LOG)

test: run
	$(call stage,pytest)
	$(call stage,metgate)
	@echo "== unmet list =="
	@$(MAKE) --no-print-directory unmet
	@echo "== stage wall times (s, JOBS=$(JOBS)) =="; cat $(TIME_LOG)

# The checkout itself is the package (PYTHONPATH); setup installs the dependencies pyproject.toml names
# (run time and test), which takes seconds when they are present. An editable install would build a wheel
# in an isolated environment, fetched anew on every run.
export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))
setup:
	$(PY) -c "import sys; sys.exit(0 if sys.version_info >= (3, 11) else 'Python 3.11 or newer is needed (tomllib)')"
	$(PY) -m pip install --quiet --disable-pip-version-check $$($(PY) -c "import tomllib; p = tomllib.load(open('pyproject.toml', 'rb'))['project']; print(' '.join(p['dependencies'] + p['optional-dependencies']['test']))")

# docs/specification.md is a byte copy of the specification; a test proves it equal.
spec:
	cp $(SHARED_SPEC) docs/specification.md

views:
	@for c in $(CELLS); do $(PY) -m orsum.views.generate --cell $$c --out $(BUILD)/$$c || exit 1; done

signoff:
	@for c in $(CELLS); do $(PY) -m orsum.signoff.flow --cell $$c --build $(BUILD)/$$c --threads $(JOBS) || exit 1; done

# Every bench at every corner on the schematic and on both extractions (R+C gates, C-only beside it); each
# (view, corner) is one task, JOBS at once, the costly R+C tasks first. The suite refuses an extraction
# that the last sign-off did not pass or that belongs to other views. The cells run in ALL_CELLS order:
# the amplifier (loaded by the comparator's views, so every cell is signed off first) before the
# comparator (whose input common mode is the amplifier's measured output common mode).
benches:
	@for c in $(filter $(ANALOG_CELLS),$(CELLS)); do \
	  $(PY) -m orsum.benches.suite --cell $$c --out $(BUILD)/$$c/results --jobs $(JOBS) --build-root $(BUILD) \
	    --view schematic --netlist $(BUILD)/$$c/$$c.spice \
	    --view extracted_rc --netlist $(BUILD)/$$c/$$c.pex_rc.spice \
	    --view extracted_c --netlist $(BUILD)/$$c/$$c.pex_c.spice || exit 1; \
	done
	@if [ -n "$(LOGIC_SELECTED)" ]; then \
	  $(PY) -m orsum.benches.timing_suite --build-root $(BUILD) --jobs $(JOBS) || exit 1; fi

datasheet:
	@if [ -n "$(filter $(ANALOG_CELLS),$(CELLS))" ]; then \
	  $(PY) -m orsum.spec.datasheet $(RESULTS) $(foreach c,$(filter $(ANALOG_CELLS),$(CELLS)),--cell $(c)) \
	    --out $(REPORTS)/datasheets || exit 1; fi
	@if [ -n "$(LOGIC_SELECTED)" ]; then \
	  $(PY) -m orsum.spec.logic_datasheet --build-root $(BUILD) $(foreach c,$(LOGIC_SELECTED),--cell $(c)) \
	    --out $(REPORTS)/datasheets || exit 1; fi

# The unmet list reads the differential cells' records (the logic cells claim no row of the table); with
# only logic cells selected it reads every differential cell's.
UNMET_RESULTS = $(or $(RESULTS),$(foreach c,$(ANALOG_CELLS),--results $(BUILD)/$(c)/results))
unmet:
	@$(PY) -m orsum.spec.unmet $(UNMET_RESULTS)

# The numpy model report (fixed seeds and counts): eq. 3.4 and 3.10 against Monte Carlo, condition numbers,
# errata, the agreement check's detection score, plots.
model:
	$(PY) -m orsum.model.report --out $(REPORTS)/model-report.md --plots $(REPORTS)/model

# A row once met and recorded must stay met.
metgate:
	$(PY) -m orsum.spec.metrecord check $(RESULTS)

metrecord:
	$(PY) -m orsum.spec.metrecord update $(RESULTS)

# Explicit only: copy what the last `make run` wrote into the committed copies (schematic SPICE and LEF per
# cell, datasheets, the model report and its plots). A test holds the committed copies equal to the build's.
publish:
	@for c in $(CELLS); do mkdir -p views/$$c && \
	  cp $(BUILD)/$$c/$$c.spice $(BUILD)/$$c/$$c.lef views/$$c/ && \
	  cp $(REPORTS)/datasheets/$$c.md docs/datasheets/ || exit 1; done
	cp $(REPORTS)/model-report.md docs/model-report.md
	mkdir -p docs/model && cp $(REPORTS)/model/*.png docs/model/

# Two shards at once (CI has two cores): the fault tests, which sign off and simulate patched copies, and
# everything else. Each shard's output is printed whole; the stage fails if either shard failed.
PYTEST_SHARD_A := tests/test_faults.py
pytest:
	@mkdir -p $(BUILD); \
	$(PY) -m pytest -q -p no:cacheprovider $(PYTEST_SHARD_A) > $(BUILD)/pytest-a.log 2>&1 & a=$$!; \
	$(PY) -m pytest -q -p no:cacheprovider $(foreach f,$(PYTEST_SHARD_A),--ignore=$(f)) tests > $(BUILD)/pytest-b.log 2>&1; rb=$$?; \
	wait $$a; ra=$$?; \
	echo "== pytest shard A ($(PYTEST_SHARD_A)): exit $$ra"; cat $(BUILD)/pytest-a.log; \
	echo "== pytest shard B (the rest): exit $$rb"; cat $(BUILD)/pytest-b.log; \
	[ $$ra -eq 0 ] && [ $$rb -eq 0 ]

clean:
	rm -rf $(BUILD)
