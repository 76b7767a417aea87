# ==============================================================================
# Makefile : build, simulate and test the sampler
# ==============================================================================

COSIM     := build/rtl/fas_seq_cosim.vvp
LAYOUT    := build/layout/fas_core.gds
SEQ_CELLS := build/seq/fas_seq_cells.sp
PDK_ROOT  ?= /opt/pdk
MAGICRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all rtl layout latchup seq_cells sim test abtest frame reset core_rc power model-params model-fault mismatch tolerance crossings clkin flow clean \
        model model-rejection model-linearity model-spectrum model-abtest

all: rtl

# ---- sequencer RTL for d_cosim ------------------------------------------------
rtl: $(COSIM)

$(COSIM): rtl/fas_seq.sv rtl/fas_seq_cosim.sv tb/build_cosim.tcl
	tclsh tb/build_cosim.tcl

# ---- sequencer as the kit's standard cells, the flow's final netlist --------------
seq_cells: $(SEQ_CELLS)

$(SEQ_CELLS): rtl/fas_seq.sv flow/config.mk flow/fas_seq.sdc flow/tracks.tcl flow/fastroute.tcl \
		flow/corners.tcl scripts/seq_cells.tcl
	tclsh scripts/seq_cells.tcl

# ---- sampler core layout (Magic, the kit's device generators) --------------------
layout: $(LAYOUT)

$(LAYOUT): layout/fas_core.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/fas_core.tcl < /dev/null > build/layout/magic.log 2>&1
	test -s $@ || { tail -20 build/layout/magic.log; exit 1; }

# rule LU.b for each part of N+Activ, which the kit's deck reads for each shape
latchup: $(LAYOUT)
	tclsh scripts/latchup.tcl $(LAYOUT) fas_core

doc/fas_core_layout.png: $(LAYOUT) layout/fas_core_picture.tcl
	tclsh scripts/tools.tcl xvfb-run=xvfb pnmtopng=netpbm
	xvfb-run -a magic -d XR -noconsole -rcfile $(MAGICRC) layout/fas_core_picture.tcl < /dev/null > build/layout/picture.log 2>&1
	test -s build/layout/fas_core_layout.png || { tail -20 build/layout/picture.log; exit 1; }
	cp build/layout/fas_core_layout.png $@

# ---- the sequencer through ORFS at 200 MHz, and fas_clkin's edges for its SDC ---------
flow:
	tclsh scripts/flow.tcl

FLOW_ODB := build/flow/results/ihp-sg13g2/fas_seq/base/6_final.odb

doc/fas_seq_layout.png: flow/picture.tcl
	test -s $(FLOW_ODB) || { echo "no $(FLOW_ODB): run make flow first"; exit 1; }
	QT_QPA_PLATFORM=offscreen ODB=$(FLOW_ODB) PNG=$@ openroad -no_init -exit flow/picture.tcl

clkin:
	tclsh scripts/clkin.tcl

# ---- the whole circuit at typical -----------------------------------------------
sim: rtl layout
	tclsh scripts/sim.tcl

# ---- every test and the sign-off run ----------------------------------------------
test: rtl layout
	tclsh scripts/test.tcl

# ---- long runs outside CI, recorded in runs/ (CORNERS=tt,ss SAMPLES=0 narrow them) ---------
abtest frame reset core_rc: rtl layout
	tclsh scripts/long.tcl $@ "$(CORNERS)" "$(SAMPLES)"

# ---- power with the sequencer as the kit's cells, about an hour of one core --------------
power: rtl layout seq_cells
	tclsh scripts/long.tcl power tt

# ---- the model's parameters from block runs, eight seeds at typical by default ---------
model-params: rtl layout
	tclsh scripts/long.tcl model_blocks "$(or $(CORNERS),tt)" "$(or $(SAMPLES),8)"

# ---- the set-B capacitor fault through the model, recorded in runs/ ---------------------
model-fault:
	tclsh scripts/model_fault.tcl tests/faults/setb_cap_small.patch tt

# ---- the transfer with ten mismatch samples at typical, recorded in runs/ ------------------
mismatch: rtl layout
	tclsh scripts/long.tcl ota_tran tt 10

# ---- a whole-circuit bench against a reltol 1e-4 run (BENCH=conv CORNER=tt) -----------
tolerance: rtl layout
	tclsh scripts/tolerance.tcl $(BENCH) $(CORNER)

# ---- each block's shortest bench at the crossing corners, recorded in runs/ --------------
crossings: rtl layout
	tclsh scripts/crossings.tcl

# ---- the real-number model: figures of one parameter file, and its long records in runs/ ------
PARAMETERS ?= tests/cases/model_nominal.txt

model:
	tclsh scripts/model.tcl $(PARAMETERS)

# NOISE=keep or off overrides each record's own choice
model-rejection model-linearity model-spectrum model-abtest:
	tclsh scripts/model_runs.tcl $(@:model-%=%) $(if $(NOISE),-noise $(NOISE))

# ---- datasheet curves from the tables in runs/, and the recorded transfer they plot ------
.PHONY: curves settling

curves:
	tclsh scripts/tools.tcl gnuplot=gnuplot-nox
	tclsh scripts/curves.tcl

settling: layout
	tclsh scripts/settling.tcl

clean:
	rm -rf build
