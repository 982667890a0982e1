# kethold

CONFIG := signoff/kethold.toml
TYP := tt_27C_1v80
PYTHON ?= python3
SETUP := build/.setup
TOOLS := ngspice verilator iverilog yosys openroad magic netgen klayout signoff

.PHONY: all setup logic typ cal corners check test layout model-sndr clean

all: logic

include mk/logic.mk

$(SETUP): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	@for tool in $(TOOLS); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@touch $@

setup: $(SETUP)

typ: $(SETUP) logic
	signoff sim $(CONFIG) typ --corner $(TYP)
	$(PYTHON) -m analysis.record $$(ls -d build/signoff/kethold.sim.typ/spec/typ/*/ | head -n 1)record.txt \
	  --plot build/typ_spectrum.png --title "make typ: 64 held samples, $(TYP), schematic"
	@echo "spectrum: build/typ_spectrum.png"

cal: $(SETUP) logic
	signoff sim $(CONFIG) cal --corner $(TYP)

test: $(SETUP) logic
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory logic-test

check: test
	signoff run $(CONFIG)

corners: $(SETUP) logic
	signoff run $(CONFIG)

layout:
	@echo "make layout: the drawn OTA core is not built yet (see signoff/pending)" >&2; exit 1

model-sndr:
	@echo "make model-sndr: the behavioural model is not built yet (see signoff/pending)" >&2; exit 1

clean:
	rm -rf build spec
