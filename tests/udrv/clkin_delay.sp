* clkin_delay: fas_clkin CLK to CLKI falling-edge delay
* ==========================================================================
* clkin_delay.sp : CLK to CLKI falling-edge delay of fas_clkin
* ==========================================================================

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../cells/fas_clkin.sp
.include ../../cells/fas_udrv.sp

.param vddd=1.2
.csparam vddd={vddd}
.temp 27
.options reltol=1e-3 method=gear

* ---- supply and clock: 50 ps edges through 50 ohm, period 5 ns ---------------
VDDD VDDD 0 {vddd}
VCK SCLK 0 pulse(0 {vddd} 0 50p 50p 2.45n 5n)
RCK SCLK CLK 50

* ---- receiver, one driver and the other seven drivers' load ----------------------
XCLK CLK CLKI CLKD VDDD 0 fas_clkin
CCLKI CLKI 0 150f
XDRV CLKI 0 0 VDDD BP IN HOLD VDDD 0 fas_udrv
CBP BP 0 40f
CIN IN 0 250f
CHOLD HOLD 0 25f

.save v(sclk) v(clki)
.tran 10p 15n

.control
run
* third falling edge, settled after start-up
let half = vddd / 2
meas tran sclk_fall when v(sclk)=half fall=3
meas tran clki_fall when v(clki)=half fall=3
let clki_fall_delay = clki_fall - sclk_fall
print clki_fall_delay
.endc
.end
