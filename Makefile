# inctia build

CELLS := ota_core boost_n boost_p cmfb bias
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CORNER ?= tt

export PDK := ihp-sg13g2

.PHONY: all netlists schematics pulse test unit signoff opreport clean

all: netlists pulse

netlists: $(NETLISTS)

# xschem needs its folder under HOME, and undo kept in memory when runs overlap
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	@echo "netlist $*"
	@cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' -o ../build/xschem $*.sch > ../build/xschem/$*.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat build/xschem/$*.log; exit 1; }

# type the schematics out again after a change to cells/*.cir
schematics:
	@for cell in $(CELLS); do tclsh xschem/gen_schematic.tcl cells/$$cell.cir xschem || exit 1; done

benches/pulse_source.spice benches/pulse_bits.txt: scripts/pulse_pattern.tcl
	tclsh scripts/pulse_pattern.tcl

pulse: netlists benches/pulse_source.spice
	signoff sim signoff/inctia.toml tia_pulse --corner $(CORNER)

opreport: netlists
	tclsh scripts/opreport.tcl $(CORNER)

unit:
	tclsh tests/run_tests.tcl

signoff: netlists
	signoff run signoff/inctia.toml

test: netlists unit signoff
	@echo "pending rows:"
	@grep -v '^[[:space:]]*#' signoff/pending | grep -v '^[[:space:]]*$$' || true

clean:
	rm -rf build
