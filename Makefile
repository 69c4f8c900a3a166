CELLS := bias envdet gain tmux vtc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3

include rtl/rules.mk

.PHONY: all netlists wake test measure-test signoff clean

all: netlists rtl wake

# NETLISTS

netlists: $(NETLISTS)

# xschem comments out its top .subckt line, so it is restored for plain ngspice includes.
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/$*.spice > $@

# WHOLE PATH AT TT

wake: netlists rtl
	signoff sim signoff/hulwake.toml wake --corner tt

# TESTS

measure-test:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

signoff: netlists rtl
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: netlists rtl logic-test measure-test signoff

clean:
	rm -rf build
