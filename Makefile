# mimcapdelta build

PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
CONFIG := signoff/mimcapdelta.toml

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))

.PHONY: all cells rtl test signoff modulator clean

all: cells rtl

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

# modulator at tt: SNDR, power and the spectrum plot
modulator: all
	signoff sim $(CONFIG) modulator --corner tt | tee build/modulator_tt.log
	$(PYTHON) scripts/plot_spectrum.py build/signoff build/plots/spectrum_tt.png

# unit tests, then the whole sign-off
test: all
	$(PYTHON) -m pytest -v tests
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG)

clean:
	rm -rf build spec
