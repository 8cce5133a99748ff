# =============================================================================
# Makefile  Builds and logic testbenches of jabram
# =============================================================================

IVERILOG := iverilog -g2012 -Wall
VVP      := vvp -n

RTL      := rtl/jabram_bist.sv
BENCHES  := jabram_bist_tb jabram_bist_reset_tb

.PHONY: all rtl tb

all: rtl

# -----------------------------------------------------------------------------
# Controller for d_cosim
# -----------------------------------------------------------------------------

rtl: build/jabram_bist.vvp

build/jabram_bist.vvp: rtl/jabram_bist_cosim.sv $(RTL)
	mkdir -p build
	iverilog -g2012 -o $@ rtl/jabram_bist_cosim.sv $(RTL)

# -----------------------------------------------------------------------------
# Icarus testbenches
# -----------------------------------------------------------------------------

tb: $(BENCHES:%=build/tb/%.vvp)
	for bench in $(BENCHES); do $(VVP) build/tb/$$bench.vvp || exit 1; done

build/tb/jabram_bist_tb.vvp: tb/jabram_bist_tb.sv tb/bist_test_memory.sv $(RTL)
build/tb/jabram_bist_reset_tb.vvp: tb/jabram_bist_reset_tb.sv $(RTL)

build/tb/%.vvp:
	mkdir -p build/tb
	$(IVERILOG) -o $@ $^
