* abtest: whole sampler in normal mode, then set A alone, then set B alone
* ==========================================================================
* abtest.sp : A/B spur, measured and predicted from the test modes
* ==========================================================================

.include whole_circuit.sp
.param vdd=1.2 vddd=1.2 rst_again=10u
.param fin=200.78125meg ain=0.1

* ---- input: CM 0.25 V, 0.4 Vpp differential --------------------------------------
VSP SINP 0 sin(0.25 {ain} {fin} 0 0 0)
VSN SINN 0 sin(0.25 {-ain} {fin} 0 0 0)

* ---- modes: 00 until 1485 ns, 01 until 2825 ns, then 10 ----------------------------------
* The normal record ends at 1480 ns; set A's 32 outputs run from 1580 to
* 2820 ns (the first vld 60 ns after the change), set B's from 2920 to 4160 ns
VTM0 TM0 0 pwl(0 0 1485n 0 1485.05n {vddd} 2825n {vddd} 2825.05n 0)
VTM1 TM1 0 pwl(0 0 2825n 0 2825.05n {vddd})

.save v(tm0) v(tm1)
.tran 0.5n 4.2u uic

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
let tm0 = v(tm0)
let tm1 = v(tm1)
wrdata abtest.txt vout vheld conn hold rstn clk vld xa xb bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 tm0 tm1
.endc
.end
