# kethold

CONFIG := signoff/kethold.toml
TYP := tt_27C_1v80
PYTHON ?= python3
SETUP := build/.setup
CORE_GDS := build/layout/ota_core.gds
TOOLS := ngspice verilator iverilog yosys openroad magic netgen klayout signoff

.PHONY: all setup logic typ cal plots corners crossings check test layout model-sndr clean

all: logic

include mk/logic.mk

$(SETUP): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	@for tool in $(TOOLS); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@touch $@

setup: $(SETUP)

typ: $(SETUP) logic $(CORE_GDS)
	signoff sim $(CONFIG) typ --corner $(TYP)
	$(PYTHON) -m analysis.record $$(ls -d build/signoff/kethold.sim.typ/spec/typ/*/ | head -n 1)record.txt \
	  --plot build/typ_spectrum.png --title "make typ: 64 held samples, $(TYP), extracted OTA core"
	@echo "spectrum: build/typ_spectrum.png"

cal: $(SETUP) logic $(CORE_GDS)
	signoff sim $(CONFIG) cal --corner $(TYP)

# the datasheet's figures from settle, loop, cal and record at the typical corner
PLOTS_RUN := build/signoff/plots
PLOTS_JOBS ?= 4

plots: $(SETUP) logic $(CORE_GDS)
	@date -u +%Y-%m-%d > build/plots.date
	signoff sim $(CONFIG) settle loop cal record --corner $(TYP) --samples 0 -j $(PLOTS_JOBS) --out $(PLOTS_RUN)
	$(PYTHON) scripts/datasheet_plots.py $(PLOTS_RUN) --corner $(TYP) --date "$$(cat build/plots.date)" --out doc

test: $(SETUP) logic $(CORE_GDS)
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory logic-test

check: test
	signoff run $(CONFIG)

corners: $(SETUP) logic $(CORE_GDS)
	signoff run $(CONFIG)

$(CORE_GDS): scripts/layout_ota_core.py
	$(PYTHON) scripts/layout_ota_core.py

# draw and check the core, then settle and loop with its extracted netlist beside its schematic
layout: $(SETUP) $(CORE_GDS)
	signoff run signoff/ota_core.toml -j 2
	@for run in extracted schematic; do \
	  flag=$$([ $$run = schematic ] && echo --schematic); \
	  echo "signoff sim $(CONFIG) settle loop --corner $(TYP) -j 2 $$flag"; \
	  signoff sim $(CONFIG) settle loop --corner $(TYP) -j 2 $$flag --out build/layout/$$run > build/layout/$$run.txt; \
	  status=$$?; cat build/layout/$$run.txt; [ $$status = 0 ] || exit $$status; \
	done
	@printf '\nmake layout: settle and loop at $(TYP)\n%-16s %12s %12s\n' figure extracted schematic
	@for figure in settle.error_mv loop.pm_deg loop.fc_mhz; do \
	  bench=$${figure%%.*}; name=$${figure#*.}; values=""; \
	  for run in extracted schematic; do \
	    value=$$(grep "^$$bench $(TYP):" build/layout/$$run.txt | tr ' ,' '\n\n' | sed -n "s/^$$name=//p"); \
	    [ -n "$$value" ] || { echo "no $$figure in build/layout/$$run.txt" >&2; exit 1; }; \
	    values="$$values $$value"; \
	  done; \
	  printf '%-16s %12s %12s\n' $$figure $$values; \
	done

# crossings of supply, temperature, process and passives, outside CI
CROSSINGS := crossings/kethold.toml
CROSSING_BENCHES := sampler ota_gain boost_loop cm_loop loop settle trim_step trim_dac comparator cosim_smoke startup
CROSSING_CORNERS := ss_m20C_1v98,ff_85C_1v62,ss_85C_1v62,ff_m20C_1v98,ff_85C_1v98_rchigh,ss_m20C_1v62_rclow
CROSSING_RUN := signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 -j 3 --out build/signoff/crossings

crossings: $(SETUP) logic $(CORE_GDS)
	@date -u +%Y-%m-%d > build/crossings.date
	$(CROSSING_RUN) > build/crossings.log 2>&1; status=$$?; cat build/crossings.log; \
	  $(PYTHON) scripts/crossings_table.py build/signoff/crossings --log build/crossings.log \
	    --benches "$(CROSSING_BENCHES)" --command "$(CROSSING_RUN)" --date "$$(cat build/crossings.date)" || exit 1; exit $$status

# the model's parameter decks at the typical corner, then its 4096-point record
MODEL_RUN := build/signoff/model-$(TYP)

model-sndr: $(SETUP) $(CORE_GDS)
	signoff sim $(CONFIG) model --corner $(TYP) -j 1 --out $(MODEL_RUN)
	$(PYTHON) -m analysis.model $(MODEL_RUN)/spec/model/$(TYP)/model/record4096.txt \
	  --plot build/model_spectrum.png --title "make model-sndr: 4096 held samples of the model, parameters from $(TYP)"
	@echo "spectrum: build/model_spectrum.png"

clean:
	rm -rf build spec
