# ============================================================================
# Makefile   deskew-ring build, test and sign-off
# ============================================================================
PYTHON ?= python3
BUILD  ?= build
CELLS  := dr_csl_saff

# Sizing conditions that signoff/pending keeps open
STUDY_OPEN := latch_paper,tail

.PHONY: all deps cells picture study wired margins wiring-cost seeds test pytest signoff benchmark clean

all: cells

# ---------------------------------------------------------------- build -----
deps:
	@$(PYTHON) -c "import gdstk, klayout.db, numpy, pytest" 2>/dev/null || \
		$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

cells: deps
	$(PYTHON) -m deskew_ring $(CELLS) --out $(BUILD)

# Datasheet pictures drawn from the built GDS
picture: cells
	$(PYTHON) -m deskew_ring.picture $(CELLS) --gds $(BUILD)/gds --out $(BUILD)/doc

# ---------------------------------------------------------------- study -----
# Sizing study of dr_csl_saff on the schematic at tt, ss and ss_cold, its
# clock charge on the wiring schematic, the offset referrals and the kit
# flip-flop beside it. The sink search of MC1 and MC2 runs at the 0.30 V
# pre-discharge level that the sizing sets, because at the cell's own level it
# always lands one finger above the drawn count by leakage.
study: wired
	$(PYTHON) -m deskew_ring.threshold --out $(BUILD)/study/vth
	$(PYTHON) -m deskew_ring.sizing --open $(STUDY_OPEN) --out $(BUILD)/study/sizing
	$(PYTHON) -m deskew_ring.clock --netlist $(BUILD)/wired/dr_csl_saff.spice --level 0.30 --out $(BUILD)/study/clock
	$(PYTHON) -m deskew_ring.budget --out $(BUILD)/study/offset
	$(PYTHON) -m deskew_ring.referral --out $(BUILD)/study/referral
	$(PYTHON) -m deskew_ring.kitref --out $(BUILD)/study/kitref

# Schematic of dr_csl_saff with the scaled wiring of the committed table. The
# table is regenerated only by hand (python3 -m deskew_ring.parasitics table),
# so that it stays from the layout that the sizing started from.
wired: deps
	$(PYTHON) -m deskew_ring.parasitics schematic --out $(BUILD)/wired/dr_csl_saff.spice

# Sizing targets of dr_csl_saff on the wiring schematic, and on Magic's netlist
# where signoff extract has written one. This target does not extract.
margins: wired
	$(PYTHON) -m deskew_ring.margins --netlist $(BUILD)/wired/dr_csl_saff.spice --out $(BUILD)/margins/wired
	if [ -f $(BUILD)/extracted/dr_csl_saff.spice ]; then \
		$(PYTHON) -m deskew_ring.margins --netlist $(BUILD)/extracted/dr_csl_saff.spice --out $(BUILD)/margins/extracted; \
	else \
		echo "margins: no $(BUILD)/extracted/dr_csl_saff.spice, Magic's netlist not judged"; \
	fi

# ---------------------------------------------------------------- check -----
test: pytest signoff

pytest: cells
	$(PYTHON) -m pytest -q tests

signoff: cells
	signoff run signoff/saff.toml

# What each net's wiring costs in clock-to-Q: the schematic with the wiring
# of Magic's netlist of the built cell, once whole and once for each scale
# file with one net's wiring nearly removed.
COST := cells/dr_csl_saff/wiring_cost

wiring-cost: cells
	signoff extract signoff/saff.toml --to $(BUILD)/extracted
	$(PYTHON) -m deskew_ring.parasitics table --out $(BUILD)/wiring_cost/wiring.csv
	for scale in $(COST)/scale_*.toml; do \
		name=$$(basename $$scale .toml); \
		$(PYTHON) -m deskew_ring.parasitics schematic --table $(BUILD)/wiring_cost/wiring.csv \
			--scale $$scale --out $(BUILD)/wiring_cost/$$name.spice || exit 1; \
		$(PYTHON) -m deskew_ring.margins --netlist $(BUILD)/wiring_cost/$$name.spice \
			--targets $(COST).toml --out $(BUILD)/wiring_cost/$$name --jobs 2 || exit 1; \
	done

# csl_offset_mean drawn again with other seed sets, for review and not
# gating. Seed 20261220 is the draw of the design review; 1 and 2 are the
# further sets. Each run judges that row alone, at tt.
SEEDS := 1 2 20261220

seeds: cells
	status=0; for seed in $(SEEDS); do \
		signoff run signoff/saff.toml --only spec --items=csl_offset_mean --seed $$seed \
			--out $(BUILD)/seeds/$$seed || status=1; \
	done; exit $$status

benchmark: deps
	$(PYTHON) tests/bench_build.py

clean:
	rm -rf $(BUILD)
