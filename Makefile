MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
JOBS ?= $(shell nproc)
XSCHEM := xschem -n -s -q -x -r --rcfile design/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all tables sizing sizing-install netlists layout geometry op predict benches trace offset-hand test bench check signoff

all: tables sizing netlists layout

include char/tables.mk

# the tool sizes into build/; the designer installs the result and commits it
SIZING_TABLES := $(foreach device,$(TABLE_DEVICES),$(foreach corner,tt ss ff,build/tables/$(device)_$(corner).bin))
SIZED := build/sizing/tia/sizing.tcl build/sizing/tia/tia.sch build/sizing/tia/tia_pair.sch

sizing: build/sizing/tia/sizing.tcl

build/sizing/tia/sizing.tcl: bin/casmire $(wildcard casmire/*.tcl) design/tia/choices.tcl signoff/tia.limits.toml \
		design/tia/tia.sch design/tia/tia_pair.sch $(SIZING_TABLES)
	tclsh bin/casmire size tia

sizing-install: build/sizing/tia/sizing.tcl
	cp $(SIZED) design/tia/

netlists: build/netlist/tia_pair.spice build/netlist/tia.spice

build/netlist/tia.spice: design/tia/tia_pair.sch design/tia/tia_pair.sym

build/netlist/%.spice: design/tia/%.sch design/tia/%.sym design/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	rm -f $@
	$(XSCHEM) -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "unresolved symbols in $@"; exit 1; }

layout: build/gds/tia_pair.gds build/gds/tia.gds

# magic runs in its own folder because the generator leaves scratch cells there
build/mag/%/done: layout/%.tcl layout/lib.tcl design/tia/sizing.tcl
	@mkdir -p build/mag/$*
	rm -f $@ build/mag/$*/$*.gds
	cd build/mag/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl </dev/null >magic.log 2>&1 \
		|| { cat magic.log; exit 1; }
	@grep '^$*:' build/mag/$*/magic.log
	@test -s build/mag/$*/$*.gds || { echo "magic wrote no build/mag/$*/$*.gds"; exit 1; }
	touch $@

build/mag/tia/done: layout/tia_pair.tcl layout/route.tcl

build/gds/tia_pair.gds: build/mag/tia_pair/done
	@mkdir -p build/gds
	cp build/mag/tia_pair/tia_pair.gds $@

# magic writes rppd without its EXTBlock layer, which the kit's decks need
build/gds/tia.gds: build/mag/tia/done layout/extblock.py
	@mkdir -p build/gds
	rm -f $@
	klayout -b -r layout/extblock.py -rd input=build/mag/tia/tia.gds -rd output=$@ -rd cell=tia

geometry: build/gds/tia_pair.gds build/gds/tia.gds
	tclsh layout/check_guard.tcl build/gds/tia_pair.gds tia_pair
	tclsh layout/check_guard.tcl build/gds/tia.gds tia tia_pair
	tclsh layout/check_guard.tcl -ring ntap -net vdd build/gds/tia.gds tia

test: tables netlists
	tclsh tests/all.tcl

bench: tables
	tclsh char/bench.tcl
	@tclsh bin/casmire size tia | grep -E '^(tables loaded|searched|written)'

op: netlists
	tclsh benches/tia/run_op.tcl tt ss_cold_low ss_hot_low ff_cold_high ff_hot_high

# the tables are not a prerequisite, because a patched table writer would
# remake all ten; a missing table fails the proof
predict: netlists
	tclsh bin/casmire predict tia

benches: netlists
	tclsh benches/tia/run_benches.tcl

# the layout's cost split by net group; signoff sim leaves the extracted
# netlist that the trace copies without the wiring of each group
trace: netlists layout
	signoff sim signoff/tia.toml supply --corner tt
	tclsh benches/tia/trace.tcl -netlist build/signoff/tia.sim.supply/spec/supply/tt/cells.spice

offset-hand: netlists
	tclsh benches/tia/offset_hand.tcl

signoff:
	signoff run signoff/tia.toml

# pending is printed whatever the verdict
check:
	@start=$$(date +%s); stage() { echo "== $$1 at $$(( $$(date +%s) - start )) s"; }; \
	status=0; \
	stage "tables"; $(MAKE) --no-print-directory -j$(JOBS) tables || status=1; \
	if [ $$status = 0 ]; then stage "unit tests"; $(MAKE) --no-print-directory test || status=1; fi; \
	if [ $$status = 0 ]; then stage "build"; $(MAKE) --no-print-directory -j$(JOBS) all || status=1; fi; \
	if [ $$status = 0 ]; then stage "prediction proof"; $(MAKE) --no-print-directory predict || status=1; fi; \
	if [ $$status = 0 ]; then stage "guard ring"; $(MAKE) --no-print-directory geometry || status=1; fi; \
	if [ $$status = 0 ]; then stage "signoff run tia"; $(MAKE) --no-print-directory signoff || status=1; fi; \
	stage "end"; echo "signoff/pending:"; cat signoff/pending; exit $$status
