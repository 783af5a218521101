# lentune build
SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := lentune_rect lentune_bank lentune_limiter lentune_pgood lentune_cout
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists test signoff main clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

main: netlists
	signoff sim signoff/lentune.toml main --corner tt

test: netlists
	$(PYTHON) -m pytest -q tests
	signoff run signoff/lentune.toml

clean:
	rm -rf build
