* track : tracking time constant of each unit of the drawn core
* ==========================================================================
* track.sp : each unit's input step, one unit at a time
* ==========================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/fas_core.sp
.include ../cells/fas_bias.sp

* ---- supplies and reference ----------------------------------------------
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
IREF vdda iref 10u

* ---- held input: +0.2 V differential at 0.25 V through 25 ohm legs -----------
VINP srcp 0 0.35
VINN srcn 0 0.15
RSP srcp inp 25
RSN srcn inn 25

* ---- unit gates: 50 ps edges ------------------------------------------------------
* Unit k tracks from 'first' + k x 'slot': its hold switches open, its input
* switches close 0.2 ns later and open again 0.6 ns after that, with its
* bottom-plate switch closed throughout. The left plates step from VCMI to the
* input, and the dip of INP - INN decays with the unit's tracking time constant.
.param first = 1n slot = 1n
.param t0 = {first} t1 = {first + slot} t2 = {first + 2*slot} t3 = {first + 3*slot}
.param t4 = {first + 4*slot} t5 = {first + 5*slot} t6 = {first + 6*slot} t7 = {first + 7*slot}
VBP bp 0 {vddd}
VIN0 in0 0 pwl(0 0 {t0 + 0.2n} 0 {t0 + 0.25n} {vddd} {t0 + 0.8n} {vddd} {t0 + 0.85n} 0)
VIN1 in1 0 pwl(0 0 {t1 + 0.2n} 0 {t1 + 0.25n} {vddd} {t1 + 0.8n} {vddd} {t1 + 0.85n} 0)
VIN2 in2 0 pwl(0 0 {t2 + 0.2n} 0 {t2 + 0.25n} {vddd} {t2 + 0.8n} {vddd} {t2 + 0.85n} 0)
VIN3 in3 0 pwl(0 0 {t3 + 0.2n} 0 {t3 + 0.25n} {vddd} {t3 + 0.8n} {vddd} {t3 + 0.85n} 0)
VIN4 in4 0 pwl(0 0 {t4 + 0.2n} 0 {t4 + 0.25n} {vddd} {t4 + 0.8n} {vddd} {t4 + 0.85n} 0)
VIN5 in5 0 pwl(0 0 {t5 + 0.2n} 0 {t5 + 0.25n} {vddd} {t5 + 0.8n} {vddd} {t5 + 0.85n} 0)
VIN6 in6 0 pwl(0 0 {t6 + 0.2n} 0 {t6 + 0.25n} {vddd} {t6 + 0.8n} {vddd} {t6 + 0.85n} 0)
VIN7 in7 0 pwl(0 0 {t7 + 0.2n} 0 {t7 + 0.25n} {vddd} {t7 + 0.8n} {vddd} {t7 + 0.85n} 0)
VHD0 hold0 0 pwl(0 {vddd} {t0} {vddd} {t0 + 50p} 0 {t0 + 0.9n} 0 {t0 + 0.95n} {vddd})
VHD1 hold1 0 pwl(0 {vddd} {t1} {vddd} {t1 + 50p} 0 {t1 + 0.9n} 0 {t1 + 0.95n} {vddd})
VHD2 hold2 0 pwl(0 {vddd} {t2} {vddd} {t2 + 50p} 0 {t2 + 0.9n} 0 {t2 + 0.95n} {vddd})
VHD3 hold3 0 pwl(0 {vddd} {t3} {vddd} {t3 + 50p} 0 {t3 + 0.9n} 0 {t3 + 0.95n} {vddd})
VHD4 hold4 0 pwl(0 {vddd} {t4} {vddd} {t4 + 50p} 0 {t4 + 0.9n} 0 {t4 + 0.95n} {vddd})
VHD5 hold5 0 pwl(0 {vddd} {t5} {vddd} {t5 + 50p} 0 {t5 + 0.9n} 0 {t5 + 0.95n} {vddd})
VHD6 hold6 0 pwl(0 {vddd} {t6} {vddd} {t6 + 50p} 0 {t6 + 0.9n} 0 {t6 + 0.95n} {vddd})
VHD7 hold7 0 pwl(0 {vddd} {t7} {vddd} {t7 + 50p} 0 {t7 + 0.9n} 0 {t7 + 0.95n} {vddd})

* ---- SUM held on VCMI, no transfer -------------------------------------------------------
VRCF rcf 0 {vddd}
VOFF off 0 0

* ---- circuit ----------------------------------------------------------------
XBIAS iref vbp vbpc vbnc vbn vbref vbref vcmi vcmi vcmo vdda 0 fas_bias
XCORE inp inn sump sumn vcmi vcmi vcmi bp bp bp bp bp bp bp bp
+ in0 in1 in2 in3 in4 in5 in6 in7 hold0 hold1 hold2 hold3 hold4 hold5 hold6 hold7
+ off off rcf 0 fas_core

.options rshunt=1e12
.nodeset v(vcmi)=0.25 v(xbias.ag)=0.4 v(vbref)=0.5

.control
save inp inn
tran 0.5p 9n 0 0.5p
let vid = v(inp) - v(inn)
set wr_singlescale
set wr_vecnames
wrdata track.txt vid
.endc
.end
