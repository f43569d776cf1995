# ============================================================================
# Makefile  set-up, main run and tests of nistat-sd2
# ============================================================================

PYTHON ?= python3
CONFIG := signoff/sd2.toml
CORES  ?= $(shell nproc)

.PHONY: deps run test pytest signoff pending dcsweep crossings sine extract layout layout-plot model model-records datasheet clean

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# ----------------------------------------------------------------------------
# Main job: the modulator at typical with DC inputs
# ----------------------------------------------------------------------------

run: deps extract
	signoff sim $(CONFIG) mod_dc --corner tt --out build/run -j $(CORES)

# ----------------------------------------------------------------------------
# Tests: measurement code, then the whole sign-off
# ----------------------------------------------------------------------------

test: deps pytest signoff

pytest:
	$(PYTHON) -m pytest -q

signoff: pending extract
	signoff run signoff/sd2_ota.toml -j $(CORES)
	signoff run $(CONFIG) -j $(CORES)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# ----------------------------------------------------------------------------
# Design runs outside CI, each writing its table to doc/
# ----------------------------------------------------------------------------

# mod_dc at nine DC inputs across +-0.8 of full scale at every corner;
# make dcsweep RUN="label" names the run in the table
dcsweep: deps
	$(PYTHON) -m sd2.runs dcsweep --build build -j $(CORES) --run "$(RUN)"

# each block's shortest bench at the crossings of the specification's ranges;
# make crossings RUN="label" names the run in the table
crossings: deps
	$(PYTHON) -m sd2.runs crossings --build build -j $(CORES) --run "$(RUN)"

# whole modulator on transistors with a -3 dBFS sine at tt, 4096 clocks, and
# the model on the same stimulus (doc/sine_record.rst): hours on one core.
# make sine RUN="label" names the run in the record.
sine: deps extract
	$(PYTHON) -m sd2.sine --run "$(RUN)"

# ----------------------------------------------------------------------------
# Extracted input OTA, drawn units merged back into the schematic's instances
# ----------------------------------------------------------------------------

extract: layout
	$(PYTHON) -m sd2.extract

# ----------------------------------------------------------------------------
# Layout of the input OTA, into build/layout/
# ----------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sd2_ota.tcl </dev/null
	$(PYTHON) layout/extblock.py build/layout/sd2_ota.gds

# ----------------------------------------------------------------------------
# Real-number model
# ----------------------------------------------------------------------------

# One run in Icarus: make model PARAMS=file [AMP=0.3] [DC=0] [SAMPLES=65536]
PARAMS  ?= build/model/spec/model/tt/model_params.txt
AMP     ?= 0.3
DC      ?= 0
SAMPLES ?= 65536

model:
	mkdir -p build/model
	iverilog -g2012 -o build/model/sd2_model.vvp model/sd2_model.sv model/sd2_model_loop.sv
	vvp -n build/model/sd2_model.vvp +params=$(PARAMS) +amp=$(AMP) +dc=$(DC) \
	    +samples=$(SAMPLES) +out=build/model/bits.txt
	$(PYTHON) -m sd2.sndr build/model/bits.txt --fs 13.8e6 --fin 5e3

# parameters at tt from the block runs, then the long records into doc/
model-records: deps extract
	signoff sim $(CONFIG) model --corner tt --out build/model -j 1
	$(PYTHON) -m sd2.model_records $(PARAMS) --out doc

# plot of the drawn cell for the docs
layout-plot: layout
	$(PYTHON_EXE) -m sd2.layout_plot render build/layout/sd2_ota.gds build/layout/sd2_ota_raw.png --width 500
	$(PYTHON) -m sd2.layout_plot caption build/layout/sd2_ota_raw.png doc/sd2_ota_layout.png --gds build/layout/sd2_ota.gds

# datasheet curves and tables from CI's sign-off run: make datasheet RUN="label"
datasheet:
	$(PYTHON) -m sd2.datasheet --build build/signoff/sd2 --run "$(RUN)" --out doc

clean:
	rm -rf build
