# inctia build

CELLS := ota_core boost_n boost_p cmfb bias range_switch level_shifter input_clamp
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

export PDK := ihp-sg13g2

KIT := $(PDK_ROOT)/ihp-sg13g2
LOGIC_RESULTS := build/logic/flow/results/ihp-sg13g2/range_ctrl/base
LOGIC_STAMP := build/logic/flow/range_ctrl.passed

# corners of the specification, and the goals that simulate at CORNER
CORNERS := $(shell awk '/^\[\[corner\]\]/ { open = 1; next } open && /^name *=/ { gsub(/[" ]/, "", $$0); sub(/^name=/, "", $$0); print; open = 0 }' signoff/inctia.limits.toml)
CORNER_GOALS := all pulse opreport step-tolerance noise-shares

.PHONY: all netlists layout layout-rules logic-netlist model model-params records noise-shares pulse test unit signoff results opreport step-tolerance rsil-noise crossings plots clean kit flow-home

# check CORNER before any rule runs, so that no bench's earlier results are emptied
ifneq ($(filter $(CORNER_GOALS),$(or $(MAKECMDGOALS),all)),)
ifeq ($(CORNERS),)
$(error signoff/inctia.limits.toml names no corner)
endif
ifneq ($(words $(CORNER)) $(filter $(CORNER),$(CORNERS)),1 $(CORNER))
$(error CORNER=$(CORNER) is not a corner of signoff/inctia.limits.toml, which has $(CORNERS))
endif
endif

all: netlists layout logic-netlist model pulse

# check the kit and each tool before a rule uses them
kit:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set; set it to the folder that holds ihp-sg13g2" >&2; exit 1; }
	@for file in $(XSCHEMRC) $(MAGICRC) $(KIT)/libs.tech/ngspice/models $(KIT)/libs.ref/sg13g2_stdcell; do \
	    test -e $$file || { echo "PDK_ROOT=$(PDK_ROOT) holds no ihp-sg13g2 kit: $$file is missing" >&2; exit 1; }; \
	done

tool-%:
	@command -v $* > /dev/null || { echo "$* is not on PATH, and this target needs it" >&2; exit 1; }

flow-home:
	@test -f "$(FLOW_HOME)/Makefile" || { echo "FLOW_HOME='$(FLOW_HOME)' holds no OpenROAD flow; set it to the flow folder" >&2; exit 1; }

netlists: $(NETLISTS) build/op_saves.spice build/ota_amp_schematic.spice

# xschem needs its folder under HOME, and undo kept in memory when runs overlap
build/xschem/%.spice: xschem/%.sch xschem/%.sym | kit tool-xschem
	@mkdir -p build/xschem $(HOME)/.xschem
	@rm -f $@
	@echo "netlist $*"
	@cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' -o ../build/xschem $*.sch > ../build/xschem/$*.log 2>&1 \
	    || { echo "xschem failed on $*:"; cat ../build/xschem/$*.log; rm -f ../$@; exit 1; }
	@test -s $@ || { echo "xschem wrote no netlist for $*:"; cat build/xschem/$*.log; rm -f $@; exit 1; }

build/op_saves.spice: $(NETLISTS) scripts/opreport.tcl scripts/stress.tcl spice/ota_amp.spice spice/tia_amp.spice benches/frontend.spice
	@tclsh scripts/opreport.tcl saves

# ota_amp drawn by hand in Magic, and the netlist that LVS compares it with
layout: build/layout/ota_amp.gds build/ota_amp_schematic.spice

build/layout/ota_amp.gds: layout/ota_amp.tcl | kit tool-magic
	@mkdir -p build/layout
	@echo "layout ota_amp"
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/ota_amp.tcl > build/layout/ota_amp.log 2>&1 \
	    || { cat build/layout/ota_amp.log; rm -f $@; exit 1; }
	@test -s $@ || { echo "magic wrote no GDS for ota_amp"; cat build/layout/ota_amp.log; exit 1; }

build/ota_amp_schematic.spice: build/xschem/ota_core.spice build/xschem/boost_n.spice build/xschem/boost_p.spice spice/ota_amp.spice
	@cat $^ > $@.tmp && mv $@.tmp $@

# flat CIF of the layout for the project's own LU.b and wide-line checks;
# Magic still writes a CIF when a subcell is missing, so that message fails
build/layout/ota_amp.cif: build/layout/ota_amp.gds | kit tool-magic
	@rm -f $@
	@printf 'gds read build/layout/ota_amp.gds\nload ota_amp\nflatten ota_amp_flat\nload ota_amp_flat\ncif ostyle gdsii\ncif write build/layout/ota_amp\nquit -noprompt\n' \
	    | magic -dnull -noconsole -rcfile $(MAGICRC) > build/layout/ota_amp.cif.log 2>&1
	@if grep -q "couldn't be read" build/layout/ota_amp.cif.log || ! test -s $@; then cat build/layout/ota_amp.cif.log; rm -f $@; exit 1; fi

