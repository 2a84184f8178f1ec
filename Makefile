# gailad: build, benches and checks. `make` runs the main job (the nominal whole run at typical, no
# mismatch samples);
# `make check` installs what it uses, runs the tests and `signoff run` on each configuration.

SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BUILD := build
VVP := $(BUILD)/rtl/gailad_cal_cosim.vvp
RTL := rtl/gailad_cal.sv rtl/gailad_cal_cosim.sv

.PHONY: all whole rtl layout ota-layout extract layout-png margins deps test check signoff datasheet blocks crossings sweep clean

all: whole

# the nominal tt whole run alone: --samples 0 leaves out the 8 mismatch samples that `signoff run` adds
whole: rtl extract
	signoff sim signoff/gailad.toml whole --corner tt --samples 0

rtl: $(VVP)

$(VVP): $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s gailad_cal_cosim $(RTL)

# the drawn INTEG1 (klayout.db scripts; the GDS is built, never committed): the top places the OTA
# cell, the switch row and the capacitor array, then prints its own check and exits 1 on a budget
# missed; the GDS is kept only when the check passes (a failed one is left as gailad_integ1.failed.gds)
PYTHON_EXE ?= /opt/eda/bin/python3
# the kit's PCell library writes each preprocessed module to the temp folder under a fixed name and
# deletes it after loading: two layout builds on one machine that share TMPDIR (/tmp, as .ci/run
# sets it for Yosys) race on that file, so each build's PCells get a temp folder of their own
KLAYOUT_TMP := $(abspath $(BUILD))/tmp
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout TMPDIR=$(KLAYOUT_TMP)
GDS := $(BUILD)/gds/gailad_integ1.gds
OTA_GDS := $(BUILD)/gds/gailad_ota.gds
INTEG1_LAYOUT := layout/gailad_integ1.py layout/integ1_array.py layout/integ1_switches.py layout/integ1_check.py \
                 layout/gailad_ota.py layout/kit.py cells/gen_arrays.py
layout: $(GDS) $(OTA_GDS)

# the drawn OTA, a leaf cell (layout/gailad_ota.py on layout/kit.py; configuration signoff/gailad_ota.toml)
ota-layout: $(OTA_GDS)

$(OTA_GDS): layout/gailad_ota.py layout/kit.py
	@mkdir -p $(dir $@) $(KLAYOUT_TMP)
	$(KLAYOUT_ENV) $(PYTHON_EXE) layout/gailad_ota.py $@

$(GDS): $(INTEG1_LAYOUT)
	@mkdir -p $(dir $@) $(KLAYOUT_TMP)
	$(KLAYOUT_ENV) $(PYTHON_EXE) layout/gailad_integ1.py $(@:.gds=.new.gds) \
	  || { mv -f $(@:.gds=.new.gds) $(@:.gds=.failed.gds) 2>/dev/null; exit 1; }
	mv -f $(@:.gds=.new.gds) $@

# the netlists that the filter's benches simulate for the drawn INTEG1 and the drawn OTA (in
# INTEG2 and INTEG3): Magic's extraction of each GDS (signoff extract, which matches it against
# its schematic) with each device's gate fingers merged (scripts/merge_fingers.py)
MERGED := $(BUILD)/extracted/gailad_integ1_merged.spice
OTA_MERGED := $(BUILD)/extracted/gailad_ota_merged.spice
extract: $(MERGED) $(OTA_MERGED)

$(MERGED): $(GDS) scripts/merge_fingers.py
	signoff extract signoff/gailad_integ1.toml gailad_integ1
	$(PYTHON) scripts/merge_fingers.py $(BUILD)/extracted/gailad_integ1.spice $@

$(OTA_MERGED): $(OTA_GDS) cells/gailad_ota.sp scripts/merge_fingers.py
	signoff extract signoff/gailad_ota.toml gailad_ota
	$(PYTHON) scripts/merge_fingers.py $(BUILD)/extracted/gailad_ota.spice $@

# docs/img/integ1_layout.png from the GDS, and the OTA cell that it places at a larger scale
# (docs/img/ota_layout.png, shown beside it in notes/layout.md and the README)
layout-png: $(GDS) $(OTA_GDS)
	klayout -zz -rd gds=$(GDS) -rd png=docs/img/integ1_layout.png -rd width=360 -r scripts/layout_png.py
	klayout -zz -rd gds=$(OTA_GDS) -rd png=docs/img/ota_layout.png -rd width=600 -r scripts/layout_png.py

# LU.b and wide-metal spacing margins of the drawn INTEG1 and OTA (exits 1 on a negative margin)
margins: $(GDS) $(OTA_GDS)
	$(PYTHON_EXE) scripts/layout_margins.py $(GDS) gailad_integ1
	$(PYTHON_EXE) scripts/layout_margins.py $(OTA_GDS) gailad_ota

