# mimcapdelta build

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
CONFIG := signoff/mimcapdelta.toml
INPUT_CM_CONFIG := signoff/input_cm.toml

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))

.PHONY: all deps cells rtl test modulator modulator-record modulator-record-resume doc-figures clean

all: deps cells rtl layout-views

# python packages the measurements and plots import
deps:
	@$(PYTHON) -c 'import numpy, pytest, matplotlib' 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest matplotlib

# netlist the leaf cells
cells: $(NETLISTS)

build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x -o build/cells --tcl 'set undo_type memory' $<
	@# uncomment the top subcircuit so that decks can include the netlist as it is
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*+ /+ /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@
	@grep -q '^\.subckt $*' $@

# compile the test controller for d_cosim
rtl: build/testctl.vvp

build/testctl.vvp: rtl/testctl.sv
	@mkdir -p build
	iverilog -g2012 -Wall -s testctl -o $@ $<

# run named in plot titles, and the source of transistor figures
COMMIT := $(shell git describe --always --dirty 2>/dev/null || echo unknown)
TRANSISTORS := schematic, integrator 1 and OTA 1 extracted

# transistor modulator at tt over 64 cycles at the positive -6 dBFS peak, beside the model at tt (minutes)
MODULATOR_RUN := build/modulator_tt
MODULATOR_DIR := $(MODULATOR_RUN)/spec/modulator/tt
MODULATOR_LOGS := $(MODULATOR_DIR)/run.log $(MODULATOR_DIR)/post.log
# The locked row sndr_transistor takes its figure from the 4096-cycle record, so signoff sim
# reports it as not measured here and ends with status 1. Its line is left out of the output,
# and the target fails only when the bench printed no figures.
NOT_THIS_BENCH := ^row sndr_transistor,

modulator: all model-spectrum
	rm -rf $(MODULATOR_DIR)
	signoff sim $(CONFIG) modulator --corner tt -j 1 --out $(MODULATOR_RUN) 2>&1 | tee build/modulator_tt.log | grep -v '$(NOT_THIS_BENCH)'
	@grep -q '^y1_peak = ' $(MODULATOR_DIR)/post.log 2>/dev/null || { echo "modulator: the bench printed no figures, see build/modulator_tt.log"; exit 1; }
	$(PYTHON) -m scripts.plot_waveform $(MODULATOR_DIR)/wave.txt $(MODULATOR_RUN)/waveform_tt.png \
		"modulator bench at tt, 64 cycles at the positive -6 dBFS peak after 32 of start-up, $(TRANSISTORS), $(COMMIT)"
	@echo "transistor modulator at tt ($(TRANSISTORS)), 64 cycles at the positive -6 dBFS peak (+0.5 FS):"
	@grep -h '^[a-z0-9_]* = ' $(MODULATOR_LOGS)
	@grep '^row ' build/modulator_tt.log | grep -v '$(NOT_THIS_BENCH)'
	@echo "plot in $(MODULATOR_RUN)/waveform_tt.png"
	@echo "model at tt, spectrum in build/model_spectrum_tt.png:"
	@grep '^row sndr' build/model_tt.log
	@echo "The transistor SNDR is not measured by this target. It comes from the 4096-cycle record, make modulator-record (hours of one core)."

# transistor modulator at tt over the 4096-cycle record: SNDR and spectrum (hours of one core)
RECORD_RUN := build/modulator_record
RECORD := $(RECORD_RUN)/spec/modulator_record/tt
RECORD_TITLE := "modulator_record at tt, 4096 cycles, $(TRANSISTORS), $(COMMIT)"

modulator-record: all
	signoff sim $(CONFIG) modulator_record --corner tt -j 1 --out $(RECORD_RUN) | tee build/modulator_record_tt.log
	$(PYTHON) -m scripts.plot_spectrum $(RECORD)/spectrum.csv $(RECORD_RUN)/spectrum_tt.png $(RECORD_TITLE)

