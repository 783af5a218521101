# lentune build
SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := lentune_rect lentune_bank lentune_limiter lentune_pgood lentune_lockout lentune_cout lentune_trimdrv
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all setup netlists layout test signoff main sizing rise budget crossings compare trimcurve sweep clamp startup clean

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))

all: netlists layout

# Python packages that the model, the benches' scripts and the tests import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy scikit-rf pytest

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

layout: $(LAYOUTS)

# each script draws its cell and writes CELL.gds into the folder it runs in
build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null >$*.log 2>&1 \
	  || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "$< wrote no $@"; tail -20 $(@D)/$*.log; exit 1; }

main: netlists layout
	signoff sim signoff/lentune.toml main --corner tt

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# signoff's last line must be PASS or OPEN
test: netlists layout
	$(PYTHON) -m pytest -q tests
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  signoff run $$config 2>&1 | tee build/signoff-$$(basename $$config .toml).log; \
	  verdict=$$(tail -n 1 build/signoff-$$(basename $$config .toml).log); \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "$$config: $$verdict"; exit 1;; esac; \
	done

# held sweep on the way up, 0.3 to 0.9 V, at tt, ss and ff (recorded in doc/sizing.rst)
rise: netlists layout
	@mkdir -p build/rise
	for corner in tt ss ff; do \
	  signoff sim signoff/lentune.toml rise_sweep --corner $$corner --out build/rise/$$corner \
	    >build/rise-$$corner.log 2>&1 & \
	done; wait
	grep -h "^# VOUT\|^# lowest" build/rise/*/spec/rise_sweep/*/command.log

# where the power goes at ff 70 C, on the schematic (BUDGET_CODE, BUDGET_VOUT)
budget: netlists
	signoff sim signoff/lentune.toml budget --corner ff --schematic --out build/budget
	grep -h "^#" build/budget/spec/budget/ff/command.log

# the locked rows on the schematics beside the last signoff run, into doc/extracted.rst
compare: netlists layout
	signoff sim signoff/lentune.toml main trim limit pgood draw --schematic --out build/compare
	$(PYTHON) doc/compare.py --extracted build/signoff/lentune/spec/values.csv \
	  --schematic build/compare/spec/values.csv \
	  --run-extracted "signoff run signoff/lentune.toml" --run-schematic "make compare"

# each block's shortest bench at the crossings of the ranges, into doc/crossings.rst
crossings: netlists layout
	$(PYTHON) crossings/run.py

# Long sweeps for the datasheet, one signoff sim a corner, recorded in doc/records/ by
# doc/sweeps.py. Each corner's run is its own target, so one corner can go first
# (make build/long/trimcurve-tt.log) and make -j3 runs the rest side by side.
LONG := build/long
LONG_DEPS := benches/held.py model/measure.py signoff/lentune.toml $(NETLISTS) $(LAYOUTS)

define long_run
	@mkdir -p $(LONG)
	signoff sim signoff/lentune.toml $(1) --corner $* --out $(LONG)/$(1)-$* >$@.run 2>&1 \
	  && cp $(LONG)/$(1)-$*/spec/$(1)/$*/command.log $@ \
	  || { tail -20 $@.run; exit 1; }
endef

$(LONG)/trimcurve-%.log: $(LONG_DEPS) benches/trimcurve.py
	$(call long_run,trimcurve)

$(LONG)/sweep-%.log: $(LONG_DEPS) benches/sweep.py
	$(call long_run,sweep)

$(LONG)/clamp-%.log: $(LONG_DEPS) benches/clamp.py benches/sweep.py
	$(call long_run,clamp)

trimcurve: $(LONG)/trimcurve-tt.log $(LONG)/trimcurve-ss.log $(LONG)/trimcurve-ff.log
	$(PYTHON) doc/sweeps.py trimcurve --logs $^ $(if $(MODEL_CURVE),--model $(MODEL_CURVE))

sweep: $(LONG)/sweep-tt.log $(LONG)/sweep-ss.log $(LONG)/sweep-ff.log
	$(PYTHON) doc/sweeps.py sweep --logs $^

clamp: $(LONG)/clamp-tt.log $(LONG)/clamp-ss.log $(LONG)/clamp-ff.log
	$(PYTHON) doc/sweeps.py clamp --logs $^

# one transient of the whole macro from empty at tt, hours on one thread
$(LONG)/startup.log: $(LONG_DEPS) benches/startup.sp
	@mkdir -p $(LONG)
	signoff sim signoff/lentune.toml startup_long --corner tt --out $(LONG)/startup >$@.run 2>&1; \
	  cp $(LONG)/startup/spec/startup_long/tt/run.log $@ || { tail -20 $@.run; exit 1; }

startup: $(LONG)/startup.log
	$(PYTHON) doc/sweeps.py startup --logs $<

# diode fits and the minimum-available-power sizing at tt, ss and ff
sizing:
	$(PYTHON) -m model.sizing

clean:
	rm -rf build
