# mentank build

PYTHON ?= python3
XSCHEM = xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory'
CELLS = osc_core buffer detector comparator
LIBERTY = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all layout layout-plot netlists coil sequencer sequencer-check flow flow-report tables test wakeup crossings plots phase-noise-plot rfmode-study clean
all: netlists coil sequencer flow layout

netlists: $(CELLS:%=build/netlist/%.spice)

build/netlist/%.spice: cells/%.sch xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.spice $<
	@test -s $@

coil: build/coil/coil.spice

# Fit the reference network, or COIL_TOUCHSTONE (a two-port .s2p) when it is given
COIL_TOUCHSTONE ?=
build/coil/coil.spice: data/coil_reference.toml mentank/coil.py $(COIL_TOUCHSTONE)
	$(PYTHON) -m mentank.coil build --data $< --out build/coil $(if $(COIL_TOUCHSTONE),--touchstone $(COIL_TOUCHSTONE))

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

layout: build/layout/osc_core.gds

build/layout/osc_core.gds: layout/osc_core.tcl layout/finish_gds.py
	@mkdir -p build/layout
	@rm -f $@ build/layout/osc_core.resistors
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/osc_core.tcl < /dev/null > build/layout/magic.log 2>&1
	@grep -q "osc_core:" build/layout/magic.log && test -s $@ || (tail -20 build/layout/magic.log; rm -f $@; false)
	$(PYTHON) layout/finish_gds.py $@ build/layout/osc_core.resistors

layout-plot: doc/osc_core_layout.png

doc/osc_core_layout.png: build/layout/osc_core.gds layout/plot.py
	klayout -zz -r layout/plot.py -rd gds=$< -rd png=$@ \
		-rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

# Results tables of the README and the datasheet, from the last signoff run of both configurations
# (make tables RUN="CI run on a clean clone, DATE"); TABLES_FROM may name another run's build/signoff
TABLES_FROM ?= build/signoff
tables:
	$(PYTHON) -m mentank.tables --run "$(RUN)" --build $(TABLES_FROM) README.md doc/datasheet.md

test: all
	$(PYTHON) -m pytest -q tests

wakeup: all
	signoff sim signoff/mentank.toml wakeup --corner tt

# Crossings of the specification's ranges, outside CI: each block's shortest bench at ss 1.08 V
# 85 C and at ff 1.08 V 85 C, the detector with its mismatch samples. Run them side by side
# with make -j4 crossings.
CROSSING_BENCHES = core buffer detector enable_phase wakeup tuning
CROSSINGS = $(foreach bench,$(CROSSING_BENCHES),build/crossings/$(bench)_ss_85 build/crossings/$(bench)_ff_108) \
	build/crossings/clock_ss_85
crossings: $(CROSSINGS)

crossing_samples = $(if $(filter detector,$(1)),,--samples 0)

build/crossings/%_ss_85: | all
	@mkdir -p build/crossings
	signoff sim signoff/mentank.toml $* --corner ss_cold --at temp=85 $(call crossing_samples,$*) --out $@ > $@.log 2>&1; \
		tail -n 30 $@.log

build/crossings/%_ff_108: | all
	@mkdir -p build/crossings
	signoff sim signoff/mentank.toml $* --corner ff_hot --at vdd=1.08 $(call crossing_samples,$*) --out $@ > $@.log 2>&1; \
		tail -n 30 $@.log

# Datasheet plots from fresh tt runs
plots: all
	signoff sim signoff/mentank.toml wakeup --corner tt --samples 0 --out build/plots/wakeup
	signoff sim signoff/mentank.toml tuning --corner tt --out build/plots/tuning
	$(PYTHON) -m mentank.plots --wakeup build/plots/wakeup/spec/wakeup/tt --tuning build/plots/tuning/spec/tuning/tt

# Phase noise against offset, from the tables that the model bench leaves in build/model
PHASE_NOISE_CORNERS = tt ss_cold ff_hot
phase-noise-plot:
	$(PYTHON) -m mentank.plots --phase-noise $(PHASE_NOISE_CORNERS:%=build/model/phase_noise_%.txt)

# Tank admittance of the extracted core at ss_cold, pairs and bank switches at rfmode 0 and 1.
# The core must be extracted first (signoff extract signoff/osc_core.toml).
RFMODE_FOLDER ?= build/rfmode
rfmode-study: netlists coil
	$(PYTHON) -m mentank.rfmode ac --folder $(RFMODE_FOLDER)

clean:
	rm -rf build