# continue a record that was stopped, from its last snapshot
modulator-record-resume: all
	PYTHONPATH=. $(PYTHON) scripts/record.py $(RECORD)
	SIGNOFF_DIR=$(RECORD) SIGNOFF_VDD=1.2 $(PYTHON) -m measure.post modulator_record | tee build/modulator_record_tt_resumed.log
	$(PYTHON) -m scripts.plot_spectrum $(RECORD)/spectrum.csv $(RECORD_RUN)/spectrum_tt.png $(RECORD_TITLE)

# copy chosen build outputs into doc/, each made first by the target named beside it
DOC_FIGURES = build/model_spectrum_tt.png:doc/spectrum_model_tt.png:model-spectrum \
	build/model_sweep/sndr_vs_level.png:doc/sndr_vs_level.png:model-sweep \
	$(LAYOUT_OUT)/integrator1_layout.png:doc/integrator1_layout.png:layout-png

doc-figures:
	@for entry in $(DOC_FIGURES); do \
		source=$${entry%%:*}; rest=$${entry#*:}; target=$${rest%%:*}; maker=$${rest#*:}; \
		test -s $$source || { echo "doc-figures: $$source is missing, run make $$maker first"; exit 1; }; \
		cp $$source $$target && echo "doc-figures: $$source to $$target"; \
	done

# unit tests, then the whole sign-off
test: all
	$(PYTHON) -m pytest -v tests
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@# The input common-mode rows start first on two cores of their own, because
	@# signoff would queue their long dc runs after every locked row of $(CONFIG).
	@# The drawn block and the modulator follow, and the modulator's verdict is
	@# printed last. Every configuration runs before the target fails.
	@mkdir -p build
	status=0; \
	signoff run $(INPUT_CM_CONFIG) -j 2 > build/input_cm.log 2>&1 & input_cm=$$!; \
	signoff run signoff/integrator1.toml || status=1; \
	signoff run $(CONFIG) | tee build/mimcapdelta.log; [ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	wait $$input_cm || status=1; \
	cat build/input_cm.log; \
	tail -n 1 build/mimcapdelta.log; \
	exit $$status

clean:
	rm -rf build spec

# chopper check: offset bench without mismatch on a copy with 5 mV planted at OTA 1's input
PLANTED := build/planted

.PHONY: planted

planted: all
	@echo "copying the project to $(PLANTED)"
	rm -rf $(PLANTED)
	mkdir -p $(PLANTED)/build
	rsync -a --exclude /build --exclude /.git --exclude /spec ./ $(PLANTED)/
	cp -r build/cells build/testctl.vvp $(PLANTED)/build/
	cd $(PLANTED) && patch -p1 < ../../tests/planted/ota1_offset_5mv.patch
	@echo "running the offset bench at tt without mismatch"
	cd $(PLANTED) && signoff sim $(CONFIG) offset --corner tt --samples 0 --schematic | tee ../planted_offset.log
	@# the chopper must take the planted 5 mV down to under 1% of itself
	@awk 'match($$0, /vos_mv=[-+0-9.eE]+/) { n++; if (substr($$0, RSTART + 7, RLENGTH - 7) + 0 >= 0.05) bad++ } END { if (n == 0 || bad) { print "planted offset: chopper check FAILED"; exit 1 } print "planted offset: chopper check passed" }' build/planted_offset.log

# test controller: self-checking bench around the model, then the reset test (Icarus)
.PHONY: logic

logic:
	$(PYTHON) -m logic.bench build/logic

# test controller through the OpenROAD flow, timed at slow and fast
FLOW_WORK ?= build/flow

.PHONY: flow

flow:
	tclsh flow/run.tcl $(FLOW_WORK)

# real-number model at tt: block parameters from the model bench, then sweeps of the model alone
MODEL_RUN := build/model_tt
MODEL_PARAMETERS := $(MODEL_RUN)/spec/model/tt/model_parameters.txt

.PHONY: model-parameters model-sweep model-osr256 model-spectrum

model-parameters: all
	signoff sim $(CONFIG) model --corner tt -j 1 --out $(MODEL_RUN) | tee build/model_tt.log
	@test -s $(MODEL_PARAMETERS)

# SNDR against input level at OSR 128, and its plot
model-sweep: model-parameters
	$(PYTHON) -m model.sweep $(MODEL_PARAMETERS) build/model_sweep/sndr_vs_level.csv > build/model_sweep.log
	@cat build/model_sweep.log
	$(PYTHON) -m model.plot_sweep build/model_sweep/sndr_vs_level.csv build/model_sweep/sndr_vs_level.png \
		"model at tt, OSR 128, eight records of 65536 cycles a level, blocks from the $(TRANSISTORS), $(COMMIT)"

# the model with the clock doubled to OSR 256 over the same 2 kHz band
model-osr256: model-parameters
	$(PYTHON) -m model.sweep --osr 256 --levels -20 -12 -6 -3 -- $(MODEL_PARAMETERS) build/model_osr256/sndr_osr256.csv > build/model_osr256.log
	@cat build/model_osr256.log

# spectrum of the model's first record at tt, for the datasheet
model-spectrum: model-parameters
	$(PYTHON) -m scripts.spectrum_from_bits $(MODEL_RUN)/spec/model/tt/bits.txt build/model_spectrum_tt.csv
	$(PYTHON) -m scripts.plot_spectrum build/model_spectrum_tt.csv build/model_spectrum_tt.png \
		"model at tt, first of eight records of 65536 cycles, blocks from the $(TRANSISTORS), $(COMMIT)"

# integrator 1 in Magic: draw, DRC, extraction and netgen LVS of OTA 1 and the top
LAYOUT_OUT ?= build/layout
# Magic orders the extracted devices and parasitic capacitors by address, so every run
# wrote them in another order, and the benches' matrices with them. Without address
# randomisation (setarch -R) the extraction is the same from run to run.
MAGIC := setarch $(shell uname -m) -R magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LVS_ENV := LAYOUT_OUT=$(LAYOUT_OUT) CELL_NETLISTS=build/cells INTEGRATOR_NETLIST=spice/integrator1.spice

.PHONY: layout layout-views layout-png

# draw and extract the cells, and give the network benches the drawn wiring
layout-views: cells
	@mkdir -p $(LAYOUT_OUT)
	LAYOUT_OUT=$(LAYOUT_OUT) $(MAGIC) layout/draw.tcl < /dev/null > $(LAYOUT_OUT)/draw.log 2>&1 || { tail -20 $(LAYOUT_OUT)/draw.log; exit 1; }
	@grep '^layout:' $(LAYOUT_OUT)/draw.log
	LAYOUT_OUT=$(LAYOUT_OUT) $(MAGIC) layout/extract.tcl < /dev/null > $(LAYOUT_OUT)/extract.log 2>&1 || { tail -20 $(LAYOUT_OUT)/extract.log; exit 1; }
	@grep '^layout:' $(LAYOUT_OUT)/extract.log
	@# give each merged device its fingers' junctions, then check every net against the fingers
	for cell in ota integrator1; do \
		$(PYTHON) -m scripts.junctions fit $(LAYOUT_OUT)/$${cell}_merged.spice $(LAYOUT_OUT)/$${cell}_unmerged.spice $(LAYOUT_OUT)/$${cell}_extracted.spice && \
		$(PYTHON) -m scripts.junctions check $(LAYOUT_OUT)/$${cell}_extracted.spice $(LAYOUT_OUT)/$${cell}_unmerged.spice || exit 1; \
	done
	$(PYTHON) -m scripts.network_wires $(LAYOUT_OUT)/integrator1_extracted.spice $(LAYOUT_OUT)/ota_extracted.spice $(LAYOUT_OUT)/integrator1_wires.inc

# then Magic's DRC count and netgen's LVS of both cells, failing on any error or mismatch
layout: layout-views
	rm -f $(LAYOUT_OUT)/ota_lvs.out $(LAYOUT_OUT)/integrator1_lvs.out
	$(LVS_ENV) LVS_CELL=ota netgen -batch source layout/lvs.tcl > $(LAYOUT_OUT)/lvs_ota.log 2>&1
	$(LVS_ENV) LVS_CELL=integrator1 netgen -batch source layout/lvs.tcl > $(LAYOUT_OUT)/lvs_integrator1.log 2>&1
	@cat $(LAYOUT_OUT)/area.txt
	tclsh layout/check.tcl $(LAYOUT_OUT) > $(LAYOUT_OUT)/summary.txt; status=$$?; cat $(LAYOUT_OUT)/summary.txt; exit $$status

# picture of the drawn top cell for the documentation
layout-png: layout
	$(PYTHON) -m scripts.layout_png $(LAYOUT_OUT)/integrator1.gds $(LAYOUT_OUT)/integrator1_layout.png --size 800 \
		--layers $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

# block benches at the crossing corners, one run at a time (outside CI, about 75 minutes of one core)
CROSSINGS_CONFIG := benches/crossings.toml
CROSSINGS ?= build/crossings
CROSSING_CORNERS := slow_cold_high fast_hot_low slow_cold_bcs fast_hot_wcs
LOCKED_CORNERS := tt slow_cold slow_hot fast_hot
BLOCK_BENCHES := settling loops noise accuracy comparator clkgen tgate dacsw chopper
PASSIVE_CORNERS := tt passives_wcs passives_bcs slow_cold slow_cold_bcs fast_hot fast_hot_wcs
MISMATCH_SAMPLES := 5
CROSSING_LOGS := $(foreach corner,$(CROSSING_CORNERS),$(CROSSINGS)/blocks_$(corner).log) \
	$(CROSSINGS)/input_cm.log $(CROSSINGS)/passives.log $(CROSSINGS)/mismatch.log
comma := ,
empty :=
space := $(empty) $(empty)

.PHONY: crossings crossings-runs

crossings: all
	$(MAKE) -j 1 crossings-runs
	@# write both tables before failing on a missed row or a failed run
	status=0; \
	$(PYTHON) -m measure.crossings table $(CROSSING_LOGS) --out $(CROSSINGS)/table.md || status=1; \
	$(PYTHON) -m measure.crossings passives $(CROSSINGS)/passives.log $(CROSSINGS)/mismatch --out $(CROSSINGS)/passives.md || status=1; \
	exit $$status

crossings-runs: $(CROSSING_LOGS)

# A missed row makes signoff sim exit 1, so its status is kept in the log and judged by the table.
$(CROSSINGS)/blocks_%.log:
	@mkdir -p $(CROSSINGS)
	signoff sim $(CROSSINGS_CONFIG) $(BLOCK_BENCHES) --corner $* -j 1 --out $(CROSSINGS)/blocks_$* > $@.part 2>&1; \
		echo "signoff sim exit status $$?" >> $@.part
	mv $@.part $@

$(CROSSINGS)/input_cm.log:
	@mkdir -p $(CROSSINGS)
	signoff sim $(CROSSINGS_CONFIG) settling --corner $(subst $(space),$(comma),$(LOCKED_CORNERS) $(CROSSING_CORNERS)) \
		--at vincm=0.5,0.7 -j 1 --out $(CROSSINGS)/input_cm > $@.part 2>&1; \
		echo "signoff sim exit status $$?" >> $@.part
	mv $@.part $@

$(CROSSINGS)/passives.log:
	@mkdir -p $(CROSSINGS)
	signoff sim $(CROSSINGS_CONFIG) passives --corner $(subst $(space),$(comma),$(PASSIVE_CORNERS)) \
		-j 1 --out $(CROSSINGS)/passives > $@.part 2>&1; \
		echo "signoff sim exit status $$?" >> $@.part
	mv $@.part $@

$(CROSSINGS)/mismatch.log:
	@mkdir -p $(CROSSINGS)
	signoff sim $(CROSSINGS_CONFIG) passives --corner tt --samples $(MISMATCH_SAMPLES) \
		-j 1 --out $(CROSSINGS)/mismatch > $@.part 2>&1; \
		echo "signoff sim exit status $$?" >> $@.part
	mv $@.part $@
