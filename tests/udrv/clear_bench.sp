* clear_bench: unit driver clearing its unit in test mode
* ==========================================================================
* clear_bench.sp : unit driver clearing its unit in test mode
* ==========================================================================

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../cells/fas_clkin.sp
.include ../../cells/fas_udrv.sp

.param vddd=1.2
* clki_fall_delay from clkin_delay.sp at the corner
.param clki_fall_delay=153p d=0 trk_lag=0 smp_lag=0.1n
.temp 27
* at reltol=1e-3 the edges at ss move by ~7 ps, as much as some margins
.options reltol=1e-4 method=gear

* ---- sequencer edges: 50 ps ramps, placed by their 50 % points ----------------
* first falling CLK edge at 2.5 ns (50 % at 2.525 ns), CLKI's follows it
.param edge=50p
.param first_clki_fall={2.525n + clki_fall_delay}
.param trk_rise={first_clki_fall + d + trk_lag}
.param smp_rise={first_clki_fall + 5n + d + smp_lag}

* ---- supply and clock: 50 ps edges through 50 ohm, period 5 ns ---------------
VDDD VDDD 0 {vddd}
VCK SCLK 0 pulse(0 {vddd} 0 50p 50p 2.45n 5n)
RCK SCLK CLK 50

* ---- receiver; CLKI carries the other seven drivers (~150 fF) ------------------
XCLK CLK CLKI CLKD VDDD 0 fas_clkin
CCLKI CLKI 0 150f

* ---- sequencer outputs of one unit, one frame of 40 ns --------------------------
* TRK high 10 ns (two periods), SMP 5 ns, rise to fall at the 50 % points
VTRK TRK 0 pulse(0 {vddd} {trk_rise - edge/2} {edge} {edge} {10n - edge} 40n)
VSMP SMP 0 pulse(0 {vddd} {smp_rise - edge/2} {edge} {edge} {5n - edge} 40n)

* ---- clear: low for the idle window, edges after CLKI's fall like TRK's --------
VCLR CLRN 0 pwl(0 {vddd} {first_clki_fall + 50n - edge/2} {vddd}
+ {first_clki_fall + 50n + edge/2} 0 {first_clki_fall + 85n - edge/2} 0
+ {first_clki_fall + 85n + edge/2} {vddd})

* ---- driver under test: 40 fF of bottom-plate gate, 250 fF of input gate ------------
XDRV CLKI TRK SMP CLRN BP IN HOLD VDDD 0 fas_udrv
CBP BP 0 40f
CIN IN 0 250f
CHOLD HOLD 0 25f

.save v(clki) v(trk) v(smp) v(clrn) v(bp) v(in)
.tran 0.5n 130n

.control
run
set wr_singlescale
set wr_vecnames
let clki = v(clki)
let trk = v(trk)
let smp = v(smp)
let bp = v(bp)
let clrn = v(clrn)
let in = v(in)
wrdata clear.txt clki trk smp clrn bp in
.endc
.end