layout-rules: build/layout/ota_amp.cif
	tclsh scripts/layout_rules.tcl build/layout/ota_amp.cif

# range controller through the stock flow, and its netlist for ngspice
# The flow writes its stamp only when every figure was measured, and the
# netlist is dropped first, so a failed flow leaves nothing to take as done.
logic-netlist: build/logic/range_ctrl.spice

$(LOGIC_STAMP): rtl/range_ctrl.sv flow/config.mk flow/range_ctrl.sdc flow/tracks.tcl flow/fastroute.tcl scripts/range_flow.tcl | kit flow-home tool-openroad tool-yosys
	@rm -f build/logic/range_ctrl.spice
	tclsh scripts/range_flow.tcl

build/logic/range_ctrl.spice: $(LOGIC_STAMP) scripts/verilog_spice.tcl | kit
	tclsh scripts/verilog_spice.tcl $(LOGIC_RESULTS)/6_final.v $@ vddl vss clk rst_n range_sel range data_valid

# behavioural model for ngspice
model: build/model/inctia.osdi

build/model/inctia.osdi: model/inctia.va model/typical.vams | tool-openvaf
	@mkdir -p build/model
	openvaf model/inctia.va -o $@

# parameter sets of the three corners and the model's defaults, from the last signoff run
model-params:
	tclsh scripts/model_params.tcl

# PRBS15 records on the model at the three corners, outside CI
records: netlists layout build/model/inctia.osdi | tool-signoff tool-ngspice
	tclsh scripts/records.tcl signoff/inctia.toml

benches/pulse_source.spice benches/pulse_bits.txt: scripts/pulse_pattern.tcl
	tclsh scripts/pulse_pattern.tcl

pulse: netlists | tool-signoff tool-ngspice
	signoff sim signoff/inctia.toml tia_pulse --corner $(CORNER)

opreport: netlists | tool-signoff tool-ngspice
	signoff sim signoff/inctia.toml op_report --corner $(CORNER) --schematic
	@cat build/signoff/inctia.sim.op_report/spec/op_report/$(CORNER)/post.log

step-tolerance: netlists | tool-signoff tool-ngspice
	signoff sim signoff/inctia.toml tia_step --corner $(CORNER)
	@grep "analysis time" build/signoff/inctia.sim.tia_step/spec/tia_step/$(CORNER)/run.log
	signoff sim signoff/inctia.toml tia_step_loose --corner $(CORNER)
	@grep "analysis time" build/signoff/inctia.sim.tia_step_loose/spec/tia_step_loose/$(CORNER)/run.log

# every block's shortest bench at the crossings; outside CI, results recorded in doc/design_review.rst
crossings: netlists | tool-signoff tool-ngspice
	signoff run crossings/crossings.toml; status=$$?; \
	    cat build/signoff/crossings/spec/table.md; exit $$status

# noise share of every block at one corner, on the extracted ota_amp
noise-shares: netlists layout | tool-signoff tool-ngspice
	signoff sim signoff/inctia.toml noise_shares --corner $(CORNER)

rsil-noise: | kit tool-ngspice
	@mkdir -p build/rsil_noise
	@cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit tests/cases/rsil_noise.sp build/rsil_noise
	@cd build/rsil_noise && ngspice -b rsil_noise.sp 2>&1 | grep -E '^(rsil_ohm|density_v|expected_v|ratio) ='

unit: | kit tool-openvaf tool-ngspice
	tclsh tests/run_tests.tcl
	tclsh tests/rules_tests.tcl
	tclsh tests/logic_tests.tcl
	tclsh tests/model_tests.tcl
	tclsh tests/loop_tests.tcl
	tclsh tests/probed_tests.tcl
	tclsh tests/build_tests.tcl

# every configuration, then the bench times, the README check and the open items
signoff: netlists layout layout-rules logic-netlist | tool-signoff tool-ngspice
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	    tclsh scripts/bench_times.tcl $$(basename $$config .toml) || exit 1; \
	done
	@tclsh scripts/results_table.tcl check
	@echo "open items (signoff/pending):"
	@grep -v '^[[:space:]]*#' signoff/pending | grep -v '^[[:space:]]*$$'

results:
	tclsh scripts/results_table.tcl write

test: unit signoff

clean:
	rm -rf build

# datasheet plots from the last signoff run; needs gnuplot
plots: layout | tool-gnuplot tool-klayout
	tclsh scripts/plots.tcl
	klayout -zz -r scripts/layout_plot.py
