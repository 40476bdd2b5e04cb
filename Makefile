# levelstamp

PYTHON ?= python3
CONFIG := signoff/levelstamp.toml
CORNER ?= tt
TEMP ?=

# Map a process name onto the corner that stresses it; a corner name passes as it is
corner_of = $(or $(filter $(1),tt ss_hot ss_cold ff_cold),$(if $(filter $(1),ss),ss_hot),$(if $(filter $(1),ff),ff_cold),$(error unknown CORNER $(1)))
AT := $(if $(TEMP),--at temp=$(TEMP))

.PHONY: setup build tables sim sweep layout corners flow datasheet test clean

setup: build/.setup
build/.setup: requirements.txt
	@echo "installing Python packages"
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@mkdir -p build && touch $@

# vlnggen names the library after the first source that ends in .v
build: build/cosim/assembler_cosim.so
build/cosim/assembler_cosim.so: rtl/assembler.sv tb/assembler_cosim.sv
	@mkdir -p build/cosim && rm -f $@
	cp tb/assembler_cosim.sv build/cosim/assembler_cosim.v
	cp rtl/assembler.sv build/cosim/assembler_core.v
	cd build/cosim && ngspice vlnggen -- -sv --top-module assembler_cosim assembler_cosim.v assembler_core.v > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat build/cosim/vlnggen.log; echo "vlnggen made no library"; exit 1; }

tables: setup
	$(PYTHON) -m levelstamp.tables --out tables

sim: setup build layout
	signoff sim $(CONFIG) convert --corner $(call corner_of,$(CORNER)) $(AT)

sweep: setup build layout
	signoff sim $(CONFIG) sweep --corner $(call corner_of,$(CORNER)) $(AT) --out build/sweep
	$(PYTHON) -m levelstamp.record build/sweep results/sweep_$(call corner_of,$(CORNER)).csv --corner $(CORNER)

# Run the shortest benches at the crossed corners, outside CI
corners: setup build
	$(PYTHON) -m levelstamp.corners --jobs 3

# The drawing writes build/layout/core.gds and extracts it to build/extracted/core.spice
layout: setup
	$(PYTHON) layout/core.py

# Take the last whole signoff runs into results/signoff when there are any, then write the datasheet
datasheet: setup
	$(PYTHON) -m levelstamp.datasheet $(if $(wildcard build/signoff/levelstamp/report.json),--record build/signoff)

# The flow runs in build/flow and redraws doc/assembler_layout.png from that run
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
flow:
	$(PYTHON) -m levelstamp.flow --work build/flow
	$(KLAYOUT_PYTHON) flow/layout_png.py build/flow/results/sky130hd/assembler/base/6_final.gds doc/assembler_layout.png

test: setup build layout
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG) | tee build/signoff.log
	signoff run signoff/core.toml | tee build/signoff_core.log
	@echo "signoff/pending:"
	@cat signoff/pending
	@tail -n 1 build/signoff.log | grep -qv "SIGNOFF FAIL\|SIGNOFF ERROR"
	@tail -n 1 build/signoff_core.log | grep -qv "SIGNOFF FAIL\|SIGNOFF ERROR"

clean:
	rm -rf build

# Model records: the model bench's block simulations at one corner, then the model alone
VDDRO ?= 1.5
MODEL_CORNER = $(call corner_of,$(CORNER))
MODEL_RUN = build/model/$(MODEL_CORNER)
MODEL_PARAMETERS = $(MODEL_RUN)/spec/model/$(MODEL_CORNER)/parameters.json

.PHONY: calib inl density
# signoff sim exits non-zero on a missed row too, so the parameters file decides
$(MODEL_PARAMETERS): | setup build layout
	-signoff sim $(CONFIG) model --corner $(MODEL_CORNER) $(AT) --out $(MODEL_RUN)
	@test -f $@ || { echo "the model bench wrote no parameters"; exit 1; }

calib: $(MODEL_PARAMETERS)
	$(PYTHON) -m levelstamp.model calib $< --vddro $(VDDRO) --out results/calib_$(MODEL_CORNER)_$(VDDRO).txt \
		--command "make calib VDDRO=$(VDDRO) CORNER=$(MODEL_CORNER)"

inl: $(MODEL_PARAMETERS)
	$(PYTHON) -m levelstamp.model inl $< --out results/inl_$(MODEL_CORNER).txt --command "make inl CORNER=$(MODEL_CORNER)"

# The code density runs at the corner of each recorded sweep
density: | setup build
	@for sweep in results/sweep_*.csv; do \
		corner=$$(basename $$sweep .csv | sed 's/^sweep_//'); \
		$(MAKE) --no-print-directory build/model/$$corner/spec/model/$$corner/parameters.json CORNER=$$corner || exit 1; \
		$(PYTHON) -m levelstamp.model density build/model/$$corner/spec/model/$$corner/parameters.json --sweep $$sweep \
			--out results/density_$$corner.txt --command "make density (corner $$corner, 100,000 photons)" || status=1; \
	done; exit $${status:-0}
