# mimcapdelta build

PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
CONFIG := signoff/mimcapdelta.toml

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))

.PHONY: all deps cells rtl test modulator modulator-resume clean

all: deps cells rtl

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

# modulator at tt over the 4096-cycle record: SNDR and the spectrum plot (hours of one core)
RECORD := build/signoff/mimcapdelta.sim.modulator_record/spec/modulator_record/tt

modulator: all
	signoff sim $(CONFIG) modulator_record --corner tt | tee build/modulator_record_tt.log
	$(PYTHON) scripts/plot_spectrum.py $(RECORD)/spectrum.csv doc/spectrum_tt.png

# continue a record that was stopped, from its last snapshot
modulator-resume: all
	PYTHONPATH=. $(PYTHON) scripts/record.py $(RECORD)
	SIGNOFF_DIR=$(RECORD) SIGNOFF_VDD=1.2 $(PYTHON) -m measure.post modulator | tee build/modulator_record_tt_resumed.log
	$(PYTHON) scripts/plot_spectrum.py $(RECORD)/spectrum.csv doc/spectrum_tt.png

# unit tests, then the whole sign-off
test: all
	$(PYTHON) -m pytest -v tests
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG)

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
	cd $(PLANTED) && signoff sim $(CONFIG) offset --corner tt --samples 0 | tee ../planted_offset.log
	@# the chopper must take the planted 5 mV down to under 1% of itself
	@awk 'match($$0, /vos_mv=[-+0-9.eE]+/) { n++; if (substr($$0, RSTART + 7, RLENGTH - 7) + 0 >= 0.05) bad++ } END { if (n == 0 || bad) { print "planted offset: chopper check FAILED"; exit 1 } print "planted offset: chopper check passed" }' build/planted_offset.log

# test controller: self-checking bench around the model, then the reset test (Icarus)
.PHONY: logic

logic:
	$(PYTHON) -m logic.bench build/logic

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
