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
	@test -s $@

clean:
	rm -rf build spec
