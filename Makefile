# mimcapdelta build

PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
CONFIG := signoff/mimcapdelta.toml

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))

.PHONY: all deps cells rtl test modulator clean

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

# modulator at tt over the 4096-cycle record: SNDR, power and the spectrum plot (hours of one core)
modulator: all
	signoff sim $(CONFIG) modulator_record --corner tt | tee build/modulator_record_tt.log
	$(PYTHON) scripts/plot_spectrum.py build/signoff/mimcapdelta.sim.modulator_record/spec/modulator_record/tt/spectrum.csv doc/spectrum_tt.png

# unit tests, then the whole sign-off
test: all
	$(PYTHON) -m pytest -v tests
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG)

clean:
	rm -rf build spec
