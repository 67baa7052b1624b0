# ============================================================================
# Makefile   deskew-ring build, test and sign-off
# ============================================================================
PYTHON ?= python3
BUILD  ?= build
CELLS  := dr_csl_saff

.PHONY: all deps cells test pytest signoff benchmark clean

all: cells

# ---------------------------------------------------------------- build -----
deps:
	@$(PYTHON) -c "import gdstk, klayout.db, pytest" 2>/dev/null || \
		$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

cells: deps
	$(PYTHON) -m deskew_ring $(CELLS) --out $(BUILD)

# ---------------------------------------------------------------- check -----
test: pytest signoff

pytest: cells
	$(PYTHON) -m pytest -q tests

signoff: cells
	signoff run signoff/saff.toml

benchmark: deps
	$(PYTHON) tests/bench_build.py

clean:
	rm -rf $(BUILD)
