* power: whole sampler from power-up, the sequencer as the kit's standard cells
* ==========================================================================
* power.sp : average supply power over ten frames after start-up
* ==========================================================================
* Build the sequencer first: make seq_cells.

.include ../cells/fas_core.sp
.include ../cells/fas_udrv.sp
.include ../cells/fas_clkin.sp
.include ../cells/fas_phgen.sp
.include ../cells/fas_ota.sp
.include ../cells/fas_bsw.sp
.include ../cells/fas_cmfb.sp
.include ../cells/fas_bias.sp
.include ../cells/fas_top.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/seq/fas_seq_cells.sp
.include rig.sp

.param vdd=1.2 vddd=1.2 rst_again=10u
.param fin=200.78125meg ain=0.1

* ---- input: CM 0.25 V, 0.4 Vpp differential --------------------------------------
VSP SINP 0 sin(0.25 {ain} {fin} 0 0 0)
VSN SINN 0 sin(0.25 {-ain} {fin} 0 0 0)

* ---- normal mode -----------------------------------------------------------------------
VTM0 TM0 0 0
VTM1 TM1 0 0

* ---- supplies and the record checks -----------------------------------------------------
.save v(vdda) i(vdda) v(vddd) i(vddd) i(v.xdut.xseq.vseq)
+ v(clk) v(vld) v(xdut.xa) v(xdut.xb) v(xnext.loadp) v(xnext.loadn) v(xnext.conn) v(xnext.hold)
+ v(xdut.bp0) v(xdut.bp1) v(xdut.bp2) v(xdut.bp3) v(xdut.bp4) v(xdut.bp5) v(xdut.bp6) v(xdut.bp7)

* the start-up row's 200 ns after the reset release at 20 ns, then ten frames
.tran 0.5n 620n uic

.control
* truncation tolerance 28 (XSPICE sets 7): an average of supply current, checked
* against a run at 7 in runs/
set xtrtol=28
run
rusage totiter tranpoints
* ngspice's own timers read wall time; the CPU time is the process's own
echo ngspice_cpu_ticks `cut -d ' ' -f 14,15 /proc/$$/stat` `getconf CLK_TCK`
inventory
set wr_singlescale
set wr_vecnames
let vdda = v(vdda)
let ivdda = i(vdda)
let vddd = v(vddd)
let ivddd = i(vddd)
let iseq = i(v.xdut.xseq.vseq)
let vheld = v(xnext.loadp) - v(xnext.loadn)
let conn = v(xnext.conn)
let hold = v(xnext.hold)
let clk = v(clk)
let vld = v(vld)
let xa = v(xdut.xa)
let xb = v(xdut.xb)
let bp0 = v(xdut.bp0)
let bp1 = v(xdut.bp1)
let bp2 = v(xdut.bp2)
let bp3 = v(xdut.bp3)
let bp4 = v(xdut.bp4)
let bp5 = v(xdut.bp5)
let bp6 = v(xdut.bp6)
let bp7 = v(xdut.bp7)
wrdata power.txt vdda ivdda vddd ivddd iseq vheld conn hold clk vld xa xb bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7
.endc
.end
