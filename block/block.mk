# routed slice2 block, included from the top Makefile

FLOW_HOME ?= /opt/orfs/flow
OPENROAD ?= openroad
STA ?= sta
BLOCK_THREADS ?= 2

BLOCK_DIR := build/block
BLOCK_LEF := lef/ocpla_site.lef $(wildcard lef/ocpla__*.lef)
BLOCK_CELL_GDS := $(patsubst lef/%.lef,build/gds/%.gds,$(wildcard lef/ocpla__*.lef))
BLOCK_ROUTED := $(BLOCK_DIR)/block.odb $(BLOCK_DIR)/block.def $(BLOCK_DIR)/slice2.v $(BLOCK_DIR)/block.spef
BLOCK_ENV := PDK_ROOT=$(PDK_ROOT) FLOW_HOME=$(FLOW_HOME) BLOCK_THREADS=$(BLOCK_THREADS)

.PHONY: block block-sta slice2-check

block: $(BLOCK_ROUTED) $(BLOCK_DIR)/block.gds $(BLOCK_DIR)/slice2.spice

# place and route
$(BLOCK_ROUTED) &: block/flow.tcl block/report.tcl block/slice2.v $(BLOCK_LEF) lib/ocpla__tt_025C_1v80.lib
	@mkdir -p $(BLOCK_DIR)
	@rm -f $(BLOCK_ROUTED) $(BLOCK_DIR)/flow.txt
	$(call timed,block place and route,$(BLOCK_ENV) $(OPENROAD) -no_init -no_splash -exit block/flow.tcl \
		> $(BLOCK_DIR)/flow.log 2>&1 || { tail -20 $(BLOCK_DIR)/flow.log; exit 1; })
	@for file in $(BLOCK_ROUTED) $(BLOCK_DIR)/flow.txt; do \
		test -s $$file || { echo "missing $$file, see $(BLOCK_DIR)/flow.log"; exit 1; }; done
	@cat $(BLOCK_DIR)/flow.txt

# stream-out with our own cell GDS
$(BLOCK_DIR)/block.gds: $(BLOCK_DIR)/block.def block/stream.tcl block/report.tcl $(BLOCK_CELL_GDS)
	@rm -f $@
	$(call timed,block stream-out,$(BLOCK_ENV) $(MAGIC) block/stream.tcl < /dev/null \
		> $(BLOCK_DIR)/stream.log 2>&1 || { tail -20 $(BLOCK_DIR)/stream.log; exit 1; })
	@test -s $@ || { echo "missing $@, see $(BLOCK_DIR)/stream.log"; exit 1; }

# flattened C-only netlist for the transistor-level bench
$(BLOCK_DIR)/slice2.spice: $(BLOCK_DIR)/block.gds $(BLOCK_DIR)/block.def block/extract.tcl block/report.tcl
	@rm -f $@
	$(call timed,block extraction,$(BLOCK_ENV) $(MAGIC) block/extract.tcl < /dev/null \
		> $(BLOCK_DIR)/extract.log 2>&1 || { tail -20 $(BLOCK_DIR)/extract.log; exit 1; })
	@test -s $@ || { echo "missing $@, see $(BLOCK_DIR)/extract.log"; exit 1; }
	@grep '^wrote' $(BLOCK_DIR)/extract.log

# Slack is printed, not gated. Only a failing sta run or a missing view
# stops the target.
block-sta: $(BLOCK_DIR)/slice2.v $(BLOCK_DIR)/block.spef block/sta.tcl block/report.tcl block/slice2.sdc \
		lib/ocpla__tt_025C_1v80.lib lib/ocpla__ss_100C_1v60.lib
	$(call timed,block timing,$(BLOCK_ENV) $(STA) -no_init -no_splash -exit block/sta.tcl \
		> $(BLOCK_DIR)/sta.txt 2>&1 || { cat $(BLOCK_DIR)/sta.txt; exit 1; })
	@cat $(BLOCK_DIR)/sta.txt

# the bench's settle margin at tt against a plain transient of the same netlist
slice2-check: $(BLOCK_DIR)/slice2.spice build/extracted/ocpla__clkbuf_8.spice
	$(TCLSH) tests/slice2_check.tcl

# Highest clock of the extracted block through signoff sim of
# slice2_vectors, not in make check; make -j2 block-fmax runs both corners
# side by side.
BLOCK_FMAX_CORNERS := tt_025C_1v80 ss_100C_1v60

.PHONY: block-fmax $(BLOCK_FMAX_CORNERS:%=block-fmax-%)

block-fmax: $(BLOCK_FMAX_CORNERS:%=block-fmax-%)
	@cat $(BLOCK_FMAX_CORNERS:%=build/block-fmax/%.txt)

$(BLOCK_FMAX_CORNERS:%=block-fmax-%): block-fmax-%: $(BLOCK_DIR)/slice2.spice block/fmax.tcl benches/slice2_vectors.sp benches/slice2_vectors.tcl
	@mkdir -p build/block-fmax
	$(call timed,block fmax $*,$(TCLSH) block/fmax.tcl $* > build/block-fmax/$*.txt.part) \
		|| { cat build/block-fmax/$*.txt.part; exit 1; }
	@mv build/block-fmax/$*.txt.part build/block-fmax/$*.txt
