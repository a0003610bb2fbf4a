PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
COMBINED := $(PDK_ROOT)/$(PDK)/libs.tech/combined/sky130.lib.spice
CORNERS := tt ss ff

LEAVES := bias ldo shunt_amp sense shunt undershunt power_good
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
MODELS := $(CORNERS:%=build/models/%.spice)

STDCELLS := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
LOGIC := build/logic/undershunt_filter.spice build/logic/slice_sequencer.spice
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
CORE_SCHEMATIC := build/core/shunt_core.spice

PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF_CORES ?= 8
# A run of the four-module slice holds about 3.4 GB, so the regulator's configuration runs at
# most five at once to stay inside 24 GB.
SIGNOFF_MODELS_JOBS ?= 5
STRESS_CORNERS := tt slow_cold fast_hot
STRESS_RUNS := startup_0 startup_10m loadstep shutdown_en shutdown_trip shutdown_persist
# The stress runs write their raw files here; make test points it at a folder outside the tree.
STRESS_DIR ?= build/stress
STRESS_JOBS ?= 3
STRESS := $(foreach corner,$(STRESS_CORNERS),$(STRESS_RUNS:%=$(STRESS_DIR)/%.$(corner).raw))

.PHONY: all netlists models logic logic-bench layout layout-png main test stress crossings stepcheck model-records flow upset flow-sequencer datasheet clean
all: netlists models logic benches/clock_burst.spice layout

netlists: $(NETLISTS)
models: $(MODELS)

# xschem needs its own folder in HOME, and parallel runs want the undo buffer in memory
build/xschem/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $< >$(@D)/$*.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*: see $(@D)/$*.log"; exit 1; }

logic: $(LOGIC)

# the drawn core: GDS from the Magic script, and its schematic as one netlist for LVS
layout: build/layout/shunt_core.gds $(CORE_SCHEMATIC)

build/layout/shunt_core.gds: layout/shunt_core.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< >$(@D)/shunt_core.log 2>&1 </dev/null
	@test -s $@ || { echo "magic wrote no GDS: see $(@D)/shunt_core.log"; exit 1; }

# the committed picture of the core, redrawn on demand
layout-png: build/layout/shunt_core.gds
	$(PYTHON_EXE) tools/layout_png.py $< doc/shunt_core_layout.png

# signoff reads the cell's schematic as one file, so the includes are inlined
$(CORE_SCHEMATIC): spice/shunt_core.spice build/xschem/shunt_amp.spice build/xschem/sense.spice
	@mkdir -p $(@D)
	{ sed '/^\.include/d' spice/shunt_core.spice; cat build/xschem/shunt_amp.spice build/xschem/sense.spice; } >$@

# yosys-abc hangs with a long TMPDIR
build/logic/undershunt_filter.json: rtl/undershunt_filter.sv rtl/synth.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -c rtl/synth.tcl >/dev/null

build/logic/slice_sequencer.json: rtl/slice_sequencer.sv rtl/synth_sequencer.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/logic/synth_sequencer.log -c rtl/synth_sequencer.tcl >/dev/null

build/logic/%.spice: build/logic/%.json tools/logic_spice.py
	$(PYTHON) tools/logic_spice.py $< $(STDCELLS) --top $* -o $@

# the logic's testbench and reset test around the model, in Icarus, and the same for the
# slice's sequencer around four models
logic-bench:
	$(PYTHON) tools/run_logic.py build/logic-bench
	$(PYTHON) tools/run_logic.py --set slice build/slice-logic-bench

# every node of the start-up, load-step and shutdown runs at the three sign-off corners, against the
# 5.5 V rating of the 5 V devices
# The logic's cells are thin-oxide devices on VDDL, and the kit's cell netlists give their inner nodes no
# junctions, so those nodes float far past the rails in simulation and are left out.
stress: $(STRESS)
	$(PYTHON) tools/device_stress.py $^ --limit 5.5 --pending signoff/pending --skip '\.xlogic\.|\.xclkbuf\.'

$(STRESS_DIR)/startup_0.%.raw: benches/startup.sp benches/common.spice all
	$(PYTHON) tools/run_deck.py $< --raw $@ --corner $* --param iload=0
$(STRESS_DIR)/startup_10m.%.raw: benches/startup.sp benches/common.spice all
	$(PYTHON) tools/run_deck.py $< --raw $@ --corner $* --param iload=0.01
$(STRESS_DIR)/loadstep.%.raw: benches/loadstep.sp benches/common.spice all
	$(PYTHON) tools/run_deck.py $< --raw $@ --corner $*
$(STRESS_DIR)/shutdown_en.%.raw: benches/shutdown.sp benches/common.spice all
	$(PYTHON) tools/run_deck.py $< --raw $@ --corner $* --param event=0
$(STRESS_DIR)/shutdown_trip.%.raw: benches/shutdown.sp benches/common.spice all
	$(PYTHON) tools/run_deck.py $< --raw $@ --corner $* --param event=1
