* ron_dc: switch device on-resistance at DC
* ==========================================================================
* ron_dc.sp : DC on-resistance of one switch device
* ==========================================================================

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
* ron_switch (A B G): the device with its cell's sizes, written by run_ron.tcl
.include switch.sp

* run_ron.tcl sets vtest to 10 uA times the budget, so the current at the
* budget is 10 uA
.param vddd=1.2 vnode=0.15 vtest=1m
.csparam vtest={vtest}
.temp 27
* a drop of under a millivolt: tight tolerances
.options reltol=1e-6 abstol=1e-15 vntol=1e-10

VG G 0 {vddd}
VA A 0 {vnode}
VB B A {vtest}
XSW A B G ron_switch

.control
op
* VB drives the switch current out of its positive terminal
let ron = vtest / (-i(vb))
print ron
.endc
.end
