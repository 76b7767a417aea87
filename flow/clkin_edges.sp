* clkin_edges: fas_clkin CLKD and CLKI edges for the SDC
* ==========================================================================
* clkin_edges.sp : CLKD and CLKI edges of fas_clkin for the SDC
* ==========================================================================

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../cells/fas_clkin.sp
.include ../cells/fas_udrv.sp

.param vddd=1.2
.csparam vddd={vddd}
.temp 27
.options reltol=1e-4 method=gear

* ---- supply and clock: 50 ps edges through 50 ohm, period 5 ns ---------------
VDDD VDDD 0 {vddd}
VCK SCLK 0 pulse(0 {vddd} 0 50p 50p 2.45n 5n)
RCK SCLK CLK 50

* ---- receiver; CLKD into ~200 um of wire and the tree's first buffer ----------
XCLK CLK CLKI CLKD VDDD 0 fas_clkin
CCLKD CLKD 0 25f

* ---- CLKI star as in fas_top: eight branches of 15 ohm and 20 fF ---------------
* idle drivers (TRK and SMP low); the edges are read at branch 0
RWCK0 CLKI CLKI0 15
RWCK1 CLKI CLKI1 15
RWCK2 CLKI CLKI2 15
RWCK3 CLKI CLKI3 15
RWCK4 CLKI CLKI4 15
RWCK5 CLKI CLKI5 15
RWCK6 CLKI CLKI6 15
RWCK7 CLKI CLKI7 15
CWCK0 CLKI0 0 20f
CWCK1 CLKI1 0 20f
CWCK2 CLKI2 0 20f
CWCK3 CLKI3 0 20f
CWCK4 CLKI4 0 20f
CWCK5 CLKI5 0 20f
CWCK6 CLKI6 0 20f
CWCK7 CLKI7 0 20f
XU0 CLKI0 0 0 VDDD BP0 IN0 HOLD0 VDDD 0 fas_udrv
XU1 CLKI1 0 0 VDDD BP1 IN1 HOLD1 VDDD 0 fas_udrv
XU2 CLKI2 0 0 VDDD BP2 IN2 HOLD2 VDDD 0 fas_udrv
XU3 CLKI3 0 0 VDDD BP3 IN3 HOLD3 VDDD 0 fas_udrv
XU4 CLKI4 0 0 VDDD BP4 IN4 HOLD4 VDDD 0 fas_udrv
XU5 CLKI5 0 0 VDDD BP5 IN5 HOLD5 VDDD 0 fas_udrv
XU6 CLKI6 0 0 VDDD BP6 IN6 HOLD6 VDDD 0 fas_udrv
XU7 CLKI7 0 0 VDDD BP7 IN7 HOLD7 VDDD 0 fas_udrv

.save v(sclk) v(clkd) v(clki0)
.tran 5p 15n

.control
run
* third edges of each kind, settled after start-up: rise at 10 ns, fall at 12.5 ns
* from the source's 50 % crossing: CLKD at 50 % (Liberty's thresholds), CLKI at
* 10 % of VDDD, where the latch's CLKI device is off
let half = vddd / 2
let low = 0.1 * vddd
let upper = 0.8 * vddd
let lower = 0.2 * vddd
meas tran source_rise when v(sclk)=half rise=3
meas tran source_fall when v(sclk)=half fall=3
meas tran clkd_rise when v(clkd)=half rise=3
meas tran clkd_fall when v(clkd)=half fall=3
meas tran clki_rise when v(clki0)=low rise=3
meas tran clki_fall when v(clki0)=low fall=3
meas tran clki_half when v(clki0)=half fall=3
meas tran clkd_rise_slew trig v(clkd) val=lower rise=3 targ v(clkd) val=upper rise=3
meas tran clkd_fall_slew trig v(clkd) val=upper fall=3 targ v(clkd) val=lower fall=3
let clkd_rise_ns = (clkd_rise - source_rise) * 1e9
let clkd_fall_ns = (clkd_fall - source_fall) * 1e9
let clki_rise_ns = (clki_rise - source_rise) * 1e9
let clki_low_ns = (clki_fall - source_fall) * 1e9
let clki_half_ns = (clki_half - source_fall) * 1e9
let clkd_rise_slew_ns = clkd_rise_slew * 1e9
let clkd_fall_slew_ns = clkd_fall_slew * 1e9
print clkd_rise_ns clkd_fall_ns clki_rise_ns clki_low_ns clki_half_ns
print clkd_rise_slew_ns clkd_fall_slew_ns
.endc
.end
