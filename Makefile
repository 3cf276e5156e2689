PYTHON ?= python3
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GDS := build/gds/gilbert_core.gds
# ngspice runs at once in the targets outside CI
JOBS ?= 6

.PHONY: test extractors layout rules signoff pending tap lock crossings mismatch quad

test: extractors layout rules signoff pending

extractors:
	$(PYTHON) -m pytest -q tests

layout: $(GDS)

$(GDS): layout/gilbert_core.py
	$(KLAYOUT_PYTHON) layout/gilbert_core.py

rules: $(GDS)
	$(KLAYOUT_PYTHON) layout/rules.py $(GDS)

signoff: $(GDS)
	@set -e; for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config; done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

tap:
	signoff sim signoff/tubular_tap.toml tap --corner tt

lock:
	rsync -rl --exclude pending ../shared/lock/ .

# each block's shortest bench at the six crossings, outside CI
CROSSINGS := ff_lv_hot_bcs,ss_hv_cold_wcs,tt_wcs,tt_bcs,ff_hv_hot_wcs,ss_lv_cold_bcs

crossings:
	@mkdir -p build/crossings
	signoff sim signoff/crossings/crossings.toml tap linearity thd bw lf noise idd cmfb startup --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings/run | tee build/crossings/crossings.log

# mismatch beyond the CI sample counts, outside CI
mismatch:
	@set -e; mkdir -p build/mismatch; \
	signoff sim signoff/tubular_tap.toml offset --corner tt --samples 200 -j $(JOBS) --out build/mismatch/offset | tee build/mismatch/offset.log; \
	signoff sim signoff/tubular_tap.toml linearity --corner ss_cold --samples 30 -j $(JOBS) --out build/mismatch/linearity | tee build/mismatch/linearity.log; \
	signoff sim signoff/tubular_tap.toml thd --corner ss_cold --samples 30 -j $(JOBS) --out build/mismatch/thd | tee build/mismatch/thd.log

# the quad's steering decomposition at nine weights, outside CI
quad:
	signoff sim signoff/blocks/blocks.toml quad_ac --corner tt,ss_cold,ss_hot --schematic --out build/blocks/quad_ac
