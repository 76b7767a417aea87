* reset: whole sampler with RST_N asserted again in mid-frame
* ==========================================================================
* reset.sp : restart after RST_N asserted mid-run
* ==========================================================================

.include whole_circuit.sp
.param vdd=1.2 vddd=1.2 rst_again=610n
.param fin=200.78125meg ain=0.1

* ---- input: CM 0.25 V, 0.4 Vpp differential --------------------------------------
VSP SINP 0 sin(0.25 {ain} {fin} 0 0 0)
VSN SINN 0 sin(0.25 {-ain} {fin} 0 0 0)

* ---- normal mode -----------------------------------------------------------------------
VTM0 TM0 0 0
VTM1 TM1 0 0

* RST_N asserted again mid-frame at 610 ns; 80 outputs after its release
.tran 0.5n 2.31u uic

.control
run
rusage totiter tranpoints
* ngspice's own timers read wall time; the CPU time is the process's own
echo ngspice_cpu_ticks `cut -d ' ' -f 14,15 /proc/$$/stat` `getconf CLK_TCK`
inventory
set wr_singlescale
set wr_vecnames
let vout = v(outp) - v(outn)
let vheld = v(xnext.loadp) - v(xnext.loadn)
let conn = v(xnext.conn)
let hold = v(xnext.hold)
let rstn = v(rst_n)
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
let vcmi = v(xdut.vcmi)
let vcmo = v(xdut.vcmo)
wrdata reset.txt vout vheld conn hold rstn clk vld xa xb bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 vcmi vcmo
.endc
.end
