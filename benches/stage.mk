# ANT stage bench: the paper's stage beside ours at tt and ss

NGSPICE ?= ngspice
STAGE_CORNERS := tt_025C_1v80 ss_100C_1v60

.PHONY: stage

# models.spice carries the process, supply and temperature of one corner,
# read from its name (ff_n40C_1v95 is ff, 1.95 V, -40 C)
build/stage/%/models.spice: benches/stage.mk
	@mkdir -p $(@D)
	@set -- $$(echo $* | tr _ ' '); \
	celsius=$$(echo $$2 | sed -e 's/C$$//' -e 's/^n/-/' -e 's/^\(-*\)0*\([0-9]\)/\1\2/'); \
	supply=$$(echo $$3 | tr v .); \
	{ echo "* $*"; \
	  for file in parameters_fet_$$1 parameters_res_nom parameters_cap_nom models_global models_fet; do \
	    echo ".include \"$(PDK_ROOT)/sky130A/libs.tech/combined/continuous/$$file.spice\""; \
	  done; \
	  echo ".param supply=$$supply celsius=$$celsius"; \
	  echo ".temp {celsius}"; } > $@

stage: $(STAGE_CORNERS:%=build/stage/%/models.spice) benches/ant_stage.sp benches/stage.tcl
	@for corner in $(STAGE_CORNERS); do \
		(cd build/stage/$$corner && $(NGSPICE) -b $(CURDIR)/benches/ant_stage.sp > ngspice.log 2>&1) \
			|| { tail -20 build/stage/$$corner/ngspice.log; exit 1; }; \
	done
	$(TCLSH) benches/stage.tcl $(STAGE_CORNERS:%=build/stage/%/ngspice.log)

# delay pair and output device sizing at the four corners the reader names;
# printed, not gated
SIZING_CORNERS := ff_100C_1v95 ff_n40C_1v95 tt_025C_1v80 ss_100C_1v60

.PHONY: sizing
sizing: $(SIZING_CORNERS:%=build/stage/%/models.spice) benches/ant_switch_sizing.sp benches/sizing.tcl
	@for corner in $(SIZING_CORNERS); do \
		(cd build/stage/$$corner && $(NGSPICE) -b $(CURDIR)/benches/ant_switch_sizing.sp > sizing.log 2>&1) & \
	done; wait
	$(TCLSH) benches/sizing.tcl build/stage

# ant_or4_2's P1, P2 and N-block widths against every locked row; printed,
# not gated.  The fmax rows bind at ss at -40 C too.
OR_SIZING_CORNERS := tt_025C_1v80 ss_100C_1v60 ss_n40C_1v60

.PHONY: or-sizing
or-sizing: $(OR_SIZING_CORNERS:%=build/stage/%/models.spice) benches/ant_or4_2_sizing.sp benches/or_sizing.tcl
	@for corner in $(OR_SIZING_CORNERS); do \
		(cd build/stage/$$corner && $(NGSPICE) -b $(CURDIR)/benches/ant_or4_2_sizing.sp > or_sizing.log 2>&1) & \
	done; wait
	$(TCLSH) benches/or_sizing.tcl build/stage
