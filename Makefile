LEAVES := input_match rf_pair bias_mirror servo decap power_down output_match bypass_switch
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'
export PDK ?= ihp-sg13g2

.PHONY: all setup netlist model test signoff plots crossings extract clean

all: netlist model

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

# the core's verilog-a model, which every bench of penrix.toml loads
model: build/model/lna_core.osdi

build/model/lna_core.osdi: model/lna_core.va
	@mkdir -p build/model
	openvaf $< -o $@

test: netlist model
	python3 -m pytest -q tests

# the sequencer through the kit's openroad flow, and its routed netlist compiled
# for d_cosim with a copy of the kit's cell models that icarus accepts
.PHONY: flow cosim

FLOW_WORK := build/flow
KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

include flow/Makefile.inc

cosim: build/cosim/penrix_seq

build/cosim/sg13g2_stdcell.v: penrix/icarus_cells.py
	@mkdir -p build/cosim
	python3 -m penrix.icarus_cells $@

build/cosim/penrix_seq: benches/penrix_seq_cosim.v $(FLOW_WORK)/6_final.v build/cosim/sg13g2_stdcell.v
	iverilog -o $@ $^ $(KIT_CELLS)/sg13g2_udp.v

# the three configurations run whole; each runs even when one before it fails
signoff: netlist model gds extract lef cosim
	status=0; \
	signoff run signoff/penrix_core.toml || status=$$?; \
	signoff run signoff/bypass_switch.toml || status=$$?; \
	signoff run signoff/penrix.toml || status=$$?; \
	exit $$status

# magic's extractions of the drawn blocks, the rf fingers merged back into mn and mp
# and the switch fingers into the bypass path's three switches
extract: build/extracted/lna_core_merged.spice build/extracted/bypass_switch_merged.spice

build/extracted/lna_core_merged.spice: build/gds/lna_core.gds build/netlist/lna_core.spice penrix/merge_rf.py
	signoff extract signoff/penrix_core.toml lna_core -D merged=""
	python3 -m penrix.merge_rf build/extracted/lna_core.spice $@

build/extracted/bypass_switch_merged.spice: build/gds/bypass_switch.gds build/netlist/bypass_switch.spice \
		penrix/merge_switch.py penrix/merge_rf.py
	signoff extract signoff/bypass_switch.toml bypass_switch -D merged=""
	python3 -m penrix.merge_switch build/extracted/bypass_switch.spice $@

# the same merge without the switches' in-cell estimate, for the record at pre_layout=0
build/extracted/bypass_switch_pl0.spice: build/extracted/bypass_switch_merged.spice
	python3 -m penrix.merge_switch build/extracted/bypass_switch.spice $@ --pre-layout 0

crossings: netlist gds extract
	python3 scripts/crossings.py

# datasheet plots from a signoff run's spec folder and the model's sweeps
RUN ?= build/signoff/penrix/spec
SWEEPS ?= build/sweeps

plots: build/.setup
	PYTHONPATH=. python3 scripts/plot_sparam.py $(RUN) doc/plots/sparam.png
	PYTHONPATH=. python3 scripts/plot_noise.py $(RUN) doc/plots/noise.png
	PYTHONPATH=. python3 scripts/plot_startup.py $(RUN) doc/plots/startup.png
	PYTHONPATH=. python3 scripts/plot_twotone.py $(RUN) $(SWEEPS) doc/plots/twotone.png
	PYTHONPATH=. python3 scripts/plot_iip3_histogram.py $(RUN) doc/plots/iip3_histogram.png
	PYTHONPATH=. python3 scripts/plot_mode_switch.py $(RUN) doc/plots/mode_switch.png
	$(MAKE) -s gds && python3 scripts/plot_layout.py build/gds/lna_core.gds doc/plots/lna_core_layout.png
	$(MAKE) -s doc/plots/penrix_seq_layout.png

clean:
	rm -rf build

# drawn core and the netlist that lvs compares it with
PYTHON_EXE ?= python3
CORE_PARTS := rf_pair bias_mirror servo decap power_down

.PHONY: gds lef

DRAWN := lna_core bypass_switch

gds: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/drawing.py
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/$*.py $@

# abstracts of the drawn blocks for placement
lef: $(DRAWN:%=build/lef/%.lef)

build/lef/%.lef: build/gds/%.gds layout/lef.py
	$(PYTHON_EXE) layout/lef.py $< $@

