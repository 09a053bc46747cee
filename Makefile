PYTHON ?= python3
BUILD ?= build
# the tree's own sources, so that a fault's patched copy runs its own code
WITRADIX = PYTHONPATH=src $(PYTHON) -m witradix
ARRAYS = $(BUILD)/gds/dac10_trial.gds $(BUILD)/gds/dac10_array.gds
SIZES = design/dac10/sizes.json
CORNERS = tt,ss,ff
SETUP = $(BUILD)/.setup

.PHONY: all setup lut size layout check-layout pytest yields signoff second pending test clean

all: setup lut size layout check-layout signoff second pending

# the package's dependencies and pytest, again whenever pyproject.toml changes; the single steps
# leave it out, so that a fault's copy never reinstalls
setup: $(SETUP)

$(SETUP): pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check ".[test]"
	@mkdir -p $(BUILD)
	@touch $@

lut:
	$(WITRADIX) lut --device nfet_01v8 --corners $(CORNERS) --out $(BUILD)/lut
	$(WITRADIX) lut --device pfet_01v8 --corners $(CORNERS) --out $(BUILD)/lut

size:
	$(WITRADIX) size spec/dac10.toml --out $(BUILD)/dac10

layout:
	$(WITRADIX) build $(SIZES) --out $(BUILD)

check-layout:
	$(WITRADIX) check-layout $(ARRAYS)
	$(WITRADIX) strips $(SIZES)
	$(WITRADIX) constraint $(SIZES)

pytest:
	PYTHONPATH=src $(PYTHON) -m pytest -q tests

yields:
	$(WITRADIX) yields

signoff:
	signoff run signoff/dac10.toml

# the extracted block against the sizing's full scale, filter corner and stack voltages
second:
	signoff extract signoff/dac10.toml dac10
	$(WITRADIX) second $(BUILD)/extracted/dac10.spice --sizes $(SIZES) --out $(BUILD)/second

pending:
	@echo "signoff/pending:"
	@grep -v '^\s*$$' signoff/pending

# Each step is timed; the sign-off runs once, on what this target has just built.
test: $(SETUP)
	@set -e; \
	step() { name=$$1; shift; start=$$(date +%s); "$$@"; echo "step $$name: $$(( $$(date +%s) - start )) s" >> $(BUILD)/steps.txt; }; \
	mkdir -p $(BUILD); : > $(BUILD)/steps.txt; \
	step lut $(MAKE) --no-print-directory lut; \
	step size $(MAKE) --no-print-directory size; \
	step build $(MAKE) --no-print-directory layout; \
	step check-layout $(MAKE) --no-print-directory check-layout; \
	step pytest $(MAKE) --no-print-directory pytest; \
	step yields $(MAKE) --no-print-directory yields; \
	step signoff $(MAKE) --no-print-directory signoff; \
	step second $(MAKE) --no-print-directory second; \
	echo "step times:"; cat $(BUILD)/steps.txt; \
	$(MAKE) --no-print-directory pending

clean:
	rm -rf $(BUILD)