$(STRESS_DIR)/shutdown_persist.%.raw: benches/shutdown.sp benches/common.spice all
	$(PYTHON) tools/run_deck.py $< --raw $@ --corner $* --param event=2

# the typical-corner power-up and start-up, nominal devices
main: all
	signoff sim signoff/weave_shunt.toml dc startup --corner tt --samples 0 -j $(SIGNOFF_CORES)

# The stress runs go beside the two signoff runs, on the three cores that the regulator's five
# leave, and print their log once both are done. Their raw files (about 4.8 GB over the three
# corners) are written outside the tree, since signoff copies build/ into every planted fault's
# copy, and go once checked.
test: all
	$(PYTHON) -m pytest -q tests
	status=0; stress_dir=$$(mktemp -d); \
	$(MAKE) -j$(STRESS_JOBS) stress STRESS_DIR=$$stress_dir >build/stress.log 2>&1 & stress_pid=$$!; \
	signoff run signoff/shunt_core.toml -j $(SIGNOFF_MODELS_JOBS) || status=1; \
	signoff run signoff/weave_shunt.toml -j $(SIGNOFF_MODELS_JOBS) || status=1; \
	wait $$stress_pid || status=1; \
	echo "make stress:"; cat build/stress.log; rm -rf $$stress_dir; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# Outside CI: the short benches at the crossed corners, and each transient bench at tt with its
# step limit and with a ten times tighter one. Both keep their logs and tables in build/.
# The crossings run dc at a 20 ns step, since the start surge at ss_cold_rc_high upset the logic
# at 50 ns.
CROSSING_CORNERS := ss_cold,ff_hot,ss_cold_rc_high,ff_hot_rc_low,sf,fs
crossings: all
	@mkdir -p build/crossings
	signoff sim crossings/crossings.toml dc --corner $(CROSSING_CORNERS) --samples 0 \
		--at iin=0.004,0.016 --at iload=0,0.002 --at stepdiv=2.5 -j $(SIGNOFF_CORES) --out build/crossings/dc 2>&1 | tee build/crossings/dc.txt
	signoff sim crossings/crossings.toml stab_shunt stab_ldo --corner $(CROSSING_CORNERS) --samples 0 \
		--at iin=0.004,0.016 --at iload=0,0.002 -j $(SIGNOFF_CORES) --out build/crossings/loops 2>&1 | tee build/crossings/loops.txt
	signoff sim crossings/crossings.toml stab_ldo --corner $(CROSSING_CORNERS) --samples 0 \
		--at iin=0.012,0.016 --at iload=0.01 -j $(SIGNOFF_CORES) --out build/crossings/loops_full_load 2>&1 | tee build/crossings/loops_full_load.txt
	signoff sim crossings/crossings.toml us_margin bias --corner $(CROSSING_CORNERS) --samples 0 \
		-j $(SIGNOFF_CORES) --out build/crossings/blocks 2>&1 | tee build/crossings/blocks.txt

TRANSIENTS := dc loadstep startup undershunt bias shutdown
stepcheck: all
	@mkdir -p build/stepcheck
	for divider in 1 10; do \
		signoff sim signoff/weave_shunt.toml $(TRANSIENTS) --corner tt --samples 0 --at iin=0.012 --at stepdiv=$$divider \
			-j $(SIGNOFF_CORES) --out build/stepcheck/div$$divider 2>&1 | tee build/stepcheck/div$$divider.txt; \
		signoff sim signoff/weave_shunt.toml share --corner tt --samples 2 --at stepdiv=$$divider \
			-j $(SIGNOFF_CORES) --out build/stepcheck/share$$divider 2>&1 | tee build/stepcheck/share$$divider.txt; \
		signoff sim signoff/weave_shunt.toml power_good --corner tt --samples 0 --at stepdiv=$$divider \
			-j $(SIGNOFF_CORES) --out build/stepcheck/power_good$$divider 2>&1 | tee build/stepcheck/power_good$$divider.txt; \
	done

# The model's long records at each corner, with the parameters of a fresh model bench run.
# The document names the commit, marked dirty when the tree has changes.
model-records: all
	signoff sim signoff/weave_shunt.toml model --corner tt,slow_cold,fast_hot --samples 0 \
		-j $(SIGNOFF_CORES) --out build/model/run
	$(PYTHON) tools/model_records.py build/model/run/spec/model --out build/model/records \
		--doc doc/model_records.rst --run "commit $$(git describe --always --dirty)"

# the logic through the stock OpenROAD flow, and the upset run on the routed netlist
# (make upset reruns only the upset run once a routed netlist exists)
FLOW_NETLIST := build/flow/results/sky130hd/undershunt_filter/base/6_final.v

flow:
	flow/run.sh build/flow

$(FLOW_NETLIST):
	flow/run.sh build/flow

