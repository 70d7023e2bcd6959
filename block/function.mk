# slice2 function check and Python unit tests

IVERILOG ?= iverilog
VVP ?= vvp
# python3 where it is 3.11, else python3.11
PYTHON ?= $(shell python3 -c 'import sys; print("python3" if sys.version_info[:2] == (3, 11) else "python3.11")' 2>/dev/null || echo python3.11)

BLOCK_FUNCTION_DIR := build/block-function
BLOCK_FUNCTION_SOURCES := block/slice2_tb.v block/slice2.v $(wildcard verilog/ocpla__*.v)

.PHONY: block-function test-python

# Every pair two cycles apart, then one cycle apart, which also pins the
# latency to two edges.  -gspecify applies the cells' path delays; Icarus
# does not evaluate their $setuphold and $width checks.
block-function: $(BLOCK_FUNCTION_SOURCES) model/adder.py model/check_block.py
	@rm -rf $(BLOCK_FUNCTION_DIR)
	@mkdir -p $(BLOCK_FUNCTION_DIR)
	@start=$$(date +%s%N); \
	$(IVERILOG) -g2012 -gspecify -o $(BLOCK_FUNCTION_DIR)/slice2_tb.vvp $(BLOCK_FUNCTION_SOURCES) \
		> $(BLOCK_FUNCTION_DIR)/compile.txt 2>&1 \
		|| { tail -20 $(BLOCK_FUNCTION_DIR)/compile.txt; exit 1; }; \
	for spacing in 2 1; do \
		result=$(BLOCK_FUNCTION_DIR)/results_$$spacing.txt; \
		static=$(BLOCK_FUNCTION_DIR)/static_$$spacing.txt; \
		$(VVP) -n $(BLOCK_FUNCTION_DIR)/slice2_tb.vvp +result=$$result +static=$$static +spacing=$$spacing \
			> $(BLOCK_FUNCTION_DIR)/sim_$$spacing.txt 2>&1 \
			|| { tail -20 $(BLOCK_FUNCTION_DIR)/sim_$$spacing.txt; exit 1; }; \
		grep '^slice2_tb:' $(BLOCK_FUNCTION_DIR)/sim_$$spacing.txt; \
		$(PYTHON) model/check_block.py $$result || exit 1; \
		$(PYTHON) model/check_block.py --no-carry-in $$static || exit 1; \
	done; \
	end=$$(date +%s%N); \
	echo "block-function: wall $$(( (end - start) / 1000000 )) ms"

test-python:
	$(PYTHON) -m pytest -q tests
