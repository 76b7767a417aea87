* ==========================================================================
* whole_circuit.sp : the sampler with its sequencer RTL, in its rig
* ==========================================================================

.include ../cells/fas_core.sp
.include ../cells/fas_udrv.sp
.include ../cells/fas_clkin.sp
.include ../cells/fas_phgen.sp
.include ../cells/fas_ota.sp
.include ../cells/fas_bsw.sp
.include ../cells/fas_cmfb.sp
.include ../cells/fas_bias.sp
.include ../cells/fas_top.sp
.include fas_seq_rtl.sp
.include rig.sp
