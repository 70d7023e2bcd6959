# ant_or4_2 charge-sharing hand check

.PHONY: share-check

# node A's dip onto a low foot against the divider of the extracted A and F
share-check: build/extracted/ocpla__ant_or4_2.spice
	$(TCLSH) tests/share_check.tcl