# what CI installs: Debian and PyPI packages the project uses
deps:
	@if ! command -v iverilog >/dev/null || ! command -v ngspice >/dev/null || ! command -v signoff >/dev/null; then \
	  echo "deps: iverilog, ngspice and signoff must be on PATH"; exit 1; fi
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

test: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl layout extract
	@rc=0; for c in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run $$c || rc=1; \
	  echo "signoff run $$c: $$(( ($$(date +%s) - start) / 60 )) min $$(( ($$(date +%s) - start) % 60 )) s"; \
	done; \
	$(PYTHON) scripts/bench_minutes.py $(CONFIGS) || rc=1; \
	$(PYTHON) scripts/cmfb_coupling.py build/signoff/gailad_integ1/netlists/gailad_integ1.spice || rc=1; \
	exit $$rc

check: deps test margins signoff

# the datasheet's figure tables and plots from the sign-off run that `make signoff` leaves in
# build/signoff (scripts/datasheet_tables.py, scripts/plots.py); RUN names that run, for example
#   make datasheet RUN="CI run of commit abc1234, 2026-12-25"
SIGNOFF_OUT := $(BUILD)/signoff
datasheet:
	@test -n "$(RUN)" || { echo 'datasheet: name the run: make datasheet RUN="CI run of commit ..."'; exit 1; }
	$(PYTHON) scripts/datasheet_tables.py $(SIGNOFF_OUT) "$(RUN)"
	$(PYTHON) scripts/plots.py response "$(RUN), schematic with INTEG1 and the OTA extracted" $(foreach c,tt ss_cold ff_hot,$(SIGNOFF_OUT)/gailad/spec/ac/$(c)) --model $(SIGNOFF_OUT)/gailad/spec/model/tt $(SIGNOFF_OUT)/gailad/spec/sfdr/tt
	$(PYTHON) scripts/plots.py sfdr "$(RUN), model at tt" $(SIGNOFF_OUT)/gailad/spec/sfdr/tt
	$(PYTHON) scripts/plots.py calibration "$(RUN), tt, schematic with INTEG1 and the OTA extracted" $(SIGNOFF_OUT)/gailad/spec/whole/tt

# block benches at typical (design aids, outside CI; their own configuration, benches/blocks/blocks.toml)
BLOCK_BENCHES := ota integ comp dac dac_servo_loop lvlshift bias phases
blocks: rtl
	@for b in $(BLOCK_BENCHES); do signoff sim benches/blocks/blocks.toml $$b --corner tt --samples 0 || exit 1; done

# each block's shortest bench once at each crossing of the specification's ranges (outside CI;
# benches/blocks/crossings.toml). Every run is made, each log is kept as
# build/crossings/BENCH.CROSSING.log, build/crossings/summary.txt lists each run's exit code, and
# the target exits 1 if any run failed. Results: notes/crossings.md.
CROSSINGS := ss_cold_hv ff_hot_lv ff_mos_wcs_passives ss_mos_bcs_passives ss_hot_lv_overlap
CROSS_BENCHES := ota integ comp dac_servo_loop dac lvlshift bias phases
crossings: rtl
	@mkdir -p $(BUILD)/crossings; rc=0; \
	for b in $(CROSS_BENCHES); do for c in $(CROSSINGS); do \
	  signoff sim benches/blocks/crossings.toml $$b --corner $$c --samples 0; r=$$?; \
	  cp $(BUILD)/signoff/crossings.sim.$$b/spec/$$b/$$c/run.log $(BUILD)/crossings/$$b.$$c.log || r=1; \
	  echo "$$b $$c exit $$r $$(date -u +%FT%TZ)" >> $(BUILD)/crossings/summary.txt; \
	  [ $$r -eq 0 ] || rc=1; \
	done; done; \
	exit $$rc

# DR-3: seeded calibration sweep on the real-number model, 1,000 parts, with the decision noise of
# the noise bench (188.4 uVrms) and of the architecture's budget (0.3 mV); outside CI, results in
# notes/model.md (scripts/model_sweep.py; logs in build/sweep/)
sweep:
	@mkdir -p $(BUILD)/sweep
	set -o pipefail; $(PYTHON) scripts/model_sweep.py --tag noise_bench --noise 188.4e-6 | tee $(BUILD)/sweep/noise_bench.log
	set -o pipefail; $(PYTHON) scripts/model_sweep.py --tag budget --noise 0.3e-3 | tee $(BUILD)/sweep/budget.log

clean:
	rm -rf $(BUILD)
