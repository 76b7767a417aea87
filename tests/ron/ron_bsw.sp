* ron_bsw: bootstrapped switch on-resistance after enable
* ==========================================================================
* ron_bsw.sp : on-resistance of a bootstrapped switch, 2 ns after EN
* ==========================================================================

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../cells/fas_bsw.sp
* ron_switch (A B EN VDDD): the fas_bsw instance with its cell's sizes, written
* by run_ron.tcl
.include switch.sp

.param vddd=1.2 vnode=0.45 vtest=10m
.csparam vddd={vddd}
.csparam vtest={vtest}
.temp 27
.options reltol=1e-4 method=gear

VDDD VDDD 0 {vddd}
VEN EN 0 pulse(0 {vddd} 1n 50p 50p 10n 20n)
VA A 0 {vnode}
VB B A {vtest}
XSW A B EN VDDD ron_switch

.save v(en) i(vb)
.tran 10p 4n

.control
run
let half = vddd / 2
meas tran en_rise when v(en)=half rise=1
let on_time = en_rise + 2n
meas tran on_current find i(vb) at=$&on_time
* VB drives the switch current out of its positive terminal
let ron = vtest / (-on_current)
print ron
.endc
.end
