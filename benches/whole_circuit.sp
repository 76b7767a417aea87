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

* ---- vectors of the post scripts ----------------------------------------------
.save v(outp) v(outn) v(clk) v(vld) v(rst_n) v(xdut.xa) v(xdut.xb)
+ v(xdut.bp0) v(xdut.bp1) v(xdut.bp2) v(xdut.bp3) v(xdut.bp4) v(xdut.bp5) v(xdut.bp6) v(xdut.bp7)
+ v(xnext.loadp) v(xnext.loadn) v(xnext.conn) v(xnext.hold) v(xdut.vcmi) v(xdut.vcmo)
