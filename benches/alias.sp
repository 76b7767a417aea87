* alias: whole sampler, records at 200.78125, 250.78125 and 300.78125 MHz
* ==========================================================================
* alias.sp : passband and folding-tone gains in one run
* ==========================================================================

.include whole_circuit.sp
.param vdd=1.2 vddd=1.2 rst_again=10u ain=0.1
.param f1=200.78125meg f2=250.78125meg f3=300.78125meg
* The tone changes 2.5 ns before the first tap of each later record (187.5 ns +
* 1.28 us x n), where only the unit that samples next is tracking, so no output
* mixes two tones
.param change2=1467.5n change3=2747.5n

* ---- input: CM 0.25 V, 0.4 Vpp differential, three tones in turn -------------------
BSP SINP 0 V = 0.25 + ain * (time < change2 ? sin(2*pi*f1*time) : time < change3 ? sin(2*pi*f2*time) : sin(2*pi*f3*time))
BSN SINN 0 V = 0.25 - ain * (time < change2 ? sin(2*pi*f1*time) : time < change3 ? sin(2*pi*f2*time) : sin(2*pi*f3*time))

* ---- normal mode -----------------------------------------------------------------------
VTM0 TM0 0 0
VTM1 TM1 0 0

* start-up and three records of 64
.tran 0.5n 4.05u uic

.control
* truncation tolerance 28 (XSPICE sets 7), checked against a reltol 1e-4 run in runs/
set xtrtol=28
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
wrdata alias.txt vout vheld conn hold rstn clk vld xa xb bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7
.endc
.end
