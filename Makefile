# ocpla: cells, views and sign-off

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
TCLSH ?= tclsh
SIGNOFF ?= signoff

CELLS := ocpla__tap ocpla__inv_4 ocpla__ant_gp_2
PACKAGE := tcl/ocpla/ocpla.tcl tcl/ocpla/pkgIndex.tcl tcl/build_cell.tcl

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/ocpla_site.lef

.PHONY: all gds lef lef-update test review signoff pending check clean
.DELETE_ON_ERROR:

all: gds lef

gds: $(GDS)
lef: $(LEF)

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

test:
	$(TCLSH) tests/all.tcl

# second-review cases on the extracted ant_gp_2; printed, not gated
build/extracted/%.spice: build/gds/%.gds cdl/%.cdl
	$(SIGNOFF) extract signoff/ocpla.toml $*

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
	$(call timed,build,$(MAKE) --no-print-directory all)
	$(call timed,signoff,$(MAKE) --no-print-directory signoff)
	$(call timed,review cases,$(MAKE) --no-print-directory review)
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build
