LEAVES := input_match rf_pair bias_mirror servo decap output_match
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'
export PDK ?= ihp-sg13g2

.PHONY: all setup netlist test signoff plots clean

all: netlist

setup: build/.setup

build/.setup: requirements.txt
	@mkdir -p build $(HOME)/.xschem
	python3 -m pip install -q -r requirements.txt
	@touch $@

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc xschem/coil.sym | build/.setup
	@mkdir -p build/netlist
	cd xschem && $(XSCHEM) -o ../build/netlist $*.sch
	@test -s $@ && grep -q '^.subckt $*' $@

test: netlist
	python3 -m pytest -q tests

signoff: netlist
	signoff run signoff/penrix.toml

plots: build/.setup
	PYTHONPATH=. python3 scripts/plot_sparam.py build/signoff/penrix/spec/sparam doc/plots/sparam.png

clean:
	rm -rf build
