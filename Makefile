# inctia build

CELLS := ota_core boost_n boost_p cmfb bias
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

export PDK := ihp-sg13g2

.PHONY: all netlists schematics pulse test unit signoff results opreport step-tolerance rsil-noise plots clean

all: netlists pulse

netlists: $(NETLISTS) build/op_saves.spice

# xschem needs its folder under HOME, and undo kept in memory when runs overlap
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	@echo "netlist $*"
	@cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' -o ../build/xschem $*.sch > ../build/xschem/$*.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat build/xschem/$*.log; exit 1; }

build/op_saves.spice: $(NETLISTS) scripts/opreport.tcl
	@tclsh scripts/opreport.tcl saves

# type the schematics out again after a change to cells/*.cir
schematics:
	@for cell in $(CELLS); do tclsh xschem/gen_schematic.tcl cells/$$cell.cir xschem || exit 1; done

benches/pulse_source.spice benches/pulse_bits.txt: scripts/pulse_pattern.tcl
	tclsh scripts/pulse_pattern.tcl

pulse: netlists
	signoff sim signoff/inctia.toml tia_pulse --corner $(CORNER)

opreport: netlists
	signoff sim signoff/inctia.toml op_report --corner $(CORNER)
	@cat build/signoff/inctia.sim.op_report/spec/op_report/$(CORNER)/post.log

step-tolerance: netlists
	signoff sim signoff/inctia.toml tia_step --corner $(CORNER)
	@grep "analysis time" build/signoff/inctia.sim.tia_step/spec/tia_step/$(CORNER)/run.log
	signoff sim signoff/inctia.toml tia_step_loose --corner $(CORNER)
	@grep "analysis time" build/signoff/inctia.sim.tia_step_loose/spec/tia_step_loose/$(CORNER)/run.log

rsil-noise:
	@mkdir -p build/rsil_noise
	@cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit tests/cases/rsil_noise.sp build/rsil_noise
	@cd build/rsil_noise && ngspice -b rsil_noise.sp 2>&1 | grep -E '^(rsil_ohm|density_v|expected_v|ratio) ='

unit:
	tclsh tests/run_tests.tcl

# every configuration, then the bench times, the README check and the open items
signoff: netlists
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
plots:
	tclsh scripts/plots.tcl
