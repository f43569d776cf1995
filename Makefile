# ============================================================================
# Makefile  set-up, main run and tests of nistat-sd2
# ============================================================================

PYTHON ?= python3
CONFIG := signoff/sd2.toml
CORES  ?= $(shell nproc)

.PHONY: deps run test pytest signoff pending dcsweep crossings clean

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# ----------------------------------------------------------------------------
# Main job: the modulator at typical with DC inputs
# ----------------------------------------------------------------------------

run: deps
	signoff sim $(CONFIG) mod_dc --corner tt --out build/run -j $(CORES)

# ----------------------------------------------------------------------------
# Tests: measurement code, then the whole sign-off
# ----------------------------------------------------------------------------

test: deps pytest signoff

pytest:
	$(PYTHON) -m pytest -q

signoff: pending
	signoff run $(CONFIG) -j $(CORES)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# ----------------------------------------------------------------------------
# Design runs outside CI, each writing its table to doc/
# ----------------------------------------------------------------------------

# mod_dc at nine DC inputs across +-0.8 of full scale at every corner
dcsweep: deps
	$(PYTHON) -m sd2.runs dcsweep --build build -j $(CORES)

# each block's shortest bench at the crossings of the specification's ranges
crossings: deps
	$(PYTHON) -m sd2.runs crossings --build build -j $(CORES)

clean:
	rm -rf build
