# ============================================================================
# Makefile  set-up, main run and tests of nistat-sd2
# ============================================================================

PYTHON ?= python3
CONFIG := signoff/sd2.toml
CORES  ?= $(shell nproc)

.PHONY: deps run test pytest signoff pending clean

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

clean:
	rm -rf build
