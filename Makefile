# ==============================================================================
# Makefile : build, simulate and test the sampler
# ==============================================================================

COSIM := build/rtl/fas_seq_cosim.vvp

.PHONY: all rtl sim test abtest frame clean

all: rtl

# ---- sequencer RTL for d_cosim ------------------------------------------------
rtl: $(COSIM)

$(COSIM): rtl/fas_seq.sv rtl/fas_seq_cosim.sv tb/build_cosim.tcl
	tclsh tb/build_cosim.tcl

# ---- the whole circuit at typical -----------------------------------------------
sim: rtl
	tclsh scripts/sim.tcl

# ---- every test and the sign-off run ----------------------------------------------
test: rtl
	tclsh scripts/test.tcl

# ---- whole-circuit runs outside CI, recorded in runs/ (CORNERS=tt,ss SAMPLES=0 narrow them) ---
abtest frame: rtl
	tclsh scripts/long.tcl $@ "$(CORNERS)" "$(SAMPLES)"

clean:
	rm -rf build
