SHELL := /bin/bash
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCKS := gilbert_core bias_gen tail_mirror load cmfb
GDS := $(BLOCKS:%=build/gds/%.gds)
MACRO := build/gds/tubular_tap.gds
LEF := build/views/tubular_tap.lef
OSDI := build/views/tubular_tap.osdi
SEQUENCER := build/rtl/tap_ctrl.vvp
# ngspice runs at once in the targets outside CI
JOBS ?= 6
# the five corners of the specification, for the targets outside CI
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
comma := ,
empty :=
space := $(empty) $(empty)

.PHONY: test extractors layout views rtl rules signoff pending tap logic flow records model model-records plots va-cards lock crossings mismatch quad layout-png wiring

test: layout views extractors rtl rules signoff pending

extractors:
	$(PYTHON) -m pytest -q tests

layout: $(GDS) $(MACRO)

build/gds/%.gds: layout/%.py layout/draw.py
	$(KLAYOUT_PYTHON) $<

$(MACRO): layout/tubular_tap.py $(GDS)
	$(KLAYOUT_PYTHON) layout/tubular_tap.py

# the macro's pin-only lef abstract, from its gds, and the compiled verilog-a view
views: $(LEF) $(OSDI)

$(OSDI): model/tubular_tap.va
	@mkdir -p build/views
	openvaf $< -o $@

$(LEF): $(MACRO) layout/views.tcl
	@mkdir -p build/views
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/views.tcl > build/views/magic.log 2>&1 || { cat build/views/magic.log; exit 1; }
	@test -s $(LEF) || { cat build/views/magic.log; echo "no lef written"; exit 1; }

# the wire loads between the blocks for the schematic top level, from the extracted macro and blocks
wiring: $(GDS) $(MACRO)
	@set -e; for config in $(BLOCKS) tubular_tap_macro; do signoff extract signoff/$$config.toml; done
	$(PYTHON) layout/wiring.py

# the pngs of the drawn core and of the macro, for the readme
layout-png: $(GDS) $(MACRO)
	$(KLAYOUT_PYTHON) layout/plot_layout.py gilbert_core
	$(KLAYOUT_PYTHON) layout/plot_layout.py tubular_tap

# tap_ctrl for the d_cosim instance of the whole-circuit bench
rtl: $(SEQUENCER)

$(SEQUENCER): rtl/tap_ctrl.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/tap_ctrl.sv

rules: $(GDS) $(MACRO)
	@set -e; for gds in $(GDS) $(MACRO); do $(KLAYOUT_PYTHON) layout/rules.py $$gds; done

signoff: $(GDS) $(MACRO) $(LEF) $(OSDI) $(SEQUENCER)
	@set -e; for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config; done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# the bench's own folder, so that the sign-off run that make plots reads is left alone
tap: $(GDS) $(SEQUENCER)
	signoff sim signoff/tubular_tap.toml tap --corner tt --out build/tap

logic:
	signoff sim signoff/tubular_tap.toml logic --corner tt --samples 0 --out build/logic

flow:
	$(PYTHON) flow/run.py

# transistor thd at four data amplitudes in each range, outside CI, for the datasheet
THD_RECORD := build/records/thd_amplitude/spec/thd_amplitude/tt

records: $(GDS)
	signoff sim signoff/records/records.toml thd_amplitude --corner tt --samples 0 --out build/records/thd_amplitude

$(THD_RECORD):
	$(MAKE) records

# the model bench at the five corners, outside CI
MODEL_RUN := build/model_dev/spec/model

model: $(GDS)
	@mkdir -p build
	set -o pipefail; signoff sim signoff/tubular_tap.toml model --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0 -j $(JOBS) --out build/model_dev 2>&1 | tee build/model_dev.log

$(MODEL_RUN):
	$(MAKE) model

# the model's long records from the run of make model, outside CI
model-records: | $(MODEL_RUN)
	@set -e; for corner in $(CORNERS); do \
	  echo "== model records at $$corner"; \
	  $(PYTHON) -m model.records all --log build/model_dev/spec/model/$$corner/command.log --out build/model_records/$$corner; \
	done

# the datasheet's plots and tables from a recorded sign-off run and make records
RUN ?= build/signoff/tubular_tap/spec
RUN_NAME ?= the sign-off run in $(RUN)

build/signoff/tubular_tap/spec:
	$(MAKE) signoff

plots: | $(RUN) $(THD_RECORD)
	$(PYTHON) doc/plots.py --run $(RUN)
	$(PYTHON) doc/characteristics.py --run $(RUN) --name "$(RUN_NAME)"

# the verilog-a view's corner cards from a recorded sign-off run, after the circuit changes
va-cards: | $(RUN)
	$(PYTHON) -m model.va_parameters $(RUN) --name "$(RUN_NAME)"

lock:
	rsync -rl --exclude pending ../shared/lock/ .

# each block's shortest bench, the operating point after data (operate) and the
# slow data (tone) at the seven crossings, outside CI
CROSSINGS := ff_lv_hot_bcs,ss_hv_cold_wcs,tt_wcs,tt_bcs,ff_hv_hot_wcs,ss_lv_cold_bcs,ss_lv_hot_bcs

crossings: $(GDS) $(SEQUENCER)
	@mkdir -p build/crossings
	set -o pipefail; signoff sim signoff/crossings/crossings.toml tap linearity thd bw lf noise idd cmfb startup operate tone --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings/run | tee build/crossings/crossings.log

# mismatch beyond the CI sample counts, outside CI
mismatch: $(GDS)
	@set -e -o pipefail; mkdir -p build/mismatch; \
	signoff sim signoff/tubular_tap.toml offset --corner tt --samples 200 -j $(JOBS) --out build/mismatch/offset | tee build/mismatch/offset.log; \
	signoff sim signoff/tubular_tap.toml linearity --corner ss_cold --samples 30 -j $(JOBS) --out build/mismatch/linearity | tee build/mismatch/linearity.log; \
	signoff sim signoff/tubular_tap.toml thd --corner ss_cold --samples 30 -j $(JOBS) --out build/mismatch/thd | tee build/mismatch/thd.log

# the quad's steering decomposition at nine weights, outside CI
quad:
	signoff sim signoff/blocks/blocks.toml quad_ac --corner tt,ss_cold,ss_hot --schematic --out build/blocks/quad_ac
