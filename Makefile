# mentank build

PYTHON ?= python3
XSCHEM = xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory'
CELLS = osc_core buffer detector comparator
LIBERTY = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: all netlists coil sequencer sequencer-check flow flow-report test wakeup crossings plots clean
all: netlists coil sequencer flow

netlists: $(CELLS:%=build/netlist/%.spice)

build/netlist/%.spice: cells/%.sch xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.spice $<
	@test -s $@

coil: build/coil/coil.spice

build/coil/coil.spice: data/coil_reference.toml mentank/coil.py
	$(PYTHON) -m mentank.coil build --data $< --out build/coil

sequencer: build/sequencer/sequencer.spice

build/sequencer/sequencer.json: rtl/sequencer.sv synth/sequencer.tcl
	@mkdir -p build/sequencer
	TMPDIR=/tmp LIBERTY=$(LIBERTY) yosys -q -l build/sequencer/yosys.log -c synth/sequencer.tcl

build/sequencer/sequencer.spice: build/sequencer/sequencer.json mentank/netlist.py
	$(PYTHON) -m mentank.netlist $< $(STDCELL_SPICE) $@

sequencer-check: build/verify/sequencer_tb.vvp
	vvp -n $<

build/verify/sequencer_tb.vvp: rtl/sequencer.sv verify/sequencer_tb.sv
	@mkdir -p build/verify
	iverilog -g2012 -Wall -o $@ $^

flow: build/flow/results/ihp-sg13g2/sequencer/base/6_final.odb

build/flow/results/ihp-sg13g2/sequencer/base/6_final.odb: rtl/sequencer.sv flow/config.mk flow/constraint.sdc
	@mkdir -p build/flow
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk PROJECT_ROOT=$(CURDIR) \
		WORK_HOME=$(CURDIR)/build/flow > build/flow/flow.log 2>&1 || (tail -40 build/flow/flow.log; false)

flow-report: flow
	$(PYTHON) -m mentank.flow_report

test: all
	$(PYTHON) -m pytest -q tests

wakeup: all
	signoff sim signoff/mentank.toml wakeup --corner tt

# Crossings of the specification's ranges, outside CI
crossings: all
	signoff sim signoff/mentank.toml tuning --corner ss_cold --at temp=85 --out build/crossings/tuning_ss_85
	signoff sim signoff/mentank.toml tuning --corner ff_hot --at vdd=1.08 --out build/crossings/tuning_ff_108
	signoff sim signoff/mentank.toml wakeup --corner ss_cold --at temp=85 --samples 0 --out build/crossings/wakeup_ss_85
	signoff sim signoff/mentank.toml clock --corner ss_cold --at temp=85 --out build/crossings/clock_ss_85
	signoff sim signoff/mentank.toml detector --corner ff_hot --at vdd=1.08 --out build/crossings/detector_ff_108

# Datasheet plots from fresh tt runs
plots: all
	signoff sim signoff/mentank.toml wakeup --corner tt --samples 0 --out build/plots/wakeup
	signoff sim signoff/mentank.toml tuning --corner tt --out build/plots/tuning
	$(PYTHON) -m mentank.plots --wakeup build/plots/wakeup/spec/wakeup/tt --tuning build/plots/tuning/spec/tuning/tt

clean:
	rm -rf build
