# ocpla: cells, views and sign-off

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
TCLSH ?= tclsh
SIGNOFF ?= signoff

CHAR_CELLS := ocpla__tap ocpla__inv_4 ocpla__clkbuf_8 ocpla__ant_gp_2 ocpla__ant_ao21_2 ocpla__ant_xor2_2 ocpla__ant_or4_2 ocpla__fa_2 ocpla__ha_2 ocpla__conb_1
FILLS := ocpla__fill_1 ocpla__fill_4
CELLS := $(CHAR_CELLS) $(FILLS)
PACKAGE := tcl/ocpla/ocpla.tcl tcl/ocpla/pkgIndex.tcl tcl/build_cell.tcl

CORNERS := tt_025C_1v80 ss_100C_1v60
WORKERS ?= $(shell nproc)

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/ocpla_site.lef
EXTRACTED := $(CHAR_CELLS:%=build/extracted/%.spice)
LIB := $(CORNERS:%=build/lib/ocpla__%.lib)
VERILOG := $(CHAR_CELLS:%=build/verilog/%.v)
CHAR := $(wildcard char/*.tcl)

.PHONY: all gds lef extract lib verilog lef-update lib-update test char-check fall-check follow-check dip-check pair-hold-check margin-check review signoff pending check clean
.DELETE_ON_ERROR:

all: gds lef lib verilog block

gds: $(GDS)
lef: $(LEF)
extract: $(EXTRACTED)
lib: $(LIB)
verilog: $(VERILOG)

# Magic writes the GDS and the LEF of a cell in one run
build/gds/%.gds: layout/%.tcl $(PACKAGE)
	@mkdir -p build/gds build/lef build/run
	$(MAGIC) tcl/build_cell.tcl $* < /dev/null > build/run/$*.magic.txt 2>&1 \
		|| { tail -20 build/run/$*.magic.txt; exit 1; }

build/lef/%.lef: build/gds/%.gds
	@test -f $@

build/lef/ocpla_site.lef: tcl/write_site_lef.tcl $(PACKAGE)
	@mkdir -p build/lef
	$(TCLSH) tcl/write_site_lef.tcl $@

# refresh the committed LEF after a layout change
lef-update: lef
	cp build/lef/*.lef lef/

# one characterisation run writes every corner
$(LIB) &: $(EXTRACTED) $(CHAR) $(CHAR_CELLS:%=lef/%.lef)
	@mkdir -p build/lib
	$(TCLSH) char/char.tcl -workers $(WORKERS) -corners "$(CORNERS)" -cells "$(CHAR_CELLS)"

# specify blocks from the typical Liberty
build/verilog/%.v: verilog/%.v build/lib/ocpla__tt_025C_1v80.lib char/specify.tcl
	$(TCLSH) char/specify.tcl build/lib/ocpla__tt_025C_1v80.lib verilog build/verilog $*

# refresh the committed Liberty and Verilog after characterisation
lib-update: lib verilog
	@mkdir -p lib
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# hand checks of characterised figures
char-check: lib
	$(TCLSH) tests/char_check.tcl

# the CLK-to-X fall of ant_ao21_2 in lib/ against a plain deck
fall-check: build/extracted/ocpla__ant_ao21_2.spice
	$(TCLSH) tests/fall_check.tcl

# ANT models against the extracted cells, an input falling while CLK is high
follow-check: $(foreach cell,ant_ao21_2 ant_or4_2 ant_xor2_2 ant_gp_2,build/extracted/ocpla__$(cell).spice)
	$(TCLSH) tests/follow_check.tcl

# the dip bench against a plain deck of one held-high case
dip-check: build/extracted/ocpla__ant_ao21_2.spice
	$(TCLSH) tests/dip_check.tcl

# the rail-pair hold bench against plain decks of its worst move and least follow
pair-hold-check: build/extracted/ocpla__ant_xor2_2.spice
	$(TCLSH) tests/pair_hold_check.tcl

# margin benches against leakage arithmetic and plain decks
margin-check: build/extracted/ocpla__ant_ao21_2.spice build/extracted/ocpla__ant_gp_2.spice build/extracted/ocpla__ant_xor2_2.spice
	$(TCLSH) tests/margin_check.tcl

test: test-python
	$(TCLSH) tests/all.tcl

build/extracted/%.spice: build/gds/%.gds cdl/%.cdl
	$(SIGNOFF) extract signoff/ocpla.toml $*

# second-review cases on the extracted ant_gp_2; printed, not gated

build/review/models.spice:
	@mkdir -p build/review
	echo '.lib "$(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice" tt' > $@

review: build/extracted/ocpla__ant_gp_2.spice build/review/models.spice
	$(TCLSH) tests/review.tcl

signoff: all
	$(SIGNOFF) run signoff/ocpla.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# each stage prints its wall and CPU time
timed = @bash -c 'TIMEFORMAT="== $(1): wall %Rs, cpu %Us user + %Ss sys"; time $(2)'

check:
	$(call timed,unit tests,$(MAKE) --no-print-directory test)
	$(call timed,build,$(MAKE) --no-print-directory gds lef extract)
	$(call timed,follow check,$(MAKE) --no-print-directory follow-check)
	$(call timed,characterisation,$(MAKE) --no-print-directory lib verilog char-check fall-check)
	$(call timed,block flow,$(MAKE) --no-print-directory block block-function block-sta)
	$(call timed,signoff,$(MAKE) --no-print-directory signoff)
	$(call timed,dip check,$(MAKE) --no-print-directory dip-check)
	$(call timed,pair hold check,$(MAKE) --no-print-directory pair-hold-check)
	$(call timed,margin check,$(MAKE) --no-print-directory margin-check)
	$(call timed,share check,$(MAKE) --no-print-directory share-check)
	$(call timed,slice2 check,$(MAKE) --no-print-directory slice2-check)
	$(call timed,review cases,$(MAKE) --no-print-directory review)
	$(call timed,stage bench,$(MAKE) --no-print-directory stage)
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build

include block/block.mk
include benches/stage.mk
include benches/share.mk
include block/function.mk
