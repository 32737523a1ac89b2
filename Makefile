SHELL := /bin/bash
CELLS := logpv_pixel logpv_sample_hold logpv_ota logpv_fpn logpv_bias
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

-include logic.mk

.PHONY: all netlist test signoff check demo clean
all: netlist cosim

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.spice $<
	@test -s $@

test: all logic-test
	python3 -m unittest discover -s tests -p 'test_*.py'

signoff: all
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

check: test signoff

demo: all
	signoff sim signoff/column.toml frame --corner tt

clean:
	rm -rf build spec
