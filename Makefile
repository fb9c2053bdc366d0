MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
JOBS ?= $(shell nproc)
XSCHEM := xschem -n -s -q -x -r --rcfile design/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all tables netlists layout geometry op test bench check signoff

all: tables netlists layout

include char/tables.mk

netlists: build/netlist/tia_pair.spice build/netlist/tia.spice

build/netlist/tia.spice: design/tia/tia_pair.sch design/tia/tia_pair.sym

build/netlist/%.spice: design/tia/%.sch design/tia/%.sym design/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	rm -f $@
	$(XSCHEM) -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "unresolved symbols in $@"; exit 1; }

layout: build/gds/tia_pair.gds

# magic runs in its own folder because the generator leaves scratch cells there
build/gds/%.gds: layout/%.tcl layout/lib.tcl
	@mkdir -p build/mag/$* build/gds
	rm -f $@ build/mag/$*/$*.gds
	cd build/mag/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl </dev/null >magic.log 2>&1 \
		|| { cat magic.log; exit 1; }
	@grep '^$*:' build/mag/$*/magic.log
	cp build/mag/$*/$*.gds $@

geometry: build/gds/tia_pair.gds
	tclsh layout/check_guard.tcl build/gds/tia_pair.gds tia_pair

test: tables netlists
	tclsh tests/all.tcl

bench: tables
	tclsh char/bench.tcl

op: netlists
	tclsh benches/tia/run_op.tcl tt ss_cold_low ss_hot_low ff_cold_high ff_hot_high

signoff:
	signoff run signoff/tia.toml

# pending is printed whatever the verdict
check:
	@start=$$(date +%s); stage() { echo "== $$1 at $$(( $$(date +%s) - start )) s"; }; \
	status=0; \
	stage "tables"; $(MAKE) --no-print-directory -j$(JOBS) tables || status=1; \
	if [ $$status = 0 ]; then stage "unit tests"; $(MAKE) --no-print-directory test || status=1; fi; \
	if [ $$status = 0 ]; then stage "build"; $(MAKE) --no-print-directory -j$(JOBS) all || status=1; fi; \
	if [ $$status = 0 ]; then stage "guard ring"; $(MAKE) --no-print-directory geometry || status=1; fi; \
	if [ $$status = 0 ]; then stage "signoff run tia"; $(MAKE) --no-print-directory signoff || status=1; fi; \
	stage "end"; echo "signoff/pending:"; cat signoff/pending; exit $$status
