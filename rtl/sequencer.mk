# ============================================================================
# sequencer.mk        Icarus build of the sequencer for d_cosim
# ============================================================================

BUILD    ?= build
IVERILOG ?= iverilog
RTLDIR   := $(BUILD)/rtl

.PHONY: rtl
rtl: $(RTLDIR)/sequencer_cosim.vvp

# The sequencer in its co-simulation wrapper for the column benches
# (circuit/sequencer.spice). ngspice's ivlng shim loads this file into its own
# libvvp, so it must come from the Icarus that ngspice was built against (the
# one on PATH).
$(RTLDIR)/sequencer_cosim.vvp: rtl/sequencer.sv circuit/sequencer_cosim.sv rtl/sequencer.mk
	@mkdir -p $(RTLDIR)
	$(IVERILOG) -g2012 -Wall -s sequencer_cosim -o $@ rtl/sequencer.sv circuit/sequencer_cosim.sv