upset: $(FLOW_NETLIST)
	flow/upset.sh $< build/flow/upset

# the slice's sequencer through the same flow
flow-sequencer:
	flow/run.sh --design slice_sequencer build/flow-sequencer

# Outside CI: the datasheet's plots in doc/ and its noise figure, from runs kept in build/datasheet.
# The loop runs are the stability benches at each phase-margin row's worst point, and they also
# write every case's loop gain.
DATASHEET := build/datasheet
DATASHEET_CONFIG := $(DATASHEET)/datasheet.toml
DATASHEET_INPUTS := $(NETLISTS) $(MODELS) $(LOGIC) $(CORE_SCHEMATIC) build/layout/shunt_core.gds \
	benches/common.spice benches/clock_running.spice benches/clock_burst.spice
DATASHEET_RUNS := $(DATASHEET)/iv_tt.txt $(DATASHEET)/iv_slow_cold.txt $(DATASHEET)/iv_fast_hot.txt \
	$(DATASHEET)/loop_shunt_slow_cold.txt $(DATASHEET)/loop_ldo_slow_cold.txt $(DATASHEET)/loop_ldo_fast_hot.txt \
	$(DATASHEET)/tran/loadstep.raw $(DATASHEET)/tran/startup.raw $(DATASHEET)/noise/noise.raw \
	$(DATASHEET)/slice_start_tt.txt
DATASHEET_SIM = signoff sim $(DATASHEET_CONFIG) $(1) --corner $(2) --samples 0 $(3) -j 1 --out $(DATASHEET)/$(1)/$(2) \
	>$@.part 2>&1 || { cat $@.part; exit 1; }; mv $@.part $@

datasheet: all
	$(MAKE) -j2 $(DATASHEET_RUNS)
	$(PYTHON) tools/datasheet_plots.py plots --runs $(DATASHEET) --doc doc >$(DATASHEET)/figures.txt; \
		status=$$?; cat $(DATASHEET)/figures.txt; exit $$status

$(DATASHEET_CONFIG): tools/datasheet_plots.py benches/stab_shunt.sp benches/stab_ldo.sp benches/slice_start.sp signoff/weave_shunt.toml
	$(PYTHON) tools/datasheet_plots.py prepare $(DATASHEET)

$(DATASHEET)/iv_%.txt: benches/iv.sp $(DATASHEET_CONFIG) $(DATASHEET_INPUTS)
	$(call DATASHEET_SIM,iv,$*,)
$(DATASHEET)/loop_shunt_slow_cold.txt: $(DATASHEET_CONFIG) $(DATASHEET_INPUTS) benches/loopgain.ngs
	$(call DATASHEET_SIM,loop_shunt,slow_cold,--at iin=0.012 --at iload=0.01)
$(DATASHEET)/loop_ldo_slow_cold.txt: $(DATASHEET_CONFIG) $(DATASHEET_INPUTS) benches/loopgain.ngs
	$(call DATASHEET_SIM,loop_ldo,slow_cold,--at iin=0.016 --at iload=0.01)
$(DATASHEET)/loop_ldo_fast_hot.txt: $(DATASHEET_CONFIG) $(DATASHEET_INPUTS) benches/loopgain.ngs
	$(call DATASHEET_SIM,loop_ldo,fast_hot,--at iin=0.004 --at iload=0)

$(DATASHEET)/slice_start_tt.txt: benches/slice_start.sp benches/slice_start.ngs $(DATASHEET_CONFIG) $(DATASHEET_INPUTS)
	$(call DATASHEET_SIM,slice_timing,tt,--at iline=0.048 --at mode=0)

$(DATASHEET)/tran/loadstep.raw: benches/loadstep.sp $(DATASHEET_INPUTS)
	$(PYTHON) tools/run_deck.py $< --raw $@
$(DATASHEET)/tran/startup.raw: benches/startup.sp $(DATASHEET_INPUTS)
	$(PYTHON) tools/run_deck.py $< --raw $@ --param iload=0.01

# .noise refuses KLU, so this deck brings its own models and options and runs outside signoff
$(DATASHEET)/noise/noise.raw: benches/noise.sp $(DATASHEET_INPUTS)
	@mkdir -p $(@D)
	rm -f $@
	printf 'set ngbehavior=hsa\nset num_threads=1\n' >$(@D)/.spiceinit
	cd $(@D) && ngspice -b $(abspath $<) >noise.log 2>&1 || { tail -20 noise.log; exit 1; }
	@! grep -E '^(Error|ERROR)|aborted|Timestep too small' $(@D)/noise.log
	@test -s $@

benches/clock_burst.spice: tools/clock_pwl.py
	$(PYTHON) tools/clock_pwl.py --cycles 16 -o $@

build/models/%.spice:
	@mkdir -p $(@D)
	echo ".lib $(COMBINED) $*" >$@

clean:
	rm -rf build