build/netlist/lna_core.spice: $(CORE_PARTS:%=build/netlist/%.spice) spice/lna_core.spice
	cat $^ > $@

# error budget of nf and iip3 at 4 GHz from the model bench's records
WORST ?= ss
SPEC_RUN := build/signoff/penrix/spec

.PHONY: budget

budget:
	python3 -m penrix.budget $(SPEC_RUN)/model/tt/budget.txt $(SPEC_RUN)/model/$(WORST)/budget.txt \
		--worst-corner $(WORST) --run $(SPEC_RUN) --core-view extracted --output doc/error_budget.rst

# long sweeps on the model at tt, ss and sf and the agreement bench at ss and sf,
# outside CI. Both sims get folders of their own, so that another sim of the same
# bench cannot empty them mid-run
SWEEP_RUNS := build/sweeps/signoff

.PHONY: sweeps

sweeps: netlist model extract
	signoff sim signoff/penrix.toml model --corner tt,ss,sf --samples 0 -j 3 --out $(SWEEP_RUNS)/model
	for corner in tt ss sf; do \
		mkdir -p build/sweeps/$$corner && \
		for name in model_params header cells; do \
			cp $(SWEEP_RUNS)/model/spec/model/$$corner/$$name.spice build/sweeps/$$corner/ || exit 1; \
		done; \
	done
# sim exits non-zero when a row misses its limit, but at ss and sf these rows are
# records. penrix.sweeps reads the four figures back and records a missing one as a failure
	-signoff sim signoff/penrix.toml agreement --corner ss,sf --samples 0 -j 2 --out $(SWEEP_RUNS)/agreement
	python3 -m penrix.sweeps

# the datasheet's table of electrical characteristics from a signoff run
.PHONY: datasheet

datasheet:
	python3 scripts/datasheet_table.py signoff/penrix.limits.toml $(RUN) doc/datasheet_table.rst

# the bypass path's sparam and isolation on the merge without the switches' in-cell
# estimate (pre_layout=0, as signoff's own extraction writes it), outside CI, for the
# record in doc/design_notes.rst. sim exits non-zero when a row misses, and here the
# rows are records, so the printed lines are what is kept
PL0_RUNS := build/records/pre_layout_0

.PHONY: switch_pre_layout_0

switch_pre_layout_0: netlist model extract build/extracted/bypass_switch_pl0.spice
	@mkdir -p $(PL0_RUNS)
	-signoff sim signoff/penrix.toml sparam --corner tt,ss,ff,sf,fs -j 5 \
		-D bypass_merged=build/extracted/bypass_switch_pl0.spice --out $(PL0_RUNS)/sparam > $(PL0_RUNS)/sparam.txt 2>&1
	-signoff sim signoff/penrix.toml isolation --corner tt,ss,ff,sf,fs -j 5 \
		-D bypass_merged=build/extracted/bypass_switch_pl0.spice --out $(PL0_RUNS)/isolation > $(PL0_RUNS)/isolation.txt 2>&1
	grep -h '^row ' $(PL0_RUNS)/sparam.txt $(PL0_RUNS)/isolation.txt

# the mode-switch bench at tt with the 4 GHz tone on, outside ci: the run split in
# its three phases (benches/mode_switch.sp, carrier), each on a core of its own, at
# 20 MHz and the two switching phases at 50 MHz, about three hours. carrier=1, the
# whole run in one, takes about six. records/mode_switch_carrier.toml gives the
# deck the hours and no rows; sim's printed figures are what is kept
CARRIER_RUNS := build/records/mode_switch_carrier
CARRIER_PHASES := 2:20e6 3:20e6 4:20e6 3:50e6 4:50e6

.PHONY: mode_switch_carrier

mode_switch_carrier: netlist model extract cosim
	@mkdir -p $(CARRIER_RUNS)
	for phase in $(CARRIER_PHASES); do \
		name=phase$${phase%%:*}_$${phase##*:}; \
		signoff sim records/mode_switch_carrier.toml mode_switch_carrier --corner tt -j 1 \
			--at carrier=$${phase%%:*} --at fclk=$${phase##*:} \
			--out $(CARRIER_RUNS)/$$name > $(CARRIER_RUNS)/$$name.txt 2>&1 & \
	done; wait
	grep -H -E '^[a-z_]+ = ' $(CARRIER_RUNS)/*/spec/mode_switch_carrier/*/run.log
