# Orsum PRBS receiver channel: views, benches, sign-off, datasheet and the unmet list.
# The two commands of the README: `make run` (main job) and `make test` (tests; runs the main job first).

PY       ?= python3
CELL     ?= spine
CELLS    ?= spine
JOBS     ?= 2
BUILD    := build
SHARED_SPEC ?= ../shared/spec/channel-specification.md
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A

.PHONY: run test setup spec views signoff publish benches datasheet unmet model metgate metrecord pytest clean

run: setup
	$(MAKE) --no-print-directory views signoff publish benches datasheet unmet model

# The checkout itself is the package (PYTHONPATH); setup installs the dependencies pyproject.toml names
# (run time and test), which takes seconds when they are present. An editable install would build a wheel
# in an isolated environment, fetched anew on every run.
export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))
setup:
	$(PY) -m pip install --quiet --disable-pip-version-check $$($(PY) -c "import tomllib; p = tomllib.load(open('pyproject.toml', 'rb'))['project']; print(' '.join(p['dependencies'] + p['optional-dependencies']['test']))")

# docs/specification.md is a byte copy of the specification; a test proves it equal.
spec:
	cp $(SHARED_SPEC) docs/specification.md

views:
	@for c in $(CELLS); do $(PY) -m orsum.views.generate --cell $$c --out $(BUILD)/$$c || exit 1; done

signoff:
	@for c in $(CELLS); do $(PY) -m orsum.signoff.flow --cell $$c --build $(BUILD)/$$c --threads $(JOBS) || exit 1; done

# The small views that are committed (schematic and LVS-extracted SPICE, LEF); a test holds them equal to
# what the generator and the extraction write, so a stale committed view fails CI.
publish:
	@for c in $(CELLS); do mkdir -p views/$$c && \
	  cp $(BUILD)/$$c/$$c.spice $(BUILD)/$$c/$$c.lvs.spice $(BUILD)/$$c/$$c.lef views/$$c/ || exit 1; done

# Every bench at every corner on the schematic and on both extractions (R+C gates, C-only beside it); each
# (view, corner) is one task, JOBS at once, the costly R+C tasks first.
benches:
	@for c in $(CELLS); do \
	  $(PY) -m orsum.benches.suite --cell $$c --out $(BUILD)/$$c/results --jobs $(JOBS) \
	    --view schematic --netlist $(BUILD)/$$c/$$c.spice \
	    --view extracted_rc --netlist $(BUILD)/$$c/$$c.pex_rc.spice \
	    --view extracted_c --netlist $(BUILD)/$$c/$$c.pex_c.spice || exit 1; \
	done

datasheet:
	$(PY) -m orsum.spec.datasheet --results $(BUILD) --out docs/datasheets

unmet:
	@$(PY) -m orsum.spec.unmet --results $(BUILD)

# The numpy model report (fixed seeds and counts, a few seconds): eq. 3.4 and 3.10 against Monte Carlo,
# condition numbers, errata, plots.
model:
	$(PY) -m orsum.model.report --out docs/model-report.md --plots docs/model

# A row once met and recorded must stay met.
metgate:
	$(PY) -m orsum.spec.metrecord check --results $(BUILD)

metrecord:
	$(PY) -m orsum.spec.metrecord update --results $(BUILD)

pytest:
	$(PY) -m pytest -q -p no:cacheprovider tests

test: run
	$(MAKE) --no-print-directory pytest metgate
	@echo "== unmet list =="
	@$(MAKE) --no-print-directory unmet

clean:
	rm -rf $(BUILD)
