TABLE_DEVICES := sg13_lv_nmos sg13_lv_pmos
TABLE_CORNERS := tt ss ff sf fs
TABLES := $(foreach device,$(TABLE_DEVICES),$(foreach corner,$(TABLE_CORNERS),build/tables/$(device)_$(corner).tbl))
SPICEINIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit

tables: $(TABLES) $(TABLES:.tbl=.bin)

# one ngspice a table in its own folder, with a copy of the kit's .spiceinit
build/tables/%.tbl: char/sweep.sp char/write_table.tcl casmire/table_format.tcl
	@mkdir -p build/char/$* build/tables
	@device=$$(echo $* | sed 's/_[a-z]*$$//'); corner=$$(echo $* | sed 's/.*_//'); \
	case $$device in \
	    sg13_lv_nmos) sign=""; body="0 -0.1 -0.2 -0.3 -0.4 -0.5 -0.6 -0.7 -0.8" ;; \
	    sg13_lv_pmos) sign="-"; body="0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8" ;; \
	esac; \
	cp $(SPICEINIT) build/char/$*/.spiceinit; \
	sed -e "s/DEVICE/$$device/g; s/CORNER/mos_$$corner/g; s/SIGN/$$sign/g; s/BODY/$$body/" \
	    char/sweep.sp > build/char/$*/sweep.sp; \
	rm -f build/char/$*/sweep.txt; \
	echo "table $$device $$corner: sweeping"; \
	start=$$(date +%s); \
	( cd build/char/$* && PDK=ihp-sg13g2 ngspice -b sweep.sp > ngspice.log 2>&1 ) \
	    || { tail -20 build/char/$*/ngspice.log; exit 1; }; \
	if grep -q -i -E '^(error|.*fatal)' build/char/$*/ngspice.log; then \
	    grep -i -E 'error|fatal' build/char/$*/ngspice.log | head; exit 1; fi; \
	tclsh char/write_table.tcl $$device $$corner build/char/$*/sweep.txt $@ \
	    || { rm -f $@; exit 1; }; \
	rm -f build/char/$*/sweep.txt; \
	echo $$(( $$(date +%s) - start )) > build/tables/$*.seconds; \
	echo "table $$device $$corner: $$(( $$(date +%s) - start )) s"

# the binary form, written from a table that the text reader has read in full
build/tables/%.bin: build/tables/%.tbl casmire/table.tcl casmire/table_format.tcl char/write_table.tcl
	@rm -f $@
	@tclsh char/write_table.tcl -binary $< || { rm -f $@; exit 1; }
