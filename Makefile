# kethold

CONFIG := signoff/kethold.toml
TYP := tt_27C_1v80
PYTHON ?= python3
SETUP := build/.setup

.PHONY: all setup logic typ cal corners crossings check test layout model-sndr clean

all: logic

include mk/logic.mk

$(SETUP): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	@for tool in ngspice verilator iverilog yosys signoff; do \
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

# crossings of supply, temperature, process and passives, outside CI
CROSSINGS := crossings/kethold.toml
CROSSING_BENCHES := sampler ota_gain boost_loop cm_loop loop settle trim_step trim_dac comparator cosim_smoke startup
CROSSING_CORNERS := ss_m20C_1v98,ff_85C_1v62,ss_85C_1v62,ff_m20C_1v98,ff_85C_1v98_rchigh,ss_m20C_1v62_rclow
CROSSING_RUN := signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 -j 3 --out build/signoff/crossings

crossings: $(SETUP) logic
	@date -u +%Y-%m-%d > build/crossings.date
	$(CROSSING_RUN) > build/crossings.log 2>&1; status=$$?; cat build/crossings.log; \
	  $(PYTHON) scripts/crossings_table.py build/signoff/crossings --log build/crossings.log \
	    --command "$(CROSSING_RUN)" --date "$$(cat build/crossings.date)" || exit 1; exit $$status

layout:
	@echo "make layout: the drawn OTA core is not built yet (see signoff/pending)" >&2; exit 1

model-sndr:
	@echo "make model-sndr: the behavioural model is not built yet (see signoff/pending)" >&2; exit 1

clean:
	rm -rf build spec
